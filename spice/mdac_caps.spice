* MDAC capacitor array
.subckt mdac_caps b1p b2p b3p b4p b1n b2n b3n b4n xp xn outp outn vss

* sampling capacitors, P side
xc1pa xp b1p sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ 500 fF sub-unit, two per Cu = 1 pF for the kT/C budget at ff_hot
xc1pb xp b1p sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ 500 fF sub-unit
xc2pa xp b2p sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ 500 fF sub-unit
xc2pb xp b2p sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ 500 fF sub-unit
xc3pa xp b3p sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ 500 fF sub-unit
xc3pb xp b3p sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ 500 fF sub-unit
xc4pa xp b4p sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ 500 fF sub-unit
xc4pb xp b4p sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ 500 fF sub-unit

* feedback capacitor, P side
xcfpa xp outp sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ Cf = Cu, so the gain is set by the sampling count
xcfpb xp outp sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ 500 fF sub-unit

* sampling capacitors, N side
xc1na xn b1n sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ 500 fF sub-unit
xc1nb xn b1n sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ 500 fF sub-unit
xc2na xn b2n sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ 500 fF sub-unit
xc2nb xn b2n sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ 500 fF sub-unit
xc3na xn b3n sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ 500 fF sub-unit
xc3nb xn b3n sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ 500 fF sub-unit
xc4na xn b4n sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ 500 fF sub-unit
xc4nb xn b4n sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ 500 fF sub-unit

* feedback capacitor, N side
xcfna xn outn sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ Cf = Cu
xcfnb xn outn sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ 500 fF sub-unit

* dummy ring with both plates grounded, a row above and below the active rows and one tile at each of their ends
xcd1 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy, same size as a sub-unit
xcd2 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd3 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd4 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd5 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd6 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd7 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd8 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd9 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd10 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd11 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd12 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd13 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd14 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd15 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd16 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd17 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd18 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd19 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd20 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd21 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd22 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd23 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd24 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd25 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd26 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd27 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy
xcd28 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 $ edge dummy

.ends mdac_caps
