dcgain_high: dcgain with the driver's common mode at 0.65 V
.param drive_cm=0.65
.include benches/dcgain.inc
.end
