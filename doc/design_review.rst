Design review
=============

The plan was reviewed before design work by readers who had no part in it,
working concrete cases at the worst corner. Each fault they could show is a
row below, with the fix taken and the test or run that covers it. A second
reading of the plan and the specification added row 9.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold and 1.14 V a minimum-length NMOS or PMOS switch at 0.6 V
       is barely on (15 kohm against 0.8 kohm at the ends), which gives a
       7.5 ns tracking constant, HD3 near -26 dBc and a flip-around pole
       under the loop crossover. The output short was a lone NMOS.
     - high
     - Every mid-rail switch (input, flip-around, output short) is a
       bootstrapped NMOS of 6u/0.13 (its gate held about one VDD above
       the signal by a 10 um x 10 um cap_cmim) with a parallel PMOS of
       3u/0.13, sized at ss_cold. Plain transmission gates would have
       needed 107u NMOS and 160u PMOS for the same change of resistance
       over 0.32 to 0.88 V. p1e and p1e_b drive the output short.
     - ``make review`` (benches/switches.sp, run once at tt outside CI:
       139 to 148 ohm, a change of 8.3 ohm, on every gate); rows sfdr,
       hold and pm_hold at ss_cold in CI. The other three corners were
       run on the gates alone while sizing, not by this target.
   * - 2
     - The ac benches have no valid operating point: cmfb and the hold-phase
       OTA inputs are held only as charge, so a fixed cmfb opens the
       common-mode loop and ngspice falls back to a transient operating
       point.
     - high
     - DC-only fixtures in benches/ac_hold.inc: each output closes to its
       own input through 1 GH in series with vcm_in - vcm_out (and the
       swing), and cmfb is driven through 1 GH from the sensed output level
       less (vcm_out - vbias_cm). The flip-around gates' bootstrap
       capacitors get the 0.87 VDD that they hold in the hold transient,
       also through 1 GH. The swing ends are reached by a dc sweep out
       from zero, since a solution from scratch there falls back to a
       transient operating point that ends away from the swing.
     - dcgain, loop, window and boost print vout_cm, vx_cm and cmfb, to be
       compared with hold at the same corner. They agree within 4 mV at
       tt, ss_cold and ff_cold. At ss_hot vx_cm differs by 6.5 mV, which
       stays open in signoff/pending.
   * - 3
     - The gain budget added the two booster gains. They multiply the two
       halves of a parallel output resistance, so 50 dB unboosted with
       35 dB boosters gives 85 dB, and about 64 dB at the swing ends at
       ss_hot.
     - high
     - Gain is budgeted as a product: at least 55 dB unboosted at zero
       output, each booster at least 45 dB at ss_hot, the swing-end gain
       worked out from the squeezed stacks.
     - rows gain_zero, gain_pos, gain_neg at every corner
   * - 4
     - Headroom was budgeted at ss_cold only, where Vdsat is smallest, and
       left out the booster output stacks.
     - high
     - Stacks are budgeted at ss_hot (Vdsat) and ss_cold (thresholds), fold
       and source nodes about 0.16 V from the rails, long main NMOS
       cascodes, booster output devices near weak inversion.
     - ``make review`` (benches/stacks.sp: Vds - Vdsat of every stack
       device of the main OTA and both boosters at zero output and at both
       swing ends, run once at tt outside CI: lowest -19 mV on M7 and M8,
       which stays open in signoff/pending); rows gain_pos and gain_neg
       at every corner in CI
   * - 5
     - Gating the CMFB phases with run left the output common mode about
       0.1 V off after the start-up count, and the OTA ran open loop with
       floating inputs while run was low.
     - high
     - c1 and c2 run from P1 and P2 whatever run is; while run is low p1e
       stays high, so the sampler is held in reset with its outputs shorted
       and its inputs at vcm_in; C1 = C2.
     - row startup at every corner (the hold bench raises run after eight
       periods). The run of power-down and re-enable is not built yet and
       stands in signoff/pending.
   * - 6
     - The CI run needed about 250 CPU-minutes against a 30 minute aim.
     - high
     - Start-up within 0.5 us in every transient deck, 3.6 us SFDR decks,
       an offset deck of start-up and two samples.
     - CI wall time recorded in the README
   * - 7
     - A noisy model compared with silent transistors fails the 0.5 mV
       agreement for about a fifth of the seeds, and the sampling delay
       alone costs 0.7 to 1.5 mV.
     - high
     - Agreement is computed with model noise off, and the sampling delay
       is a model parameter measured in the same transistor run.
     - not built yet: row model_agree is pending with the model
   * - 8
     - With the cascode-source pole at 1.3 times the booster unity-gain
       frequency, the booster loop keeps only 7 degrees for the booster's
       own folding pole.
     - medium
     - Booster unity-gain frequency aimed at twice beta f_u, the cascode
       source pole at 2.5 times that, both ratios at least 1.5 at every
       corner.
     - rows window_* and pm_boost_* at every corner
   * - 9
     - An output common mode taken from a VDD/2 ladder is 0.57 V at 1.14 V
       and 0.63 V at 1.26 V, against the required 0.6 V, and it moves the
       OTA inputs in hold away from vcm_in.
     - medium
     - vcm_out is the input common mode, sensed through two 150 kohm rppd
       resistors from vinp and vinn and decoupled by cap_cmim, so it is
       0.6 V at every supply.
     - hold and the ac benches print vout_cm at every corner
