* Clock generator
.subckt clockgen clk range ph1 ph1b ph1e ph1eb ph2 ph2b ph2d ph2db ph2e strobe range_q range_qb
+ ph1r1 ph1r1b ph1r2 ph1r2b vdd vss

* input buffer
xclkn1 ckb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the 50 ohm clock line
xclkp1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges with the nfet
xclkn2 ck ckb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one NOR input
xclkp2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges

* phase 1 NOR: high while clk is high and ph2 has ended
xnor1n1 n1 ckb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall sets the sampling instant
xnor1n2 n1 p2late vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as its pair
xnor1p1 n1s ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series stack, twice the single pfet
xnor1p2 n1 p2late n1s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series stack
xnor1sc vss n1s vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load, holds n1s against the kick of the rising ckb

* early phase 1 and strobe
xph1ebn ph1eb n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the ph1e output stage
xph1ebp ph1eb n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast rise, since ph1e falls on it
xph1en ph1e ph1eb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sharp fall into the strobe gate, the reset delay and the wire
xph1ep ph1e ph1eb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rise only ends ph2, slow so that it kicks d0a, strp and the reset delay little

* strobe: rises as ph1e falls, falls once ph2e has fallen, so the DAC holds while the next stage samples
xstrn1 strobe ph1e vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast fall at the start of ph1
* ph2b sits on top, so strs is tied to the strobe when ck falls and never floats at vss.
xstrn2 strobe ph2b strs vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair, twice the single nfet
xstrn3 strs ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair
xstrp1 strp ph1e vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ series with the pair below, sets the rise that samples the flash
xstrp2 strobe ck strp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ parallel pair under xstrp1
xstrp3 strobe ph2b strp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ parallel pair under xstrp1
xstrpk strp ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ holds strp at vdd while ck is high, takes the channel charge of xstrp1 as ph1e rises
xstrpc vss strp vss vss sky130_fd_pr__nfet_01v8 L=2 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load, with the keeper holds strp within 50 mV
xstrsc vss strs vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load against the clock kick

* phase 1, delayed from ph1e
* The bootstraps open on the fall of ph1 and kick the input, while the generators still track it,
* so ph1 falls only after the latches have decided (1.26 ns after the strobe at ss with 1 mV).
* The delay stages use moderate lengths with MOS loads rather than 1 um channels, because a weakly driven
* long-channel stage lets a fast input edge kick its output about 0.4 V beyond the rails through its own gate.
xd0an d0a ph1e vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ moderate length with a MOS load, ph1 waits for the latest latch decision
xd0ap d0a ph1e vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.92 ad=0.2668 as=0.2668 pd=2.42 ps=2.42 $ rise of d0a times the fall of ph1
xd0acn vss d0a vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=1.45 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ MOS load sets the delay and holds the kick of ph1e within 50 mV
xd0acp vdd d0a vdd vdd sky130_fd_pr__pfet_01v8 L=1.2 W=1.8 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ wider than xd0acn, the fall of ph1e kicks d0a below vss
xd0bn d0b d0a vss vss sky130_fd_pr__nfet_01v8 L=0.45 W=0.48 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 $ fall of d0b times the fall of ph1
xd0bp d0b d0a vdd vdd sky130_fd_pr__pfet_01v8 L=0.45 W=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ rise of d0b times the rise of ph1
xd0bcn vss d0b vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=1.3 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ MOS load sets the delay and holds d0b against the kick of the rising d0a
xd0bcp vdd d0b vdd vdd sky130_fd_pr__pfet_01v8 L=1.2 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pairs with xd0bcn
xd1n1 d1a d0b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the d1b stage
xd1p1 d1a d0b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
xd1n2 d1b d1a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 60 ps later fall of ph1, which lost the generator pfets from ph1b
xd1p2 d1b d1a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ balanced edges
xph1bn ph1b d1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ booster, OTA and switch gates, about 0.3 pF since the generators take ph1g
xph1bp ph1b d1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=48 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ balanced edges
xph1n ph1 ph1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four boosters, twelve generators and the wire, 0.5 pF
xph1p ph1 ph1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ balanced edges

* non-overlap lag of ph1
xl1an l1a ph1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only the rise of l1a is timed
xl1ap l1a ph1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.6 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ rise of l1a times the non-overlap at the rise of ph2
xl1acn vss l1a vss vss sky130_fd_pr__nfet_01v8 L=0.6 W=1.4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ MOS load slows l1a, so p1late takes a small kick, and holds l1a against the rising ph1
xl1acp vdd l1a vdd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ pairs with xl1acn
xl1bn p1late l1a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fall of p1late keeps 0.3 ns of non-overlap at ff
xl1bp p1late l1a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ narrow, the untimed rise kicks p1late least
xl1bcn vss p1late vss vss sky130_fd_pr__nfet_01v8 L=1.1 W=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ MOS load holds p1late against the kick of the NOR inputs
xl1bcp vdd p1late vdd vdd sky130_fd_pr__pfet_01v8 L=1.1 W=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ pairs with xl1bcn

