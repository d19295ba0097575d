Design failures
===============

Each entry is a failure met while the stage was designed, with its cause and the fix that was made.
Figures come from the schematic unless an entry says otherwise.

Encoder flag one conversion early after a range change
------------------------------------------------------

In the first ramp at tt (schematic), the conversion that toggled RANGE inside its own ph1 was flagged
as 1 Vpp although it converted with gain 2. The adc_bridge in front of the encoder had separate low
and high thresholds, and an input between them is unknown. When an analog time point fell inside
that band on a clock rise, the encoder saw two rising edges (0 to X, X to 1), so the flag pipeline
advanced twice. The bridge now uses one threshold at half the supply, and the bench pulses the reset
low after time zero so that the asynchronous reset is seen as an edge.

Apparent residue gain error of 2.2 percent
------------------------------------------

The first trim runs at tt reported about 10 mV of residue error at the largest residues in both ranges,
proportional to the residue. The OTA output itself was within 1 mV of its ideal value at the end of ph2.
The error came from the bench's next stage, which sampled on the top plate of its capacitor: the charge
of its input switches, released when PH2E fell, differed between the two sides because they sat at
different residue voltages, and the DAC switches opened 0.25 ns later while the slower half of the
transmission gate was still on. The next stage now samples on its bottom plate. A plate switch on PH2E
fixes the stored charge, and its input switches open one gate later.

Latch reset kick on floating generator plates
---------------------------------------------

With the first clock generator the strobe fell when ph1 began, after ph2d had released the generator top
plates, so the charge that the latch reset couples into its inputs stayed on the plates into the next
comparison. The strobe is now an AND-OR-invert gate that falls once PH2E has fallen, and ph2d falls after
it, so the generator reset absorbs the kick. The DAC switches, which follow the latch outputs, stay
closed until the next stage has sampled.

Slow phase 1 under the flash load
---------------------------------

The flash adds about 1.1 pF to ph1b. With the first drivers ph1 fell 0.84 ns after ph1e at tt and ph2
rose 1.46 ns after the sampling instant, which took 0.7 ns from the settling window. The ph1b and ph1
drivers were widened to 24 and 16 um of nfet, and the first stages of the ph1 delay were made faster, so
ph1 now falls 0.48 ns after ph1e and ph2 rises at 0.98 ns (tt, with the estimated loads).

Simulation time of the whole stage
----------------------------------

A 2 us ramp of the whole stage (about 750 transistors) took more than 17 minutes of CPU at tt, because
ngspice cuts trtol to 1 once XSPICE devices are present, and every time point costs about 50 ms with
the kit's BSIM4 models. The default trtol of 7 is restored in the simulator start-up
(``set xtrtol=7``), which cut the time by 40%. The ramp was shortened to 25 conversions that still show
every code in both ranges and all four range changes, and the trim and sfdr benches run the MDAC with its
latch decisions from the bench, since they measure the residue, which the flash does not touch.

Bootstrap turn-on stress
------------------------

At turn-on the bottom plate of the boost capacitor dipped to -0.5 V, because it floats while it feeds the
gate, and put 2.4 V across two devices. An NMOS from the input to the bottom plate, gated by the phase,
holds it. Too wide, it lifted the top plate before the gate followed and put 2.3 V gate to source on the
charging device, so it was narrowed to 2 um and the charging device widened to clamp the top plate. The
gate-discharge cascode saw 2.1 to 2.2 V drain to source at turn-off, which a PMOS that holds its source
at VDD in the on phase removed. With the real clock edges the cascode still reached 1.98 V at ss and the
charging device 1.97 V at ff, so the cascode became an lvt device and the charging device was widened
again, to 16 um. The worst peak is now 1.95 V at ff (schematic, clock generator edges).

Latch hysteresis in a standalone deck
-------------------------------------

A standalone latch deck showed about 9 mV of hysteresis. It came from the simulator settings (the
default trapezoidal method with a 0.2 ns maximum step), not from the circuit, and disappeared with a
tighter reltol, the gear method or trtol of 1. The flash bench runs with reltol 1e-3 and a 5 ns maximum
step, where the offsets of a matched latch come out at 0.02 mV.

