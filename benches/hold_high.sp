hold_high: hold with the driver's common mode at 0.65 V
.param drive_cm=0.65
.include benches/hold.inc
.end
