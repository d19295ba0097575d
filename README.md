# rimscale

rimscale is the first stage of a 10-bit, 20 MS/s pipeline ADC on SKY130. It samples the differential
input without a sample-and-hold amplifier, resolves a 2.5-bit coarse code in a six-comparator flash and
amplifies the residue for the back end. Two input ranges share one 0.5 V reference: in the 1 Vpp range
the MDAC samples on four capacitors for a gain of 4, and in the 2 Vpp range it samples on two of them for
a gain of 2 while the flash reference generators double their thresholds. Every analog block is a
hand-written SPICE subcircuit on the kit's transistors and MIM capacitors, and the thermometer-to-binary
encoder is SystemVerilog that runs in every transistor simulation through ngspice's d_cosim.

```
   VINP/VINN ──┬──► bootstrap x4 (each drives two capacitors of one side) ──► mdac_caps bottom plates
               │                   mdac_switches: DAC levels VREFP VREFN VCM ──┘
               │                   mdac_caps summing nodes ──► ota ◄── bias ◄── IBIAS, TRIM[2:0]
               │                                                 └──► VRESP/VRESN ──► next stage (on PH2E)
               └──► refgen x12 ──► strongarm x6 ──► T[6:1] ──┬──► mdac_switches (DAC decode)
                                                             └──► encoder (SystemVerilog) ──► CODE[2:0], RANGE_FLAG
   CLK, RANGE ──► clockgen ──► ph1, ph1e, ph2, ph2d, ph2e, strobe, RANGE_Q
```

## Results

The rows of the specification, from the CI run of 0919202 (`.ci/run` on a clean clone, two cores, empty
HOME, `signoff run` on each configuration in signoff/, SIGNOFF PASS on all three) at the corners tt (27 C, 1.8 V), ss_cold (ss, -40 C,
1.7 V, high R and C) and ff_hot (ff, 85 C, 1.9 V, low R and C). In the models configuration every
transistor row simulates the schematics with the drawn capacitor array and OTA replaced by their
extracted netlists ("extracted array and OTA"; signoff prints these rows as "on the schematic", because
the other blocks are not drawn). The flash, the switches, the clock generator and the bias are
schematics with estimated wire loads. Every residue figure is VRESP - VRESN at the fall of PH2E, where
the next stage takes its sample. The table is written by `scripts/results_table.py` from the run's
records (`make signoff-plots`).

