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

The rows of the specification, from the sign-off runs of 2026-12-20 (`signoff run` on each
configuration in signoff/, the runs that CI makes) at the corners tt (27 C, 1.8 V), ss_cold (ss, -40 C,
1.7 V, high R and C) and ff_hot (ff, 85 C, 1.9 V, low R and C). In the models configuration every row
simulates the transistor schematics with the drawn capacitor array and the drawn OTA extracted
("extracted" below); the flash, the switches, the clock generator and the bias are schematics with
estimated wire loads.

| Row | Limit | Worst (where) | Range over runs | Netlist | Status |
|---|---|---|---|---|---|
| Ramp failures, both ranges, tt | 0 | 0 | 0 | extracted array and OTA | met |
| Ramp failures, every corner | 0 | 0 | 0 to 0 | extracted array and OTA | met |
| Residue error after trim, 1 Vpp | 4 mV | 3.37 mV (ss_cold, 85 C) | 0.05 to 3.37 mV | extracted array and OTA | met (stretch 2 mV missed) |
| Residue error after trim, 2 Vpp | 4 mV | 3.37 mV (ss_cold, 85 C) | 0.07 to 3.37 mV | extracted array and OTA | met (stretch 2 mV missed) |
| Residue error at the mid code before trim, 1 Vpp / 2 Vpp | reported | 1.16 / 1.23 mV (tt, -40 C) | 0.13 to 1.34 mV | extracted array and OTA | reported |
| Flash threshold error, 1 Vpp | 40 mV | 1.16 mV (ss_cold) | 0.70 to 1.16 mV | schematic | met |
| Flash threshold error, 2 Vpp | 60 mV | 2.95 mV (ss_cold) | 1.95 to 2.95 mV | schematic | met |
| Flash threshold error, 10 mismatch samples, 1 Vpp | 40 mV | 17.4 mV (tt, sample 10) | 7.8 to 17.4 mV | schematic | met |
| Flash threshold error, 10 mismatch samples, 2 Vpp | 60 mV | 23.7 mV (tt, sample 7) | 10.5 to 23.7 mV | schematic | met |
| OTA phase margin, 1 Vpp and 2 Vpp, worst trim code | 60 deg | 80.3 deg (ff_hot) | 80.3 to 86.7 deg | extracted array and OTA | met |
| OTA phase margin, drawn OTA (ota configuration) | 60 deg | 79.8 deg (ff_hot) | 79.8 to 85.7 deg | extracted OTA | met |
| CMFB phase margin, worst trim code | 60 deg | 68.2 deg (ss_cold) | 68.2 to 90.1 deg | extracted array and OTA | met |
| Start-up from a supply ramp | 40 cycles | 8 cycles (ss_cold) | 7 to 8 cycles | extracted array and OTA | met |
| SFDR, 2 Vpp, 9.0625 MHz, 64 samples | 66 dB | 77.2 dB (ff_hot) | 77.2 to 92.1 dB | extracted array and OTA | met (stretch 72 dB met) |
| Input-referred noise, 2 Vpp, 85 C (estimate from .noise plus kT/C) | 250 uV | 219 uV (ff_hot) | 204 to 219 uV | extracted array and OTA | met |
| Power, tt, converting | 3 mW | 1.69 mW | 1.69 mW | extracted array and OTA | met |
| Capacitor ratio, drawn array (mdac_caps configuration) | 300 ppm | 0 ppm (every corner) | 0 ppm | extracted array | met |
| Model SNDR and agreement, logic bench, reset test, flow | | not built | | | pending |

"Extracted array and OTA" means the whole stage as transistor schematics with the drawn capacitor array
and OTA replaced by their extracted netlists (signoff prints such rows as "on the schematic", because the
other blocks are not drawn). The flash rows run only undrawn blocks. The figures come from
`signoff run signoff/rimscale.toml` and the two analog configurations of 2026-12-20.

The trim picks code 2 at every corner (27 C, 1.8 V, with the one guard-band table of every process).
The plot shows code and residue against the input for the ramp at tt, from the ramp record of that
sign-off run (extracted array and OTA); `make ramp` makes it again:

![Ramp at tt](doc/ramp_tt.png)

## Quick start

