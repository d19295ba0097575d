* Ramp through both ranges
.include fixture.spice
.include ../spice/rimscale.spice
.include ../spice/mdac.spice
.include ../spice/flash.spice

* stage under test
xdut vdd 0 vinp vinn vrefp vrefn vcm ibias trim2 trim1 trim0 range clk vresp vresn
+ t6 t5 t4 t3 t2 t1 range_q ph2e rimscale

.param trim_bit2=1 trim_bit1=0 trim_bit0=0

* differential ramp, 1 Vpp range up, 2 Vpp range down, then three more range changes
* The corners of the input lie 10 ns after a sampling instant, so that the input moves at one slope
* around every sample and the aperture delay alone relates the residue to the input.
vinp_source vinp_s 0 pwl(0 0.6575 90n 0.6575 490n 1.1425 540n 1.385 940n 0.415 990n 0.75 1040n 0.8
+ 1090n 0.95 1140n 1.05 1190n 1.1 1240n 1.0 1280n 1.0)
vinn_source vinn_s 0 pwl(0 1.1425 90n 1.1425 490n 0.6575 540n 0.415 940n 1.385 990n 1.05 1040n 1.0
+ 1090n 0.85 1140n 0.75 1190n 0.7 1240n 0.8 1280n 0.8)

* range: to 2 Vpp inside ph1, back inside ph2, to 2 Vpp inside ph2, back inside ph1
vrange_source range_s 0 pwl(0 0 468n 0 468.2n {vdd} 942n {vdd} 942.2n 0 1042n 0 1042.2n {vdd} 1168n {vdd} 1168.2n 0)

* start in the common-mode loop's switched-capacitor steady state, with the summing nodes at vcmi
* The output common mode has no DC path but this loop, so any other start rails it in .op, and the
* loop then takes several conversions to recover. The holds open after 3 ns.
vpreset preset 0 pwl(0 1 3n 1 3.1n 0)
bpreset_cm preset_cm 0 v = v(xdut.vbn) + (v(vresp) + v(vresn)) / 2 - v(vcm)
spreset_cm xdut.xmdac.cmfb preset_cm preset 0 preset_switch
spreset_xp xdut.xmdac.xp xdut.vcmi preset 0 preset_switch
spreset_xn xdut.xmdac.xn xdut.vcmi preset 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* KLU and a 1 ns step ceiling save 40% of the CPU time (the trim sequence moved by under 0.03 mV)
.options klu
.tran 1n 1262n
.control
save v(vinp_s) v(vinn_s) v(xdut.ph1e) v(ph2e) v(range_q) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
+ v(code2) v(code1) v(code0) v(flag) v(vresp) v(vresn)
run
rusage time
set wr_singlescale
set wr_vecnames
let vinp = v(vinp_s)
let vinn = v(vinn_s)
let ph1e = v(xdut.ph1e)
let resp = v(vresp)
let resn = v(vresn)
wrdata ramp.txt vinp vinn ph1e v(ph2e) v(range_q) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(code2) v(code1) v(code0) v(flag) resp resn
.endc
.end
