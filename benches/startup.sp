* Start-up from a supply ramp
.include fixture.spice
.include ../spice/rimscale.spice
.include ../spice/mdac.spice
.include ../spice/flash.spice

* stage under test
xdut vdd 0 vinp vinn vrefp vrefn vcm ibias trim2 trim1 trim0 range clk vresp vresn
+ t6 t5 t4 t3 t2 t1 range_q ph2e rimscale

.param trim_bit2=1 trim_bit1=0 trim_bit0=0

* supply ramp, 100 ns from zero
.param supply_start=0 ramp_start=20n ramp_time=100n

* constant input of +0.15 V in the 1 Vpp range
vinp_source vinp_s 0 0.975
vinn_source vinn_s 0 0.825
vrange_source range_s 0 0

* KLU and a 1 ns step ceiling save 40% of the CPU time
.options klu
.tran 1n 780n
.control
save v(vinp_s) v(vinn_s) v(xdut.ph1e) v(ph2e) v(range_q) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
+ v(code2) v(code1) v(code0) v(flag) v(vresp) v(vresn) v(vdd)
run
rusage time
set wr_singlescale
set wr_vecnames
let vinp = v(vinp_s)
let vinn = v(vinn_s)
let ph1e = v(xdut.ph1e)
let resp = v(vresp)
let resn = v(vresn)
wrdata startup.txt vinp vinn ph1e v(ph2e) v(range_q) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(code2) v(code1) v(code0) v(flag) resp resn v(vdd)
.endc
.end