You need the tools of this machine (ngspice, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`) and the
`signoff` command, which the project uses as its sign-off and does not contain. Two commands do all the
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
whole stage), mdac_caps and ota (kind analog, the drawn blocks with DRC, LVS and extraction). The last
line of each `signoff run` is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every item that failed is listed in `signoff/pending`, with its measured value.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| VINP, VINN | input | differential input, common mode 0.9 V |
| VREFP, VREFN, VCM | input | 1.15 V, 0.65 V and 0.9 V from the board |
| IBIAS | input | 20 uA pushed into the pin |
| TRIM[2:0] | input | OTA bias trim, currents (0.5 + TRIM/8) times nominal |
| RANGE | input | 0 selects the 1 Vpp range, 1 the 2 Vpp range; registered on the rise of ph2 |
| CLK | input | 20 MHz; the fall of CLK starts the sampling instant |
| VRESP, VRESN | output | residue, valid at the fall of PH2E |
| T[6:1] | output | flash thermometer code, valid from about 2 ns after the sampling instant until the next ph1 |
| RANGE_Q | output | the registered range |
| PH2E | output | sampling phase for the next stage; it falls before the amplify phase ends |

The encoder takes T[6:1] and RANGE_Q and registers CODE[2:0] (the ones count of T) and RANGE_FLAG on the
rise of CLK that ends the amplify phase. RANGE_Q already holds the next conversion's range at that edge,
so the encoder delays it by one conversion and RANGE_FLAG is the range that the conversion used.

## How the stage works

CLK high is the sampling phase. The input is tracked on the bottom plates of the MDAC capacitors through
bootstrapped switches and on the bottom plates of the flash generators through CMOS switches. The fall
of ph1e, about 0.3 ns after the fall of CLK, raises the strobe that fires the six latches, and a copy of
ph1e four inverter stages later opens the summing-node reset and fixes the MDAC sample at about the
same instant. The bootstraps open about a nanosecond later, once the latches have decided, and ph2 then
closes the feedback loop. Each capacitor's DAC switch closes as soon as both of its latches have decided,
so no earlier code reaches the DAC. The generators take their references on ph2d, after the latest
decision. The next stage samples the residue on the fall of PH2E, and the latch outputs, with the DAC
switches, are released just after that.

| Event | Time after the fall of ph1e, tt (ss_cold) |
|---|---|
| strobe rises | 0.13 ns (0.20 ns) |
| effective sampling instant, MDAC and flash | see the skew figures below |
| ph1 falls, bootstraps open | 1.37 ns (1.75 ns) |
| ph2 rises, loop closed | 1.94 ns (2.52 ns) |
| ph2d rises, generators take references | 4.37 ns (5.57 ns) |
| PH2E falls, next stage samples | about 25 ns |
| strobe falls, DAC released | PH2E + 0.26 ns (0.33 ns) |
| ph2d falls, generator reset takes the latch kick | strobe + 0.85 ns (1.08 ns) |
| ph1 rises, generators take the input | ph2d + 1.13 ns (1.40 ns) |

The times come from the clock bench (`make review-clock`, schematic, with the estimated loads of the
flash, the MDAC and the next stage). The skew bench (`make review-skew`) measures where each part
actually samples: it drives the whole stage with ramps of 50 mV/ns through threshold 4, reads the
MDAC's instant from each residue and the flash's from the crossing offset at which latch 4 turns, on
an offset grid of 0.125 ns, and averages rising and falling ramps. At tt (final circuit, a run on a
0.25 ns grid) the MDAC samples 0.32 ns (1 Vpp) and 0.22 ns (2 Vpp) before the fall of ph1e and the
flash 0.14 ns before and 0.11 ns after it, 0.18 and 0.33 ns apart, within the 0.5 ns budget of the
plan. The other corners are still to be measured on the final circuit. On the whole stage at ss_cold
the 9.0625 MHz tone in the 2 Vpp range and a full-scale tone near Nyquist in the 1 Vpp range gave no
conversion outside the redundancy (largest residues 0.281 V and 0.438 V, `make review-skew`).

RANGE is registered into RANGE_Q on the rise of ph2. The generators take the new reference share in that
ph2d and the MDAC the new gain in the ph1 that follows, so no conversion mixes the two ranges.

The OTA bias is trimmed by TRIM[2:0]. The trim procedure picks, at 27 C and 1.8 V, the lowest code whose
worst residue error is at most 4 mV less that code's guard band. A tester cannot tell a part's process,
so one table serves every part: the largest drift of each code's error from 27 C, 1.8 V to the ends of
the supply and temperature ranges over the tt, ss and ff processes.

| TRIM | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Guard band (mV) | 7.40 | 4.29 | 2.69 | 1.39 | 0.87 | 0.89 | 0.98 | 3.44 |

The table comes from the guard-band run (`make review-guardband`, 2026-12-20, drawn capacitor array
extracted and OTA schematic) and is kept in `rimscale/trim.py`.

## Benches

| Bench | Kind | What it runs | Figures |
|---|---|---|---|
| ramp | deck and post | whole stage, 25 conversions: a 1 Vpp ramp up, a 2 Vpp ramp down, RANGE changed inside ph1 and inside ph2 in both directions | failures by kind and range, codes seen, aperture delay of each range, residue error against the input at the effective sampling instant |
| startup | deck and post | whole stage from a 100 ns supply ramp, +0.15 V input | cycles to the first of a run of settled conversions |
| flash | deck (written by scripts/flash_bench.py) | clock generator and flash converting at each nominal threshold, six bench latches of the same design for the latch offsets | threshold errors, generator gains, decision time against ph2d |
| trim | command | MDAC with its real clock, bias, switches and OTA, latch decisions from the bench 2 ns after the sample; largest residues of alternating sign in both ranges | error after trim and at the mid code, the chosen code |
| sfdr | command | the trim search, then 64 coherent samples of a -1 dBFS tone at 9.0625 MHz in the 2 Vpp range on the MDAC, and the whole stage for power | SFDR of (k Vref + Vres)/G, power |
| ac | deck | amplify configuration held at its clocked operating point, every trim code, both ranges | differential and common-mode phase margin |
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

The trim and sfdr benches run the MDAC without the flash because a whole-stage run costs about 20 s of
CPU a conversion. Their latch decisions come from ideal thresholds, which the redundancy makes
harmless for the residue. The ramp runs the whole stage and prints its residue error beside its
failure count. The flash bench measures the latch offsets on six bench latches of the latch design,
driven by a binary search, and the generator part of each threshold on the flash itself, so the
mismatch samples combine the flash's generators with other draws of the same latch.

## Offset under mismatch

The OTA's offset and the mismatch of the summing-node reset switches reach the residue multiplied by
about 1/beta, about 5. Over ten fixed-seed mismatch samples at tt (`make review-mismatch`, mid trim
code, drawn array and OTA extracted) the residue offset has a standard deviation of 9.3 mV, which is
2.33 mV at the input in the 1 Vpp range (mean -0.94 mV, largest -5.45 mV) and 4.68 mV in the 2 Vpp
range (mean -1.89 mV, largest -10.9 mV). Nine of the ten samples have more than 4 mV of residue error,
the worst 22.7 mV, almost all of it offset; the gain-like part stays below 0.91 mV. The residue rows
of the specification are judged without mismatch. An offset shifts every residue alike, so the back end's redundancy
takes it, but it uses part of the margin that the flash thresholds leave.

## Layout

The MDAC capacitor array and the OTA are drawn by klayout.db scripts (layout/mdac_caps.py and
layout/ota.py, `make layout` into build/gds/), and pass DRC in the kit's KLayout deck and Magic's rules,
LVS and extraction in their own configurations.

| Block | Area | Drawing |
|---|---|---|
| mdac_caps | 21,252 um2 (253 by 84 um) | one row of ten sub-units a side, C1 C2 C3 C4 Cf Cf C4 C3 C2 C1, so every capacitor's centroid is the row's centre; P and N rows side by side inside a ring of 28 dummies; each sub-unit in its own grounded met3 and met4 ring; summing node on met5 over the active tiles; bottom-plate tracks on met1 between grounded lines |
| ota | 8,397 um2 (53 by 157 um) | input pair in ABBA and BAAB rows with end dummies in its own n-well, sources and sinks interdigitated with dummies, cascodes in ABBA islands, CMFB capacitors mirrored, tap stripes between rows |

![MDAC capacitor array](doc/mdac_caps_layout.png)
![OTA](doc/ota_layout.png)

## Known limitations

- The clock generator, flash, switches and bias are schematics with estimated wire loads. Only the
  capacitor array and the OTA are drawn.
- At ff_hot 98 transistors still see 1.95 to 2.01 V in the device-stress run, most of them in the
  latches (Design failures, "Device stress in the clock generator, the decode and the latches").
- The guard-band table was characterised with the drawn array extracted but the OTA schematic.
- The crossed-corner table predates the final OTA, reset and clock changes.
- The whole CI takes about 300 CPU-min (48 min for the models configuration on 8 cores), more than the
  200 CPU-min that a two-core machine allows within CI's time.
- The model, the encoder's logic bench, its reset test and its flow are not built yet.

Each of these is listed in `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one block a file: clockgen, bias, bootstrap, mdac_caps, mdac_switches, ota, refgen, refmux, strongarm, and the levels mdac, flash and rimscale |
| layout/ | the klayout.db scripts of the drawn blocks and their layer table |
| rtl/ | the encoder and its d_cosim wrapper |
| benches/ | ngspice decks and the shared stage fixture |
| rimscale/ | measurement code of the benches and review runs |
| review/ | the crossed-corner configuration and its table |
| scripts/ | the flash bench generator, the ramp plot, the layout pictures and the CPU report |
| signoff/ | the locked limits, the configurations and the pending list |
| doc/ | design review, design failures and plots |
| tests/ | unit tests of the measurement code, and planted faults |