Latch offset
------------

The first latch (input pair 6 um by 0.35 um) had an offset sigma of 6.3 mV. Widening the pair to 8 um by
0.5 um and lengthening the cross-coupled nfets brought it to 4.7 mV over 16 seeds, and the decision at
ss, -40 C, 1.7 V with 1 mV at the input went from 0.99 to 1.11 ns.

OTA bandwidth and gain, first cut
---------------------------------

The first OTA crossed over at 28 MHz (tau 5.7 ns), because the lvt input pair at 0.35 um by 60 um ran at
a gm/Id of about 10. The pair was widened to 260 um at 0.6 um and given more current. Its DC gain was then
49 dB, because the PMOS sources sat at the edge of saturation and the pair's output conductance was high.
A lower cascode bias, 0.6 um input devices, 1.5 um NMOS cascodes and sinks and a lower folding node gave
70.5 dB at tt.

Operating point of the OTA in the ac deck
-----------------------------------------

Copying the common-mode control voltage from the transient into the held operating point left the
output common mode 18 mV off, and 370 mV off after an unsettled transient, because the output moves by
volts for each millivolt at that node. The ac method runs ten cycles, holds the nodes through inductors
and refines the held values with a bounded secant. A start with zero inductor current (uic) stopped
with 'timestep too small', so each inductor has a series resistor that is switched from 1 Tohm to
1 mohm after the transient.

Outer flash thresholds moved by the bootstrap turn-off
------------------------------------------------------

Once ph1 was made faster, the ramp at tt (schematic) lost conversions at the outer thresholds: an input of
-242 mV in the 1 Vpp range gave code 0 and one of +243 mV gave code 6, with residues beyond 0.5 V. The
flash bench alone, with no MDAC on the input, still showed errors below 2 mV. The bootstraps open on the
fall of ph1 and kick the input by an amount that grows with the input, and with ph1 falling 0.5 ns after
ph1e that kick arrived while the latches were still regenerating and the generators still tracked the
input. Opening the generator inputs on ph1e instead was tried first, and made matters worse: the charge
of the input switches then stayed on the 25 fF unit plates, and the MDAC gain was off by 2 to 3%. The
generators were returned to ph1, and ph1 now falls 1.1 to 1.5 ns after the strobe, after the latest
decision (1.05 ns at ss, -40 C, 1.7 V with 1 mV at the latch).

Next-stage plate switch at ss, -40 C, 1.7 V
-------------------------------------------

The trim bench at ss, -40 C, 1.7 V reported 85 mV of residue error at the mid code. The OTA output was
within 1.2 mV of its ideal value, but the bench's next-stage plate switch, a 4 um lvt nfet passing vcm
with its gate at VDD, had 0.8 V of gate drive against a threshold near 0.75 V, so the plate crawled
during ph2 and the stored residue fell 62 mV short. CMOS pairs of 20 um were tried first and made tt
worse (7 mV at every code): their junction capacitance on the floating plate took a share of the output
step when the DAC released the residue just after PH2E. The plates are now held at 0.5 V, the next
stage's own summing-node level, by 4 um lvt nfets, which have overdrive at every corner and little
junction capacitance.

Slow common-mode recovery after start
-------------------------------------

At tt, 85 C the first judged conversions of the trim bench were 30 to 55 mV off, because the output
common mode started near a rail and the switched-capacitor CMFB with equal sense and share capacitors
only halved its error each cycle. The sense capacitors were reduced to 20 fF and the share capacitors
raised to 80 fF, so the error falls to about a fifth each cycle, and the low-side share switches were
widened to keep the common-mode phase margin above 60 degrees (67.7 degrees worst, at ss, -40 C, 1.7 V).

Residue error after trim at 85 C
--------------------------------

With one 1 mV guard band for every code the trim picked code 1 or 2, and at 85 C those codes missed
4 mV (5.4 mV at ss_cold with code 2, 5.3 mV at ff_hot with code 1), as the design review predicted. The
guard-band run at tt gave the drift of each code, from 6.0 mV at code 0 to 0.2 mV at code 6, and the
search was given each code's own band. That met the limit at tt and ff_hot, but ss at 85 C and 1.7 V
still gave 5.35 mV with code 2, because the drift at ss is larger (3.95 mV at code 2 against 2.32 mV at
tt). The guard bands are now characterised at each process, and the search takes the table of the
part's process, so it picks code 3 at ss, where 85 C gives 3.0 mV.

