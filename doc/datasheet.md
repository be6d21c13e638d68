# tutboostsamplehold datasheet

tutboostsamplehold is the front-end sample-and-hold of a 10-bit, 20 MS/s pipelined ADC on IHP SG13G2 (sg13_lv devices, 1.2 V). Each side samples the input on a 0.5 pF cap_cmim with bottom-plate sampling, then flips that capacitor around a fully differential gain-boosted folded-cascode OTA, so the held output equals the sampled input. Both cascodes of the OTA are regulated by boosters (AN on the NMOS cascodes, AP on the PMOS cascodes) whose unity-gain frequencies lie between the hold loop's bandwidth and the pole at their cascode's source at every corner, so the held sample settles to 0.05% in 20 ns without a doublet tail. A small control block, sh_ctrl, sequences power-up and power-down from one enable.

## Block diagram

```
            en rst_n
               |
          +---------+  run   +---------+                    +---------+
 p1 ----->| sh_ctrl |------->| clkgen  |<---- p2            |  bias   |<---- iref
          +---------+        +---------+                    +---------+
               |  pd              | p1e p1d p2l c1 c2          |  ^ pd
               +------------------|----------------------------+  |
                                  |                   vbn vbnc vbp vbpc vbias_cm vcm_in vcm_out
        +-------------------------+------------------------------+
 vinp --+  sampler                         ota                   |
 vinn --+  2 x 0.5 pF, boosted      +-------------------+        |
        |  gates, output short      | ota_main          |--------+--> voutp
        |           xp, xn -------->| boost_an boost_ap |-----------> voutn
        |<------- flip-around ------| cmfb_sc           |
        +---------------------------+-------------------+
```

| Block | Function |
|---|---|
| sh_ctrl | synchronises en to P1, releases pd, raises run eight P1 edges later; standard cells, routed by the stock OpenROAD flow |
| clkgen | early (p1e), delayed (p1d) and hold (p2l) phases from p1 and p2; while run is low, p1d and p2l stay low and p1e high, so the input and flip-around gates are open, the bottom plates float, the top plates sit at vcm_in and the outputs are shorted |
| bias | wide-swing cascode mirror from iref for the OTA and both boosters; OTA input common mode near 0.3 V; output common mode from the input |
| sampler | bottom-plate sampling on 0.5 pF a side, input and flip-around gates boosted by lifting each boost capacitor's bottom plate by two NMOS thresholds (0.75 to 0.97 V) in place of VDD, to 1.25 to 1.46 V over the corners and crossings, plain transmission-gate output short |
| ota | PMOS-input folded cascode, boosters AN and AP with their own continuous-time CMFB, switched-capacitor main CMFB (C1 60 fF, C2 25 fF) |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V, 0 V |
| vinp, vinn | input | DC-coupled differential input, 1 Vpp full scale, common mode 0.55 to 0.65 V, driven through 200 ohm a side |
| voutp, voutn | output | held output, the input common mode plus or minus 0.25 V a side, for 1 pF a side |
| p1, p2 | input | non-overlapping 20 MHz phases, 100 ps edges; P1 samples, P2 holds; p1 also clocks sh_ctrl |
| iref | input | 10 uA reference current into the bias block |
| en | input | enable, asynchronous to P1 |
| rst_n | input | asynchronous reset of sh_ctrl, active low; hold low until the supply is up |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.14 | 1.2 | 1.26 | V |
| Temperature | -40 | 27 | 85 | C |
| Sample rate | | 20 | | MS/s |
| Input common mode | 0.55 | 0.6 | 0.65 | V |
| Input swing, differential | | | 1 | Vpp |
| Source resistance | | 200 | | ohm a side |
| Load | | 1 | | pF a side |
| Reference current | | 10 | | uA |

Every bench drives p1 and p2 through 100 ohm from pulse sources with 100 ps edges. At half swing P1 is high from 1.05 to 25.05 ns and P2 from 26.05 to 50.05 ns of each 50 ns period, so each phase has a duty cycle of 48% and the phases do not overlap for 1 ns (0.9 ns from the end of one edge to the start of the next). A shorter non-overlap was not run.

The corners of sign-off are tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C), ss_hot (1.14 V, 85 C) and ff_cold (1.26 V, -40 C), with the matching corners of resistors and capacitors. Five crossings (ss_cold_bcs, ff_hot_low, ff_cold_wcs, sf, fs) are run outside CI by `make crossings`; the sfdr bench at ss_cold_bcs, where the input gates change the most, gives 70.4 dBc (signoff sim, 2026-12-25).

