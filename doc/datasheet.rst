rimscale datasheet
==================

rimscale is the first stage of a 10-bit, 20 MS/s pipeline ADC on SKY130. It samples a differential input
without a sample-and-hold amplifier, resolves a coarse code of seven levels in a six-comparator flash
and amplifies the residue for the back end. You select one of two input ranges with one pin: 1 Vpp
differential with a residue gain of 4, or 2 Vpp differential with a residue gain of 2. Both ranges use
the same 1 Vpp reference, and the back end sees a residue of at most 0.5 V either way.

A pipeline built on rimscale reconstructs each sample as

.. math::

   D = \frac{k V_\mathrm{ref} + V_\mathrm{res}}{G}, \qquad k = \mathrm{CODE} - 3, \quad V_\mathrm{ref} = 0.5\ \mathrm{V},

where G is 4 in the 1 Vpp range and 2 in the 2 Vpp range, and V_res is the residue that the next stage
resolves. A 9-bit back end gives the 10-bit converter.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V
   * - VINP, VINN
     - input
     - differential input, common mode 0.9 V
   * - VREFP, VREFN, VCM
     - input
     - 1.15 V, 0.65 V and 0.9 V from the board
   * - IBIAS
     - input
     - 20 uA pushed into the pin
   * - TRIM[2:0]
     - input
     - OTA bias trim, currents (0.5 + TRIM/8) times nominal
   * - RANGE
     - input
     - 0 selects the 1 Vpp range, 1 the 2 Vpp range
   * - CLK
     - input
     - 20 MHz, high for sampling; its fall starts the sampling instant
   * - VRESP, VRESN
     - output
     - residue for the next stage, valid at the fall of PH2E
   * - T[6:1]
     - output
     - flash thermometer code, valid from about 2 ns after the sampling instant until the latches reset,
       0.50 ns after the rise of CLK at ff, 1.9 V, -40 C (0.64 ns at tt; ``make review-clock``, below)
   * - RANGE_Q
     - output
     - the registered range
   * - PH2E
     - output
     - sampling phase of the next stage, which falls before the amplify phase ends
   * - CODE[2:0], RANGE_FLAG
     - output
     - encoder outputs: the ones count of T and the range that the conversion used, registered on the
       rise of CLK that ends the amplify phase

The encoder (rtl/encoder.sv) is synthesisable logic that you place in the digital part of the chip, clocked
by CLK, with an active-low asynchronous reset (rst_n). Its clock must reach it within 0.50 ns of the rise of
CLK at the stage's pin, because T[6:1] return to zero when the latches reset. flow/constraint.sdc gives the T
inputs that time as their minimum input delay, so the flow's hold check covers it. After reset CODE and
RANGE_FLAG are 0, and the first conversion's RANGE_FLAG reads 0 whatever the range, because the flag is one
conversion behind RANGE_Q.

Operation
---------

CLK high is the sampling phase. The input is tracked on the bottom plates of the MDAC capacitors through
bootstrapped switches and on the bottom plates of the flash reference generators through CMOS switches.
Each generator takes the input through its own RC (510 ohm and 0.3 pF), which delays it by nearly as much
as the MDAC's switches and summing node delay the MDAC sample, so both sample nearly the same input.
The fall of ph1e, about 0.3 ns after the fall of CLK, fires the six latches, and a copy of ph1e four
inverter stages later opens the summing-node reset, which fixes the MDAC sample at about the same instant.
The bootstraps open once the latches have decided, and ph2 closes the feedback loop around the residue
amplifier, a folded-cascode OTA whose NMOS cascodes are gain-boosted, so that its gain holds over the
whole ±0.5 V residue swing, with switched-capacitor common-mode feedback. Each capacitor's DAC
switch closes as soon as both of its latches have decided. The next stage samples the residue on the fall
of PH2E, after which the latch outputs and the DAC switches are released.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Event
     - Time after the fall of ph1e, tt (ss_cold)
   * - strobe rises
     - 0.12 ns (0.19 ns)
   * - ph1 falls, bootstraps open
     - 1.39 ns (1.74 ns)
   * - ph2 rises, loop closed
     - 1.99 ns (2.53 ns)
   * - ph2d rises, generators take references
     - 4.70 ns (5.98 ns)
   * - PH2E falls, next stage samples
     - 25.1 ns (25.2 ns)
   * - strobe falls, DAC released
     - PH2E + 0.26 ns (0.33 ns)
   * - ph2d falls, generator reset takes the latch kick
     - strobe + 0.81 ns (1.09 ns)
   * - ph1 rises, generators take the input
     - ph2d + 1.38 ns (1.76 ns)