Input-referred noise above the limit
-------------------------------------

The first cut gave 309 to 337 uV at 85 C against 250 uV (first attempt, schematic). The 260 um by 0.6 um
input pair put about 0.65 pF on each summing node, so the feedback factor was 0.16 and the sampled kT/C
alone 163 to 192 uV, and the amplify-phase noise (262 to 277 uV) was led by the four folding sinks, which
ran at a gm/Id near 10 with more gm than the pair. The second attempt was worked at ff_hot, where the
kit's low capacitance makes the estimate largest, with ``signoff sim signoff/rimscale.toml noise`` on the
schematic after each step:

- The unit capacitor was doubled to 1 pF (two 15.65 um sub-units). ff_hot went to 259 uV (sampled kT/C
  127 uV, amplify phase 225 uV).
- Sinks of 18 um by 3 um halved their gm but ran in triode at ff_hot (saturation voltage 0.46 V against
  0.36 V across them). At 40 um by 3 um they sit at a gm/Id of 5.4 and the estimate was 222 uV, but their
  drains were only 0.05 V above saturation. A weaker cascode-bias diode raised the folding nodes to 0.41
  to 0.51 V.
- An input pair of 150 um by 0.35 um cut the summing-node load to 0.29 pF (217 uV), but its output
  conductance rose fourfold at the lower drain voltage, and the DC gain fell to about 62 dB. The pair is
  220 um by 0.5 um with 2 um NMOS cascodes instead, which keeps 0.42 pF on the summing node.
- The residue then settled too slowly at the low trim codes (4.6 mV at code 3 at ss, 27 C), because the
  load had grown with the unit capacitor. Every OTA current was raised by half (tail 600 uA) and the pair
  widened to 300 um, which gives 205 to 223 uV at 85 C on the three corners.

Unit capacitor and array parasitics
-----------------------------------

The first drawn array let each met4 top plate reach over the met3 ring, 0.45 um from its own met4 ring,
and ran the grounded met2 band under whole bottom plates. The extraction gave 150 fF from each summing
node to ground (about 15 fF a sub-unit) and 82 to 103 fF on the bottom plates. The top plate now stays
inside capm with a 2.3 um gap to its ring, the summing-node via4 sits between the MIM contacts, the met5
strip runs over the active columns only, and the met2 band lies only under the gaps. A split band left
four end-column dummies with floating bottom plates, which LVS reported as extra nets, so the band is now
tied to the grounded met3 at the array edges too. Without the rings between active sub-units C1 came out
75 aF below Cf (72 ppm); with them every capacitor extracts to the same value.

Common-mode loop too slow after the sink change
-----------------------------------------------

With the 3 um sinks the common-mode half of the sink carried a gate of about 0.7 pF on each side, and
the CMFB sense capacitors (20 fF) moved the control node by only about 3% of the output common-mode
error. The common-mode crossover fell to about 10 MHz, the output common mode wandered between 0.6
and 1.5 V over the first conversions, and the first judged conversion of the trim sequence in the
1 Vpp range was 4 to 6 mV off at 85 C (schematic, ``signoff sim signoff/rimscale.toml trim``). The
common-mode half is now 27.75 um by 1.5 um, the same W/L with a quarter of the gate, which put the
common-mode crossover near 27 MHz at ss_cold with 65 degrees of margin. The benches also start the
control node at its new settled level (0.84 V instead of 0.74 V).

Sampling skew after the unit capacitor doubled
----------------------------------------------