* phase 2 NOR: high while clk is low and ph1 has ended
xnor2n1 n2 ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends ph2 on the clk rise
xnor2n2 n2 p1late vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as its pair
xnor2p1 n2s ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series stack
xnor2p2 n2 p1late n2s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series stack

* early phase 2 for the next stage, then phase 2
xph2ebn ph2eb n2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the ph2e output stage
xph2ebp ph2eb n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xph2ebcn vss ph2eb vss vss sky130_fd_pr__nfet_01v8 L=0.6 W=1.8 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ load against the kick of n2, three times xph2ebcp because the rise of n2 kicks ph2eb above vdd
xph2ebcp vdd ph2eb vdd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ load against the kick of n2
xph2en ph2e ph2eb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ next-stage switches and the output wire
xph2ep ph2e ph2eb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ balanced edges
xph2bn ph2b ph2e vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ph2 lags ph2e by two stages
xph2bp ph2b ph2e vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ balanced edges
xph2n ph2 ph2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ DAC gating, CMFB and the wire
xph2p ph2 ph2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ balanced edges

* non-overlap lag of ph2
xl2an l2a ph2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only the rise of l2a is timed, short so ph2 kicks l2a less
xl2ap l2a ph2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ rise of l2a times the non-overlap at the rise of ph1, short as xl2an
xl2acn vss l2a vss vss sky130_fd_pr__nfet_01v8 L=0.85 W=0.85 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ MOS load slows l2a, so p2late takes a small kick
xl2acp vdd l2a vdd vdd sky130_fd_pr__pfet_01v8 L=0.85 W=0.85 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ pairs with xl2acn
xl2bn p2late l2a vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.8 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ fall of p2late keeps 0.3 ns of non-overlap at ff
xl2bp p2late l2a vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, the untimed rise kicks p2late least
xl2bcn vss p2late vss vss sky130_fd_pr__nfet_01v8 L=1.8 W=1.8 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ MOS load holds p2late against the kick of the NOR and NAND inputs
xl2bcp vdd p2late vdd vdd sky130_fd_pr__pfet_01v8 L=1.8 W=1.8 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ pairs with xl2bcn

* delayed phase 2: rises about 1.7 ns after ph2, falls after the strobe so the generator reset takes the latch kick
xdd1n dda ph2 vss vss sky130_fd_pr__nfet_01v8 L=0.4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ moderate length with a MOS load sets the decision window
xdd1p dda ph2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.4 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as above
xdd1cn vss dda vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=1.8 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ MOS load sets the delay and holds the kick of the rising ph2 within 45 mV at 1.9 V
xdd1cp vdd dda vdd vdd sky130_fd_pr__pfet_01v8 L=1.2 W=1.4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ pairs with xdd1cn
xdd2n ddb dda vss vss sky130_fd_pr__nfet_01v8 L=0.4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ moderate length with a MOS load sets the decision window
xdd2p ddb dda vdd vdd sky130_fd_pr__pfet_01v8 L=0.4 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as above
xdd2cn vss ddb vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ MOS load sets the delay and holds the kick within 50 mV
xdd2cp vdd ddb vdd vdd sky130_fd_pr__pfet_01v8 L=1.2 W=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ pairs with xdd2cn
xdd3n ddc ddb vss vss sky130_fd_pr__nfet_01v8 L=0.4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ moderate length with a MOS load sets the decision window
xdd3p ddc ddb vdd vdd sky130_fd_pr__pfet_01v8 L=0.4 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as above
xdd3cn vss ddc vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ MOS load sets the delay and holds the kick within 50 mV
xdd3cp vdd ddc vdd vdd sky130_fd_pr__pfet_01v8 L=1.2 W=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ pairs with xdd3cn
xdd4n ddd ddc vss vss sky130_fd_pr__nfet_01v8 L=0.4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ moderate length with a MOS load sets the decision window
xdd4p ddd ddc vdd vdd sky130_fd_pr__pfet_01v8 L=0.4 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as above
xdd4cn vss ddd vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ MOS load sets the delay and holds the kick within 50 mV
xdd4cp vdd ddd vdd vdd sky130_fd_pr__pfet_01v8 L=1.2 W=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ pairs with xdd4cn
xdnan1 ph2db p2late dds vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series stack, drives the generator switch pfets
xdnan2 dds ddd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series stack
xdnank dds l2a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds dds at vss while p2late is low, against the fall of ddd
xdpan1 ph2db p2late vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast rise of ph2db ends the reference phase
xdpan2 ph2db ddd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ parallel pull-up
xph2dn ph2d ph2db vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twelve generators' reset and reference switches
xph2dp ph2d ph2db vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slow rise, the generator resets step the held latch inputs gently