The times come from the clock bench run on 0919202 (``make review-clock``, schematic with the estimated
loads of the flash, the MDAC and the next stage).

Input ranges and range change
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - RANGE
     - Input range
     - Residue gain G
     - Flash thresholds (differential)
   * - 0
     - 1 Vpp
     - 4
     - ±62.5, ±187.5, ±312.5 mV
   * - 1
     - 2 Vpp
     - 2
     - ±125, ±375, ±625 mV

In the 1 Vpp range the MDAC samples on all four of its capacitors, and in the 2 Vpp range on two of them,
while the DAC still drives all four in both. The flash generators double their thresholds by changing
their capacitor ratio. RANGE is registered into RANGE_Q on the rise of ph2. The generators take the new
reference share in that ph2 and the MDAC the new gain in the ph1 that follows, so no conversion mixes the
two ranges. A change of RANGE applies from the conversion that samples in the ph1 after the next rise
of ph2, and RANGE_FLAG tells the range that each conversion used.

Bias trim
---------

The OTA's currents follow TRIM[2:0]. Trim each part at 27 C and 1.8 V: convert residues of alternating
sign in both ranges (inputs of ±0.485 V and ±0.499 V in the 1 Vpp range, ±0.97 V and ±0.998 V in the
2 Vpp range, each residue measured directly after one of the other sign) at increasing codes, and keep
the lowest code whose worst residue error is at most 4 mV less that code's guard band. The guard band
covers the drift of the residue error to 1.7 to 1.9 V and -40 to 85 C. A tester cannot tell a part's
process, so one table serves every part: the largest drift of each code over the tt, ss and ff processes.

.. list-table::
   :header-rows: 1
   :widths: 28 9 9 9 9 9 9 9 9

   * - TRIM
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Guard band (mV)
     - 63.38
     - 4.57
     - 2.08
     - 1.54
     - 0.93
     - 0.65
     - 0.41
     - 0.37

The table comes from the guard-band run of 2026-12-21 on the redrawn OTA (``make review-guardband``, every
code at 27 C, 1.8 V and at the four ends of supply and temperature, on the tt, ss and ff processes, drawn
array and OTA extracted), rounded up, and is kept in rimscale/trim.py. With it the trim picks code 2 on
every process. Codes 0 and 1 settle too slowly at ss and -40 C, so their bands exceed the limit and the
trim never takes them.

Performance
-----------

Every residue figure is VRESP - VRESN at the fall of PH2E through half the supply, where the next stage
takes its sample. The figures hold for the bench's next stage: a bottom-plate sampler of 0.5 pF a side on
cap_mim_m3_1, its plates held at 0.5 V, sampling on the fall of PH2E, with 50 fF of wire a side. A heavier
next stage slows the settling of the residue, and one of 1 pF a side fails the 4 mV residue limit at ss,
1.7 V and 85 C by a wide margin.

The table lists every row of the specification with its limit and the worst figure over the corners
tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.7 V, high R and C) and ff_hot (ff, 85 C, 1.9 V, low R and C),
the temperatures of the rows that name them, and the mismatch samples. "Extracted array and OTA" means
the whole stage on transistors, with the drawn MDAC capacitor array and OTA simulated from their
extracted netlists and the other blocks as schematics with estimated wire loads. The figures come from
the CI run of 0919202 (``.ci/run`` on a clean clone, SIGNOFF PASS on the models configuration and on
both drawn blocks).

.. include:: results.rst

Other figures of the same run and of the review runs:

.. list-table::
   :header-rows: 1
   :widths: 34 42 24

   * - Figure
     - Value
     - Run and netlist
   * - Trim code chosen
     - 2 at every corner
     - CI run, trim bench, extracted array and OTA
   * - Power while converting
     - 1.70 mW at tt, 1.48 mW at ss_cold, 1.93 mW at ff_hot
     - CI run, sfdr bench, extracted array and OTA
   * - MDAC aperture delay, 1 Vpp and 2 Vpp (sampling instant before the fall of ph1e)
     - 0.43 and 0.32 ns at tt, 0.58 and 0.47 ns at ss_cold, 0.37 and 0.28 ns at ff_hot
     - CI run, ramp bench, extracted array and OTA
   * - Sampling skew between the MDAC and the flash, 1 Vpp and 2 Vpp (flash instant after the MDAC's)
     - 0.01 and 0.03 ns at tt, 0.18 and 0.20 ns at ss_cold, -0.06 and -0.04 ns at ff_hot
     - ``make review-skew`` of 2026-12-21 on the circuit before the OTA was redrawn, extracted array and
       first drawn OTA
   * - Residue offset under mismatch, 10 samples at tt, mid code
     - sigma 6.5 mV at the residue, 1.62 mV at the input in the 1 Vpp range and 3.23 mV in the 2 Vpp
       range; 5 of 10 samples exceed 4 mV of residue error, the worst 14.8 mV
     - ``make review-mismatch`` of 2026-12-21, extracted array and OTA
   * - Noise at 85 C, ff_hot
     - sampled kT/C 124.4 uV and amplify phase 190.7 uV at the input, 227.7 uV in all
     - CI run, noise bench (estimate), extracted array and OTA
   * - OTA DC gain in the amplify configuration, at zero residue
     - 86.1 dB at tt, 86.0 dB at ss_cold, 84.8 dB at ff_hot
     - CI run, model bench, extracted array and OTA
   * - Output common mode of the OTA in the amplify phase, every trim code
     - 0.896 to 0.904 V at tt, 0.888 to 0.889 V at ss_cold, 0.900 to 0.912 V at ff_hot
     - CI run, ac bench (clocked operating point), extracted array and OTA
   * - Closed-loop time constant and slew rate
     - 2.80 ns and 0.29 V/ns at tt, 2.80 ns and 0.33 V/ns at ff_hot (at ss_cold the fit gives 4.1 ns)
     - CI run, model bench, extracted array and OTA
   * - Latch offset sigma, eight latches
     - 7.8 mV at tt, 7.7 mV at ss_cold, 8.4 mV at ff_hot
     - CI run, model bench, schematic latches

The offset under mismatch is an offset of every residue alike, which the back end's redundancy takes,
but it uses part of the margin that the flash thresholds leave. The residue rows are judged without
mismatch.

Curves
------

Each curve is drawn by a committed script from the records of the CI sign-off run named in the
performance section (``make signoff-plots``).

.. figure:: ramp_tt.png

   Code and residue against the input for the slow ramp at tt, 1 Vpp range rising and 2 Vpp range
   falling, with RANGE changed inside ph1 and inside ph2 (ramp bench, extracted array and OTA).

.. figure:: sfdr_spectrum.png

   Spectrum of the reconstructed stage output, (k Vref + Vres)/G, for a -1 dBFS tone at 9.0625 MHz in
   the 2 Vpp range, 64 coherent samples at tt (sfdr bench, extracted array and OTA).

.. figure:: noise_contributors.png

   Amplify-phase noise at the output by device, with the sampled kT/C and the total, at ff_hot and 85 C
   (noise bench, an estimate from .noise plus kT/C, extracted array and OTA).

.. figure:: model_sndr.png

   SNDR of the model with an ideal 9-bit back end against the input level in both ranges, with the
   parameters of the model bench at tt (model).

Model
-----

The model (rimscale/model.py) computes each conversion from the equations of the stage, with every
parameter taken from block simulations that the model bench makes at its own corner, on the same
netlists as the other rows. It runs at the mid trim code 4, the nominal currents.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part of the model
     - How it is computed, and where its parameter comes from
   * - Capacitors
     - Each capacitor is its cap_mim_m3_1 sub-units at the corner's unit value, plus every extracted
       capacitor that touches the summing node, read from the simulated netlist of the drawn array.
       Each sub-unit gets a seeded mismatch draw with a sigma of 0.47 %·um over the square root of
       its area. The rest of the summing-node capacitance (OTA input and switches) is the measured
       total less the array's share.
   * - Charge transfer
     - The charge on each summing node at the sampling instant is kept into the amplify phase, where
       the DAC levels drive the bottom plates and the OTA's output follows its DC gain. Both sides
       are solved together, so finite gain and parasitics enter exactly. The DC gain comes from the
       amplify configuration held at its switched-capacitor operating point.
   * - Settling
     - The output slews at the measured slew rate and then settles with one time constant, from a
       delay after the sampling instant to the fall of PH2E. All three come from the trim sequence
       run with amplify phases 20 ns longer than normal.
   * - Static error
     - An offset and a gain error for each range, fitted to the settled residues of the same run.
       This term holds the charge injection and the next stage's sampling kick.
   * - Flash
     - Each threshold is its nominal value plus the error measured on the flash level (two points a
       generator in each range) plus a seeded draw of the latch offset, whose sigma comes from
       eight separately drawn latches swept at the corner. k is the ones count of the thermometer
       word, the same encoding as the encoder's.
   * - Noise
     - kT/C of the summing-node capacitance on each side, seeded.
   * - Back end
     - An ideal 9-bit quantiser over ±0.5 V, and the output (k Vref + Vq)/G.

The model's SNDR comes from 8192 coherent samples of a -1 dBFS tone at 9.0015 MHz in the 2 Vpp range. The
model leaves out the amplify-phase noise of the OTA (174.6 to 190.7 uV at the input at 85 C, noise bench
of the CI run of 0919202), which would take about 1.2 to 1.4 dB from its SNDR by estimate, so its SNDR
is that much optimistic. Its agreement with the transistors is judged on the trim sequence
at the same code, conversion by conversion. Because the static term is fitted on a run with the same
inputs, the row mostly tests the settling part, and the bench also prints the agreement without the
static term. The static term and the settling fit both come from runs of the trim sequence's own
inputs, so the agreement is not yet judged on conversions that no fit has seen; that comparison is open
in the project's pending list. At ss_cold the output still moves by 1.1 to 1.3 mV over the last 20 ns
of a long amplify phase (model bench of the CI run of 0919202, extracted array and OTA), a slow tail
that one pole does not describe, so the time constant (4.1 ns) and the delay fitted there are fit
values rather than physical ones. A step whose error, once below 5% of the step, holds fewer than five
points above 0.1 mV (one that lands on or crosses its final value) has no exponential tail to fit. It is
left out of the settling fit and counted (clipped_steps), and each range must keep one fitted step. In
the CI run no step is left out at any corner; with the planted fault short_feedback_cap (one Cf sub-unit missing, so
the residue doubles) the four full-scale steps at ss_cold, which end near ±0.97 V, are left out.

Layout
------

The MDAC capacitor array and the OTA are drawn by short klayout.db scripts (layout/mdac_caps.py and
layout/ota.py) and pass DRC (the kit's KLayout deck and Magic's rules), LVS and extraction in their own
configurations. The encoder is placed and routed by the stock OpenROAD flow (``make encoder-plot``).

.. list-table::
   :header-rows: 1
   :widths: 16 20 64

   * - Block
     - Area
     - Drawing
   * - mdac_caps
     - 21,252 um2 (253 by 84 um)
     - one row of ten sub-units a side, C1 C2 C3 C4 Cf Cf C4 C3 C2 C1, so that every capacitor's
       centroid is the row's centre, with a ring of 28 dummies and each sub-unit in its own grounded
       met3 and met4 ring
   * - ota
     - 9,574 um2 (49 by 196 um)
     - input pair in ABBA and BAAB rows with end dummies in its own n-well, sources and the four
       sinks interdigitated with dummies, cascodes in ABBA islands, the two cascode boosters mirrored
       left and right with their input pairs in ABBA, fingers of 1 to 25 um
   * - encoder
     - 50 by 50 um die
     - sky130_fd_sc_hd cells, routed without violation

.. image:: mdac_caps_layout.png
.. image:: ota_layout.png
.. image:: encoder_layout.png

Limitations
-----------

* Only the MDAC capacitor array and the OTA are drawn. The clock generator, the flash, the switches and
  the bias are schematics with estimated wire loads.
* The residue stretch goal of 2 mV is missed at ss_cold and 85 C (2.86 mV).
* The model leaves out the amplify-phase noise of the OTA, and it runs at the mid trim code 4 while
  the trim picks code 2.
* The model's agreement with the transistors is judged on the inputs that its fits were taken from.

The residue offset under mismatch, the missed stretch goal and the model's comparison on conversions
that no fit has seen are open in the project's pending list.