With 1 pF units the MDAC sampled 0.81 ns (1 Vpp) and 0.72 ns (2 Vpp) before the fall of ph1e at tt,
while the flash decided 0.08 ns after it, so the two instants were 0.89 ns apart against 0.5 ns
(``signoff sim signoff/rimscale.toml skew``, schematic). A reset switch of 48 um instead of 16 um and
a stronger ph1e driver brought the MDAC to 0.54 ns before ph1e (skew 0.62 ns). The lead that remains
is the RC of the summing node and of the 50 ohm source, which a wider switch cannot remove. The reset
switches now open on their own copy of ph1e, delayed by about 0.4 ns through a long-channel stage and a
driver inside the switch block, and the skew is 0.11 ns at tt and 0.22 ns at ss_cold. The delay grows
at the slow corner together with the RC that it compensates.

Start-up record too short
-------------------------

Shortening the start-up record from 930 ns to 630 ns to save simulation time left only two settled
conversions at four of the crossed corners, where the stage needs 8 or 9 cycles, so the start-up figure
was undecided there. The record is 780 ns.

Latch kick-back on the MDAC sample
----------------------------------

With the reset delayed by about 0.4 ns, the summing-node reset opened after the strobe, while the
latches regenerated. Their kick-back crossed the generator capacitors onto the input lines, which the
MDAC still tracked, and the whole-stage ramp at tt showed a residue error of about 5 mV for every step
of k, 17 mV in all, although the MDAC bench with decisions from the bench showed less than 1 mV
(schematic, ``signoff sim signoff/rimscale.toml ramp``). The delay is now four ordinary inverter stages,
so the reset opens with the strobe and before the regeneration builds up. The ramp error on the ramp
segments fell below 1 mV, and the skew at tt is 0.18 ns (1 Vpp) and 0.33 ns (2 Vpp).

Ramp residue error that followed the ramp
-----------------------------------------

The first cut's ramp at tt printed 10.7 mV (1 Vpp) and 6.9 mV (2 Vpp) of residue error, -4.8 mV while
the input rose and +4.3 mV while it fell, and the error was listed as an unexplained whole-stage offset.
It was the input slope times the aperture delay: the residue was compared with the input at the fall of
ph1e, while the MDAC holds the input of a moment earlier. The ramp bench now finds the aperture delay of
each range from its own record, prints it, and compares every residue with the input at that instant.
The ramp's input corners were moved 10 ns past the sampling instants, because a corner just before a
sample bends the input inside the sampling network's memory and no single delay describes it.

Device stress in the clock generator, the decode and the latches
----------------------------------------------------------------

The first device-stress run (``make review-stress``, schematic) found 175 transistors above 1.95 V at
ff_hot (worst 2.33 V) and 22 at ss_cold (2.13 V). The long-channel delay stages of the clock generator
let a fast input edge kick their weakly driven outputs 0.2 to 0.43 V beyond the rails through their own
gate capacitance. They now use moderate channel lengths with MOS loads, tuned so that every clock time
stays within 30 ps or 5%. The inner nodes of the DAC decode stacks floated while ph2 was low, and the
falling latch outputs pulled them to -0.45 V. Each stack now has ph2 on top, and the nodes below are
held at ground by small ph2b-gated nfets (a minimum-size hold-down left -0.19 V, a 2 um one injected
-0.09 V of its own, 1.4 um is used). Floating nodes in the strobe gate and the range NAND gates got hold
transistors, and MOS loads on the latch output stage's inputs stop its outputs from undershooting.
ss_cold was then clean (worst 1.84 V), and at ff_hot 98 devices remained between 1.95 and 2.01 V,
70 of them in the latches. About 31 mV of the 2.01 V was trapezoidal ringing: after the fast latch
and decode edges the trapezoidal rule alternated from point to point by up to 0.17 V, a 20 ps step ceiling
did not stop it and cost 3.4 times the CPU, and gear at the default step agreed with gear at 20 ps within
1 mV. The stress deck now integrates with gear, and the rest, up to 1.98 V, was real:

* The latch's x nodes dipped 80 mV below ground during regeneration, from the reset switches' channel
  charge and the cross-coupled kick, and 64 mV when the latch reset. Minimum nfet dummies on the strobe
  put the charge back, and a pfet gated by the strobe joins xa and xb as the strobe falls, before the
  resets turn on.
