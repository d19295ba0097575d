* Stage with the flash decisions from the bench
xclock clk range ph1 ph1b ph1e ph1eb ph2 ph2b ph2d ph2db ph2e strobe range_q range_qb
+ ph1r1 ph1r1b ph1r2 ph1r2b vdd 0 clockgen
xbias ibias trim2 trim1 trim0 vbp vcp vfold vbn vcmi vdd 0 bias
xmdac vinp vinn vrefp vrefn vcm vcmi vbp vcp vfold vbn t1 t2 t3 t4 t5 t6 qb1 qb2 qb3 qb4 qb5 qb6
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph1r1 ph1r1b ph1r2 ph1r2b vresp vresn vdd 0 mdac

* latch output loads that the flash would add
cw_t1 t1 0 15f
cw_t2 t2 0 15f
cw_t3 t3 0 15f
cw_t4 t4 0 15f
cw_t5 t5 0 15f
cw_t6 t6 0 15f

* start in the common-mode loop's switched-capacitor steady state, with the summing nodes at vcmi
* The output common mode has no DC path but this loop, so any other start rails it in .op, and the
* loop then takes several conversions to recover. The holds open after 3 ns.
vpreset preset 0 pwl(0 1 3n 1 3.1n 0)
bpreset_cm preset_cm 0 v = v(vbn) + (v(vresp) + v(vresn)) / 2 - v(vcm)
spreset_cm xmdac.cmfb preset_cm preset 0 preset_switch
spreset_xp xmdac.xp vcmi preset 0 preset_switch
spreset_xn xmdac.xn vcmi preset 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
