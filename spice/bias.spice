* Bias
.subckt bias ibias trim2 trim1 trim0 vbp vcp vfold vbn vcmi vdd vss

* Take the bench current
XM1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ eight 2 um units at 20 uA

* Mirror (4 + n)/8 of it
XM2 vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ four units, always on
XM3 unit0 ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ one unit for trim0
XM4 unit1 ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ two units for trim1
XM5 unit2 ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ four units for trim2
XM6 vbp trim0 unit0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch scaled with its unit, drop under 10 mV
XM7 vbp trim1 unit1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ switch scaled with its unit, drop under 10 mV
XM8 vbp trim2 unit2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ switch scaled with its unit, drop under 10 mV

* Set the PMOS source gate
XM9 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=18 ad=5.22 as=5.22 pd=36.58 ps=36.58   $ 20 uA at code 4, same L as the OTA sources

* Set the NMOS sink gate
XM10 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=18 ad=5.22 as=5.22 pd=36.58 ps=36.58   $ 20 uA
XM11 vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=2.85 ad=0.8265 as=0.8265 pd=6.28 ps=6.28   $ about a tenth of one sink half at the sinks' L, sized to centre the output CM on vcm

* Set the folding-node level
* A weak-inversion follower from vbn puts vfold 0.09 to 0.13 V above the sinks' saturation voltage,
* which tracks their overdrive over trim code and corner.
XM12 vdd vbn vfold vss sky130_fd_pr__nfet_01v8_lvt L=1 W=80 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ wide, about 0.1 V below threshold at 4 uA
XM13 vfold vbn vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98   $ 4 uA, a sink at the OTA's current density

* Set the PMOS cascode gate
XM14 vcp vbn vss vss sky130_fd_pr__nfet_01v8 L=3 W=2.74 ad=0.7946 as=0.7946 pd=6.06 ps=6.06   $ 10 uA
XM15 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78   $ weak diode gives the PMOS sources 0.23 V at ss_cold

* Set the summing-node level
XM16 vcmi vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=18 ad=5.22 as=5.22 pd=36.58 ps=36.58   $ 20 uA keeps the source near 3 kohm for the reset
XM17 vcmi vcmi vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ near threshold, 0.49 to 0.61 V over the corners
XC1 vcmi vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32   $ 2 pF holds vcmi while the summing nodes reset
.ends bias