| Row | Limit | Worst (where) | Range over runs | Netlist | Status |
|---|---|---|---|---|---|
| Ramp conversions outside the redundancy, residues beyond 0.5 V and codes not seen, both ranges, typical (transistors) | at most 0 | 0 (tt) | 0 to 0 | extracted array and OTA | met |
| Ramp conversions outside the redundancy, residues beyond 0.5 V and codes not seen, both ranges, every corner (transistors) | at most 0 | 0 (tt) | 0 to 0 | extracted array and OTA | met |
| Residue error at the end of amplification after trim, 1 Vpp range, 20 MS/s (extracted) | at most 4 mV | 2.863 mV (ss_cold temp=85) | 0.1699 to 2.863 mV | extracted array and OTA | met |
| Residue error at the end of amplification after trim, 2 Vpp range, 20 MS/s (extracted) | at most 4 mV | 2.671 mV (ss_cold temp=85) | 0.1996 to 2.671 mV | extracted array and OTA | met |
| Residue error after trim, 1 Vpp range, stretch goal | at most 2 mV | 2.863 mV (ss_cold temp=85) | 0.1699 to 2.863 mV | extracted array and OTA | stretch missed |
| Residue error after trim, 2 Vpp range, stretch goal | at most 2 mV | 2.671 mV (ss_cold temp=85) | 0.1996 to 2.671 mV | extracted array and OTA | stretch missed |
| Residue error at the mid trim code before trim, 1 Vpp range (reported only) | reported | 1.054 mV (ss_cold temp=85) | 0.0486 to 1.054 mV | extracted array and OTA | reported |
| Residue error at the mid trim code before trim, 2 Vpp range (reported only) | reported | 0.9722 mV (ss_cold temp=85) | 0.0311 to 0.9722 mV | extracted array and OTA | reported |
| Largest flash threshold error, input-referred, 1 Vpp range (transistors) | at most 40 mV | 1.595 mV (ss_cold) | 1.21 to 1.595 mV | schematic | met |
| Largest flash threshold error, input-referred, 2 Vpp range (transistors) | at most 60 mV | 4.525 mV (ss_cold) | 2.33 to 4.525 mV | schematic | met |
| Largest flash threshold error in each of 10 fixed-seed mismatch samples, 1 Vpp range (transistors) | at most 40 mV | 21.11 mV (tt sample 8) | 5.706 to 21.11 mV | schematic | met |
| Largest flash threshold error in each of 10 fixed-seed mismatch samples, 2 Vpp range (transistors) | at most 60 mV | 27.82 mV (tt sample 8) | 7.538 to 27.82 mV | schematic | met |
| OTA differential loop phase margin, amplify configuration, 1 Vpp range, worst trim code (extracted) | at least 60 deg | 84.95 deg (ff_hot) | 84.95 to 94.9 deg | extracted array and OTA | met |
| OTA differential loop phase margin, amplify configuration, 2 Vpp range, worst trim code (extracted) | at least 60 deg | 84.95 deg (ff_hot) | 84.95 to 94.9 deg | extracted array and OTA | met |
| OTA common-mode feedback loop phase margin, amplify configuration, worst trim code | at least 60 deg | 63.75 deg (ss_cold) | 63.75 to 87.34 deg | extracted array and OTA | met |
| Clock cycles from the supply reaching 90% until the bias, common-mode loop and bootstrap capacitors give a correct conversion | at most 40 cycles | 6 cycles (ss_cold) | 5 to 6 cycles | extracted array and OTA | met |
| SFDR of the reconstructed stage output, 2 Vpp range, 9.0625 MHz, 64 coherent samples (transistors) | at least 66 dB | 81.04 dB (ss_cold) | 81.04 to 88.5 dB | extracted array and OTA | met |
| SFDR, 2 Vpp range, stretch goal | at least 72 dB | 81.04 dB (ss_cold) | 81.04 to 88.5 dB | extracted array and OTA | stretch met |
| Input-referred noise, 2 Vpp range, 85 C: an estimate from .noise plus kT/C | at most 250 uV | 227.7 uV (ff_hot temp=85) | 205.5 to 227.7 uV | extracted array and OTA | met |
| Power at 20 MS/s while converting, bench reference excluded (transistors) | at most 3 mW | 1.695 mW (tt) | 1.695 to 1.695 mW | extracted array and OTA | met |
| SNDR of the model with an ideal 9-bit back end, 2 Vpp range (model) | at least 56 dB | 66.24 dB (ff_hot) | 66.24 to 66.56 dB | model | met |
| Largest difference between model and transistors in residue error, both ranges | at most 1 mV | 0.1976 mV (ss_cold) | 0.02234 to 0.1976 mV | model and extracted array and OTA | met |
| Encoder vectors that disagree with the model's encoding | at most 0 | 0 (tt) | 0 to 0 | RTL (Icarus) | met |
| Encoder outputs still unknown after reset | at most 0 | 0 (tt) | 0 to 0 | RTL (Icarus) | met |
| Routing violations of the encoder in the stock OpenROAD flow | at most 0 | 0 (tt) | 0 to 0 | routed encoder | met |
| Worst setup or hold slack of the routed encoder at the slow corner, 5% derate | at least 0 ns | 0.67 ns (tt) | 0.67 to 0.67 ns | routed encoder | met |
| Worst setup or hold slack of the routed encoder at the fast corner, 5% derate | at least 0 ns | 0.203 ns (tt) | 0.203 to 0.203 ns | routed encoder | met |
| Largest systematic difference between any sampling capacitor and the feedback capacitor of its side, bottom plate to summing node, parasitics of the drawn array included (extracted) | at most 300 ppm | 0 ppm (tt) | 0 to 0 ppm | extracted array | met |
| OTA differential loop phase margin in the amplify configuration, worst trim code, drawn OTA (extracted) | at least 60 deg | 84.64 deg (ff_hot) | 84.64 to 95.35 deg | extracted OTA | met |

