* rimscale first stage
.subckt rimscale vdd vss vinp vinn vrefp vrefn vcm ibias trim2 trim1 trim0 range clk vresp vresn
+ t6 t5 t4 t3 t2 t1 range_q ph2e

* phases
xclock clk range ph1 ph1b ph1e ph1eb ph2 ph2b ph2d ph2db ph2e strobe range_q range_qb
+ ph1r1 ph1r1b ph1r2 ph1r2b vdd vss clockgen

* bias and trim
xbias ibias trim2 trim1 trim0 vbp vcp vfold vbn vcmi vdd vss bias

* flash
xflash vinp vinn vrefp vrefn vcm ph1 ph1b ph1r1 ph1r1b ph1r2 ph1r2b ph2d ph2db strobe range_q range_qb
+ t1 t2 t3 t4 t5 t6 qb1 qb2 qb3 qb4 qb5 qb6 vdd vss flash

* residue amplifier
xmdac vinp vinn vrefp vrefn vcm vcmi vbp vcp vfold vbn t1 t2 t3 t4 t5 t6 qb1 qb2 qb3 qb4 qb5 qb6
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph1r1 ph1r1b ph1r2 ph1r2b vresp vresn vdd vss mdac

* input and reference routes
cw_vinp vinp vss 60f
cw_vinn vinn vss 60f
cw_vrefp vrefp vss 80f
cw_vrefn vrefn vss 80f
cw_vcm vcm vss 80f

.ends rimscale
