* Ideal MDAC array for the model tests: two sub-units a capacitor, no parasitics
.subckt mdac_caps b1p b2p b3p b4p b1n b2n b3n b4n xp xn outp outn vss
xb1pa xp b1p sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xb1pb xp b1p sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xb2pa xp b2p sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xb2pb xp b2p sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xb3pa xp b3p sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xb3pb xp b3p sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xb4pa xp b4p sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xb4pb xp b4p sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xoutpa xp outp sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xoutpb xp outp sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xb1na xn b1n sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xb1nb xn b1n sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xb2na xn b2n sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xb2nb xn b2n sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xb3na xn b3n sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xb3nb xn b3n sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xb4na xn b4n sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xb4nb xn b4n sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xoutna xn outn sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xoutnb xn outn sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xdummy vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
.ends mdac_caps
