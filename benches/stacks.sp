stacks: vds - vdsat of every ota transistor at zero output and at the swing ends
.param drive_cm=0.6
.include benches/ac_hold.inc
.options reltol=1e-4

* the swing ends are reached by sweeping out from zero, as in dcgain, and
* each table is read from the last point solved; tools/stacks.tcl keeps the
* ota's own transistors, less the cmfb switches and dummies
.control
save voutp voutn
op
echo stacks point zero
show n : vds vdss
dc vsw 0 0.25 0.01
echo stacks point pos
show n : vds vdss
dc vsw 0 -0.25 -0.01
echo stacks point neg
show n : vds vdss
.endc
.end