* The input pair's drains rose 65 to 76 mV above VDD when the generators' pfets opened on ph1b ahead of
  their nfets and the latch inputs jumped 0.16 V in 0.1 ns. The generator pfets now run on a slow copy
  of ph1 of their own (ph1g). A further 52 to 65 mV at the rise of ph2d went with slower rising edges of
  ph2d and of the level switches' clocks.
* The decode's inner nodes floated to -74 mV in ph2 from the hold devices' charge: 2 um holds with a
  1 um ph2 dummy, and dummies on the zero stacks.
* The decode stacks kicked the latch outputs by 50 to 65 mV when they switched on ph2. A stronger output
  stage (3 and 1.5 um) holds them. A weaker pull-down made them undershoot by 65 mV instead, and MOS
  capacitors on the outputs slowed the decision at ss by 110 ps.
* The bootstrap's pgate rose 55 to 65 mV above VDD on the rise of ph: 5 fF on pgate (9 fF cut the boost
  by 25 mV).
* Clock-generator nodes were kicked by up to 54 mV on the rise of ph1e: a smaller pull-up on that edge,
  which only ends ph2, shorter delay-stage gates and dummies on the hold nodes.

Clamps from VDD to the input pair's drains would themselves have seen 2.36 V, holding the tail had no
effect because the kick comes through the pair's gate-drain capacitance, and 10 fF on the drains cost
250 ps of decision time at ss. After the changes no transistor exceeded 1.95 V at ff_hot (worst 1.948 V) or ss_cold (1.869 V). The
latch decided about 100 ps later at ss, which left about 0.1 ns between the latest decision and the fall
of ph1 instead of 0.24 ns, and the sampling switch's on-resistance rose by 1.5%.

At 1.9 V only 50 mV lie between the rail and the limit, and three crossed corners were still over it:
sf at 1.9 V and 85 C (1.970 V, 47 devices), ff with high R and C at 1.9 V and -40 C (1.964 V, 73) and
fs at 1.9 V and 85 C (1.958 V, 21) (``make review-crossings``, schematic with the array and OTA
extracted). The latch's xa still dipped 71 mV below ground as the latch reset, and clock-generator,
reset-delay and decode nodes were kicked 50 to 60 mV beyond a rail. In a latch deck driven by the
recorded strobe and inputs, a weaker strobe inverter alone left 60 to 66 mV, a wider equaliser alone
57 mV, an nfet equaliser on strobeb made a 90 mV dip of its own as the strobe rose, and capacitors from
qbn to xb barely helped and cost 80 ps of decision time. The strobe inverter's pfet is now 0.75 um, so
strobeb rises slowly and the 3 um equaliser joins xa and xb before the resets pull them down (45 mV at
ff with high R and C, 22 ps more decision time at ss with 1 mV). A slower pull-up on ph1e, MOS loads on
the lightly loaded clock-generator nodes (r1s, r2s, n1s, ph2eb, l1a, dda, d0a, d0b), smaller pull-ups in
the first two reset-delay stages (the ph1e_d2 kick fell from 68 to 50 mV), and loads, wider holds and
dummies on the decode stacks took the rest. An intermediate pass left ff_hot at 1.956 V, from the s1 nodes of the
plus and minus stacks dipping 57 mV as both latch outputs fell, and wider holds (3 um) with 1.5 um
dummies mended that. ph1 now falls and ph2 rises 0.09 to 0.15 ns later than before, inside the
amplifying window, and the worst residue after trim is now 3.52 mV instead of 3.48 mV (ss_cold at
85 C), while the sampling edges (ph1e, the strobe and the reset opening) moved by 13 ps or less. The flash's resistor and capacitor against the sampling skew (Sampling skew at ss_cold over
budget) were then added, and ph2eb, 1 mV over at ff with high R and C, got a wider load. The
crossed-corner run of 2026-12-21 then found no transistor over 1.95 V at any crossing (worst 1.9497 V at
ff with high R and C), nor at ff_hot (1.943 V) or ss_cold (1.871 V).

OTA layout
----------

