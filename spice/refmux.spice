* Flash level references and level-switch clock
.subckt refmux vrefp vrefn vcm range_q range_qb ph2d ph2db rp2 rn2 ph2dl ph2dlb vdd vss

* delay ph2d for the level switches
* The level switches open one gate delay after the top-plate resets, so the stored charge is set while every
* bottom plate still sits on its level.
XMDP ph2dl ph2db vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow rise, the levels reach the held latches gently
XMDN ph2dl ph2db vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 12 level-switch gate sets
XMEP ph2dlb ph2d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 12 level-switch gate sets
XMEN ph2dlb ph2d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow fall, as XMDP

* select the 2 Vpp levels, vcm in the 1 Vpp range
XMPRN rp2 range_q vrefp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles 0.3 pF within ph2d
XMPRP rp2 range_qb vrefp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 0.3 pF within ph2d
XMPCN rp2 range_qb vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles 0.3 pF within ph2d
XMPCP rp2 range_q vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 0.3 pF within ph2d
XMNRN rn2 range_q vrefn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles 0.3 pF within ph2d
XMNRP rn2 range_qb vrefn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 0.3 pF within ph2d
XMNCN rn2 range_qb vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles 0.3 pF within ph2d
XMNCP rn2 range_q vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 0.3 pF within ph2d

.ends refmux
