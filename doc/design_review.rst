Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. They
worked concrete cases through it by hand and reported only faults that they could show. The plan was
then fixed, and every fix below is in the first cut of the circuits. A second reading of the plan gave
four more cases (S1 to S4). Each row names the run that covers it and what that run shows today: a make
target where one is named, otherwise the CI sign-off run (``signoff run signoff/rimscale.toml``) of
2026-12-20. Every figure is from the schematic, with estimated wire loads.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 12 8 30 25 25

   * - Finding
     - Severity
     - Failing case and fix
     - Test or run
     - What it shows today
   * - DR1 trim drift
     - blocking
     - The lowest code that meets 4 mV at 27 C, 1.8 V misses it at 85 C, because one code step moves gm
       by 6 to 12% and the temperature range costs about 15%. The trim search at 27 C, 1.8 V now
       aims at 4 mV less a guard band that covers the drift to 1.7 to 1.9 V and -40 to 85 C.
     - residue rows at -40, 27 and 85 C on every corner (trim bench); ``make review-guardband``
     - ``make review-guardband`` (schematic) gives the drift of the worst error from 27 C, 1.8 V to
       -40 C and 85 C at 1.7 V and 1.9 V for codes 0 to 7: 6.03, 4.12, 2.32, 0.94, 0.55, 0.43, 0.17
       and 0.27 mV at tt, 52.1, 5.89, 3.95, 2.82, 0.61, 0.31, 0.11 and 0.03 mV at ss and 11.8, 6.76,
       1.06, 0.80, 0.63, 0.58, 0.58 and 0.58 mV at ff. These are the per-code guard bands of the trim
       search for each process. The trim picks code 2 at tt and ff_hot and code 3 at ss_cold, and the
       residue rows meet 4 mV at every corner and temperature, worst 3.00 mV (1 Vpp) and 2.89 mV
       (2 Vpp) at ss_cold and 85 C. A single band taken from tt left 5.35 mV there.
   * - DR2 generator gain
     - serious
     - A 625 mV threshold is above Vref, so the input share must fall. Generators of 16 units take the
       input on 16 units (gain 1) in the 1 Vpp range and on 12 (gain 0.75) in the 2 Vpp range, with
       references on 2, 6, 10 and 3, 9, 15 units.
     - flash bench prints each generator's gain beside each threshold error; mismatch rows over 10 seeds
     - Every generator's gain is 0.978 (1 Vpp) and 0.735 (2 Vpp) at ss_cold, the same in all twelve,
       because the top-plate parasitic divides input and references alike. Threshold errors are at most
       1.2 mV (1 Vpp) and 2.8 mV (2 Vpp) at the corners, and 27.4 mV and 35.6 mV over ten mismatch
       samples (limits 40 and 60 mV).
   * - DR3 mid-rail switches
     - serious
     - At ss, -40 C, 1.7 V a switch near VCM has almost no overdrive. The OTA input pair is PMOS lvt
       with the summing nodes near 0.5 V, and the DAC switches are lvt (PMOS at VREFP, NMOS at VREFN,
       a CMOS pair at VCM).
     - ``make review-switches`` (bench switches at ss_cold, tt, ff_hot)
     - At ss_cold: sampling path 24.5 to 27.5 ohm, summing-node reset 91 ohm, DAC 159 (VREFP),
       129 (VREFN) and 156 ohm (VCM), all within 50 and 200 ohm. At tt the DAC switches are 141, 112 and
       41 ohm, at ff_hot 134, 104 and 28 ohm.
   * - DR4 decision timing
     - serious
     - The DAC applied the previous code when ph2 rose before the latches decided. The latch outputs are
       both low in reset, a capacitor's DAC switch closes only when both of its latches have decided,
       and the generators take their references on ph2d, after the latest decision.
     - ``make review-alternating`` (+0.85 V and -0.74 V alternating at ss_cold); flash bench at ss_cold
       prints decision time and ph2d
     - ``make review-alternating`` at ss_cold, mid code, whole stage: error 0.61 mV for +0.85 V
       after -0.74 V and 0.14 mV the other way, no wrong code. ``make review-flash``: the latest latch
       decision with 1 mV at the latch comes 1.05 ns after the strobe, and ph2d rises 4.66 ns after it.
   * - DR5 range change
     - serious
     - RANGE reached three blocks at different moments. It is registered into range_q on the rise of
       ph2, and the encoder reports with each code the range that the conversion used.
     - ramp bench: RANGE toggles inside ph1 and inside ph2 in both directions
     - No failure at tt, ss_cold or ff_hot (``signoff run``), with RANGE toggled inside ph1 and
       inside ph2 in both directions. An earlier version of the encoder bridge flagged one of those
       conversions wrongly, which the ramp caught (Design failures, "Encoder flag one conversion early after a range change").
   * - DR6 switch in series
     - serious
     - Capacitors that shared a booster left an unbootstrapped switch in series with each plate. Each
       capacitor and side now has its own bootstrapped switch, and one booster drives the two switches
       of one side and one group.
     - ``make review-switches`` sweeps the sampling path from 0.4 to 1.4 V; sfdr at every corner
     - The sampling path varies by 3.0 ohm at ss_cold and 3.3 ohm at ff_hot over 0.4 to 1.4 V
       (limit 10 ohm). SFDR is 80.5 dB at tt, 71.2 dB at ss_cold and 80.4 dB at ff_hot (limit 66 dB).
   * - DR7 ac operating point
     - serious
     - In .op the switched-capacitor nodes float, so the output common mode ran to a rail. The ac deck
       runs a clocked transient first and holds those nodes at their settled voltages for .op and .ac.
     - ac bench prints both output common modes
     - The operating-point output common mode is within 0.2 mV of the transient one at every
       corner and code (0.904 V and 0.904 V at ff_hot, code 4). The worst differential phase margin is
       81.1 degrees and the worst common-mode one 77.9 degrees.
   * - DR8 SFDR untrimmed
     - serious
     - A part trimmed to a low code has a larger gain-like residue error than at the mid code. The sfdr
       bench runs the same trim search and converts at the chosen code.
     - sfdr bench prints the code that it used
     - The sfdr bench used code 2 at tt and ff_hot and code 3 at ss_cold, and gave 80.5, 71.2 and
       80.4 dB. At ss_cold the largest spur is in bin 31.
   * - DR9 model gaps
     - serious
     - The model lacked charge injection, switch and reference terms. It will take a static offset and
       gain error from a long-ph2 MDAC run and tau and slew from a closed-loop step.
     - model_agreement at every corner
     - Not built yet: the model is listed in the pending list.
   * - DR10 CI time
     - serious
     - The per-run limits times the runs that the rows force came to 164 to 182 CPU-min. Faults are aimed
       at short benches, and transients start from an initial condition on the common-mode loop.
     - CPU time of each run, read from its log
     - ``make review-cpu`` after the last CI run: 111 CPU-min of simulation in all, and the whole CI run
       took 114 CPU-min and 20 minutes on 8 cores. The ramp (6.8 to 7.0 against 6 min), start-up (4.4
       to 4.7 against 2 min) and the ac deck (2.2 and 2.5 against 2 min at tt and ss_cold) are over the
       plan's table, and every other run is within it.
   * - DR11 bubble rule
     - minor
     - A majority vote differs from the ones count that the DAC subtracts. The encoder counts ones.
     - logic bench over all 64 words in both ranges
     - The encoder counts ones (rtl/encoder.sv), and the ramp checks every code against the ones count of
       T. The logic bench is not built yet and is listed in the pending list.
   * - DR12 noise margin
     - minor
     - The estimate came close to the limit at ff_hot, and the contributors and band were not fixed. The
       figure holds sampled kT/C and the amplify-phase noise from .noise over 1 kHz to 10 GHz, and the
       next stage's own kT/C is printed beside it.
     - noise_2vpp at 85 C on every corner
     - The estimate is 315 uV at tt, 309 uV at ss_cold and 337 uV at ff_hot, all at 85 C, against
       250 uV: sampled kT/C 163 to 192 uV and amplify-phase noise 262 to 277 uV, led by the folding
       sinks. The OTA input pair adds 0.61 to 0.65 pF to each summing node, six times the plan's
       estimate. The next stage's own kT/C (66 to 75 uV) is printed beside the figure. The row is in
       the pending list.
   * - DR13 sub-unit size
     - minor
     - A 250 fF sub-unit is about 11 um square. The array uses 11.03 um squares.
     - mdac_caps ratio row once drawn
     - The layout is not drawn yet.
   * - S1 trim on a held input
     - serious
     - A repeated DC residue hides most of the settling error, because the next stage's capacitor starts
       ph2 near the same value. The trim search, the guard-band run and the residue rows measure the
       largest residue of each sign directly after one of the other sign, in both ranges, and report the
       worst.
     - trim and guardband benches
     - The sequence alternates between +0.97 and -0.97 of full scale in each range.
   * - S2 range flag at a range change
     - serious
     - An encoder that registers T and RANGE together flags the conversion at a range change with the
       next range. rimscale exports RANGE_Q, the encoder registers on the rise of CLK and delays RANGE_Q
       by one conversion, and the ramp counts wrong flags.
     - ramp bench (failures_flag_1vpp, failures_flag_2vpp); logic bench once built
     - No wrong flag at any corner. The ramp found a double clock edge in the encoder bridge on a
       range change inside ph1, which is fixed (Design failures, "Encoder flag one conversion early after a range change").
   * - S3 next-stage sampling phase
     - serious
     - The bench's next stage sampled on the internal ph2, which the real stage two does not get. rimscale
       exports PH2E, which falls before ph2, and the benches drive the next stage only from it, with its
       wire load. The next stage samples on its bottom plate, so the stored residue is fixed at the fall
       of PH2E.
     - every stage bench
     - ``make review-clock``: the strobe, and with it the DAC switches, stays on until 0.22 ns (ff_hot)
       to 0.32 ns (ss_cold) after PH2E falls.
   * - S4 ac operating point through 1 Tohm
     - serious
     - GMIN and switch leakage across a 1 Tohm holding resistor leave the common-mode control node where
       leakage takes it. The ac deck holds the nodes through large inductors, which have no DC drop, and
       fails if the two output common modes differ by more than 20 mV.
     - ac bench
     - The held .op reproduces the transient output common mode within 0.2 mV at every corner
       and code, so the 20 mV check has not fired.
