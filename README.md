# tutboostsamplehold

tutboostsamplehold is the front-end sample-and-hold of a 10-bit, 20 MS/s pipelined ADC on IHP SG13G2. Each side samples the input on a 0.5 pF cap_cmim with bottom-plate sampling and then flips that capacitor around a fully differential gain-boosted folded-cascode OTA, so the held output equals the sampled input with a feedback factor near 0.78. The held output must settle to 0.05% within 20 ns of the start of the hold at every corner.

The OTA has a PMOS input pair. Its NMOS cascodes are regulated by the booster AN (PMOS input pair, inputs at the folding nodes near 0.16 V) and its PMOS cascodes by AP (NMOS input pair, inputs near VDD - 0.16 V). Every current in the main OTA and in both boosters is mirrored from one wide-swing cascode mirror fed by the 10 uA reference, so the booster unity-gain frequencies track the main OTA over process and temperature. The booster window (beta times the main unity-gain frequency, below each booster's unity-gain frequency, below the pole at that booster's cascode source) is therefore held by ratios of like devices and measured at every corner. The main OTA has a switched-capacitor CMFB (C1 = C2) and each booster its own continuous-time CMFB.

```
                 p1 p2 run                     iref pd
                    |                              |
               +---------+                    +---------+
               | clkgen  |                    |  bias   |--- vbn vbnc vbp vbpc vbias_cm
               +---------+                    +---------+--- vcm_in vcm_out
                    | p1e p1d p2l c1 c2            |
        +-----------+------------------------------+-----------+
        |                                                      |
 vinp --+  sampler                       ota                   |
 vinn --+  2 x 0.5 pF, bootstrapped   +-------------------+    |
        |  gates, output short        | ota_main          |    |
        |             xp, xn -------->| boost_an boost_ap |----+--> voutp
        |<---- flip-around -----------| cmfb_sc           |-------> voutn
        +-----------------------------+-------------------+
```

## Ports

| Port | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V, 0 V |
| vinp, vinn | input | DC-coupled, the driver's common mode (0.55 to 0.65 V) +/- 0.25 V a side, through 200 ohm |
| voutp, voutn | output | the input common mode +/- 0.25 V a side, 1 pF load a side |
| p1, p2 | input | 20 MHz non-overlapping phases: P1 samples, P2 holds |
| iref | input | 10 uA into the bias block |
| run | input | low holds the sampler in reset; raised after eight periods of P1 |
| pd | input | high powers the bias down |

The output common mode is the input common mode, sensed from vinp and vinn through two 150 kohm rppd resistors, so it is 0.6 V at every supply and follows the driver. The inputs must be DC-coupled, because the sense resistors are the only DC path to vcm_out, and every row holds for a driver common mode from 0.55 to 0.65 V. The sense resistors cost a gain error of 0.13% against the 200 ohm source; they are not raised, because a larger value slows the recovery of vcm_out from the charge that C1 returns each period. run and pd are driven by the benches with the timing of the control block (pd low from the start, run high after eight periods of P1, and for a power-down run falling with pd raised half a period later) until that block exists.

## Results

Every figure below comes from one `signoff run signoff/samplehold.toml`, made by `.ci/run` on a clean clone on 2026-12-24, on schematic netlists. No layout has been drawn or extracted yet. Worst is the worst value over the four corners (tt, ss_cold, ss_hot, ff_cold), or over the five mismatch samples at tt for sfdr_mismatch.

