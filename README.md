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

Every figure below comes from the schematic with estimated wire loads, from `signoff run
signoff/rimscale.toml` of 2026-12-20 (the run that CI makes), at the corners tt (27 C, 1.8 V),
ss_cold (ss, -40 C, 1.7 V, high R and C) and ff_hot (ff, 85 C, 1.9 V, low R and C). No layout is drawn
yet, and the model is not built, so no figure is from an extracted layout or from the model.

| Row | Limit | Worst (where) | Range over runs | Status |
|---|---|---|---|---|
| Ramp failures, both ranges, tt | 0 | 0 | 0 | met |
| Ramp failures, every corner | 0 | 0 | 0 to 0 | met |
| Residue error after trim, 1 Vpp | 4 mV | 3.00 mV (ss_cold, 85 C) | 0.17 to 3.00 mV | met (stretch 2 mV missed) |
| Residue error after trim, 2 Vpp | 4 mV | 2.89 mV (ss_cold, 85 C) | 0.17 to 2.89 mV | met (stretch 2 mV missed) |
| Residue error at the mid code before trim, 1 Vpp / 2 Vpp | reported | 1.73 / 1.78 mV (tt, -40 C) | 0.15 to 1.78 mV | reported |
| Flash threshold error, 1 Vpp | 40 mV | 1.16 mV (ss_cold) | 0.72 to 1.16 mV | met |
| Flash threshold error, 2 Vpp | 60 mV | 2.82 mV (ss_cold) | 1.98 to 2.82 mV | met |
| Flash threshold error, 10 mismatch samples, 1 Vpp | 40 mV | 27.4 mV (tt, sample 7) | 8.3 to 27.4 mV | met |
| Flash threshold error, 10 mismatch samples, 2 Vpp | 60 mV | 35.6 mV (tt, sample 7) | 10.5 to 35.6 mV | met |
| OTA phase margin, 1 Vpp and 2 Vpp, worst trim code | 60 deg | 81.1 deg (ff_hot) | 81.1 to 90.1 deg | met |
| CMFB phase margin, worst trim code | 60 deg | 77.9 deg (ss_cold) | 77.9 to 85.2 deg | met |
| Start-up from a supply ramp | 40 cycles | 5 cycles | 5 cycles | met |
| SFDR, 2 Vpp, 9.0625 MHz, 64 samples | 66 dB | 71.2 dB (ss_cold) | 71.2 to 80.5 dB | met (stretch 72 dB missed) |
| Input-referred noise, 2 Vpp, 85 C (estimate from .noise plus kT/C) | 250 uV | 337 uV (ff_hot) | 309 to 337 uV | missed, pending |
| Power, tt, converting | 3 mW | 1.20 mW | 1.20 mW | met |
| Model SNDR and agreement, logic bench, reset test, flow | | not built | | pending |