The inputs must be DC-coupled. The output common mode is the input common mode, sensed through two 150 kohm rppd resistors from vinp and vinn, so it follows the driver from 0.55 to 0.65 V. These resistors take 0.13% of the signal against the 200 ohm sources, a gain error that the model carries as input_gain.

## Operation

While P1 is high the input gates connect vinp and vinn to the bottom plates of the sampling capacitors, whose top plates sit at the OTA's input common mode; the early phase p1e opens the top plates first, so the sample is taken there. During P2 the flip-around gates connect the bottom plates to the outputs and the OTA drives the held value. Held samples are read 24.45 ns after the fall of P1 (49.5 ns into each 50 ns period).

sh_ctrl passes en through two flip-flops clocked by the rising edge of p1. On the first edge that sees the synchronised enable, pd falls and the bias starts. That is the third P1 edge after en rises, or the fourth when en changes inside the first flip-flop's setup window. run rises eight P1 edges after pd, on the eleventh or twelfth edge after en, which is 500 to 550 ns after en at 20 MHz, and the first held sample follows in that period. Its differential value is within the hold row; the output common mode settles 100 to 250 ns later (row first_sample). When the synchronised enable falls, run falls on the next edge, which stops the clocks with the input and flip-around gates open, and pd rises one edge after it. If run has not yet risen, pd rises on that same edge. rst_n clears both flip-flops of the synchroniser, the count, run (low) and pd (high).

| Signal | Edge | From en |
|---|---|---|
| pd falls | rising p1 | third P1 edge after en rises, the fourth if en changes inside the first flip-flop's setup window |
| run rises | rising p1 | eight P1 edges after pd falls, so the eleventh or twelfth after en rises (500 to 550 ns) |
| run falls | rising p1 | third P1 edge after en falls, the fourth inside the setup window (100 to 150 ns) |
| pd rises | rising p1 | one P1 edge after run falls, or with it if run had not risen |

## Performance

Every row of the specification and of the project, with its limit and its figure at each corner. The table is written by tools/figures.tcl from the values of the signoff run named under Sources of figures. Transistors means the whole sample-and-hold in ngspice with the ota drawn and extracted (capacitance only), the other blocks on their schematics with estimated wire loads, and sh_ctrl as its gate netlist of the kit's standard cells. Model means the real-number model with its parameters from the block runs of the same corner. RTL is the logic testbench, and routed gates the stock flow's result timed by OpenSTA.