Magic's latch-up rules reported 36 errors for diffusion more than 15 um from a tap inside the
multi-row well rings, which a tap stripe between every two rows removed. The inp and inn gate buses
first ran side by side and coupled 8.3 fF; the dummy-gate bus now runs between them (3.4 fF). The first
extracted phase margin was 4.5 to 7.2 degrees against 80 to 86 on the schematic. The OTA was fine: the
ac bench injected its common-mode test current in the same AC run as the differential voltage, which
the schematic's perfect symmetry kept apart, but 4.1 and 4.9 fF from the CMFB node to the two folding
nodes of the drawn OTA let into the differential response. The common-mode injection now has an AC run
of its own, and the extracted OTA gives 79.8 to 85.7 degrees.

Start-up transient in the SFDR record
-------------------------------------

At ss_cold the first judged conversions of the 64-sample tone were 10 mV off, alternating in sign, while
the common-mode loop and the bias nodes still settled from the bench's operating point, and the SFDR
read 59.6 dB with its largest spur at half the sampling rate. Later conversions were within 1.2 mV. The
sfdr bench now skips eight conversions instead of three.

CI time with the drawn core
---------------------------

Once every transient simulated the extracted array and OTA, the sign-off run of the models
configuration took 273 CPU-min against the 200 that the whole CI may take. The OTA was the cause more
than the parasitics: it was drawn with 236 fingers of 6 to 12 um, and every finger is a device of its own
in the extracted netlist, so the OTA was 236 of the 616 transistors that each time point evaluates. It
is now drawn with fingers of 10 to 25 um (154 devices with the dummies), with the same widths, lengths
and matching, and its own configuration still passes DRC, LVS and the phase-margin row (79.7 to
85.9 degrees). Each stage transient now uses KLU with a 1 ns step ceiling, which took the trim sequence
at tt from 88 to 52 s of CPU; its residues moved by less than 0.03 mV against Sparse with a 0.2 ns
ceiling, and gear integration, tried as well, took 112 s. KLU made the ac bench slower, because its
held operating points took seven times as long, so that bench keeps Sparse and now runs one clocked
cycle before each AC analysis instead of two (a second cycle moved the output common mode by 7 mV at
most). The trim search starts at code 2 and steps down or up from there, which finds the same lowest
passing code in two runs where the first guess holds. A whole CI on two cores then took 75.5 min and
138.5 CPU-min.

Planted reference fault no longer applied
-----------------------------------------

The two-core CI run failed only its faults check: the swapped_reference_unit patch carries the
generator lines around the one it changes as context, and the stress fixes had moved every generator's
pfet clock to ph1g, so the patch no longer applied. The patch was written again against the new flash
level and applies with the same change, the P-side group 2 of generator 4 tied to VREFN.

Sampling skew at ss_cold over budget
------------------------------------

After the stress fixes the skew bench measured 0.57 ns (1 Vpp) and 0.60 ns (2 Vpp) between the MDAC's
and the flash's sampling instants at ss_cold, against 0.5 ns: the MDAC sampled 0.47 and 0.37 ns before
the fall of ph1e and the flash 0.10 and 0.22 ns after it (``make review-skew``, schematic with the
array and OTA extracted). A short deck at ss_cold showed why neither edge could move. The summing-node
reset opens 0.25 ns after the fall of ph1e, and the input pairs' drains start to rise 0.3 ns after it,
so a later reset samples the latches' kick-back (Latch kick-back on the MDAC sample). The MDAC's lead
is the RC of its switches and summing node. The reference generators, in contrast, followed the input
within 0.02 ns, because their top plates float during phase 1 and their bottom plates only drive about
0.15 pF of common-mode load, so the generator switches' widths hardly mattered.

Halving the generator switches left the flash instant where it was on the bench's 0.125 ns grid.
Long-channel switches (L 1.0 and 1.2 um, 0.42 um a unit) gave the generators 0.28 ns of lag and a
skew of 0.24 ns at ss_cold, but the latch inputs then dipped 146 mV below ground at ff with high R and
C, 1.9 V and -40 C, probably from the longer switches' larger channel charge, which put 2.045 V on the
input pairs. A bare 1.7 kohm poly
resistor in front of each generator's switches gave 0.30 ns of lag and a skew of 0.20 ns, but the node
behind it then carried the switches' clock kicks onto the latch inputs and back onto the clock lines,
and three crossed corners went up to 1.973 V. Each generator now takes its input through 510 ohm with
0.3 pF to ground, which gives about 0.31 ns of lag at ss_cold and holds that node against the kicks.
The skew is now 0.01 and 0.03 ns at tt, 0.18 and 0.20 ns at ss_cold and -0.06 and -0.04 ns at ff_hot
(``make review-skew`` of 2026-12-21). The capacitors load each input line with about 1.8 pF behind
their resistors, which moves both instants about 0.1 ns earlier.

