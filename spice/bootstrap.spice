* Bootstrapped switch pair
.subckt bootstrap vin out1 out2 ph phb vdd vss

* Sample onto both plates
xsw1 out1 gate vin vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 28 ohm at ss and 1.4 V, lvt for less body effect
xsw2 out2 gate vin vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ same as xsw1

* Store vdd across the boost capacitor
xcboot top bottom sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ about 1 pF, keeps the boost near 0.9 vdd against 150 fF of gate load
xcharge vdd gate top top sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ well on top, wide enough to clamp top within 1.95 V of the gate at turn-on (ff)
xbottom bottom phb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the bottom plate down ahead of the gate

* Place the capacitor between vin and the gate
xpass gate pgate top top sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ charges the gate in about 0.3 ns
xinput bottom gate vin vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts the bottom plate to vin
xprime bottom ph vin vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the bottom plate from dipping below vss at turn-on
xstart pgate ph bottom vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice xpgoff, so xpass starts early in the ph edge
xfollow pgate gate bottom vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps pgate at vin, so xpass sees no more than the boost
xpgoff pgate ph vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens xpass in the off phase, small
xcpg pgate vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 $ about 5 fF against the kick of the rising ph, more delays xpass and loses boost through xcharge

* Discharge the gate
xshield gate vdd mid vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode at vdd, eight times xoff, lvt so mid stays within 1.95 V of the falling gate (ss)
xoff mid phb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate below 0.3 V within 0.6 ns at ss
xmidup mid phb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds mid at vdd in the on phase, minimum size
.ends bootstrap