<!-- figures: written by tools/figures.tcl -->
| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Other | Source |
|---|---|---|---|---|---|---|---|
| gain_zero | at least 80 dB | 89.14 | 91.94 | 87.24 | 91.45 |  | transistors |
| gain_pos | at least 70 dB | 86.85 | 90.39 | 77.82 | 90.47 |  | transistors |
| gain_neg | at least 70 dB | 86.85 | 90.39 | 77.82 | 90.47 |  | transistors |
| pm_hold | at least 60 deg | 72.12 | 70.91 | 71.95 | 71.53 |  | transistors |
| settle_20ns | at most 0.05 % | 0.001171 | 0.0006273 | 0.004023 | 0.001122 |  | transistors |
| settle_23ns | at most 0.02 % | 0.001171 | 0.0003819 | 0.003471 | 0.001122 |  | transistors |
| sfdr | at least 60 dBc | 76.56 | 76.28 | 72.19 | 79.48 |  | transistors |
| sfdr_mismatch | at least 60 dBc |  |  |  |  | 76.31, worst of 5 mismatch samples | transistors |
| sndr_model | at least 57 dB | 63.44 | 64.79 | 62.87 | 64.04 |  | model |
| power | at most 2.5 mW | 1.382 |  |  |  |  | transistors |
| window_ap_low | at least 1 | 1.555 | 1.555 | 1.631 | 1.455 |  | transistors |
| window_ap_high | at least 1 | 4.806 | 4.71 | 4.591 | 5.103 |  | transistors |
| window_an_low | at least 1 | 1.66 | 1.703 | 1.716 | 1.589 |  | transistors |
| window_an_high | at least 1 | 3.43 | 3.301 | 3.242 | 3.615 |  | transistors |
| sfdr_9mhz | at least 62 dBc | 70.2 |  |  |  |  | transistors |
| offset_sigma | at most 3 mV |  |  |  |  | 1.842 (tt, sigma of 20 samples) | transistors |
| hold_tt | at most 2 mV | 0.74 |  |  |  |  | transistors |
| hold | at most 2 mV | 0.74 | 0.6871 | 0.6663 | 0.8019 |  | transistors |
| pm_cm | at least 45 deg | 108.7 | 101.7 | 111.6 | 106.7 |  | transistors |
| pm_boost_ap | at least 45 deg | 51.08 | 51.82 | 50.66 | 52.16 |  | transistors |
| pm_boost_an | at least 45 deg | 54.08 | 51.96 | 54.16 | 53.39 |  | transistors |
| pm_cm_ap | at least 45 deg | 78.99 | 88.7 | 79.3 | 79.15 |  | transistors |
| pm_cm_an | at least 45 deg | 84.55 | 85.64 | 87.79 | 81.29 |  | transistors |
| startup | at most 1500 ns | 649.5 | 799.5 | 599.5 | 649.5 |  | transistors |
| model_agree | at most 0.5 mV | 0.1626 |  |  |  |  | model and transistors |
| logic_failures | at most 0 | 0 |  |  |  |  | RTL |
| logic_checks | at least 64 | 2021 |  |  |  |  | RTL |
| logic_unknown | at most 0 | 0 |  |  |  |  | RTL |
| flow_violations | at most 0 | 0 |  |  |  |  | routed gates |
| flow_setup_slow | at least 0 ns | 22.96 |  |  |  |  | routed gates |
| flow_hold_slow | at least 0 ns | 0.6534 |  |  |  |  | routed gates |
| flow_setup_fast | at least 0 ns | 23.45 |  |  |  |  | routed gates |
| flow_hold_fast | at least 0 ns | 0.1567 |  |  |  |  | routed gates |
| flow_equiv_unproven | at most 0 | 0 |  |  |  |  | routed gates |
| vout_cm | 0.59 to 0.61 V | 0.6086 | 0.5915 | 0.6082 | 0.6055 |  | transistors |
| gain_zero_drive_low | at least 80 dB |  |  | 86.89 |  |  | transistors |
| gain_pos_drive_low | at least 70 dB |  |  | 73.35 |  |  | transistors |
| gain_neg_drive_low | at least 70 dB |  |  | 73.35 |  |  | transistors |
| hold_drive_low | at most 2 mV |  |  |  | 0.811 |  | transistors |
| gain_zero_drive_high | at least 80 dB |  |  | 87.5 |  |  | transistors |
| gain_pos_drive_high | at least 70 dB |  |  | 76.05 |  |  | transistors |
| gain_neg_drive_high | at least 70 dB |  |  | 76.05 |  |  | transistors |
| hold_drive_high | at most 2 mV |  |  |  | 0.7938 |  | transistors |
| soa | at most 0 | 0 | 0 | 0 | 0 |  | transistors |
| first_sample | at most 649.5 ns | 749.5 | 899.5 | 699.5 | 749.5 |  | transistors |
| startup_tt | at most 1500 ns | 649.5 |  |  |  |  | transistors |
| reenable | at most 1500 ns | 548.5 | 698.5 | 498.5 | 548.5 |  | transistors |
| stack_margin | at least 0 mV | 6.614 | 6.775 |  | 4.211 |  | transistors |
| stack_margin_ss_hot | at least 0 mV |  |  | -95.16 |  |  | transistors |
| sh_ctrl_startup | 8 to 8 | 8 | 8 | 8 | 8 |  | transistors |
| sh_ctrl_shutdown | 1 to 1 | 1 | 1 | 1 | 1 |  | transistors |
| input_gate_p_change | at most 85 ohm | 33.64 | 69.32 | 46.73 | 25.8 |  | transistors |
| input_gate_n_change | at most 85 ohm | 33.65 | 69.14 | 47.77 | 25.67 |  | transistors |
| settle_20ns_model | at most 0.05 % | 0.001004 | 0.0005154 | 0.005875 | 0.0003993 |  | model |
| settle_23ns_model | at most 0.02 % | 0.0009511 | 0.0004861 | 0.005457 | 0.0003844 |  | model |
<!-- end of figures -->

The rows that name a single corner (power, sfdr_9mhz, hold_tt, startup_tt, model_agree, the logic and flow rows) are judged there alone; the driver rows run at their worst corner, and stack_margin at every corner but ss_hot, which has a row of its own. Two rows are unmet and stand in signoff/pending with their reasons, each out of reach with its attempts recorded: stack_margin_ss_hot (four attempts) and first_sample (three).

![settling](settling.png)

![spectrum](spectrum.png)

The flat floor lies near -100 dBFS in this run. It is neither noise (a transient has none) nor the plot's clamp, which lies at -120 dBFS, but the error of a single held sample, which spreads evenly over every bin. In a rerun of the sfdr bench at ss_hot before the vcm_in divider was halved (signoff sim, 2026-12-26, 71.2 dBc), the first held sample after run was 0.45 mV off the fitted sine and its harmonics up to the seventh, every other sample was within 0.13 mV, and the floor lay near -89 dBFS; the samples of this run were not fitted.