Guard bands of the highest trim codes
-------------------------------------

The guard-band run gave 3.57 and 20.91 mV for codes 6 and 7, against about 1 to 2 mV for codes 3 to 5.
On an ss part at -40 C and 1.7 V those runs had not settled from their starting point within the two
warm-up conversions (the third conversion was 4.5 and 21.8 mV off, the fourth 0.2 and 3.4 mV), probably
because the common-mode loop starts from 0.84 V, a level for the nominal currents. The bands are kept as measured,
which only makes those codes harder to pick, and the search never reaches them.

ac bench too slow at one crossed corner
---------------------------------------

At ff with high R and C, 1.9 V and -40 C the ac bench stopped at range 2, code 5, in two runs of 15
minutes. It had not stalled: the deck run without a limit finished all 16 codes in 20.5 CPU-min, with
81.25 degrees or more. At that corner every operating point fails the direct Newton solve and needs
about 1,300 iterations of gmin stepping (44 to 57 direct iterations at tt), because the chain of logic
from the clock generator through the DAC decode to the bootstrap drivers can't be solved from scratch
within the iteration limit, and each code runs nine operating points. Node hints on the logic nodes
brought the held operating points there to about 40 iterations but raised those at tt from 44 to 210,
and a larger direct-iteration limit (itl1 of 300 and 1,000) gave no gain, so the bench is unchanged. The
crossed-corner configuration triples every time-out (patience = 3), and the sign-off corners keep their
15 minutes. The crossed-corner run of 2026-12-21 then finished at ff_rc_high in 1,491 s of analysis on a
busy machine, with 81.24 degrees and a common-mode margin of 87.77 degrees.

Residue read after the next stage had sampled
---------------------------------------------

Every residue figure read the next stage's capacitor 0.5 ns after the fall of PH2E. By then its plate
switch had opened and the floating plate followed the MDAC output as the DAC was released, and the
plate's own capacitance, about 0.5% of the 0.5 pF, added about 0.5% of gain to the read. That cancelled
most of the stage's own gain error, so the rows met 4 mV with 3.52 mV. The trim sequence also stopped at
±0.485 V and ±0.97 V, short of full scale, and the fixture's 1 Mohm from the supply across the IBIAS
source pushed about 1 uA more than 20 uA. Read as VRESP - VRESN at the fall of PH2E, with
±0.499 V and ±0.998 V beside the trim inputs and exactly 20 uA, the residue at ss_cold and 85 C came
to 4.13 mV (1 Vpp) and 4.02 mV (2 Vpp) after trim at code 3 (``signoff sim signoff/rimscale.toml trim``,
array and first drawn OTA extracted). The cause was the OTA, whose DC gain was near 58 dB over the swing
at ss, 85 C, a static gain error near 0.75%, with its output common mode 31 to 63 mV above VCM.

OTA gain over the residue swing
-------------------------------

