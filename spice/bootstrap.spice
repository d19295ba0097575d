* Bootstrapped switch pair
.subckt bootstrap vin out1 out2 ph phb vdd vss

* sampling switches
xsw1 out1 gate vin vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 30 ohm at ss and 1.4 V, lvt for low body effect
xsw2 out2 gate vin vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ same as xsw1

* boost capacitor
xcboot top bottom sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ about 1 pF, six times the gate load

* recharge in the off phase
xcharge vdd gate top top sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ well on top, recharges 1 pF in a few ns
xbottom bottom phb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ grounds the bottom plate ahead of the gate discharge

* connect the capacitor across gate and source
xpass gate pgate top top sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ charges the gate load in about 0.3 ns
xinput bottom gate vin vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts the bottom plate to vin
xprime bottom ph vin vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the bottom plate up while the gate starts, small
xstart pgate ph bottom vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts xpass, small
xfollow pgate gate bottom vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the xpass gate at vin, so its Vgs stays below vdd
xpgoff pgate ph vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns xpass off, small

* gate discharge
xshield gate vdd mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate at vdd keeps xoff below vdd
xoff mid phb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xshield, so the gate falls after the bottom plate
.ends bootstrap
