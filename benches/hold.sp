hold: six held samples of a staircase after start-up
.param drive_cm=0.6
.include benches/hold.inc
.end
