* Clock generator timing with the stage's loads

* supply, clock and range
vsupply vsup 0 {vdd}
rsupply vsup vdd 0.2
vclock clk_s 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
rclock clk_s clk 50
vrange range_s 0 pwl(0 0 60n 0 60.1n {vdd})
rrange range_s range 1k
xclock clk range ph1 ph1b ph1e ph1eb ph2 ph2b ph2d ph2db ph2e strobe range_q range_qb
+ ph1r1 ph1r1b ph1r2 ph1r2b vdd 0 clockgen

* estimated loads of the flash, MDAC and next stage
cload_ph1 ph1 0 0.54p
cload_ph1b ph1b 0 0.3p
cload_ph1e ph1e 0 0.06p
cload_ph2 ph2 0 0.15p
cload_ph2b ph2b 0 0.05p
cload_ph2d ph2d 0 0.05p
cload_ph2db ph2db 0 0.05p
cload_ph2e ph2e 0 0.05p
cload_strobe strobe 0 0.08p
cload_ph1r1 ph1r1 0 0.1p
cload_ph1r1b ph1r1b 0 0.3p
cload_ph1r2 ph1r2 0 0.1p
cload_ph1r2b ph1r2b 0 0.3p

.tran 0.05n 150n
.control
run
rusage time

* edges around the sampling instant near 85 ns
meas tran t_ph1e_fall when v(ph1e)=0.9 fall=1 td=80n
meas tran t_strobe_rise when v(strobe)=0.9 rise=1 td=80n
meas tran t_ph1_fall when v(ph1)=0.9 fall=1 td=80n
meas tran t_ph2_rise when v(ph2)=0.9 rise=1 td=80n
meas tran t_ph2d_rise when v(ph2d)=0.9 rise=1 td=80n

* edges at the end of that conversion near 110 ns
meas tran t_clk_rise when v(clk)=0.9 rise=1 td=105n
meas tran t_ph2e_fall when v(ph2e)=0.9 fall=1 td=105n
meas tran t_strobe_fall when v(strobe)=0.9 fall=1 td=105n
meas tran t_ph2_fall when v(ph2)=0.9 fall=1 td=105n
meas tran t_ph2d_fall when v(ph2d)=0.9 fall=1 td=105n
meas tran t_ph1e_rise when v(ph1e)=0.9 rise=1 td=105n
meas tran t_ph1_rise when v(ph1)=0.9 rise=1 td=105n

* print delays in ns
let strobe_ns = (t_strobe_rise - t_ph1e_fall) * 1e9
let ph1_fall_ns = (t_ph1_fall - t_ph1e_fall) * 1e9
let ph2_rise_ns = (t_ph2_rise - t_ph1e_fall) * 1e9
let ph2d_rise_ns = (t_ph2d_rise - t_ph1e_fall) * 1e9
let nonoverlap_12_ns = (t_ph2_rise - t_ph1_fall) * 1e9
let strobe_after_ph2e_ns = (t_strobe_fall - t_ph2e_fall) * 1e9
let ph2d_after_strobe_ns = (t_ph2d_fall - t_strobe_fall) * 1e9
let nonoverlap_21_ns = (t_ph1e_rise - t_ph2_fall) * 1e9
let ph1_after_ph2d_ns = (t_ph1_rise - t_ph2d_fall) * 1e9
let strobe_after_clk_ns = (t_strobe_fall - t_clk_rise) * 1e9
print strobe_ns ph1_fall_ns ph2_rise_ns ph2d_rise_ns nonoverlap_12_ns strobe_after_ph2e_ns ph2d_after_strobe_ns nonoverlap_21_ns ph1_after_ph2d_ns
print strobe_after_clk_ns
.endc
.end