The stage's offset under mismatch, from ten fixed-seed samples at tt (`make review-mismatch`, mid trim
code, extracted array and OTA, run of 2026-12-21 on the redrawn OTA), has a sigma of 1.62 mV at the
input in the 1 Vpp range and 3.23 mV in the 2 Vpp range (6.5 mV at the residue). The residue rows are
judged without mismatch.

No transistor exceeds 1.95 V at ff_hot (worst 1.942 V) or ss_cold (1.870 V) (`make review-stress`, run
of 2026-12-21 on the redrawn OTA, extracted array and OTA). The crossed-corner run (`make
review-crossings`) and the skew run (`make review-skew`) were made on the circuit before the OTA was
redrawn, with the first drawn OTA, and have not been repeated: every block's shortest bench worked at the
eight crossed corners of review/crossings.toml, no transistor exceeded 1.95 V there (worst 1.9497 V, ff
with high R and C at 1.9 V and -40 C), and the MDAC and the flash sampled at most 0.21 ns apart at tt,
ss_cold and ff_hot.

The trim picks code 2 at every corner, with the guard bands of the redrawn OTA. The plot shows code and
residue against the input for the ramp at tt, from the ramp record of the same run (extracted array and
OTA):

![Ramp at tt](doc/ramp_tt.png)

The datasheet, doc/datasheet.rst, gives the ports, timing, ranges, trim procedure, the model and the
other curves for an integrator.

## Quick start

