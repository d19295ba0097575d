Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. They
worked concrete cases through it by hand and reported only faults that they could show. The plan was
then fixed, and every fix below is in the first cut of the circuits. A second reading of the plan gave
four more cases (S1 to S4), and the review of the first cut gave R1 to R11. The review of the drawn
core gave R12 to R23, and the rows of the last table are those worked so far, with C1 from a later
reading of the ac bench. Each row names the run that covers it and what that run shows today: a make
target where one is named, otherwise the CI sign-off run (``signoff run signoff/rimscale.toml``) of
0919202, whose figures are those of the run of b931bc0. Figures of the rows DR1 to S4 come from the
first cut's schematic where the row says so;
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
     - ``make review-alternating`` of 2026-12-21 on the redrawn OTA, at ss_cold, mid code, whole stage
       with the drawn array and OTA extracted: error 0.26 mV for +0.85 V after -0.74 V and 0.02 mV the
       other way, no wrong code. ``make review-flash``: the latest latch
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
       (limit 10 ohm). SFDR is 88.5 dB at tt, 81.0 dB at ss_cold and 84.2 dB at ff_hot (limit 66 dB, CI
       run of 0919202).
   * - DR7 ac operating point
     - serious
     - In .op the switched-capacitor nodes float, so the output common mode ran to a rail. The ac deck
       runs a clocked transient first and holds those nodes at their settled voltages for .op and .ac.
     - ac bench prints both output common modes
     - CI run of 0919202: the operating-point output common mode is within 0.3 mV of the transient one
       at every corner and code (0.907 V and 0.907 V at ff_hot, code 4). The worst differential phase
       margin is 84.95 degrees and the worst common-mode one 63.75 degrees (ss_cold, code 7).
   * - DR8 SFDR untrimmed
     - serious
     - A part trimmed to a low code has a larger gain-like residue error than at the mid code. The sfdr
       bench runs the same trim search and converts at the chosen code.
     - sfdr bench prints the code that it used
     - CI run of 0919202: the sfdr bench used code 2 at every corner and gave 88.5 dB (tt), 81.0 dB
       (ss_cold) and 84.2 dB (ff_hot), the largest spur in bin 23 at each.
   * - DR9 model gaps
     - serious
     - The model lacked charge injection, switch and reference terms. It takes a static offset and gain
       error per range from an MDAC run with a 20 ns longer amplify phase, and tau and slew from the
       closed-loop steps of the same run.
     - model_agreement at every corner, printed with and without the static term
     - CI run of 0919202: the model agrees with the transistors within 0.022 mV (tt), 0.026 mV
       (ff_hot) and 0.198 mV (ss_cold), and within 0.61, 0.42 and 0.52 mV without the static term. At
       ss_cold the settling fit is the largest term.
   * - DR10 CI time
     - serious
     - The per-run limits times the runs that the rows force came to 164 to 182 CPU-min. Faults are aimed
       at short benches, and transients start from an initial condition on the common-mode loop.
     - CPU time of each run, read from its log
     - See R10: the whole CI on two cores took 85.9 CPU-min and 45.9 min (clean clone of 0919202),
       every fault included.
   * - DR11 bubble rule
     - minor
     - A majority vote differs from the ones count that the DAC subtracts. The encoder counts ones, and
       the model encodes the same way (coarse_code in rimscale/model.py).
     - logic bench over all 64 words in both ranges; planted fault majority_vote
     - CI run of 0919202: no vector disagrees over the 128 conversions, and no output is unknown
       after reset. The planted majority vote differs from the ones count on 51 of the 64 words (the
       34 of this row counted the ones of the corrected word; the planted rule encodes the position
       of its transition) and fails the logic row.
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
     - ramp bench (failures_flag_1vpp, failures_flag_2vpp); logic bench, with RANGE_Q changed between
       consecutive words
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
       four sink halves run at a gm/Id near 5 (29.5 um by 1.5 um each), the pair is 300 um by 0.5 um,
       and every OTA current is 1.5 times the first cut's to keep the settling with the larger load.
     - noise_2vpp at 85 C on every corner (noise bench)
     - CI run of 0919202, at 85 C: 213.5 uV at tt, 205.5 uV at ss_cold and 227.7 uV at ff_hot against
       250 uV (sampled kT/C 108.5 to 124.4 uV, amplify phase 174.6 to 190.7 uV; summing-node load
       besides the capacitors 0.66 to 0.71 pF). At ff_hot the largest contributors at the output are
       the four sink halves (137 to 139 uV each) and the input pair (130 uV each); the cascode boosters
       are among the other devices (``make signoff-plots``).
   * - R2 trim reads the process
     - serious
     - The search took its guard bands from the process of the run, which a tester cannot know. One table,
       the largest drift of each code over tt, ss_cold and ff_hot, now serves every part.
     - ``make review-guardband``; residue rows at three temperatures on every corner
     - The guard-band run of 2026-12-21 on the redrawn OTA (drawn array and OTA extracted) gives 63.38,
       4.57, 2.08, 1.54, 0.93, 0.65, 0.41 and 0.37 mV for codes 0 to 7, the table in rimscale/trim.py.
       Codes 0 and 1 settle too slowly at ss and -40 C, so their bands exceed the limit. The trim picks
       code 2 at every corner. In the CI run of 0919202 the residue rows, read at the fall of PH2E with
       full-scale inputs, meet 4 mV at every corner and temperature, worst 2.86 mV (1 Vpp) and 2.67 mV
       (2 Vpp) at ss_cold and 85 C.
   * - R3 ramp error is aperture delay
     - minor
     - The ramp compared each residue with the input at the fall of ph1e. It now finds the aperture
       delay of each range from its record, prints it, and compares with the input at that instant; the
       input's corners lie 10 ns past the sampling instants.
     - ramp bench (aperture_delay_1vpp_ns, aperture_delay_2vpp_ns, residue_error_*)
     - CI run of 0919202: aperture delay -0.43 ns (1 Vpp) and -0.32 ns (2 Vpp) at tt, -0.58 and
       -0.47 ns at ss_cold, -0.37 and -0.28 ns at ff_hot; the generators' RC of R7 loads the input
       lines and adds about 0.1 ns. Residue error against the input at that instant: 0.39 and 0.49 mV at
       tt, 0.29 and 0.61 mV at ss_cold, 0.17 and 0.13 mV at ff_hot.
   * - R4 device stress
     - serious
     - Nothing checked device voltages. ``make review-stress`` prints the largest gate-source, gate-drain
       and drain-source voltage of every transistor over full-scale conversions after warm-up, read from
       the simulated netlist, so it covers the extracted blocks too.
     - ``make review-stress`` (ff_hot, ss_cold); the stress bench at the crossings
     - Runs of 2026-12-21, schematic with the array and OTA extracted: on the redrawn OTA no transistor
       is above 1.95 V at ff_hot (worst 1.942 V, a bootstrap follower) or ss_cold (1.870 V); on the
       circuit before the OTA was redrawn none was at any of the eight crossings (1.741 to 1.950 V),
       which have not been run again. About 31 mV of the first 2.01 V was trapezoidal ringing, so
       the stress deck integrates with gear; the rest was fixed in the latches, the decode, the
       generators' clocks, the clock generator, the reset delay and the bootstrap (Design failures,
       "Device stress in the clock generator, the decode and the latches"). At 1.9 V the margin is thin:
       ff_rc_high reaches 1.9497 V at a latch output stage and a zero-decode device, sf_1v9_85 1.946 V
       and fs_1v9_85 1.947 V.
   * - R5 offset under mismatch
     - serious
     - No residue run had mismatch. ``make review-mismatch`` runs the trim sequence at the mid code over
       10 fixed seeds at tt and splits each sample's error into an offset and a gain-like part.
     - ``make review-mismatch``
     - At tt, mid code, drawn array and OTA extracted (run of 2026-12-21 on the redrawn OTA): the
       residue offset has a spread of 6.5 mV (sigma), the same in both ranges within 0.1 mV, so it comes
       from the summing node. Input-referred that is 1.62 mV in the 1 Vpp range (mean 0.50 mV, largest
       3.59 mV) and 3.23 mV in the 2 Vpp range (mean 1.01 mV, largest 7.18 mV). The gain-like part is
       0.13 to 0.49 mV. Five of the ten samples exceed 4 mV of residue error, the worst 14.8 mV (seed 4).
       The first drawn OTA gave 5.5 mV sigma and four samples over 4 mV. The redrawn one's sinks are
       half as long, so their threshold mismatch is probably larger, but a sigma from ten samples has a
       standard error near 24%, so the two figures are not shown to differ. The redundancy takes an
       offset of this size, but it is listed in the pending list.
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
       reached the MDAC sample (Design failures, "Latch kick-back on the MDAC sample"). The MDAC's lead
       is the RC of its switches and summing node, while the reference generators followed the input
       within 0.02 ns, so each generator now takes the input through its own 510 ohm and 0.3 pF, about
       0.31 ns of lag at ss_cold (Design failures, "Sampling skew at ss_cold over budget").
     - ``make review-skew``: skew bench at every corner, tones bench at ss_cold
     - Circuit before the OTA was redrawn (runs of 2026-12-21, offset grid 0.125 ns, schematic with the
       array and the first drawn OTA extracted), not run again since: skew 0.01 and 0.03 ns at tt (1 Vpp
       and 2 Vpp), 0.18 and 0.20 ns at ss_cold, -0.06 and
       -0.04 ns at ff_hot, where the MDAC samples 0.42 and 0.31 ns (tt), 0.57 and 0.48 ns (ss_cold) and
       0.38 and 0.28 ns (ff_hot) before the fall of ph1e. Before the generators' RC it was 0.57 and
       0.60 ns at ss_cold. The whole-stage tones at ss_cold (9.0625 MHz at -1 dBFS in the 2 Vpp range,
       0.97 of full scale at 9.6875 MHz in the 1 Vpp range) gave no conversion outside the redundancy and
       no wrong code; the largest residues were 0.282 V and 0.437 V, so 0.218 V and 0.063 V of margin
       are left, and the MDAC's aperture delay was -0.47 and -0.59 ns.
   * - R8 noise budget at the wrong corner
     - serious
     - The budget is worked at ff_hot, where the kit's low capacitance makes the estimate largest. The
       noise bench now reads the sampling capacitor from a second instance of the drawn array, so the
       extracted fringe counts as signal capacitance.
     - noise_2vpp at ff_hot
     - CI run of 0919202: 227.7 uV at ff_hot, 85 C, with Cu read as 920.9 fF from the drawn array (the
       kit's plain 2 x 15.65 um unit gives 878 fF there).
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
     - The drawn blocks add two configurations and their extractions, and the first drawn OTA doubled
       the cost of every transient. The trim sequence was cut from eight conversions to six, the
       start-up record from 930 ns to 780 ns (630 ns left too few settled conversions at four
       crossings), the OTA was drawn again with wider fingers, and the stage transients run on KLU.
     - CPU of each run from its log (``make review-cpu``); one whole CI on two cores
     - A whole ``.ci/run`` on a clean clone of c5b29de on two cores (``taskset -c 0,1``, empty HOME) took
       75.5 min and 138.5 CPU-min (user and system time of the whole run), against 200 CPU-min and
       CI's 120 min. Its one failure, the swapped_reference_unit patch, which no longer applied to the
       reworked flash, was fixed in the next commit; its three flash runs add about 5 CPU-min. Per run
       (ngspice's analysis time, which on two busy cores is the CPU time): ramp 4.3, sfdr 7.9, trim
       2.4, start-up 2.4, ac 4.7, flash 1.6, noise 0.3 and model 2.4 CPU-min, 107.5 CPU-min for the
       simulations of the models configuration. The cuts are in Design failures, "CI time with the
       drawn core": wider OTA fingers, KLU with a 1 ns step ceiling, one clocked cycle in the ac bench
       and a trim search that starts at code 2. The ac bench (4.7 against the plan's 2) and start-up
       (2.4 against 2) are over their lines of the plan's table, and every other run is within its line.
       With the redrawn OTA and the full-scale trim inputs the CI run of b931bc0 (clean clone, eight
       cores, empty HOME, nothing else running) took 161.4 CPU-min and 26.8 min. By analysis time the
       models configuration's simulations took 134.6 CPU-min (trim 34.7, sfdr 26.8, ac 20.8, flash 20.2,
       ramp 12.3, model 10.1, start-up 8.2 and noise 1.6) and the ota configuration's 7.9 CPU-min, which
       sweeps only the 2 Vpp range of its row. The trim bench grew most, with ten conversions a run
       instead of six. The CI run of 6b1df5d (same simulations, eight cores) took 211.4 CPU-min and
       38.5 min on a host where every ngspice run took about a third longer (the ota configuration's ac
       run at tt: 224 s against 147 s, and 120 s alone on an idle host). The trim and sfdr searches now
       skip codes whose guard band exceeds the limit, which no error can pass: twelve runs, 15.4 CPU-min
       in that run. A whole ``.ci/run`` on a clean clone of 2812e8e on two cores (``taskset -c 0,1``,
       empty HOME) then passed every configuration in 44.0 min and 82.1 CPU-min, and one of 0919202
       in 45.9 min and 85.9 CPU-min. On two cores each ngspice run takes a third to a half of its time on
       eight busy cores: in the run of 2812e8e the models configuration's ac run at tt took 3.3 min
       (8.9 min in the run of 6b1df5d) and that configuration's simulations 63.2 CPU-min (177.8 in the
       run of 6b1df5d, 134.6 in that of b931bc0).
   * - R11 fault on a drawn array
     - serious
     - A feedback capacitor with one sub-unit too few in the schematic alone is not seen once every row
       simulates the extracted array: LVS fails instead of the model row. The planted fault
       short_feedback_cap changes the layout script and the schematic alike, and its build step draws
       the array again.
     - [[fault]] short_feedback_cap, aimed at model_sndr
     - The patch drops one Cf sub-unit from the layout script and the schematic, LVS still matches,
       the extracted Cf is 520.7 fF, and the model's SNDR falls to 19.5 dB at tt against 56 dB; the
       CI run's fault check counts the row as failed.

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 8 30 25 25

   * - Finding
     - Severity
     - Failing case and fix
     - Test or run
     - What it shows today
   * - R12, R13 residue read, OTA gain
     - blocking
     - A late read hid a 0.75% gain error. Residues are read at the PH2E fall with full-scale inputs,
       and the OTA's cascodes are boosted.
     - residue rows
     - Worst 2.86 mV, ss_cold, 85 C.
   * - C1 common-mode margin
     - serious
     - The dead-loop method read 68.7 degrees where a break at the CMFB gates gave 58.4. The loop now
       breaks at cmgate.
     - cm_phase_margin
     - 63.75 degrees worst, ss_cold, code 7.
   * - R16 encoder hold
     - serious
     - T falls 0.50 ns after the CLK rise, while the encoder's SDC assumed 10 ns. Its minimum input
       delay is now 0.50 ns.
     - slack_fast
     - T hold slack 0.55 ns at the fast corner.

Crossed corners
---------------

Each block's shortest bench ran once at the crossings that the specification's ranges allow
(``make review-crossings``, review/crossings.toml, outside CI), on the circuit of 2026-12-21 before the
OTA was redrawn, with the drawn array and the first drawn OTA extracted, and has not been run again:
ss, 1.7 V, -40 C; ff, 1.7 V, 85 C; sf and fs at 1.7 V, -40 C and at
1.9 V, 85 C; ff with high R and C at 1.9 V, -40 C; ss with low R and C at 1.7 V, -40 C. All 152 checks
of the table work. At every crossing the clock generator kept its orderings (ph1 falls after the latest
decision, the DAC is held until the next stage has sampled) with 0.46 ns or more of non-overlap, the
switches stayed within 50 ohm (sampling, 37.0 ohm at most) and 200 ohm (DAC and reset, 184.8 ohm at
most), the flash thresholds within 1.64 mV (1 Vpp) and 3.00 mV (2 Vpp), start-up took 5 to 7 cycles,
the phase margins were 80.8 degrees or more and the common-mode margins 66.4 degrees or more
(fs_1v7_m40), and no transistor exceeded 1.95 V (worst 1.9497 V at ff_rc_high).

Three things failed at the crossings on the way. The 1.9 V corners put transistors over 1.95 V (sf_1v9_85
1.970 V and ff_rc_high 1.964 V at the latch's output inverter, whose input dipped 71 mV below ground as
the latch reset, fs_1v9_85 1.958 V in the MDAC's reset delay), which the latch, clock-generator, reset
delay and decode changes of R4 mended. The generators' RC of R7 first raised three crossings to 1.973 V
as a bare resistor, and its capacitor mended that. The ac bench ran out of its 15 minutes at
ff_rc_high, where every operating point needs gmin stepping; it needs 20 to 25 minutes there and the
crossed-corner configuration triples the time-outs (Design failures, "ac bench too slow at one crossed
corner"). The first crossed-corner run, on the tree before the final OTA, reset and clock changes, had
left start-up undecided at four crossings with a 630 ns record (now 780 ns).
