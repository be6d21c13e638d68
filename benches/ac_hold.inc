* dc supplies, reference and the static hold phase
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
vpd pd 0 0
vp1 p1 0 0
vp2 p2 0 {vdd}
vrun run 0 {vdd}

* inputs at the driver's common mode through 200 ohm
vinps vinps 0 {drive_cm}
vinns vinns 0 {drive_cm}
rinp vinps vinp 200
rinn vinns vinn 200

xbias vdd vss iref pd vinp vinn vbn vbnc vbp vbpc vbias_cm vcm_in vcm_out bias
xclk vdd vss p1 p2 run p1e p1e_b p1d p1d_b p2l p2l_b c1 c1_b c2 c2_b clkgen
xsamp vdd vss vinp vinn sxp sxn voutp voutn vcm_in p1e p1e_b p1d p1d_b p2l p2l_b sampler

* the ota cell with every loop open at its own ports
xota vdd vss xp xn voutp voutn cmfb scmfb vcm_out vbias_cm vbn vbnc vbp vbpc c1 c1_b c2 c2_b
+ bgnp bgnn gnp gnn bgpp bgpn gpp gpn ota

* breaks: series voltage and shunt current injection, zero unless a run sets them
vbxp xp sxp dc 0 ac 0
vbxn xn sxn dc 0 ac 0
ibxp 0 xp dc 0 ac 0
ibxn 0 xn dc 0 ac 0
vbcm cmfb scmfb dc 0 ac 0
ibcm 0 cmfb dc 0 ac 0
vbgnp gnp bgnp dc 0 ac 0
vbgnn gnn bgnn dc 0 ac 0
ibgnp 0 gnp dc 0 ac 0
ibgnn 0 gnn dc 0 ac 0
vbgpp gpp bgpp dc 0 ac 0
vbgpn gpn bgpn dc 0 ac 0
ibgpp 0 gpp dc 0 ac 0
ibgpn 0 gpn dc 0 ac 0

* next stage, 1 pF a side
xloadp voutp vss cap_cmim w=25.8u l=25.8u
xloadn voutn vss cap_cmim w=25.8u l=25.8u

* dc-only fixtures that stand for the charge held in the hold phase:
* each output to its own input, shifted by vcm_in - vcm_out and by the swing
* (vsw a side), and cmfb at the sensed output level less the voltage on C1
vsw swing 0 dc 0
lfxp voutp fxp1 1t
eswp fxp1 fxp2 swing 0 1
efxn xn fxp2 vcm_in vcm_out 1
lfxn voutn fxn1 1t
eswn fxn1 fxn2 swing 0 -1
efxp xp fxn2 vcm_in vcm_out 1
bfcm fcm 0 v=(v(voutp)+v(voutn))/2-v(vcm_out)+v(vbias_cm)
lfcm fcm cmfb 1t

* the flip-around gates' bootstrap capacitor holds boot_flip at 1.39 V through the
* hold phase (1.375 to 1.403 V over the corners in the soa transient), which a dc solution
* leaves floating, so a dc-only source restores it
lbf xsamp.cap_top_flip bf 1t
vbf bf 0 dc 1.39

* without a start near the held level the ff_cold solution diverges
.nodeset v(xsamp.cap_top_flip)=1.39
