* MDAC
.subckt mdac vinp vinn vrefp vrefn vcm vcmi vbp vcp vfold vbn q1 q2 q3 q4 q5 q6 qb1 qb2 qb3 qb4 qb5 qb6
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph1r1 ph1r1b ph1r2 ph1r2b outp outn vdd vss

* sampling switches, one per capacitor and side
xbootpa vinp b1p b2p ph1 ph1b vdd vss bootstrap
xbootpb vinp b3p b4p ph1r1 ph1r1b vdd vss bootstrap
xbootna vinn b1n b2n ph1 ph1b vdd vss bootstrap
xbootnb vinn b3n b4n ph1r1 ph1r1b vdd vss bootstrap

* capacitor array
xcaps b1p b2p b3p b4p b1n b2n b3n b4n xp xn outp outn vss mdac_caps

* DAC, resets and decode
xswitches q1 q2 q3 q4 q5 q6 qb1 qb2 qb3 qb4 qb5 qb6 ph1 ph1b ph1e ph1eb ph2 ph2b ph1r2 ph1r2b
+ b1p b2p b3p b4p b1n b2n b3n b4n xp xn outp outn vrefp vrefn vcm vcmi vdd vss mdac_switches

* amplifier, inverting from xp to outp
xota xn xp outp outn vcm vbp vcp vfold vbn cmfb cmfb ph1 ph1b ph2 ph2b vdd vss ota

* estimate the output routes to Cf and the next stage
cw_outp outp vss 20f
cw_outn outn vss 20f

.ends mdac