* range register, clocked on the rise of ph2
xm1n range ph2b ma vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, minimum
xm1p range ph2 ma vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm2n mb ma vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm2p mb ma vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xm3n mf mb vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xm3p mf mb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xm4n mf ph2 ma vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate, minimum
xm4p mf ph2b ma vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xs1n mb ph2 sa vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input gate, minimum
xs1p mb ph2b sa vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xs2n sb sa vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xs2p sb sa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xs3n sf sb vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xs3p sf sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xs4n sf ph2b sa vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate, minimum
xs4p sf ph2 sa vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xcman vss ma vss vss sky130_fd_pr__nfet_01v8 L=0.9 W=0.9 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ load against the clock kick
xcmap vdd ma vdd vdd sky130_fd_pr__pfet_01v8 L=0.9 W=0.9 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ load against the clock kick
xcmfn vss mf vss vss sky130_fd_pr__nfet_01v8 L=0.9 W=0.9 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ load against the clock kick
xcmfp vdd mf vdd vdd sky130_fd_pr__pfet_01v8 L=0.9 W=0.9 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ load against the clock kick
xcsan vss sa vss vss sky130_fd_pr__nfet_01v8 L=0.9 W=0.9 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ load against the clock kick
xcsap vdd sa vdd vdd sky130_fd_pr__pfet_01v8 L=0.9 W=0.9 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ load against the clock kick
xcsfn vss sf vss vss sky130_fd_pr__nfet_01v8 L=0.9 W=0.9 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ load against the clock kick
xcsfp vdd sf vdd vdd sky130_fd_pr__pfet_01v8 L=0.9 W=0.9 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ load against the clock kick
xcsbn vss sb vss vss sky130_fd_pr__nfet_01v8 L=0.9 W=0.9 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ load against the kick of the output stage
xcsbp vdd sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.9 W=0.9 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ load against the kick of the output stage
xcmbn vss mb vss vss sky130_fd_pr__nfet_01v8 L=0.9 W=0.9 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ load against the kick of the range pin
xcmbp vdd mb vdd vdd sky130_fd_pr__pfet_01v8 L=0.9 W=0.9 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ load against the kick of the range pin
xrqbn range_qb sb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ generator muxes and two gates
xrqbp range_qb sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
xrqn range_q range_qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ generator muxes, a gate and the encoder
xrqp range_q range_qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges

* ph1 split by range
xr1an ph1r1b ph1 r1s vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series stack, ph1r1b drives switch pfets
xr1bn r1s range_qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series stack
xr1kn r1s ph1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds r1s at vss in ph2, when the range register switches
xr1dn r1s ph1 r1s vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ dummy, takes back the charge xr1kn leaves as ph1 rises
xr1sc vdd r1s vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ load, holds r1s near vss between the fall of ph1b and the rise of ph1
xr1ap ph1r1b ph1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ parallel pull-up
xr1bp ph1r1b range_qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ parallel pull-up
xr1n ph1r1 ph1r1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two boosters and 24 generator groups
xr1p ph1r1 ph1r1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ balanced edges
xr2an ph1r2b ph1 r2s vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series stack
xr2bn r2s range_q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series stack
xr2kn r2s ph1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds r2s at vss in ph2, when the range register switches
xr2dn r2s ph1 r2s vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ dummy, as xr1dn
xr2sc vdd r2s vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ load, as xr1sc
xr2ap ph1r2b ph1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ parallel pull-up
xr2bp ph1r2b range_q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ parallel pull-up
xr2n ph1r2 ph1r2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ MDAC vcm switches and 24 generator groups
xr2p ph1r2 ph1r2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ balanced edges

* clock line wiring
cw_ph1 ph1 vss 80f
cw_ph1b ph1b vss 40f
cw_ph1e ph1e vss 30f
cw_ph2 ph2 vss 60f
cw_ph2b ph2b vss 40f
cw_ph2d ph2d vss 60f
cw_ph2db ph2db vss 60f
cw_strobe strobe vss 40f
cw_ph1eb ph1eb vss 10f
cw_ph1r1 ph1r1 vss 60f
cw_ph1r2 ph1r2 vss 60f

.ends clockgen
