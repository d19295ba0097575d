* Flash comparators

.subckt flash vinp vinn vrefp vrefn vcm ph1 ph1b ph1r1 ph1r1b ph1r2 ph1r2b ph2d ph2db strobe range_q range_qb
+ q1 q2 q3 q4 q5 q6 qb1 qb2 qb3 qb4 qb5 qb6 vdd vss

* select the levels and delay ph2d
xrefmux vrefp vrefn vcm range_q range_qb ph2d ph2db rp2 rn2 ph2dl ph2dlb vdd vss refmux

* open the generator pfets after ph1
* The generator pfets release their channel charge onto the latch inputs as they open, while the latches hold
* their decisions. On ph1b they opened first, with the nfets still closed, and the inputs rose 0.16 V in 0.1 ns,
* which lifted the input pair drains 70 mV above vdd. Their own slow copy of ph1b opens them after the nfets.
xgbp ph1g ph1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ rises in about 0.4 ns into 0.9 pF of generator pfet gates
xgbn ph1g ph1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ holds ph1g low against the generator inputs as the nfets open

* generate the latch inputs, P side then N side
* Groups hold 1, 2, 3, 5 and 5 units. Reference groups: thresholds 3 and 4 use group 2, and group 1 in the 2 Vpp
* range; thresholds 2 and 5 use groups 1 and 4, and group 3 in the 2 Vpp range; thresholds 1 and 6 use groups 4
* and 5, and groups 2 and 3 in the 2 Vpp range. Negative thresholds take vrefn on the P side.
xg1p vinp vcm vcm rn2 rn2 vrefn vrefn vrefn gp1 ph1 ph1g ph1r1 ph1r1b ph1r2 ph1r2b ph2d ph2dl ph2dlb vdd vss refgen
xg1n vinn vcm vcm rp2 rp2 vrefp vrefp vrefn gn1 ph1 ph1g ph1r1 ph1r1b ph1r2 ph1r2b ph2d ph2dl ph2dlb vdd vss refgen
xg2p vinp vcm vrefn vcm rn2 vrefn vcm vrefn gp2 ph1 ph1g ph1r1 ph1r1b ph1r2 ph1r2b ph2d ph2dl ph2dlb vdd vss refgen
xg2n vinn vcm vrefp vcm rp2 vrefp vcm vrefn gn2 ph1 ph1g ph1r1 ph1r1b ph1r2 ph1r2b ph2d ph2dl ph2dlb vdd vss refgen
xg3p vinp vcm rn2 vrefn vcm vcm vcm vrefn gp3 ph1 ph1g ph1r1 ph1r1b ph1r2 ph1r2b ph2d ph2dl ph2dlb vdd vss refgen
xg3n vinn vcm rp2 vrefp vcm vcm vcm vrefn gn3 ph1 ph1g ph1r1 ph1r1b ph1r2 ph1r2b ph2d ph2dl ph2dlb vdd vss refgen
xg4p vinp vcm rp2 vrefp vcm vcm vcm vrefn gp4 ph1 ph1g ph1r1 ph1r1b ph1r2 ph1r2b ph2d ph2dl ph2dlb vdd vss refgen
xg4n vinn vcm rn2 vrefn vcm vcm vcm vrefn gn4 ph1 ph1g ph1r1 ph1r1b ph1r2 ph1r2b ph2d ph2dl ph2dlb vdd vss refgen
xg5p vinp vcm vrefp vcm rp2 vrefp vcm vrefn gp5 ph1 ph1g ph1r1 ph1r1b ph1r2 ph1r2b ph2d ph2dl ph2dlb vdd vss refgen
xg5n vinn vcm vrefn vcm rn2 vrefn vcm vrefn gn5 ph1 ph1g ph1r1 ph1r1b ph1r2 ph1r2b ph2d ph2dl ph2dlb vdd vss refgen
xg6p vinp vcm vcm rp2 rp2 vrefp vrefp vrefn gp6 ph1 ph1g ph1r1 ph1r1b ph1r2 ph1r2b ph2d ph2dl ph2dlb vdd vss refgen
xg6n vinn vcm vcm rn2 rn2 vrefn vrefn vrefn gn6 ph1 ph1g ph1r1 ph1r1b ph1r2 ph1r2b ph2d ph2dl ph2dlb vdd vss refgen

* compare
xl1 gp1 gn1 strobe q1 qb1 vdd vss strongarm
xl2 gp2 gn2 strobe q2 qb2 vdd vss strongarm
xl3 gp3 gn3 strobe q3 qb3 vdd vss strongarm
xl4 gp4 gn4 strobe q4 qb4 vdd vss strongarm
xl5 gp5 gn5 strobe q5 qb5 vdd vss strongarm
xl6 gp6 gn6 strobe q6 qb6 vdd vss strongarm

* add wire loads
cw_vinp vinp vss 40f
cw_vinn vinn vss 40f
cw_vrefp vrefp vss 30f
cw_vrefn vrefn vss 30f
cw_vcm vcm vss 30f
cw_ph1 ph1 vss 30f
cw_ph1b ph1b vss 30f
cw_ph1g ph1g vss 30f
cw_strobe strobe vss 30f
cw_ph2dl ph2dl vss 30f
cw_ph2dlb ph2dlb vss 30f
cw_gp1 gp1 vss 4f
cw_gn1 gn1 vss 4f
cw_gp2 gp2 vss 4f
cw_gn2 gn2 vss 4f
cw_gp3 gp3 vss 4f
cw_gn3 gn3 vss 4f
cw_gp4 gp4 vss 4f
cw_gn4 gn4 vss 4f
cw_gp5 gp5 vss 4f
cw_gn5 gn5 vss 4f
cw_gp6 gp6 vss 4f
cw_gn6 gn6 vss 4f

.ends
