* Reference generator

.subckt refgen in vcm lev1 lev2 lev3 lev4 lev5 vtop out ph1 ph1b ph1r1 ph1r1b ph1r2 ph1r2b ph2d ph2dl ph2dlb vdd vss

* sample on 16 units, top plates on out
XC1 out b1 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 $ 25 fF unit, ratio error 0.13 %
XC2 out b2 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 $ 25 fF unit, ratio error 0.13 %
XC3 out b2 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 $ 25 fF unit, ratio error 0.13 %
XC4 out b3 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 $ 25 fF unit, ratio error 0.13 %
XC5 out b3 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 $ 25 fF unit, ratio error 0.13 %
XC6 out b3 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 $ 25 fF unit, ratio error 0.13 %
XC7 out b4 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 $ 25 fF unit, ratio error 0.13 %
XC8 out b4 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 $ 25 fF unit, ratio error 0.13 %
XC9 out b4 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 $ 25 fF unit, ratio error 0.13 %
XC10 out b4 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 $ 25 fF unit, ratio error 0.13 %
XC11 out b4 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 $ 25 fF unit, ratio error 0.13 %
XC12 out b5 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 $ 25 fF unit, ratio error 0.13 %
XC13 out b5 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 $ 25 fF unit, ratio error 0.13 %
XC14 out b5 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 $ 25 fF unit, ratio error 0.13 %
XC15 out b5 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 $ 25 fF unit, ratio error 0.13 %
XC16 out b5 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 $ 25 fF unit, ratio error 0.13 %

* reset the top plate
XMR out ph2d vtop vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 400 fF settles in 1 ns at ss

* lag the input like the MDAC
* The MDAC's switches and summing-node RC delay its sample of the input by roughly 0.5 ns at ss_cold.
* This RC gives the generator about 0.3 ns of the same lag there, so the flash decides
* on nearly the same sample. The capacitor holds ins against the switches' clock kicks, which a bare
* resistor let through to the latch inputs and the clock lines.
XRIN in ins vss sky130_fd_pr__res_high_po_1p41 L=1.0 $ 510 ohm at tt, 560 ohm at ss_cold
XCIN ins vss sky130_fd_pr__cap_mim_m3_1 W=12 L=12 $ 0.3 pF, with the plates' own 0.15 pF sets the lag

* connect the input
XMIN1 b1 ph1r1 ins vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input in the 1 Vpp range only
XMIP1 b1 ph1r1b ins vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input in the 1 Vpp range only
XMIN2 b2 ph1 ins vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ width scales with the units, so every unit has the same RC
XMIP2 b2 ph1b ins vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ width scales with the units, so every unit has the same RC
XMIN3 b3 ph1r1 ins vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input in the 1 Vpp range only
XMIP3 b3 ph1r1b ins vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6.0 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ input in the 1 Vpp range only
XMIN4 b4 ph1 ins vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.0 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ width scales with the units, so every unit has the same RC
XMIP4 b4 ph1b ins vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10.0 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ width scales with the units, so every unit has the same RC
XMIN5 b5 ph1 ins vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.0 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ width scales with the units, so every unit has the same RC
XMIP5 b5 ph1b ins vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10.0 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ width scales with the units, so every unit has the same RC

* hold four units at vcm in the 2 Vpp range
XMCN1 b1 ph1r2 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same RC as the input switch
XMCP1 b1 ph1r2b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same RC as the input switch
XMCN3 b3 ph1r2 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same RC as the input switch
XMCP3 b3 ph1r2b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6.0 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same RC as the input switch

* take the levels
XMLN1 b1 ph2dl lev1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ settles within ph2d at ss
XMLP1 b1 ph2dlb lev1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles within ph2d at ss
XMLN2 b2 ph2dl lev2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles within ph2d at ss
XMLP2 b2 ph2dlb lev2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles within ph2d at ss
XMLN3 b3 ph2dl lev3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ settles within ph2d at ss
XMLP3 b3 ph2dlb lev3 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ settles within ph2d at ss
XMLN4 b4 ph2dl lev4 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ settles within ph2d at ss
XMLP4 b4 ph2dlb lev4 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5.0 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ settles within ph2d at ss
XMLN5 b5 ph2dl lev5 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ settles within ph2d at ss
XMLP5 b5 ph2dlb lev5 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5.0 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ settles within ph2d at ss

.ends
