* Ramp through both ranges
.include fixture.spice
.include ../spice/rimscale.spice
.include ../spice/mdac.spice
.include ../spice/flash.spice

.param trim_bit2=1 trim_bit1=0 trim_bit0=0

* differential ramp, 1 Vpp range up, 2 Vpp range down, then four range changes
vinp_source vinp_s 0 pwl(0 0.6575 130n 0.6575 680n 1.1425 730n 1.125 780n 1.385 1530n 0.415
+ 1580n 0.75 1630n 0.8 1680n 0.85 1730n 0.9 1780n 0.95 1830n 1.0 1880n 1.05 1930n 1.1 1980n 1.0 2030n 0.9 2070n 0.9)
vinn_source vinn_s 0 pwl(0 1.1425 130n 1.1425 680n 0.6575 730n 0.675 780n 0.415 1530n 1.385
+ 1580n 1.05 1630n 1.0 1680n 0.95 1730n 0.9 1780n 0.85 1830n 0.8 1880n 0.75 1930n 0.7 1980n 0.8 2030n 0.9 2070n 0.9)

* range: to 2 Vpp inside ph1, back inside ph2, to 2 Vpp inside ph2, back inside ph1
vrange_source range_s 0 pwl(0 0 718n 0 718.2n {vdd} 1592n {vdd} 1592.2n 0 1742n 0 1742.2n {vdd} 1918n {vdd} 1918.2n 0)

.tran 0.2n 2062n
.control
save v(vinp_s) v(vinn_s) v(xdut.ph1e) v(ph2e) v(range_q) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
+ v(code2) v(code1) v(code0) v(flag) v(nextp) v(nextn)
run
set wr_singlescale
set wr_vecnames
let vinp = v(vinp_s)
let vinn = v(vinn_s)
let ph1e = v(xdut.ph1e)
wrdata ramp.txt vinp vinn ph1e v(ph2e) v(range_q) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(code2) v(code1) v(code0) v(flag) v(nextp) v(nextn)
.endc
.end