![gain](gain.png)

## Booster window

The window rows are the ratios that keep the doublet out of the settling: window_ap_low and window_an_low are each booster's unity-gain frequency over beta times the main unity-gain frequency, and window_ap_high and window_an_high the pole at that booster's cascode source over its unity-gain frequency. Each must be at least 1 at every corner; the table above gives them by corner, and the crossings give 1.43 to 1.69 for the low ratios and 3.15 to 5.25 for the high ones.

## Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise is an estimate: `.noise` of the hold-phase network integrated from 1 kHz to 10 GHz, plus the sampled kT/C of both sides (2kT/Cs). The model adds one Gaussian draw of that rms to each held sample, from a fixed seed. The estimate of each corner is the noise item of the model's parameters below; against a 1 Vpp sine (354 mV rms) it alone limits the SNDR to about 63 dB.

## Model

model/sh_model.sv is real-number SystemVerilog. Each held sample is the input at the sampling instant (the fall of P1 plus the measured delay), each side lagged by its gate's ron(v) times Cs and scaled by input_gain, then the hold response: slew until the error is within slew/(2 pi beta f_u), single-pole settling at beta f_u, the doublet term, and the final value set by the open-loop gain at that output. The Tcl scripts in model/ read every parameter from block runs of the same corner (model/decks), and the model bench runs them, the model on 4096 samples with 961 cycles of a 1 Vpp sine (sndr_db), and at tt the transistors on a 32-sample sine against the model with its noise off (agree_mv). The bench builds the model with Verilator, which runs 4096 samples in about 1.5 s after a 7.5 s build, against about 32 s in Icarus; the logic testbench and the model's own tests use Icarus.

| Item | Source |
|---|---|
| gain against output | swept hold-phase fixture, slope of the transfer every 0.1 V |
| beta, beta_fu | double injection at the hold loop's break |
| slew, doublet_hz, doublet_size | large and small steps at the OTA inputs of the hold fixture, fit of the small step's tail |
| ron, csample | input gate over 0.32 to 0.88 V with the sampler alone; csample from the operating point |
| delay, input_gain | the whole chip with a 0.1 V/ns ramp through the fall of P1, and the static share of the source at the pins |
| noise | .noise of the hold network plus 2kT/Cs |

The parameters of each corner, from the model bench of the run named under Sources of figures (written by tools/figures.tcl):

<!-- model parameters: written by tools/figures.tcl -->
| Item | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| beta | 0.8161 | 0.8299 | 0.8319 | 0.7971 |
| beta f_u (MHz) | 207.7 | 238.9 | 178.7 | 250.9 |
| slew (V/us) | 187.7 | 187.5 | 171.1 | 212.1 |
| doublet (MHz) | 2.728 | 2.995 | 3.86 | 1.736 |
| doublet share of the step | -1.482e-5 | -7.773e-6 | -9.664e-5 | -5.783e-6 |
| sampling delay after the P1 fall (ps) | -366.8 | -541.2 | -520.5 | -285.5 |
| input_gain | 0.9986 | 0.9988 | 0.9988 | 0.9985 |
| Cs (pF) | 0.4998 | 0.5493 | 0.5496 | 0.45 |
| noise, rms a held sample (uV) | 233.9 | 199.4 | 245 | 219.4 |
| gain at 0 V (dB) | 89.14 | 91.94 | 87.24 | 91.45 |
| gain at +0.5 V (dB) | 86.85 | 90.39 | 77.82 | 90.47 |
| gain at -0.5 V (dB) | 86.85 | 90.39 | 77.82 | 90.47 |
| input gate, 0.32 to 0.88 V (ohm) | 61 to 94 | 47 to 117 | 82 to 129 | 45 to 71 |
<!-- end of model parameters -->

The doublet fit takes the slow tail of the small step after the main pole and the loop's ringing have died away, a least-squares line through the log of the error from the peak of the last ringing lobe down to 1e-6 of the step, and extrapolates it back to the step. The small step of 20 mV ends at +0.5 V differential (0.25 V a side), where the full-scale step of the settle rows ends. The step deck holds it for 400 ns and takes the error against its last point. The fit refuses a tail that reaches 1e-6 of the step only in the last quarter of that record, because its reference has not settled. At +0.5 V the tail is a slight overshoot with a time constant of 41 to 92 ns, and it falls below 1e-6 of the step at 96 to 182 ns. The model bench gave the following (signoff sim at each corner, 2026-12-26):

