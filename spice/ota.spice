* gain-boosted folded-cascode ota with switched-capacitor cmfb

* every loop opens at a pair of ports: each booster's outputs (an_outp,
* ap_outp) and the cascode gates and cmfb sense gates they drive (gnp, gpp),
* and the cmfb capacitors (cmfb_out) and the gates they drive (cmfb);
* samplehold joins each pair
.subckt ota vdd vss xp xn voutp voutn cmfb cmfb_out vcm_out vbias_cm vbn vbnc vbp vbpc c1 c1_b c2 c2_b
+ an_outp an_outn gnp gnn ap_outp ap_outn gpp gpn
xmain vdd vss xp xn voutp voutn foldp foldn srcp srcn gnp gnn gpp gpn cmfb vbn vbp ota_main
xan vdd vss foldp foldn an_outp an_outn gnp gnn vbn vbnc vbp vbpc boost_an
xap vdd vss srcp srcn ap_outp ap_outn gpp gpn vbn vbnc vbp vbpc boost_ap
xcm vdd vss voutp voutn cmfb_out vcm_out vbias_cm c1 c1_b c2 c2_b cmfb_sc
.ends
