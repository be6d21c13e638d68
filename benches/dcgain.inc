.include benches/ac_hold.inc
.options reltol=1e-4

.control
save all
op
let vout_cm = (v(voutp)+v(voutn))/2
let vx_cm = (v(xp)+v(xn))/2
let cmfb = v(cmfb)
echo vout_cm = $&vout_cm
echo vx_cm = $&vx_cm
echo cmfb = $&cmfb

* small-signal gain at zero output
alter @vbxp[acmag] = 0.5
alter @vbxn[acmag] = 0.5
alter @vbxn[acphase] = 180
ac lin 1 10 10
let gain_zero_ac_db = db((v(voutp)-v(voutn))/(v(xp)-v(xn)))
echo gain_zero_ac_db = $&gain_zero_ac_db

* the swing ends are reached by sweeping the fixture out from zero, because
* an operating point solved from scratch at 0.25 V a side falls back to a
* transient op that ends away from the swing; the gain is the slope of the
* swept transfer, which needs the node tolerance well under the input step
option vntol=1e-12
save voutp voutn xp xn
dc vsw 0 0.26 0.01
let vod = v(voutp)-v(voutn)
let vid = v(xp)-v(xn)
let gain_pos_db = db((vod[26]-vod[24])/(vid[26]-vid[24]))
let vod_pos = vod[25]
echo vod_pos_v = $&vod_pos
echo gain_pos_db = $&gain_pos_db
dc vsw 0 -0.26 -0.01
let vod = v(voutp)-v(voutn)
let vid = v(xp)-v(xn)
let gain_neg_db = db((vod[26]-vod[24])/(vid[26]-vid[24]))
let gain_zero_db = db((dc1.vod[1]-vod[1])/(dc1.vid[1]-vid[1]))
let vod_neg = vod[25]
echo vod_neg_v = $&vod_neg
echo gain_zero_db = $&gain_zero_db
echo gain_neg_db = $&gain_neg_db
.endc
