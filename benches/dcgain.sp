dcgain: open-loop differential gain at zero output and at the swing ends
.param drive_cm=0.6
.include benches/dcgain.inc
.end