You need the tools of this machine (ngspice, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with
its flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`) and the `signoff` command, which
the project uses as its sign-off and does not contain. Two commands do all the
set-up on a fresh machine.

Run the stage converting a ramp in both ranges at the typical corner, with a plot of code and residue
(`doc/ramp_tt.png`):

```
make ramp
```

Run the tests, the same as CI:

```
bash .ci/run
```

`.ci/run` installs the Python packages (numpy, scipy, pytest, matplotlib, klayout), builds the encoder
and the two drawn blocks (`make cosim layout`), runs the unit tests of the measurement code, prints
`signoff/pending` and runs `signoff run` on each configuration in signoff/: rimscale (kind models, the
whole stage, the model, the encoder's bench and its flow), mdac_caps and ota (kind analog, the drawn
blocks with DRC, LVS and extraction). The last
line of each `signoff run` is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every item that failed is listed in `signoff/pending`, with its measured value.

## Ports and operation

doc/datasheet.rst describes the ports, the clock phases and their timing, the two ranges and the range
change, the bias trim with its guard bands, the offset under mismatch and the drawn layouts.

## Benches

| Bench | Kind | What it runs | Figures |
|---|---|---|---|
| ramp | deck and post | whole stage, 25 conversions: a 1 Vpp ramp up, a 2 Vpp ramp down, RANGE changed inside ph1 and inside ph2 in both directions | failures by kind and range, codes seen, aperture delay of each range, residue error against the input at the effective sampling instant |
| startup | deck and post | whole stage from a 100 ns supply ramp, +0.15 V input | cycles to the first of a run of settled conversions |
| flash | deck (written by scripts/flash_bench.py) | clock generator and flash converting at each nominal threshold, six bench latches of the same design for the latch offsets | threshold errors, generator gains, decision time against ph2d |
| trim | command | MDAC with its real clock, bias, switches and OTA, latch decisions from the bench 2 ns after the sample; residues of alternating sign at ±0.485 V and ±0.499 V (1 Vpp) and ±0.97 V and ±0.998 V (2 Vpp) | error after trim and at the mid code, the chosen code |
| sfdr | command | the trim search, then 64 coherent samples of a -1 dBFS tone at 9.0625 MHz in the 2 Vpp range on the MDAC, and the whole stage for power | SFDR of (k Vref + Vres)/G, power |
| ac | deck | amplify configuration held at its clocked operating point, every trim code, both ranges; each loop broken by double injection, the common-mode loop at the CMFB sinks' gates | differential and common-mode phase margin |
| noise | deck | the same held configuration, .noise from 1 kHz to 10 GHz, plus sampled kT/C with the sampling capacitor read from the drawn array | input-referred noise estimate and its parts |
| ratio | deck (mdac_caps) | the drawn array alone, each bottom plate driven in turn | each capacitor, bottom plate to summing node, and the largest difference from Cf in ppm |
| model | command | the amplify configuration, one MDAC run with longer amplify phases, the flash level, eight seeded latches and the trim sequence on transistors, then the model of rimscale/model.py | every parameter taken, the model's SNDR over 8192 coherent samples, and its agreement with the transistors with and without the static term |
| logic | command, no corners | the encoder in Icarus against the model's encoding over all 64 words in both ranges, and a reset test | failures, reset_unknowns |
| flow | command, no corners | the encoder through the stock OpenROAD flow on sky130hd at 50 ns, then OpenSTA at the slow and fast corners with a 5% derate | violations, worst slack at each corner |

Review runs, outside CI:

| Target | What it shows |
|---|---|
| `make review-guardband` | residue error of every trim code at 27 C, 1.8 V and at the four ends of supply and temperature, at tt, ss_cold and ff_hot |
| `make review-skew` | sampling instants of the MDAC and the flash at every corner, then the whole stage on the 9.0625 MHz tone (2 Vpp) and a full-scale tone near Nyquist (1 Vpp) at ss_cold, counting conversions outside the redundancy |
| `make review-mismatch` | the trim sequence at the mid code over 10 fixed-seed mismatch samples at tt, split into offset and gain-like error |
| `make review-stress` | largest gate-source, gate-drain and drain-source voltage of every transistor at ff_hot and ss_cold |
| `make review-crossings` | each block's shortest bench at the crossed corners of review/crossings.toml |
| `make review-switches`, `review-clock`, `review-alternating`, `review-flash` | switch resistances, clock times, alternating residues, latch decision times |
| `make datasheet-plots`, `model-plot`, `encoder-plot`, `layout-plots` | the datasheet's curves and pictures, each from a run of its own |

The trim and sfdr benches run the MDAC without the flash because a whole-stage run costs about 10 s of
CPU a conversion (the ramp of the CI run). Their latch decisions come from ideal thresholds, which the redundancy makes
harmless for the residue. The ramp runs the whole stage and prints its residue error beside its
failure count. The flash bench measures the latch offsets on six bench latches of the latch design,
driven by a binary search, and the generator part of each threshold on the flash itself, so the
mismatch samples combine the flash's generators with other draws of the same latch.

## Known limitations

- The clock generator, flash, switches and bias are schematics with estimated wire loads. Only the
  capacitor array and the OTA are drawn.
- Under mismatch the residue offset has a sigma of 6.5 mV at tt, and 5 of 10 samples exceed 4 mV of
  residue error, the worst 14.8 mV (`make review-mismatch`).
- The model's agreement with the transistors (0.198 mV) is judged on the inputs that its static term
  and settling fit were taken from, not yet on conversions that no fit has seen.

The offset, the missed residue stretch goal and the model's comparison on conversions that no fit has
seen are listed in `signoff/pending`. The whole CI on two cores (clean clone of 0919202, `taskset -c
0,1`, empty HOME) passed in 45.9 min and 85.9 CPU-min (user and system time of the whole run), against
CI's 120 min and 200 CPU-min. On eight busy cores each ngspice run takes two to three times as long,
and the CI run of 6b1df5d there took 211.4 CPU-min and 38.5 min (design review, R10).

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one block a file: clockgen, bias, bootstrap, mdac_caps, mdac_switches, ota, refgen, refmux, strongarm, and the levels mdac, flash and rimscale |
| layout/ | the klayout.db scripts of the drawn blocks and their layer table |
| rtl/ | the encoder and its d_cosim wrapper |
| tb/ | the encoder's testbench and reset test |
| flow/ | the stock OpenROAD flow settings of the encoder |
| benches/ | ngspice decks and the shared stage fixture |
| rimscale/ | the model of the stage, and the measurement code of the benches and review runs |
| review/ | the crossed-corner configuration and its table |
| scripts/ | the flash bench generator, the plots of the datasheet, the layout pictures, the results table and the CPU report |
| signoff/ | the locked limits, the configurations and the pending list |
| doc/ | datasheet, design review, design failures and plots |
| tests/ | unit tests of the measurement code, and planted faults |
