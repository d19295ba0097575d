* Bias
.subckt bias ibias trim2 trim1 trim0 vbp vcp vcn vbn vcmi vdd vss

* input diode
XM1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ eight units at 20 uA

* trim mirror, (4 + n)/8 of ibias
XM2 vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ four units always on
XM3 unit0 ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ one unit, trim0
XM4 unit1 ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ two units, trim1
XM5 unit2 ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ four units, trim2
XM6 vbp trim0 unit0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ series switch, under 10 mV drop
XM7 vbp trim1 unit1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ series switch, under 10 mV drop
XM8 vbp trim2 unit2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ series switch, under 10 mV drop

* PMOS reference
XM9 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=18 ad=5.22 as=5.22 pd=36.58 ps=36.58   $ 20 uA at mid code, same L as the OTA sources

* NMOS sink reference
XM10 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=18 ad=5.22 as=5.22 pd=36.58 ps=36.58   $ 20 uA
XM11 vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=3.85 ad=1.1165 as=1.1165 pd=8.28 ps=8.28   $ sink reference, 1/6.5 of one sink

* NMOS cascode gate
XM12 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=9 ad=2.61 as=2.61 pd=18.58 ps=18.58   $ 10 uA
XM13 vcn vcn vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ long diode sets the sink drain near 0.3 V

* PMOS cascode gate
XM14 vcp vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.925 ad=0.5583 as=0.5583 pd=4.43 ps=4.43   $ 10 uA
XM15 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1.3 ad=0.377 as=0.377 pd=3.18 ps=3.18   $ long diode sets the source drain near 0.3 V

* summing-node level
XM16 vcmi vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=9 ad=2.61 as=2.61 pd=18.58 ps=18.58   $ 10 uA
XM17 vcmi vcmi vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ near threshold, about 0.5 V
XC1 vcmi vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32   $ 2 pF holds vcmi while the summing nodes reset
.ends bias