The trim chose code 2 at tt and ff_hot and code 3 at ss_cold (27 C, 1.8 V, with the per-code guard bands
of the part's process). The plot shows code and residue against the input for the ramp at tt, from the
record of the ramp bench in a CI run of the same day (schematic):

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

`.ci/run` installs the Python packages (numpy, scipy, pytest, matplotlib), builds the encoder, runs the
unit tests of the measurement code, prints `signoff/pending` and runs `signoff run signoff/rimscale.toml`.
The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every item that failed is listed in `signoff/pending`, with its measured value.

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
of ph1e, about 0.2 ns after the fall of CLK, opens the summing-node reset and fixes the MDAC sample, and
the strobe that follows it fires the six latches. The bootstraps open about a nanosecond later, once the
latches have decided, and ph2 then closes the feedback loop. Each capacitor's DAC switch closes as soon
as both of its latches have decided, so no earlier code reaches the DAC. The generators take their
references on ph2d, after the latest decision. The next stage samples the residue on the fall of PH2E,
and the latch outputs, with the DAC switches, are released just after that.

| Event | Time after the fall of ph1e, tt (ss_cold) |
|---|---|
| strobe rises | 0.14 ns (0.21 ns) |
| ph1 falls, bootstraps open | 1.38 ns (1.73 ns) |
| ph2 rises, loop closed | 1.95 ns (2.48 ns) |
| ph2d rises, generators take references | 4.49 ns (5.60 ns) |
| PH2E falls, next stage samples | about 25 ns |
| strobe falls, DAC released | PH2E + 0.26 ns (0.32 ns) |
| ph2d falls, generator reset takes the latch kick | strobe + 0.85 ns (1.07 ns) |
| ph1 rises, generators take the input | ph2d + 1.08 ns (1.32 ns) |

The times come from the clock bench (`make review-clock`, schematic, with the estimated loads of the
flash, the MDAC and the next stage).

RANGE is registered into RANGE_Q on the rise of ph2. The generators take the new reference share in that
ph2d and the MDAC the new gain in the ph1 that follows, so no conversion mixes the two ranges.

The OTA bias is trimmed by TRIM[2:0]. The trim procedure picks, at 27 C and 1.8 V for the part's
process, the lowest code whose worst residue error is at most 4 mV less that code's guard band, the
drift of its error to the ends of the supply and temperature ranges. The guard bands come from the
guard-band run at tt, ss_cold and ff_hot (`make review-guardband`) and are kept in `rimscale/trim.py`.

## Benches

| Bench | Kind | What it runs | Figures |
|---|---|---|---|
| ramp | deck and post | whole stage, 25 conversions: a 1 Vpp ramp up, a 2 Vpp ramp down, RANGE changed inside ph1 and inside ph2 in both directions | failures by kind and range, codes seen, residue error |
| startup | deck and post | whole stage from a 100 ns supply ramp, +0.15 V input | cycles to the first of a run of settled conversions |
| flash | deck (written by scripts/flash_bench.py) | clock generator and flash converting at each nominal threshold, six bench latches of the same design for the latch offsets | threshold errors, generator gains, decision time against ph2d |
| trim | command | MDAC with its real clock, bias, switches and OTA, latch decisions from the bench 2 ns after the sample; largest residues of alternating sign in both ranges | error after trim and at the mid code, the chosen code |
| sfdr | command | the trim search, then 64 coherent samples of a -1 dBFS tone at 9.0625 MHz in the 2 Vpp range on the MDAC, and the whole stage for power | SFDR of (k Vref + Vres)/G, power |
| ac | deck | amplify configuration held at its clocked operating point, every trim code, both ranges | differential and common-mode phase margin |
| noise | deck | the same held configuration, .noise from 1 kHz to 10 GHz, plus sampled kT/C | input-referred noise estimate and its parts |

The trim and sfdr benches run the MDAC without the flash because a whole-stage run costs about 15 s of
CPU a conversion. Their latch decisions come from ideal thresholds, which the redundancy makes
harmless for the residue. The ramp runs the whole stage and prints its residue error beside its
failure count. The flash bench measures the latch offsets on six bench latches of the latch design,
driven by a binary search, and the generator part of each threshold on the flash itself, so the
mismatch samples combine the flash's generators with other draws of the same latch.

## Known limitations

- Every figure is from the schematic with estimated wire loads. The MDAC capacitor array and the OTA are
  not drawn yet, so no row is judged on an extracted layout.
- The flash level (spice/flash.spice) holds twelve transistors of its own: the two range multiplexers of
  the reference levels and the two inverters that delay ph2d for the generator level switches. They
  must move into a leaf cell before the flash is drawn.
- The residue rows are judged on the MDAC with its latch decisions from the bench. On the whole stage
  the ramp bench at tt (CI sign-off run of 2026-12-20) shows a further offset of about 5 mV at the mid
  code in each range, which is not explained yet.
- The model, the encoder's logic bench, its reset test and its flow are not built yet. They are listed
  in `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one block a file: clockgen, bias, bootstrap, mdac_caps, mdac_switches, ota, refgen, strongarm, and the levels mdac, flash and rimscale |
| rtl/ | the encoder and its d_cosim wrapper |
| benches/ | ngspice decks and the shared stage fixture |
| rimscale/ | measurement code of the command benches (trim, sfdr) and of the ramp and start-up records |
| scripts/ | the flash bench generator and the ramp plot |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review, design failures and plots |
| tests/ | unit tests of the measurement code, and planted faults |