| Corner | Doublet (MHz) | Share of the step | settle_20ns_model (%) | settle_23ns_model (%) |
|---|---|---|---|---|
| tt | 2.73 | -1.48e-5 | 0.00100 | 0.000951 |
| ss_cold | 3.00 | -7.77e-6 | 0.000515 | 0.000486 |
| ss_hot | 3.86 | -9.66e-5 | 0.00587 | 0.00546 |
| ff_cold | 1.74 | -5.78e-6 | 0.000399 | 0.000384 |

The step is not taken at zero differential output, where the CMFB's sense switches (XMS1P, XMS1N and their PMOS halves) conduct least. There, at ss_cold, the sense capacitors C1P and C1N follow the outputs with a time constant of about 8 ns, and about 4% of the common-mode error reaches the differential output. A fit there reads 20.5 MHz and 0.0058 of the step, and that share applied to the full-scale step gives settle_23ns_model 0.030% against the limit of 0.02%, where the transistors give 0.0004%. At ss_hot the model reads 0.0059% at 20 ns, against 0.0040% from the transistors in the settle bench (signoff sim, 2026-12-26). The agreement with the transistors is judged at tt only.

## Power and start-up

Power is drawn from vdd with the stage running (hold bench, average over five periods after start-up). With pd high the supply current is that of the powered-down bias, sh_ctrl's leakage, clkgen's phases for the CMFB, which run from p1 and p2, and the 10 uA of iref, which the bench draws from vdd; the hold bench reads it from 150 to 200 ns, after the supply ramp and before pd falls. Start-up is counted from the end of the supply ramp until every bias net is within 1 mV and the output common mode within 2 mV of the settled end; re-enable from the release of pd. In the hold and reenable benches of the CI run:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| supply current with pd high (uA) | 20.6 | 20.0 | 20.3 | 21.1 |
| start-up (ns) | 649.5 | 799.5 | 599.5 | 649.5 |
| re-enable from the release of pd (ns) | 548.5 | 698.5 | 498.5 | 548.5 |

The stage draws 1.38 mW at tt. sh_ctrl releases pd at 201 ns and raises run at 601 ns. Every bias net has settled before run rises, but the output common mode settles 100 to 250 ns after it (row first_sample), because the first hold moves the OTA's input common mode and the switched-capacitor CMFB takes three to four periods to follow; the held differential sample is within the hold row from the first hold on.

## Layout

The ota is drawn by layout/ota.tcl in Magic, 89.58 um by 242.64 um (21,756 um2), DRC-clean in the kit's deck and matched by LVS. The input pair is a two-by-two common centroid with dummies, every other matched row has end dummies, a P+ ring on vss surrounds the ota and N+ rings on vdd its PMOS rows, C1 and C2 are one mirrored row of cap_cmim units with the outputs reaching them as mirror images, and the loop nets of the boosters are short local risers. sh_ctrl is placed and routed by the stock OpenROAD flow on a 48.96 um by 45.36 um die around a core of ten rows, 39.36 um by 37.8 um, where its 43 standard cells cover 796.5 um2 (flow bench, signoff sim, 2026-12-26). No fill is drawn, and the kit's DRC deck runs on it with the density rules off, because global density is judged on the chip. The sampler, clkgen and bias are not drawn yet, and run from their schematics with wire loads scaled from the ota's extraction.

![ota layout](ota_layout.png)

## Sources of figures

The tables and curves above come from the CI run of 2026-12-26 on a clean clone of commit 0fc5cad (`.ci/run`, which runs `signoff run signoff/samplehold.toml` with the ota extracted), read by `make datasheet` from its spec/values.csv; every row ran at every corner that it names. Each run folder holds each bench's deck and log at each corner (spec/BENCH/CORNER/run.sp and run.log, and for the model bench the block runs and params.txt under spec/model/CORNER), and spec/values.csv, which tools/figures.tcl reads. The curves are drawn by tools/plots.tcl from the same folder (`tclsh tools/plots.tcl`): the settle bench's waveforms at the four corners, the sfdr bench's 64 held samples at ss_hot, and the model bench's gain sweeps. The layout plot is drawn by layout/plot.tcl from the built ota GDS.

Figures named in the text outside the tables come from these runs: the ota's area from layout/ota.tcl; sh_ctrl's cells, area and die from the flow bench; the model's run times from runs of the model bench while it was written. Not run for this datasheet: the hold bench at the five crossings, and any layout of the sampler, clkgen and bias.
