* supplies and reference, ramped from zero in 100 ns
vdd vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0
iref vdd iref pwl(0 0 100n 10u)
rpd pds pd 100

* phases through 100 ohm, 100 ps edges
rp1 p1s p1 100
rp2 p2s p2 100
rrun runs run 100

* inputs through 200 ohm
rinp vinps vinp 200
rinn vinns vinn 200

* next stage, 1 pF a side
xloadp voutp vss cap_cmim w=25.8u l=25.8u
xloadn voutn vss cap_cmim w=25.8u l=25.8u

xdut vdd vss vinp vinn voutp voutn p1 p2 iref run pd samplehold
