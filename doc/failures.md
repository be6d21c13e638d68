# Design failures

Each failure below was met while designing the first whole circuit on schematic netlists. The figures come from single benches run with `signoff sim` at the corner named. An entry marked open has no fix yet. Where it misses a row of the specification, that row is in signoff/pending.

## OTA

**Unboosted gain short of its budget (open).** The folded cascode without boosters gives 42 to 43 dB at tt, against the 55 dB of the gain budget. The NMOS folding sources M3 and M4 sit with Vds close to Vdsat (37 mV spare at tt), because the fold nodes are held at 0.16 V, so their output resistance is low and the boosters make up the difference. The boosted gain still meets gain_zero at tt (89.4 dB in the CI run). The fix is longer folding sources with lower current density, which needs the fold node budget to be worked again at ss_hot.

**PMOS cascode out of saturation at the positive swing end (open).** At +0.25 V a side, M7 and M8 have a Vds - Vdsat of -19 mV at tt (stacks bench, swept to the swing end), because srcp and srcn sit only 0.22 V below VDD while the plan puts them at 0.16 V. The gain at +0.5 V differential still meets gain_pos at every corner (78.4 dB at ss_hot, the worst, in the CI run). The AP booster's output common mode sets this node, so its reference is to be lowered.

## Boosters

**AN gain at ss_hot.** The first AN gave 41.8 dB at ss_hot against 45 dB. The input pair was widened to 24u/0.2u and the output cascodes lengthened to 0.25 um, which gives 45.9 dB at ss_hot and 46.8 dB at tt.

**Longer AN input pair.** A 0.3 um input pair added gain but cost booster phase, because its gate capacitance loads the fold nodes. It went back to 0.2 um.

**Current sinks scaled by W/L.** Booster sinks sized by W/L ratio from the mirror device carried the wrong current, because the short devices do not scale with L at this Vds. Every sink is now a multiple of the mirror's unit device, with equal L.

**AN load headroom.** The AN output load left less than Vdsat at ss_cold with the plan's output level. The AN output sits near vbnc, not near 0.9 V as the plan assumed, so its PMOS load was resized for that level.

**AP output common mode high.** The AP continuous-time CMFB put its outputs 45 to 90 mV above the PMOS cascode gate bias. The CMFB part devices are now ratioed against the CMFB diode (1.04 times in AP, 0.72 times in AN), sized for zero common-mode error at tt, because their Vds differs from the diode's.

**AP output stack at ss (open).** The AP output stack keeps 36 to 38 mV spare at ss_cold and ss_hot against the 50 mV aim. It needs a higher vbpc at ss_hot.

**Booster folding pole (open).** The folding pole of each booster is only 3.4 to 4.7 times its unity-gain frequency, against the aim of 7. The booster loop margin is 46 to 50 degrees at tt as a result.

## Sampler

**Transmission gates cannot meet 85 ohm.** A plain 20u/0.5u NMOS with a 30u/0.2u PMOS changes by 315 ohm over 0.32 to 0.88 V at ss_cold. Meeting 85 ohm needed 107 um and 160 um devices, about 0.8 pF more a side, which breaks the load budget. Every mid-rail gate is therefore an NMOS of 6u/0.13u whose gate is bootstrapped to a constant VDD above the signal, with a parallel 3u/0.13u PMOS, and a 10 um by 10 um cap_cmim as the bootstrap capacitor. The change is 8, 19, 12 and 6 ohm at tt, ss_cold, ss_hot and ff_cold. The gate oxide sees about 2.0 V at ff_cold, which has not been simulated against the kit's stress limits.

**Wide single-finger PMOS.** A single-finger PMOS wider than about 15 um showed far more resistance than its width predicts in the kit's model. Wide PMOS switches use several fingers.

## Clock generator

**No operating point at ss_cold.** The clock bench found no operating point at ss_cold with its levels at full VDD from time zero. The bench levels now ramp with vdd.

**p1d too late.** The first p1d delay chain of four stages ate into the p1d to p2l gap at ff_cold. It was shortened to two stages, which gives 203 to 376 ps from p1e to p1d and 543 to 763 ps from p1d to p2l over the corners.

## Bias and benches

**Output common mode from a VDD/2 ladder.** A ladder set vcm_out to 0.57 V at 1.14 V and 0.63 V at 1.26 V. vcm_out is now the input common mode, sensed through two rppd resistors from vinp and vinn and decoupled with cap_cmim, so it is 0.600 V at all four corners.

**Booster unity-gain frequency read from the break voltages.** The first window bench read the booster loop gain from the break voltages alone, and the break current distorted it. The bench now takes a voltage and a current injection and combines them.

**Common-mode loop phase unwrapped.** Unwrapping the phase of the CM loop gave 445 degrees and a meaningless margin. The margin is now taken from the phase wrapped to plus or minus 180 degrees.

**Start-up band.** The held signal moves vout_cm by about 1 mV from sample to sample, so a 1 mV settling band never closed. The common-mode band of the start-up measure is 2 mV, and the bias nets keep 1 mV.

**Phase margin read with empty bootstrap capacitors.** The loop bench gave 19 degrees at ss_cold and 50 degrees at ss_hot, and the window bench put the NMOS cascode source pole at 0.32 times the AN unity-gain frequency at ss_cold. A DC solution leaves the flip-around gates' bootstrap capacitors empty, so the NMOS gate sat at 1.05 V against about 1.64 V in the hold transient, and at ss_cold only the PMOS half of the gate conducted (about 25 kohm). A DC-only source through 1 GH now holds each of these capacitors at 0.87 VDD, the level of the tt hold transient. The margin is then 70.5 degrees at ss_cold and 71.9 degrees at ss_hot, and the window ratio 3.10 at ss_cold.

**No operating point at ff_cold with the bootstrap fixture.** With the bootstrap fixture added, dcgain, loop, window and boost found no operating point at ff_cold: gmin and source stepping failed and every node came out as NaN. The fixture holds each bootstrap capacitor's top plate about 1.7 V above ground at 1.26 V, far from where the solver starts. A nodeset at 0.6 V + 0.87 VDD on both top plates gives a solution at once, and the four benches then meet their rows at ff_cold (`signoff sim` at ff_cold).

**Swing ends read at zero output.** dcgain and stacks solved the operating point at 0.25 V a side from scratch. ngspice fell back to a transient operating point that ended with both outputs near 0.50 V, so gain_pos and gain_neg were read at zero swing (87.5 dB at tt for both), and at ss_hot no operating point was found at all. Both benches now reach the swing ends by a dc sweep out from zero, and dcgain takes each gain as the slope of the swept transfer with the node tolerance at 1e-12 V. The swept gain at zero output agrees with the 10 Hz ac gain to 0.001 dB at ss_cold and ss_hot, and the gain at the swing ends is 78.4 dB at ss_hot.

