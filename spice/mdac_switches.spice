* MDAC switches and DAC decode
.subckt mdac_switches q1 q2 q3 q4 q5 q6 qb1 qb2 qb3 qb4 qb5 qb6 ph1 ph1b ph1e ph1eb ph2 ph2b ph1r2 ph1r2b
+ b1p b2p b3p b4p b1n b2n b3n b4n xp xn outp outn vrefp vrefn vcm vcmi vdd vss

* Open the summing-node reset with the strobe
* The summing-node RC makes the MDAC sample lead the switch opening, while the flash decides just after
* the strobe, so the reset opens on its own copy of ph1e, four stages later, as the strobe rises. Opening
* it later still puts the sample inside the latch regeneration, whose kick-back reaches the input lines.
xdelay1n ph1e_d1 ph1e vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only the rise is timed
xdelay1p ph1e_d1 ph1e vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ small, so ph1e_d1 rises gently into ph1e_d2, and the four stages together open the reset with the strobe
xdelay2n ph1e_d2 ph1e_d1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the third stage
xdelay2p ph1e_d2 ph1e_d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, only the fall is timed, and the rise of ph1e_d1 kicks ph1e_d2 through it
xdelay3n ph1e_d3 ph1e_d2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the reset driver
xdelay3p ph1e_d3 ph1e_d2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast rise, since ph1r falls on it
xdelay4n ph1r ph1e_d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sharp fall into the two 48 um reset gates
xdelay4p ph1r ph1e_d3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rise starts the reset, not timed

* Reset the summing nodes
xresetp xp ph1r vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=48 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 30 ohm at ss against 6 pF keeps the MDAC sample near ph1e, standard vt for low leakage in ph2
xresetn xn ph1r vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=48 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ same as xresetp

* Short the outputs to reset Cf
xshortn outp ph1 outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with the PMOS 605 ohm at ss
xshortp outp ph1b outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt, L 0.35 minimum

* Decode level +1 of capacitor 1
* ph2 sits on top of each decode stack and ph2b holds the nodes below it at vss, because the latch outputs fall after
* ph2 and would otherwise pull a floating node below vss.
xplus1n0 dac1_plus_n ph2 xplus1_s0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series pull the vrefp gate down in 0.3 ns, ph2 on top
xplus1n1 xplus1_s0 q1 xplus1_s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as above
xplus1n2 xplus1_s1 q4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as above
xplus1k0 xplus1_s0 ph2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ holds the stack at vss while the latches reset, small against its own kick as ph2 rises
xplus1k1 xplus1_s1 ph2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ s1 floats in ph2 when both latches are low, and both latch outputs kick it as they fall, so its hold is wider and has a dummy
xplus1d1 xplus1_s1 ph2 xplus1_s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ dummy, takes back the charge xplus1k1 leaves as ph2 rises
xplus1c1 vdd xplus1_s1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ load, holds s1 near vss as both latch outputs fall
xplus1c0 vdd xplus1_s0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load, holds s0 near vss as the latch outputs fall
xplus1p0 dac1_plus_n q1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the switch off, small
xplus1p1 dac1_plus_n q4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as above
xplus1p2 dac1_plus_n ph2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as above
xplusinv1n dac1_plus dac1_plus_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one vrefn gate
xplusinv1p dac1_plus dac1_plus_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS

* Decode level -1 of capacitor 1
xminus1n0 dac1_minus_n ph2 xminus1_s0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series pull the vrefp gate down in 0.3 ns, ph2 on top
xminus1n1 xminus1_s0 qb1 xminus1_s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as above
xminus1n2 xminus1_s1 qb4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as above
xminus1k0 xminus1_s0 ph2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ holds the stack at vss while the latches reset, small against its own kick as ph2 rises
xminus1k1 xminus1_s1 ph2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ s1 floats in ph2 when both latches are low, and both latch outputs kick it as they fall, so its hold is wider and has a dummy
xminus1d1 xminus1_s1 ph2 xminus1_s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ dummy, takes back the charge xminus1k1 leaves as ph2 rises
xminus1c1 vdd xminus1_s1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ load, holds s1 near vss as both latch outputs fall
xminus1c0 vdd xminus1_s0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load, holds s0 near vss as the latch outputs fall
xminus1p0 dac1_minus_n qb1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the switch off, small
xminus1p1 dac1_minus_n qb4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as above
xminus1p2 dac1_minus_n ph2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as above
xminusinv1n dac1_minus dac1_minus_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one vrefn gate
xminusinv1p dac1_minus dac1_minus_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS

* Decode level 0 of capacitor 1
* Both latches must have decided, so the level is 0 only on one q and the other qb.
xzero1n0 dac1_zero_pre ph2 xzero1_s0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ shared by both branches, twice their width, on top
xzero1n1 xzero1_s0 q1 xzero1_s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives one inverter, small
xzero1n2 xzero1_s1 qb4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as above
xzero1n3 xzero1_s0 qb1 xzero1_s2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as above
xzero1n4 xzero1_s2 q4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as above
xzero1k0 xzero1_s0 ph2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the stack at vss while the latches reset
xzero1d0 xzero1_s0 ph2 xzero1_s0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy, takes back the charge xzero1k0 leaves as ph2 rises
xzero1c0 vdd xzero1_s0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load, holds s0 near vss until ph2 has risen
xzero1k1 xzero1_s1 ph2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as above
xzero1k2 xzero1_s2 ph2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as above
xzero1p0 dac1_zero_pre ph2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the switch off, small
xzero1p1 dac1_zero_pre q1 xzero1_s3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as above
xzero1p2 dac1_zero_pre qb4 xzero1_s3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as above
xzero1p3 xzero1_s3 qb1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as above
xzero1p4 xzero1_s3 q4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as above
xzero1k3 xzero1_s3 ph2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds s3 at vdd while the latches decide, minimum
xzero1c3 vss xzero1_s3 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load, holds s3 against the kick of the rising latch outputs
xzeroinv1n dac1_zero dac1_zero_pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two vcm NMOS gates, about 200 fF
xzeroinv1p dac1_zero dac1_zero_pre vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives two vcm NMOS gates, about 200 fF
xzerobuf1n dac1_zero_n dac1_zero vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives two vcm PMOS gates, about 220 fF
xzerobuf1p dac1_zero_n dac1_zero vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives two vcm PMOS gates, about 220 fF

* Switch the plates of capacitor 1
xrefp1p b1p dac1_plus_n vrefp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=56 ad=16.24 as=16.24 pd=112.6 ps=112.6 $ 159 ohm at ss, lvt at L 0.35
xrefn1n b1n dac1_plus vrefn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 129 ohm at ss, lvt
xrefn1p b1p dac1_minus vrefn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 129 ohm at ss, lvt
xrefp1n b1n dac1_minus_n vrefp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=56 ad=16.24 as=16.24 pd=112.6 ps=112.6 $ 159 ohm at ss, lvt at L 0.35
xcm1pn b1p dac1_zero vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ with the PMOS 156 ohm at ss, NMOS carries two thirds
xcm1pp b1p dac1_zero_n vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ half of the NMOS width, L 0.35 is the lvt minimum
xcm1nn b1n dac1_zero vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ same as above
xcm1np b1n dac1_zero_n vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same as above

* Decode level +1 of capacitor 2
xplus2n0 dac2_plus_n ph2 xplus2_s0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series pull the vrefp gate down in 0.3 ns, ph2 on top
xplus2n1 xplus2_s0 q2 xplus2_s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as above
xplus2n2 xplus2_s1 q5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as above
xplus2k0 xplus2_s0 ph2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ holds the stack at vss while the latches reset, small against its own kick as ph2 rises
xplus2k1 xplus2_s1 ph2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ s1 floats in ph2 when both latches are low, and both latch outputs kick it as they fall, so its hold is wider and has a dummy
xplus2d1 xplus2_s1 ph2 xplus2_s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ dummy, takes back the charge xplus2k1 leaves as ph2 rises
xplus2c1 vdd xplus2_s1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ load, holds s1 near vss as both latch outputs fall
xplus2c0 vdd xplus2_s0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load, holds s0 near vss as the latch outputs fall
xplus2p0 dac2_plus_n q2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the switch off, small
xplus2p1 dac2_plus_n q5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as above
xplus2p2 dac2_plus_n ph2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as above
xplusinv2n dac2_plus dac2_plus_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one vrefn gate
xplusinv2p dac2_plus dac2_plus_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS

* Decode level -1 of capacitor 2
xminus2n0 dac2_minus_n ph2 xminus2_s0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series pull the vrefp gate down in 0.3 ns, ph2 on top
xminus2n1 xminus2_s0 qb2 xminus2_s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as above
xminus2n2 xminus2_s1 qb5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as above
xminus2k0 xminus2_s0 ph2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ holds the stack at vss while the latches reset, small against its own kick as ph2 rises
xminus2k1 xminus2_s1 ph2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ s1 floats in ph2 when both latches are low, and both latch outputs kick it as they fall, so its hold is wider and has a dummy
xminus2d1 xminus2_s1 ph2 xminus2_s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ dummy, takes back the charge xminus2k1 leaves as ph2 rises
xminus2c1 vdd xminus2_s1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ load, holds s1 near vss as both latch outputs fall
xminus2c0 vdd xminus2_s0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load, holds s0 near vss as the latch outputs fall
xminus2p0 dac2_minus_n qb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the switch off, small
xminus2p1 dac2_minus_n qb5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as above
xminus2p2 dac2_minus_n ph2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as above
xminusinv2n dac2_minus dac2_minus_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one vrefn gate
xminusinv2p dac2_minus dac2_minus_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS

* Decode level 0 of capacitor 2
* Both latches must have decided, so the level is 0 only on one q and the other qb.
xzero2n0 dac2_zero_pre ph2 xzero2_s0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ shared by both branches, twice their width, on top
xzero2n1 xzero2_s0 q2 xzero2_s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives one inverter, small
xzero2n2 xzero2_s1 qb5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as above
xzero2n3 xzero2_s0 qb2 xzero2_s2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as above
xzero2n4 xzero2_s2 q5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as above
xzero2k0 xzero2_s0 ph2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the stack at vss while the latches reset
xzero2d0 xzero2_s0 ph2 xzero2_s0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy, takes back the charge xzero2k0 leaves as ph2 rises
xzero2c0 vdd xzero2_s0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load, holds s0 near vss until ph2 has risen
xzero2k1 xzero2_s1 ph2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as above
xzero2k2 xzero2_s2 ph2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as above
xzero2p0 dac2_zero_pre ph2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the switch off, small
xzero2p1 dac2_zero_pre q2 xzero2_s3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as above
xzero2p2 dac2_zero_pre qb5 xzero2_s3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as above
xzero2p3 xzero2_s3 qb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as above
xzero2p4 xzero2_s3 q5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as above
xzero2k3 xzero2_s3 ph2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds s3 at vdd while the latches decide, minimum
xzero2c3 vss xzero2_s3 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load, holds s3 against the kick of the rising latch outputs
xzeroinv2n dac2_zero dac2_zero_pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two vcm NMOS gates, about 200 fF
xzeroinv2p dac2_zero dac2_zero_pre vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives two vcm NMOS gates, about 200 fF
xzerobuf2n dac2_zero_n dac2_zero vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives two vcm PMOS gates, about 220 fF
xzerobuf2p dac2_zero_n dac2_zero vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives two vcm PMOS gates, about 220 fF

* Switch the plates of capacitor 2
xrefp2p b2p dac2_plus_n vrefp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=56 ad=16.24 as=16.24 pd=112.6 ps=112.6 $ 159 ohm at ss, lvt at L 0.35
xrefn2n b2n dac2_plus vrefn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 129 ohm at ss, lvt
xrefn2p b2p dac2_minus vrefn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 129 ohm at ss, lvt
xrefp2n b2n dac2_minus_n vrefp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=56 ad=16.24 as=16.24 pd=112.6 ps=112.6 $ 159 ohm at ss, lvt at L 0.35
xcm2pn b2p dac2_zero vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ with the PMOS 156 ohm at ss, NMOS carries two thirds
xcm2pp b2p dac2_zero_n vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ half of the NMOS width, L 0.35 is the lvt minimum
xcm2nn b2n dac2_zero vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ same as above
xcm2np b2n dac2_zero_n vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same as above

* Decode level -1 of capacitor 3
xminus3n0 dac3_minus_n ph2 xminus3_s0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series pull the vrefp gate down in 0.3 ns, ph2 on top
xminus3n1 xminus3_s0 qb3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as above
xminus3k0 xminus3_s0 ph2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds the stack at vss while the latch resets, half the stack width
xminus3d0 xminus3_s0 ph2 xminus3_s0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ dummy, takes back the charge xminus3k0 leaves as ph2 rises
xminus3p0 dac3_minus_n qb3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the switch off, small
xminus3p1 dac3_minus_n ph2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as above
xminusinv3n dac3_minus dac3_minus_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one vrefn gate
xminusinv3p dac3_minus dac3_minus_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS

* Decode level 0 of capacitor 3, also closed for 2 Vpp sampling
xzero3n0 dac3_zero_pre ph2 xzero3_s0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives one inverter, small, ph2 on top
xzero3n1 xzero3_s0 q3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as above
xzero3k0 xzero3_s0 ph2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the stack at vss while the latch resets
xzero3d0 xzero3_s0 ph2 xzero3_s0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy, takes back the charge xzero3k0 leaves as ph2 rises
xzero3c0 vdd xzero3_s0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load, holds s0 near vss until ph2 has risen
xzero3n2 dac3_zero_pre ph1r2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single device, smaller
xzero3p0 xzero3_s1 ph2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the switch off, small
xzero3p1 xzero3_s1 q3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as above
xzero3p2 dac3_zero_pre ph1r2 xzero3_s1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as above
xzero3c1 vss xzero3_s1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load, holds s1 against the kick of the rising latch output
xzeroinv3n dac3_zero dac3_zero_pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two vcm NMOS gates, about 200 fF
xzeroinv3p dac3_zero dac3_zero_pre vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives two vcm NMOS gates, about 200 fF
xzerobuf3n dac3_zero_n dac3_zero vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives two vcm PMOS gates, about 220 fF
xzerobuf3p dac3_zero_n dac3_zero vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives two vcm PMOS gates, about 220 fF

* Switch the plates of capacitor 3
xrefn3p b3p dac3_minus vrefn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 129 ohm at ss, lvt
xrefp3n b3n dac3_minus_n vrefp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=56 ad=16.24 as=16.24 pd=112.6 ps=112.6 $ 159 ohm at ss, lvt at L 0.35
xcm3pn b3p dac3_zero vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ with the PMOS 156 ohm at ss, NMOS carries two thirds
xcm3pp b3p dac3_zero_n vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ half of the NMOS width, L 0.35 is the lvt minimum
xcm3nn b3n dac3_zero vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ same as above
xcm3np b3n dac3_zero_n vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same as above

* Decode level +1 of capacitor 4
xplus4n0 dac4_plus_n ph2 xplus4_s0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series pull the vrefp gate down in 0.3 ns, ph2 on top
xplus4n1 xplus4_s0 q6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as above
xplus4k0 xplus4_s0 ph2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds the stack at vss while the latch resets, half the stack width
xplus4d0 xplus4_s0 ph2 xplus4_s0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ dummy, takes back the charge xplus4k0 leaves as ph2 rises
xplus4p0 dac4_plus_n q6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the switch off, small
xplus4p1 dac4_plus_n ph2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as above
xplusinv4n dac4_plus dac4_plus_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one vrefn gate
xplusinv4p dac4_plus dac4_plus_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS

* Decode level 0 of capacitor 4, also closed for 2 Vpp sampling
xzero4n0 dac4_zero_pre ph2 xzero4_s0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives one inverter, small, ph2 on top
xzero4n1 xzero4_s0 qb6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as above
xzero4k0 xzero4_s0 ph2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the stack at vss while the latch resets
xzero4d0 xzero4_s0 ph2 xzero4_s0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy, takes back the charge xzero4k0 leaves as ph2 rises
xzero4c0 vdd xzero4_s0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load, holds s0 near vss until ph2 has risen
xzero4n2 dac4_zero_pre ph1r2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single device, smaller
xzero4p0 xzero4_s1 ph2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the switch off, small
xzero4p1 xzero4_s1 qb6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as above
xzero4p2 dac4_zero_pre ph1r2 xzero4_s1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as above
xzero4c1 vss xzero4_s1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load, holds s1 against the kick of the rising latch output
xzeroinv4n dac4_zero dac4_zero_pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two vcm NMOS gates, about 200 fF
xzeroinv4p dac4_zero dac4_zero_pre vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives two vcm NMOS gates, about 200 fF
xzerobuf4n dac4_zero_n dac4_zero vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives two vcm PMOS gates, about 220 fF
xzerobuf4p dac4_zero_n dac4_zero vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives two vcm PMOS gates, about 220 fF

* Switch the plates of capacitor 4
xrefp4p b4p dac4_plus_n vrefp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=56 ad=16.24 as=16.24 pd=112.6 ps=112.6 $ 159 ohm at ss, lvt at L 0.35
xrefn4n b4n dac4_plus vrefn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 129 ohm at ss, lvt
xcm4pn b4p dac4_zero vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ with the PMOS 156 ohm at ss, NMOS carries two thirds
xcm4pp b4p dac4_zero_n vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ half of the NMOS width, L 0.35 is the lvt minimum
xcm4nn b4n dac4_zero vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ same as above
xcm4np b4n dac4_zero_n vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same as above

* Estimate wire loads
cw_ph2 ph2 vss 20f
cw_vrefp vrefp vss 20f
cw_vrefn vrefn vss 20f
cw_vcm vcm vss 30f
.ends mdac_switches
