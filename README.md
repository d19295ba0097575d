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

RESULTS_TABLE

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
