hold_low: hold with the driver's common mode at 0.55 V
.param drive_cm=0.55
.include benches/hold.inc
.end