| Row | Limit | tt | Worst | At |
|---|---|---|---|---|
| gain_zero | at least 80 dB | 89.4 dB | 87.4 dB | ss_hot |
| gain_pos | at least 70 dB | 87.4 dB | 78.4 dB | ss_hot |
| gain_neg | at least 70 dB | 87.4 dB | 78.4 dB | ss_hot |
| pm_hold | at least 60 deg | 71.4 deg | 69.9 deg | ff_cold |
| settle_20ns | at most 0.05% | 0.0004% | 0.0016% | ss_hot |
| settle_23ns | at most 0.02% | 0.0004% | 0.0016% | ss_hot |
| sfdr | at least 60 dBc | 91.8 dBc | 80.7 dBc | ss_cold |
| sfdr_mismatch | at least 60 dBc | | 90.3 dBc | tt, sample 3 of 5 |
| sndr_model | at least 57 dB | no model yet | | pending |
| power | at most 2.5 mW | 1.17 mW | | tt only |
| window_ap_low | at least 1 | 1.67 | 1.52 | ff_cold |
| window_ap_high | at least 1 | 5.31 | 5.10 | ss_hot |
| window_an_low | at least 1 | 1.86 | 1.74 | ff_cold |
| window_an_high | at least 1 | 3.24 | 3.10 | ss_cold |
| sfdr_9mhz (stretch) | at least 62 dBc | 84.5 dBc | | tt only |
| offset_sigma (stretch) | at most 3 mV | 2.98 mV | | tt, 20 samples |
| hold_tt | at most 2 mV | 0.70 mV | | tt only |
| hold | at most 2 mV | 0.70 mV | 0.78 mV | ff_cold |
| pm_cm | at least 45 deg | 105.6 deg | 102.7 deg | ss_cold |
| pm_boost_ap | at least 45 deg | 49.6 deg | 49.4 deg | ss_hot |
| pm_boost_an | at least 45 deg | 51.0 deg | 48.3 deg | ss_cold |
| pm_cm_ap | at least 45 deg | 75.6 deg | 75.5 deg | ss_hot |
| pm_cm_an | at least 45 deg | 85.7 deg | 84.3 deg | ff_cold |
| startup | at most 1500 ns | 350 ns | 600 ns | ss_cold |
| model_agree | at most 0.5 mV | no model yet | | pending |
| logic_failures, logic_checks, logic_unknown | 0, at least 64, 0 | no control logic yet | | pending |
| flow_violations, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast | 0, then slack at least 0 ns | no flow yet | | pending |
| vout_cm (the project's own) | 0.58 to 0.62 V | 0.610 V | 0.619 V | ff_cold |

The rows of the model, the control logic and its flow have no bench yet and stand in signoff/pending, with the parts that are not built yet and the plan's budgets that are still missed. The verdict of that run is SIGNOFF OPEN.

## Use

```
make          # netlists every xschem leaf into build/spice
make sim      # hold and settle at tt through signoff sim, with their figures
make test     # Tcl tests of the measurement scripts, then signoff run, whole
make review   # every mid-rail gate's resistance and every stack device's Vds - Vdsat, at tt
```

`make test` is the test command that CI runs. It needs these tools:

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending |
| ngspice | every bench |
| xschem | netlisting the leaf cells |
| tclsh with tcllib | the SFDR and settling measurements and their tests |
| the IHP SG13G2 PDK under PDK_ROOT | devices and corners |

.ci/run installs the missing packages, works with an empty HOME and ends in failure on SIGNOFF FAIL or ERROR. Its wall time on 8 cores was 930 s (15.5 minutes) for that run.

## Sources

| Path | Contents |
|---|---|
| xschem/ | one leaf cell a file: ota_main, boost_an, boost_ap, cmfb_sc, bias, sampler, clkgen |
| spice/ota.spice, spice/samplehold.spice | the levels above the leaves, hand-written |
| benches/ | ngspice decks, one per bench of the signoff configuration (switches and stacks run only by make review), the clkgen timing deck and two shared includes |
| tools/ | the SFDR and settling measurements, run after the decks |
| tests/ | tcltest tests of the measurements, their input cases and the planted fault |
| signoff/ | the configuration, the locked limits (an exact copy) and the pending list |
| doc/ | the design review table and the design failures |

ota_main, cmfb_sc and bias were drawn in xschem. boost_an and boost_ap are typed out by xschem/boost_sch.py, sampler by xschem/sampler_sch.py and clkgen by xschem/clkgen_sch.py, all through xschem/schematic.py, because they are regular. Each of these schematics says which script typed it out, and its device sizes and notes are edited in the script.

The planted fault, tests/faults/an_inputs_crossed.patch, crosses the inputs of the AN booster in a copy of spice/ota.spice, so the booster's differential loop regenerates instead of regulating. signoff applies it, rebuilds and requires hold_tt to fail.

## Review runs

`make review` was run once at tt on 2026-12-24 (schematic). Every mid-rail gate (input, flip-around and output short) is 139 to 148 ohm over 0.32 to 0.88 V, a change of 8.3 ohm against the 85 ohm aim. The lowest Vds - Vdsat of a stack device is -19 mV (M7 and M8, the PMOS cascodes, at the +0.25 V swing end of their side), then 26 mV (M5, M6) and 30 mV (M3c, M4c). Both booster stacks keep at least 36 mV.

## Open items

- M7 and M8 leave saturation by 19 mV at the swing ends at tt, because srcp and srcn sit 0.22 V below VDD instead of 0.16 V. The gain rows are still met, and the AP output level is to be lowered.
- The folded cascode alone gives 42 to 43 dB at tt against the 55 dB budget, and each booster's folding pole is 3.4 to 4.7 times its unity-gain frequency against an aim of 7.
- At ss_hot the ac fixture and the hold transient differ by 6.5 mV in vx_cm, against the 5 mV agreement that the design review asks for.
- The NMOS of each bootstrapped gate sees about 2.0 V from gate to channel at ff_cold. This has not been simulated against the kit's oxide stress limits.
- The model, the control logic with its flow, the layout of the ota and their planted faults are not built yet.

doc/failures.md has the cause and fix of every design failure met so far, and doc/design_review.rst the project's review table.