The OTA now boosts its NMOS cascodes, which keeps its DC gain above 74 dB over ±0.5 V at every corner
and trim code (schematic, the OTA and its bias held at DC with the CMFB's steady state). The way there,
with ``signoff sim`` on the schematic at each step:

- Five-transistor boosters at 10 uA with every folding sink 3 um long gave over 80 dB at the operating
  point, but the common-mode halves of the sinks then put about 2 pF on the CMFB node. The common-mode
  crossover fell to 9 to 13 MHz at ss_cold, the outputs started the trim run near 0.2 V from the
  control node's initial 0.84 V, and the first judged conversion at code 2 was 19.8 mV off.
- Sense and share capacitors of 43 and 170 fF sped the loop, but the output common mode still wandered
  between 0.22 and 1.07 V over the first five conversions, and at 85 C the residue still crept at the
  fall of PH2E (3.16 mV after trim at ss_cold). The noise estimate was 287 uV at ff_hot: the boosters'
  input pairs at 5 uA and their short mirrors gave up to 153 uV each at the output.
- Boosters at 20 uA a side, with wide input pairs in weak inversion and long, narrow mirrors, brought
  the noise to 237 uV (schematic), but their own loop (booster, cascode, folding node) had only 44 to
  57 degrees. A 0.2 pF MOS capacitor on each cascode gate gives 67 to 70 degrees near 80 to 160 MHz.
- Common-mode halves 1.5 um long beside 3 um fixed sinks left the output common mode spread over 46 mV
  across corners and codes, with a bias diode made of both lengths (DC operating points of the OTA and
  its bias). A diode held at the folding-node voltage gave 43 mV, and a replica of the tail and
  branch currents 42 mV, 40 to 90 mV below VCM, from the width ratio of its narrow devices. With every
  sink and the diode 1.5 um long the spread is 24 mV, and the ac bench's clocked operating points lie
  between 0.882 and 0.910 V.
- The guard-band run's first judged conversions were up to 51 mV off at codes 0 and 1 (tt, code 0).
  The output common mode has no DC path but the switched-capacitor loop, so the benches' .op railed it
  from any fixed start of the CMFB node (0.84 V until then), and the summing nodes started wherever
  .op left them. Holding the CMFB node at vbn still left the outputs near 0.2 V at ss, -40 C, 1.7 V,
  where the sinks then draw a little more than the sources give, and code 2 read 8.5 mV there. The
  benches now hold the CMFB node at the loop's steady state, vbn plus the output common mode less VCM,
  and the summing nodes at vcmi for the first 3 ns, and the first conversion lands within 0.5 mV.

Common-mode margin read high by the ac bench
--------------------------------------------

The ac bench took the common-mode return ratio from the CMFB node's impedance, with the loop killed by
1 F on the folding nodes. That capacitor also removed the cascodes' and the differential loop's action,
and the bench's next stage held its plates at VCM, where the plate switches hide much of the 0.5 pF
behind their resistance. On the first drawn OTA at ss_cold the bench read 68.7 degrees, while a break
at the CMFB sinks' gates by double injection, with the plates at 0.5 V as in the stage fixture, gave
59.0 and 58.4 degrees at codes 6 and 7 (a copy of the ac deck with the sinks' gates on a node of their
own, array and OTA extracted). On the redrawn OTA the old method also read -273.3 degrees at one code
at tt, a continuous phase that started a whole turn off. The CMFB sinks now take their gate from a
port of their own (cmgate), which the MDAC ties to cmfb, the ac bench breaks the loop there by double
injection with the fixture's next stage, and each margin is taken modulo a turn.

Model bench stopped on the planted Cf fault
-------------------------------------------

After the residue read moved to the fall of PH2E, the CI run of b931bc0 did not count the planted fault
short_feedback_cap as caught: its model bench exited at ss_cold with "the step's tail holds 2 usable
points" instead of giving an SNDR (extracted array and OTA). With one Cf sub-unit missing the residue
doubles, and the four full-scale steps at ss_cold end near ±0.97 V with no exponential tail to fit. The
settling fit now leaves such steps out, counts them and still fails when a range keeps no fitted step.
The fault run then gives a model SNDR of 19.5 dB at tt against 56 dB, and the CI run of 0919202
catches it; the design's own steps are all fitted.

CI over its CPU budget on a busy host
-------------------------------------

The CI run of 6b1df5d on eight cores took 211.4 CPU-min against 200, while the same simulations had
taken 161.4 CPU-min in the run of b931bc0: every ngspice run of that host took about a third longer
(the ota configuration's ac run at tt 224 s against 147 s, 120 s alone on an idle host). The trim and
sfdr searches also simulated code 1 once a run, whose 4.57 mV guard band exceeds the 4 mV limit, so
no result could pass. Such codes are no longer run (twelve runs, 15.4 CPU-min of that run). On two
cores, the machines that CI must fit, the whole CI of 0919202 took 85.9 CPU-min and 45.9 min.
