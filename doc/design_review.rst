Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. They
worked concrete cases through it by hand and reported only faults that they could show. The plan was
then fixed, and every fix below is in the first cut of the circuits. A second reading of the plan gave
four more cases (S1 to S4), and the review of the first cut gave R1 to R10 (R11 belongs to the model,
which is not built yet). Each row names the run that covers it and what that run shows today: a make
target where one is named, otherwise the CI sign-off run (``signoff run signoff/rimscale.toml``) of
2026-12-20. Figures of the rows DR1 to S4 come from the first cut's schematic where the row says so;
figures of R1 to R10 come from the current circuit, simulated with the drawn capacitor array and OTA
extracted unless the row says otherwise.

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
     - ``make review-guardband`` gives the drift of the worst error from 27 C, 1.8 V to -40 C and 85 C
       at 1.7 V and 1.9 V for codes 0 to 7 at each process. The first cut took a table per process,
       which R2 replaced by one table for every part; see R2 for today's table and the residue rows.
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
     - At ss_cold: sampling path 24.6 to 27.6 ohm, summing-node reset 30.3 ohm (91 ohm in the first
       cut, widened for R7), DAC 159 (VREFP), 129 (VREFN) and 156 ohm (VCM), all within 50 and 200 ohm. At tt the DAC switches are 141, 112 and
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
     - The first cut gave 309 to 337 uV. After R1 and R8 the figures are in the R1 row; the next
       stage's own kT/C is still printed beside them.
   * - DR13 sub-unit size
     - minor
     - A 250 fF sub-unit is about 11 um square. The first cut used 11.03 um squares; with the 1 pF unit
       of R1 the sub-units are 500 fF, 15.65 um squares.
     - mdac_caps ratio row
     - See R9.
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

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 12 8 30 25 25

   * - Finding
     - Severity
     - Failing case and fix
     - Test or run
     - What it shows today
   * - R1 noise
     - blocking
     - The first cut gave 309 to 337 uV at 85 C against 250 uV, led by the folding sinks, with 0.65 pF
       of input pair on each summing node. The unit capacitor is now 1 pF (two 15.65 um sub-units), the
       sinks run at a gm/Id near 5 (55.5 um by 3 um), the common-mode half of the sink has a quarter of
       its gate, the pair is 300 um by 0.5 um, and every OTA current is 1.5 times the first cut's to keep
       the settling with the larger load.
     - noise_2vpp at 85 C on every corner (noise bench)
     - At 85 C: 208.6 uV at tt, 203.7 uV at ss_cold and 219.3 uV at ff_hot against 250 uV (sampled kT/C
       108.6 to 124.6 uV, amplify phase 172.3 to 180.5 uV; summing-node load besides the capacitors
       0.68 to 0.72 pF). The drawn OTA is simulated finger by finger, so .noise lists each finger on its
       own; on the schematic OTA at ff_hot each sink half gave about 125 uV and each input device
       127 uV at the output, now about equal.
   * - R2 trim reads the process
     - serious
     - The search took its guard bands from the process of the run, which a tester cannot know. One table,
       the largest drift of each code over tt, ss_cold and ff_hot, now serves every part.
     - ``make review-guardband``; residue rows at three temperatures on every corner
     - The guard-band run (drawn array extracted, OTA schematic) gives 7.40, 4.29, 2.69, 1.39, 0.87,
       0.89, 0.98 and 3.44 mV for codes 0 to 7, the table in rimscale/trim.py. The trim picks code 2 at every corner, and the residue rows meet 4 mV at every corner and
       temperature, worst 3.37 mV (both ranges) at ss_cold and 85 C; 0.05 mV at tt, 27 C. The table
       has not been characterised again on the extracted OTA (pending list).
   * - R3 ramp error is aperture delay
     - minor
     - The ramp compared each residue with the input at the fall of ph1e. It now finds the aperture
       delay of each range from its record, prints it, and compares with the input at that instant; the
       input's corners lie 10 ns past the sampling instants.
     - ramp bench (aperture_delay_1vpp_ns, aperture_delay_2vpp_ns, residue_error_*)
     - Aperture delay -0.32 ns (1 Vpp) and -0.22 ns (2 Vpp) at tt, -0.45 and -0.39 ns at ss_cold,
       -0.24 and -0.25 ns at ff_hot. Residue error against the input at that instant: 1.24 and 0.32 mV
       at tt, 2.58 and 0.93 mV at ss_cold, 4.78 and 2.48 mV at ff_hot, the largest at the steep steps
       between the ramp's segments; on the ramp segments at tt it is below 0.6 mV.
   * - R4 device stress
     - serious
     - Nothing checked device voltages. ``make review-stress`` prints the largest gate-source, gate-drain
       and drain-source voltage of every transistor over full-scale conversions after warm-up, read from
       the simulated netlist, so it covers the extracted blocks too.
     - ``make review-stress`` (ff_hot, ss_cold); the stress bench at the crossings
     - ss_cold: no transistor above 1.95 V (worst 1.84 V). ff_hot: 98 transistors between 1.95 and
       2.01 V after the fixes in Design failures, "Device stress in the clock generator, the decode and
       the latches", 70 of them in the latches. The row stays open in the pending list.
   * - R5 offset under mismatch
     - serious
     - No residue run had mismatch. ``make review-mismatch`` runs the trim sequence at the mid code over
       10 fixed seeds at tt and splits each sample's error into an offset and a gain-like part.
     - ``make review-mismatch``
     - At tt, mid code, drawn array and OTA extracted: the residue offset has a spread of 9.3 mV (sigma),
       the same in both ranges within 0.1 mV, so it comes from the summing node. Input-referred that is
       2.33 mV in the 1 Vpp range (mean -0.94 mV, largest -5.45 mV) and 4.68 mV in the 2 Vpp range
       (mean -1.89 mV, largest -10.9 mV). The gain-like part is 0.34 to 0.91 mV. Nine of the ten
       samples pass 4 mV of residue error, the worst 22.7 mV (seed 4); an earlier run on the first
       resized OTA gave 5.6 mV sigma and 14.0 mV worst. The redundancy takes an offset of this size,
       but it is listed in the pending list.
   * - R6 generated bench
     - minor
     - scripts/flash_bench.py now uses whole-word names and one short function a step. It writes the
       same deck as before, byte for byte, except the record, which now ends 10 ns after the last strobe
       instead of 5 ns so that ph2d is always inside it. The encoder comment names CLK.
     - flash rows
     - Identical figures at tt and ss_cold before and after the rewrite (46 figures compared).
   * - R7 sampling skew
     - serious
     - The MDAC sampled up to 0.75 ns before the fall of ph1e and the flash 0.14 to 0.21 ns after it. The
       summing-node reset is 48 um and opens on its own copy of ph1e, four inverter stages later, with
       the strobe. A longer delay put the reset opening inside the latch regeneration, whose kick-back
       reached the MDAC sample (Design failures, "Latch kick-back on the MDAC sample").
     - ``make review-skew``: skew bench at every corner, tones bench at ss_cold
     - Final circuit at tt: MDAC instant -0.32 ns (1 Vpp) and -0.22 ns (2 Vpp) after the fall of ph1e,
       flash -0.14 and +0.11 ns, skew 0.18 and 0.33 ns, within 0.5 ns. The offset grid of that run was
       0.25 ns, so the flash instant carries about 0.1 ns of quantisation; the bench now uses
       0.125 ns. The runs at ss_cold and ff_hot on the final circuit timed out on a fully loaded
       machine and are open in the pending list; with the longer reset delay that the kick-back ruled
       out, ss_cold gave 0.22 ns. The whole-stage tones at ss_cold on the final circuit (9.0625 MHz at
       -1 dBFS in the 2 Vpp range, 0.97 of full scale at 9.6875 MHz in the 1 Vpp range, 24 judged
       conversions each) gave no conversion outside the redundancy and no wrong code; the largest
       residues were 0.281 V and 0.438 V, so 0.219 V and 0.062 V of margin are left, and the MDAC's
       aperture delay was -0.36 and -0.49 ns.
   * - R8 noise budget at the wrong corner
     - serious
     - The budget is worked at ff_hot, where the kit's low capacitance makes the estimate largest. The
       noise bench now reads the sampling capacitor from a second instance of the drawn array, so the
       extracted fringe counts as signal capacitance.
     - noise_2vpp at ff_hot
     - 219.3 uV at ff_hot, 85 C, with Cu read as 920.9 fF from the drawn array (the kit's plain
       2 x 15.65 um unit gives 878 fF there).
   * - R9 array edges
     - serious
     - Every sub-unit has its own grounded met3 and met4 ring, so that each capacitor sees the same edges
       whether its neighbour is a dummy or another unit.
     - ratio row (``signoff run signoff/mdac_caps.toml``, extracted)
     - ``signoff run signoff/mdac_caps.toml``: SIGNOFF PASS. Every capacitor extracts to the same value
       (1041.4 fF at tt, 1169.6 fF at ss_cold, 920.9 fF at ff_hot, 42.8 fF of it fringe), so the ratio
       error is 0 ppm at every corner; the bench reads 288 ppm for 0.3 fF added to one capacitor. A
       drawing without the rings between active sub-units gave 72 ppm. DRC (KLayout and Magic) and LVS
       pass, and the planted sub-unit move fails LVS and the ratio row (500,000 ppm).
   * - R10 CI lines
     - minor
     - The drawn blocks add two configurations and their extractions. The trim sequence was cut from
       eight conversions to six, and the start-up record from 930 ns to 780 ns (630 ns left too few
       settled conversions at four crossings).
     - CPU of each run from its log (``make review-cpu``); one whole CI on two cores
     - The sign-off run of the models configuration took 281 CPU-min (user time of the whole run, 48 min
       on 8 cores), against 111 CPU-min for the first cut: every transient now simulates the extracted
       array and OTA, whose parasitics about double the cost of a time point. Per run (ngspice's
       analysis time on a fully loaded machine): ramp 15.6 to 16.0, sfdr 17.9 to 20.7, trim 7.5 to
       9.7, start-up 8.2 to 8.8, ac 8.2 to 10.6 and flash 2.5 to 3.2 CPU-min; the ota configuration
       adds about 22 CPU-min and the mdac_caps configuration under 1. The whole of CI is therefore near
       300 CPU-min against the 200 of the plan, and on a two-core machine it would need about 150 min,
       over CI's 120. A whole ``.ci/run`` on a clean clone took 61 min on 8 cores and 304 CPU-min
       (exit 0). The two-core run was not made. Both are open in the pending list.

Crossed corners
---------------

Each block's shortest bench ran once at the crossings that the specification's ranges allow
(``make review-crossings``, review/crossings.toml, outside CI). The run
was made while the OTA was being reworked (tree of 11:48 to 12:30), before the final OTA currents,
the reset delay and the stress fixes, all on the schematic. At every crossing (ss, 1.7 V, -40 C; ff,
1.7 V, 85 C; sf and fs at 1.7 V, -40 C and at 1.9 V, 85 C; ff with high R and C at 1.9 V, -40 C; ss
with low R and C at 1.7 V, -40 C) the clock generator kept its orderings (non-overlap 0.43 ns or more,
ph1 after the latest decision), the switches stayed within 50 ohm (sampling) and 200 ohm (DAC, reset),
the flash thresholds within 2.6 mV and the phase margins above 74 degrees. Start-up gave no figure at
four crossings (ss_1v7_m40, sf_1v7_m40, fs_1v9_85, ss_rc_low), because the 630 ns record left too few
settled conversions, though the stage settled after 8 or 9 cycles; the record is now 780 ns. The stress
check found transistors above 1.95 V at every crossing (worst 2.38 V at ff_rc_high), which led to the
fixes of R4. The table is to be made again on the final circuit (pending list).
