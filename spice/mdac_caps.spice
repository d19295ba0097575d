* MDAC capacitor array
.subckt mdac_caps b1p b2p b3p b4p b1n b2n b3n b4n xp xn outp outn vss

* sampling capacitors, P side
xc1pa xp b1p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ 250 fF sub-unit, two per Cu = 500 fF
xc1pb xp b1p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ 250 fF sub-unit
xc2pa xp b2p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ 250 fF sub-unit
xc2pb xp b2p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ 250 fF sub-unit
xc3pa xp b3p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ 250 fF sub-unit
xc3pb xp b3p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ 250 fF sub-unit
xc4pa xp b4p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ 250 fF sub-unit
xc4pb xp b4p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ 250 fF sub-unit

* feedback capacitor, P side
xcfpa xp outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ Cf = Cu, so the gain is set by the sampling count
xcfpb xp outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ 250 fF sub-unit

* sampling capacitors, N side
xc1na xn b1n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ 250 fF sub-unit
xc1nb xn b1n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ 250 fF sub-unit
xc2na xn b2n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ 250 fF sub-unit
xc2nb xn b2n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ 250 fF sub-unit
xc3na xn b3n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ 250 fF sub-unit
xc3nb xn b3n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ 250 fF sub-unit
xc4na xn b4n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ 250 fF sub-unit
xc4nb xn b4n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ 250 fF sub-unit

* feedback capacitor, N side
xcfna xn outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ Cf = Cu
xcfnb xn outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ 250 fF sub-unit

* dummy ring, both plates grounded
xcd1 vss vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ edge dummy, same size as a sub-unit
xcd2 vss vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ edge dummy
xcd3 vss vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ edge dummy
xcd4 vss vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ edge dummy

* bottom-plate parasitics: plate to substrate and route to the grounded shields
cw_b1p b1p vss 12f
cw_b2p b2p vss 12f
cw_b3p b3p vss 12f
cw_b4p b4p vss 12f
cw_b1n b1n vss 12f
cw_b2n b2n vss 12f
cw_b3n b3n vss 12f
cw_b4n b4n vss 12f

* summing-node and output routes
cw_xp xp vss 40f
cw_xn xn vss 40f
cw_outp outp vss 25f
cw_outn outn vss 25f

.ends mdac_caps
