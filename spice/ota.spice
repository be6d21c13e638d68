* gain-boosted folded-cascode ota with switched-capacitor cmfb

.subckt ota vdd vss xp xn voutp voutn cmfb vcm_out vbias_cm vbn vbnc vbp vbpc c1 c1_b c2 c2_b
xmain vdd vss xp xn voutp voutn foldp foldn srcp srcn gnp gnn gpp gpn cmfb vbn vbp ota_main
xan vdd vss foldp foldn gnp gnn gnp gnn vbn vbnc vbp vbpc boost_an
xap vdd vss srcp srcn gpp gpn gpp gpn vbn vbnc vbp vbpc boost_ap
xcm vdd vss voutp voutn cmfb vcm_out vbias_cm c1 c1_b c2 c2_b cmfb_sc
.ends
