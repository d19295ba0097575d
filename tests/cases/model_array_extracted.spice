* Extracted-style MDAC array for the model tests, with a neighbouring cell
.subckt ota inp inn outp outn vss
X0 outp inp vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
.ends ota

* mdac_caps, extracted by Magic
.subckt mdac_caps b1p b2p b3p b4p b1n b2n b3n b4n xp xn outp outn vss
X0 xp b3p sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
X1 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
X2 xn b4n sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
X3 xp b1p sky130_fd_pr__cap_mim_m3_1 l=15.65
+ w=15.65
X4 xp b2p sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
X5 xp b4p sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
X6 xp outp sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65 m=2
X7 xn b1n sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
X8 xn b2n sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
X9 xn b3n sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
X10 xn outn sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
Cw0 b1n b2n 1.34923e-15
Cw1 b1n xn 42.8058f
Cw2 b1p xp 4.28058e-14
Cw3 outn xn 4.28058e-14
Cw4 outp xp 4.28058e-14
Cw5 vss xn 3.00078e-14
Cw6 vss xp 3.00078e-14
Cw7 untied_substrate xp 9.0041e-15
Cw8 untied_substrate xn 9.0041e-15
Cw9 untied_substrate vss 4.4421e-13
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends mdac_caps
