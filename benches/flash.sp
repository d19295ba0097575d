* Flash threshold bench
* Written by scripts/flash_bench.py; edit that script, not this deck.

.include ../spice/flash.spice

* KLU saves a fifth of the run time; the thresholds moved by 0.04 mV at most
.options reltol=1e-3 klu

* supply
vsupply vsup 0 {vdd}
rsupply vsup vdd 0.2

* references through their bond wires
vrefp_source vrefp_s 0 1.15
rrefp vrefp_s vrefp 10
vrefn_source vrefn_s 0 0.65
rrefn vrefn_s vrefn 10
vcm_source vcm_s 0 0.9
rvcm vcm_s vcm 10

* clock and range, 2 Vpp from the seventh conversion
vclock clk_s 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
rclock clk_s clk 50
vrange range_s 0 pwl(0 0 320.3n 0 320.4n {vdd})
rrange range_s range 1k
xclk clk range ph1 ph1b ph1e ph1eb ph2 ph2b ph2d ph2db ph2e strobe range_q range_qb
+ ph1r1 ph1r1b ph1r2 ph1r2b vdd 0 clockgen

* input at each nominal threshold in turn, changed in the middle of ph2
vinp_source vinp_s 0 pwl(0 0.9 50.3n 0.90000 50.4n 0.74375 100.3n 0.74375 100.4n 0.80625 150.3n 0.80625 150.4n 0.86875 200.3n 0.86875 200.4n 0.93125 250.3n 0.93125 250.4n 0.99375 300.3n 0.99375 300.4n 1.05625 350.3n 1.05625 350.4n 0.58750 400.3n 0.58750 400.4n 0.71250 450.3n 0.71250 450.4n 0.83750 500.3n 0.83750 500.4n 0.96250 550.3n 0.96250 550.4n 1.08750 600.3n 1.08750 600.4n 1.21250 650.3n 1.21250 650.4n 0.90000)
vinn_source vinn_s 0 pwl(0 0.9 50.3n 0.90000 50.4n 1.05625 100.3n 1.05625 100.4n 0.99375 150.3n 0.99375 150.4n 0.93125 200.3n 0.93125 200.4n 0.86875 250.3n 0.86875 250.4n 0.80625 300.3n 0.80625 300.4n 0.74375 350.3n 0.74375 350.4n 1.21250 400.3n 1.21250 400.4n 1.08750 450.3n 1.08750 450.4n 0.96250 500.3n 0.96250 500.4n 0.83750 550.3n 0.83750 550.4n 0.71250 600.3n 0.71250 600.4n 0.58750 650.3n 0.58750 650.4n 0.90000)
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* flash under test
xf vinp vinn vrefp vrefn vcm ph1 ph1b ph1r1 ph1r1b ph1r2 ph1r2b ph2d ph2db strobe range_q range_qb
+ q1 q2 q3 q4 q5 q6 qb1 qb2 qb3 qb4 qb5 qb6 vdd 0 flash

* encoder by cosimulation, registering on the rise of CLK
vreset reset_s 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd})
aencoder_in [clk reset_s range_q q6 q5 q4 q3 q2 q1] [d_clk d_reset d_range d_t6 d_t5 d_t4 d_t3 d_t2 d_t1] encoder_in
aencoder [d_clk d_reset d_range d_t6 d_t5 d_t4 d_t3 d_t2 d_t1] [d_flag d_code2 d_code1 d_code0] encoder
aencoder_out [d_flag d_code2 d_code1 d_code0] [flag code2 code1 code0] encoder_out
.model encoder_in adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=50p fall_delay=50p)
.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/encoder.vvp"]
.model encoder_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* decode and bridge load
cload_q1 q1 0 30f
cload_qb1 qb1 0 30f
cload_q2 q2 0 30f
cload_qb2 qb2 0 30f
cload_q3 q3 0 30f
cload_qb3 qb3 0 30f
cload_q4 q4 0 30f
cload_qb4 qb4 0 30f
cload_q5 q5 0 30f
cload_qb5 qb5 0 30f
cload_q6 q6 0 30f
cload_qb6 qb6 0 30f

* offset search on six spare latches
* Each spare latch input is held by a binary search on an integrator. The step of window k is
* 16 mV / 2^(k-1) for k = 1 to 11, window 12 adds 1 mV for the decision-time strobe.
vstep step 0 pwl(0 0 86.3n 0 86.4n 0.0016 96.3n 0.0016 96.4n 0 136.3n 0 136.4n 0.0008 146.3n 0.0008 146.4n 0 186.3n 0 186.4n 0.0004 196.3n 0.0004 196.4n 0 236.3n 0 236.4n 0.0002 246.3n 0.0002 246.4n 0 286.3n 0 286.4n 0.0001 296.3n 0.0001 296.4n 0 336.3n 0 336.4n 5e-05 346.3n 5e-05 346.4n 0 386.3n 0 386.4n 2.5e-05 396.3n 2.5e-05 396.4n 0 436.3n 0 436.4n 1.25e-05 446.3n 1.25e-05 446.4n 0 486.3n 0 486.4n 6.25e-06 496.3n 6.25e-06 496.4n 0 536.3n 0 536.4n 3.125e-06 546.3n 3.125e-06 546.4n 0 586.3n 0 586.4n 1.5625e-06 596.3n 1.5625e-06 596.4n 0)
vfix fix 0 pwl(0 0 636.3n 0 636.4n 0.0001 646.3n 0.0001 646.4n 0)
bacc1 0 acc1 i = v(step) * (v(sq1) > v(sqb1) ? -1 : 1) + v(fix)
cacc1 acc1 0 1n
racc1 acc1 0 1e15
bsp1 sp1_s 0 v = 0.65 + v(acc1) / 2
bsn1 sn1_s 0 v = 0.65 - v(acc1) / 2
rsp1 sp1_s sp1 10k
rsn1 sn1_s sn1 10k
csp1 sp1 0 0.45p
csn1 sn1 0 0.45p
xs1 sp1 sn1 strobe sq1 sqb1 vdd 0 strongarm
cload_sq1 sq1 0 30f
cload_sqb1 sqb1 0 30f
bacc2 0 acc2 i = v(step) * (v(sq2) > v(sqb2) ? -1 : 1) + v(fix)
cacc2 acc2 0 1n
racc2 acc2 0 1e15
bsp2 sp2_s 0 v = 0.65 + v(acc2) / 2
bsn2 sn2_s 0 v = 0.65 - v(acc2) / 2
rsp2 sp2_s sp2 10k
rsn2 sn2_s sn2 10k
csp2 sp2 0 0.45p
csn2 sn2 0 0.45p
xs2 sp2 sn2 strobe sq2 sqb2 vdd 0 strongarm
cload_sq2 sq2 0 30f
cload_sqb2 sqb2 0 30f
bacc3 0 acc3 i = v(step) * (v(sq3) > v(sqb3) ? -1 : 1) + v(fix)
cacc3 acc3 0 1n
racc3 acc3 0 1e15
bsp3 sp3_s 0 v = 0.65 + v(acc3) / 2
bsn3 sn3_s 0 v = 0.65 - v(acc3) / 2
rsp3 sp3_s sp3 10k
rsn3 sn3_s sn3 10k
csp3 sp3 0 0.45p
csn3 sn3 0 0.45p
xs3 sp3 sn3 strobe sq3 sqb3 vdd 0 strongarm
cload_sq3 sq3 0 30f
cload_sqb3 sqb3 0 30f
bacc4 0 acc4 i = v(step) * (v(sq4) > v(sqb4) ? -1 : 1) + v(fix)
cacc4 acc4 0 1n
racc4 acc4 0 1e15
bsp4 sp4_s 0 v = 0.65 + v(acc4) / 2
bsn4 sn4_s 0 v = 0.65 - v(acc4) / 2
rsp4 sp4_s sp4 10k
rsn4 sn4_s sn4 10k
csp4 sp4 0 0.45p
csn4 sn4 0 0.45p
xs4 sp4 sn4 strobe sq4 sqb4 vdd 0 strongarm
cload_sq4 sq4 0 30f
cload_sqb4 sqb4 0 30f
bacc5 0 acc5 i = v(step) * (v(sq5) > v(sqb5) ? -1 : 1) + v(fix)
cacc5 acc5 0 1n
racc5 acc5 0 1e15
bsp5 sp5_s 0 v = 0.65 + v(acc5) / 2
bsn5 sn5_s 0 v = 0.65 - v(acc5) / 2
rsp5 sp5_s sp5 10k
rsn5 sn5_s sn5 10k
csp5 sp5 0 0.45p
csn5 sn5 0 0.45p
xs5 sp5 sn5 strobe sq5 sqb5 vdd 0 strongarm
cload_sq5 sq5 0 30f
cload_sqb5 sqb5 0 30f
bacc6 0 acc6 i = v(step) * (v(sq6) > v(sqb6) ? -1 : 1) + v(fix)
cacc6 acc6 0 1n
racc6 acc6 0 1e15
bsp6 sp6_s 0 v = 0.65 + v(acc6) / 2
bsn6 sn6_s 0 v = 0.65 - v(acc6) / 2
rsp6 sp6_s sp6 10k
rsn6 sn6_s sn6 10k
csp6 sp6 0 0.45p
csn6 sn6 0 0.45p
xs6 sp6 sn6 strobe sq6 sqb6 vdd 0 strongarm
cload_sq6 sq6 0 30f
cload_sqb6 sqb6 0 30f

.tran 1n 690.3n 0 5n

.control
save v(strobe) v(ph2d) v(vinp) v(vinn) v(xf.gp1) v(xf.gn1) v(acc1) v(sq1) v(xf.gp2) v(xf.gn2) v(acc2) v(sq2) v(xf.gp3) v(xf.gn3) v(acc3) v(sq3) v(xf.gp4) v(xf.gn4) v(acc4) v(sq4) v(xf.gp5) v(xf.gn5) v(acc5) v(sq5) v(xf.gp6) v(xf.gn6) v(acc6) v(sq6)
run
rusage time
let failures = 0

* find the strobe and the latch inputs just before it
let ts0 = 1e30
meas tran ts0 when v(strobe)=0.18 rise=1 td=25.3n
if ts0 > 1e29
  let failures = failures + 1
end
let ts1 = 1e30
meas tran ts1 when v(strobe)=0.18 rise=1 td=75.3n
if ts1 > 1e29
  let failures = failures + 1
end
let ts2 = 1e30
meas tran ts2 when v(strobe)=0.18 rise=1 td=125.3n
if ts2 > 1e29
  let failures = failures + 1
end
let ts3 = 1e30
meas tran ts3 when v(strobe)=0.18 rise=1 td=175.3n
if ts3 > 1e29
  let failures = failures + 1
end
let ts4 = 1e30
meas tran ts4 when v(strobe)=0.18 rise=1 td=225.3n
if ts4 > 1e29
  let failures = failures + 1
end
let ts5 = 1e30
meas tran ts5 when v(strobe)=0.18 rise=1 td=275.3n
if ts5 > 1e29
  let failures = failures + 1
end
let ts6 = 1e30
meas tran ts6 when v(strobe)=0.18 rise=1 td=325.3n
if ts6 > 1e29
  let failures = failures + 1
end
let ts7 = 1e30
meas tran ts7 when v(strobe)=0.18 rise=1 td=375.3n
if ts7 > 1e29
  let failures = failures + 1
end
let ts8 = 1e30
meas tran ts8 when v(strobe)=0.18 rise=1 td=425.3n
if ts8 > 1e29
  let failures = failures + 1
end
let ts9 = 1e30
meas tran ts9 when v(strobe)=0.18 rise=1 td=475.3n
if ts9 > 1e29
  let failures = failures + 1
end
let ts10 = 1e30
meas tran ts10 when v(strobe)=0.18 rise=1 td=525.3n
if ts10 > 1e29
  let failures = failures + 1
end
let ts11 = 1e30
meas tran ts11 when v(strobe)=0.18 rise=1 td=575.3n
if ts11 > 1e29
  let failures = failures + 1
end
let ts12 = 1e30
meas tran ts12 when v(strobe)=0.18 rise=1 td=625.3n
if ts12 > 1e29
  let failures = failures + 1
end
let ts13 = 1e30
meas tran ts13 when v(strobe)=0.18 rise=1 td=675.3n
if ts13 > 1e29
  let failures = failures + 1
end
let xp1 = 1e30
meas tran xp1 find v(vinp) at=ts1
if xp1 > 1e29
  let failures = failures + 1
end
let xn1 = 1e30
meas tran xn1 find v(vinn) at=ts1
if xn1 > 1e29
  let failures = failures + 1
end
let gp1_1 = 1e30
meas tran gp1_1 find v(xf.gp1) at=ts1
if gp1_1 > 1e29
  let failures = failures + 1
end
let gn1_1 = 1e30
meas tran gn1_1 find v(xf.gn1) at=ts1
if gn1_1 > 1e29
  let failures = failures + 1
end
let gp2_1 = 1e30
meas tran gp2_1 find v(xf.gp2) at=ts1
if gp2_1 > 1e29
  let failures = failures + 1
end
let gn2_1 = 1e30
meas tran gn2_1 find v(xf.gn2) at=ts1
if gn2_1 > 1e29
  let failures = failures + 1
end
let gp3_1 = 1e30
meas tran gp3_1 find v(xf.gp3) at=ts1
if gp3_1 > 1e29
  let failures = failures + 1
end
let gn3_1 = 1e30
meas tran gn3_1 find v(xf.gn3) at=ts1
if gn3_1 > 1e29
  let failures = failures + 1
end
let gp4_1 = 1e30
meas tran gp4_1 find v(xf.gp4) at=ts1
if gp4_1 > 1e29
  let failures = failures + 1
end
let gn4_1 = 1e30
meas tran gn4_1 find v(xf.gn4) at=ts1
if gn4_1 > 1e29
  let failures = failures + 1
end
let gp5_1 = 1e30
meas tran gp5_1 find v(xf.gp5) at=ts1
if gp5_1 > 1e29
  let failures = failures + 1
end
let gn5_1 = 1e30
meas tran gn5_1 find v(xf.gn5) at=ts1
if gn5_1 > 1e29
  let failures = failures + 1
end
let gp6_1 = 1e30
meas tran gp6_1 find v(xf.gp6) at=ts1
if gp6_1 > 1e29
  let failures = failures + 1
end
let gn6_1 = 1e30
meas tran gn6_1 find v(xf.gn6) at=ts1
if gn6_1 > 1e29
  let failures = failures + 1
end
let xp2 = 1e30
meas tran xp2 find v(vinp) at=ts2
if xp2 > 1e29
  let failures = failures + 1
end
let xn2 = 1e30
meas tran xn2 find v(vinn) at=ts2
if xn2 > 1e29
  let failures = failures + 1
end
let gp1_2 = 1e30
meas tran gp1_2 find v(xf.gp1) at=ts2
if gp1_2 > 1e29
  let failures = failures + 1
end
let gn1_2 = 1e30
meas tran gn1_2 find v(xf.gn1) at=ts2
if gn1_2 > 1e29
  let failures = failures + 1
end
let gp2_2 = 1e30
meas tran gp2_2 find v(xf.gp2) at=ts2
if gp2_2 > 1e29
  let failures = failures + 1
end
let gn2_2 = 1e30
meas tran gn2_2 find v(xf.gn2) at=ts2
if gn2_2 > 1e29
  let failures = failures + 1
end
let gp3_2 = 1e30
meas tran gp3_2 find v(xf.gp3) at=ts2
if gp3_2 > 1e29
  let failures = failures + 1
end
let gn3_2 = 1e30
meas tran gn3_2 find v(xf.gn3) at=ts2
if gn3_2 > 1e29
  let failures = failures + 1
end
let gp4_2 = 1e30
meas tran gp4_2 find v(xf.gp4) at=ts2
if gp4_2 > 1e29
  let failures = failures + 1
end
let gn4_2 = 1e30
meas tran gn4_2 find v(xf.gn4) at=ts2
if gn4_2 > 1e29
  let failures = failures + 1
end
let gp5_2 = 1e30
meas tran gp5_2 find v(xf.gp5) at=ts2
if gp5_2 > 1e29
  let failures = failures + 1
end
let gn5_2 = 1e30
meas tran gn5_2 find v(xf.gn5) at=ts2
if gn5_2 > 1e29
  let failures = failures + 1
end
let gp6_2 = 1e30
meas tran gp6_2 find v(xf.gp6) at=ts2
if gp6_2 > 1e29
  let failures = failures + 1
end
let gn6_2 = 1e30
meas tran gn6_2 find v(xf.gn6) at=ts2
if gn6_2 > 1e29
  let failures = failures + 1
end
let xp3 = 1e30
meas tran xp3 find v(vinp) at=ts3
if xp3 > 1e29
  let failures = failures + 1
end
let xn3 = 1e30
meas tran xn3 find v(vinn) at=ts3
if xn3 > 1e29
  let failures = failures + 1
end
let gp1_3 = 1e30
meas tran gp1_3 find v(xf.gp1) at=ts3
if gp1_3 > 1e29
  let failures = failures + 1
end
let gn1_3 = 1e30
meas tran gn1_3 find v(xf.gn1) at=ts3
if gn1_3 > 1e29
  let failures = failures + 1
end
let gp2_3 = 1e30
meas tran gp2_3 find v(xf.gp2) at=ts3
if gp2_3 > 1e29
  let failures = failures + 1
end
let gn2_3 = 1e30
meas tran gn2_3 find v(xf.gn2) at=ts3
if gn2_3 > 1e29
  let failures = failures + 1
end
let gp3_3 = 1e30
meas tran gp3_3 find v(xf.gp3) at=ts3
if gp3_3 > 1e29
  let failures = failures + 1
end
let gn3_3 = 1e30
meas tran gn3_3 find v(xf.gn3) at=ts3
if gn3_3 > 1e29
  let failures = failures + 1
end
let gp4_3 = 1e30
meas tran gp4_3 find v(xf.gp4) at=ts3
if gp4_3 > 1e29
  let failures = failures + 1
end
let gn4_3 = 1e30
meas tran gn4_3 find v(xf.gn4) at=ts3
if gn4_3 > 1e29
  let failures = failures + 1
end
let gp5_3 = 1e30
meas tran gp5_3 find v(xf.gp5) at=ts3
if gp5_3 > 1e29
  let failures = failures + 1
end
let gn5_3 = 1e30
meas tran gn5_3 find v(xf.gn5) at=ts3
if gn5_3 > 1e29
  let failures = failures + 1
end
let gp6_3 = 1e30
meas tran gp6_3 find v(xf.gp6) at=ts3
if gp6_3 > 1e29
  let failures = failures + 1
end
let gn6_3 = 1e30
meas tran gn6_3 find v(xf.gn6) at=ts3
if gn6_3 > 1e29
  let failures = failures + 1
end
let xp4 = 1e30
meas tran xp4 find v(vinp) at=ts4
if xp4 > 1e29
  let failures = failures + 1
end
let xn4 = 1e30
meas tran xn4 find v(vinn) at=ts4
if xn4 > 1e29
  let failures = failures + 1
end
let gp1_4 = 1e30
meas tran gp1_4 find v(xf.gp1) at=ts4
if gp1_4 > 1e29
  let failures = failures + 1
end
let gn1_4 = 1e30
meas tran gn1_4 find v(xf.gn1) at=ts4
if gn1_4 > 1e29
  let failures = failures + 1
end
let gp2_4 = 1e30
meas tran gp2_4 find v(xf.gp2) at=ts4
if gp2_4 > 1e29
  let failures = failures + 1
end
let gn2_4 = 1e30
meas tran gn2_4 find v(xf.gn2) at=ts4
if gn2_4 > 1e29
  let failures = failures + 1
end
let gp3_4 = 1e30
meas tran gp3_4 find v(xf.gp3) at=ts4
if gp3_4 > 1e29
  let failures = failures + 1
end
let gn3_4 = 1e30
meas tran gn3_4 find v(xf.gn3) at=ts4
if gn3_4 > 1e29
  let failures = failures + 1
end
let gp4_4 = 1e30
meas tran gp4_4 find v(xf.gp4) at=ts4
if gp4_4 > 1e29
  let failures = failures + 1
end
let gn4_4 = 1e30
meas tran gn4_4 find v(xf.gn4) at=ts4
if gn4_4 > 1e29
  let failures = failures + 1
end
let gp5_4 = 1e30
meas tran gp5_4 find v(xf.gp5) at=ts4
if gp5_4 > 1e29
  let failures = failures + 1
end
let gn5_4 = 1e30
meas tran gn5_4 find v(xf.gn5) at=ts4
if gn5_4 > 1e29
  let failures = failures + 1
end
let gp6_4 = 1e30
meas tran gp6_4 find v(xf.gp6) at=ts4
if gp6_4 > 1e29
  let failures = failures + 1
end
let gn6_4 = 1e30
meas tran gn6_4 find v(xf.gn6) at=ts4
if gn6_4 > 1e29
  let failures = failures + 1
end
let xp5 = 1e30
meas tran xp5 find v(vinp) at=ts5
if xp5 > 1e29
  let failures = failures + 1
end
let xn5 = 1e30
meas tran xn5 find v(vinn) at=ts5
if xn5 > 1e29
  let failures = failures + 1
end
let gp1_5 = 1e30
meas tran gp1_5 find v(xf.gp1) at=ts5
if gp1_5 > 1e29
  let failures = failures + 1
end
let gn1_5 = 1e30
meas tran gn1_5 find v(xf.gn1) at=ts5
if gn1_5 > 1e29
  let failures = failures + 1
end
let gp2_5 = 1e30
meas tran gp2_5 find v(xf.gp2) at=ts5
if gp2_5 > 1e29
  let failures = failures + 1
end
let gn2_5 = 1e30
meas tran gn2_5 find v(xf.gn2) at=ts5
if gn2_5 > 1e29
  let failures = failures + 1
end
let gp3_5 = 1e30
meas tran gp3_5 find v(xf.gp3) at=ts5
if gp3_5 > 1e29
  let failures = failures + 1
end
let gn3_5 = 1e30
meas tran gn3_5 find v(xf.gn3) at=ts5
if gn3_5 > 1e29
  let failures = failures + 1
end
let gp4_5 = 1e30
meas tran gp4_5 find v(xf.gp4) at=ts5
if gp4_5 > 1e29
  let failures = failures + 1
end
let gn4_5 = 1e30
meas tran gn4_5 find v(xf.gn4) at=ts5
if gn4_5 > 1e29
  let failures = failures + 1
end
let gp5_5 = 1e30
meas tran gp5_5 find v(xf.gp5) at=ts5
if gp5_5 > 1e29
  let failures = failures + 1
end
let gn5_5 = 1e30
meas tran gn5_5 find v(xf.gn5) at=ts5
if gn5_5 > 1e29
  let failures = failures + 1
end
let gp6_5 = 1e30
meas tran gp6_5 find v(xf.gp6) at=ts5
if gp6_5 > 1e29
  let failures = failures + 1
end
let gn6_5 = 1e30
meas tran gn6_5 find v(xf.gn6) at=ts5
if gn6_5 > 1e29
  let failures = failures + 1
end
let xp6 = 1e30
meas tran xp6 find v(vinp) at=ts6
if xp6 > 1e29
  let failures = failures + 1
end
let xn6 = 1e30
meas tran xn6 find v(vinn) at=ts6
if xn6 > 1e29
  let failures = failures + 1
end
let gp1_6 = 1e30
meas tran gp1_6 find v(xf.gp1) at=ts6
if gp1_6 > 1e29
  let failures = failures + 1
end
let gn1_6 = 1e30
meas tran gn1_6 find v(xf.gn1) at=ts6
if gn1_6 > 1e29
  let failures = failures + 1
end
let gp2_6 = 1e30
meas tran gp2_6 find v(xf.gp2) at=ts6
if gp2_6 > 1e29
  let failures = failures + 1
end
let gn2_6 = 1e30
meas tran gn2_6 find v(xf.gn2) at=ts6
if gn2_6 > 1e29
  let failures = failures + 1
end
let gp3_6 = 1e30
meas tran gp3_6 find v(xf.gp3) at=ts6
if gp3_6 > 1e29
  let failures = failures + 1
end
let gn3_6 = 1e30
meas tran gn3_6 find v(xf.gn3) at=ts6
if gn3_6 > 1e29
  let failures = failures + 1
end
let gp4_6 = 1e30
meas tran gp4_6 find v(xf.gp4) at=ts6
if gp4_6 > 1e29
  let failures = failures + 1
end
let gn4_6 = 1e30
meas tran gn4_6 find v(xf.gn4) at=ts6
if gn4_6 > 1e29
  let failures = failures + 1
end
let gp5_6 = 1e30
meas tran gp5_6 find v(xf.gp5) at=ts6
if gp5_6 > 1e29
  let failures = failures + 1
end
let gn5_6 = 1e30
meas tran gn5_6 find v(xf.gn5) at=ts6
if gn5_6 > 1e29
  let failures = failures + 1
end
let gp6_6 = 1e30
meas tran gp6_6 find v(xf.gp6) at=ts6
if gp6_6 > 1e29
  let failures = failures + 1
end
let gn6_6 = 1e30
meas tran gn6_6 find v(xf.gn6) at=ts6
if gn6_6 > 1e29
  let failures = failures + 1
end
let xp7 = 1e30
meas tran xp7 find v(vinp) at=ts7
if xp7 > 1e29
  let failures = failures + 1
end
let xn7 = 1e30
meas tran xn7 find v(vinn) at=ts7
if xn7 > 1e29
  let failures = failures + 1
end
let gp1_7 = 1e30
meas tran gp1_7 find v(xf.gp1) at=ts7
if gp1_7 > 1e29
  let failures = failures + 1
end
let gn1_7 = 1e30
meas tran gn1_7 find v(xf.gn1) at=ts7
if gn1_7 > 1e29
  let failures = failures + 1
end
let gp2_7 = 1e30
meas tran gp2_7 find v(xf.gp2) at=ts7
if gp2_7 > 1e29
  let failures = failures + 1
end
let gn2_7 = 1e30
meas tran gn2_7 find v(xf.gn2) at=ts7
if gn2_7 > 1e29
  let failures = failures + 1
end
let gp3_7 = 1e30
meas tran gp3_7 find v(xf.gp3) at=ts7
if gp3_7 > 1e29
  let failures = failures + 1
end
let gn3_7 = 1e30
meas tran gn3_7 find v(xf.gn3) at=ts7
if gn3_7 > 1e29
  let failures = failures + 1
end
let gp4_7 = 1e30
meas tran gp4_7 find v(xf.gp4) at=ts7
if gp4_7 > 1e29
  let failures = failures + 1
end
let gn4_7 = 1e30
meas tran gn4_7 find v(xf.gn4) at=ts7
if gn4_7 > 1e29
  let failures = failures + 1
end
let gp5_7 = 1e30
meas tran gp5_7 find v(xf.gp5) at=ts7
if gp5_7 > 1e29
  let failures = failures + 1
end
let gn5_7 = 1e30
meas tran gn5_7 find v(xf.gn5) at=ts7
if gn5_7 > 1e29
  let failures = failures + 1
end
let gp6_7 = 1e30
meas tran gp6_7 find v(xf.gp6) at=ts7
if gp6_7 > 1e29
  let failures = failures + 1
end
let gn6_7 = 1e30
meas tran gn6_7 find v(xf.gn6) at=ts7
if gn6_7 > 1e29
  let failures = failures + 1
end
let xp8 = 1e30
meas tran xp8 find v(vinp) at=ts8
if xp8 > 1e29
  let failures = failures + 1
end
let xn8 = 1e30
meas tran xn8 find v(vinn) at=ts8
if xn8 > 1e29
  let failures = failures + 1
end
let gp1_8 = 1e30
meas tran gp1_8 find v(xf.gp1) at=ts8
if gp1_8 > 1e29
  let failures = failures + 1
end
let gn1_8 = 1e30
meas tran gn1_8 find v(xf.gn1) at=ts8
if gn1_8 > 1e29
  let failures = failures + 1
end
let gp2_8 = 1e30
meas tran gp2_8 find v(xf.gp2) at=ts8
if gp2_8 > 1e29
  let failures = failures + 1
end
let gn2_8 = 1e30
meas tran gn2_8 find v(xf.gn2) at=ts8
if gn2_8 > 1e29
  let failures = failures + 1
end
let gp3_8 = 1e30
meas tran gp3_8 find v(xf.gp3) at=ts8
if gp3_8 > 1e29
  let failures = failures + 1
end
let gn3_8 = 1e30
meas tran gn3_8 find v(xf.gn3) at=ts8
if gn3_8 > 1e29
  let failures = failures + 1
end
let gp4_8 = 1e30
meas tran gp4_8 find v(xf.gp4) at=ts8
if gp4_8 > 1e29
  let failures = failures + 1
end
let gn4_8 = 1e30
meas tran gn4_8 find v(xf.gn4) at=ts8
if gn4_8 > 1e29
  let failures = failures + 1
end
let gp5_8 = 1e30
meas tran gp5_8 find v(xf.gp5) at=ts8
if gp5_8 > 1e29
  let failures = failures + 1
end
let gn5_8 = 1e30
meas tran gn5_8 find v(xf.gn5) at=ts8
if gn5_8 > 1e29
  let failures = failures + 1
end
let gp6_8 = 1e30
meas tran gp6_8 find v(xf.gp6) at=ts8
if gp6_8 > 1e29
  let failures = failures + 1
end
let gn6_8 = 1e30
meas tran gn6_8 find v(xf.gn6) at=ts8
if gn6_8 > 1e29
  let failures = failures + 1
end
let xp9 = 1e30
meas tran xp9 find v(vinp) at=ts9
if xp9 > 1e29
  let failures = failures + 1
end
let xn9 = 1e30
meas tran xn9 find v(vinn) at=ts9
if xn9 > 1e29
  let failures = failures + 1
end
let gp1_9 = 1e30
meas tran gp1_9 find v(xf.gp1) at=ts9
if gp1_9 > 1e29
  let failures = failures + 1
end
let gn1_9 = 1e30
meas tran gn1_9 find v(xf.gn1) at=ts9
if gn1_9 > 1e29
  let failures = failures + 1
end
let gp2_9 = 1e30
meas tran gp2_9 find v(xf.gp2) at=ts9
if gp2_9 > 1e29
  let failures = failures + 1
end
let gn2_9 = 1e30
meas tran gn2_9 find v(xf.gn2) at=ts9
if gn2_9 > 1e29
  let failures = failures + 1
end
let gp3_9 = 1e30
meas tran gp3_9 find v(xf.gp3) at=ts9
if gp3_9 > 1e29
  let failures = failures + 1
end
let gn3_9 = 1e30
meas tran gn3_9 find v(xf.gn3) at=ts9
if gn3_9 > 1e29
  let failures = failures + 1
end
let gp4_9 = 1e30
meas tran gp4_9 find v(xf.gp4) at=ts9
if gp4_9 > 1e29
  let failures = failures + 1
end
let gn4_9 = 1e30
meas tran gn4_9 find v(xf.gn4) at=ts9
if gn4_9 > 1e29
  let failures = failures + 1
end
let gp5_9 = 1e30
meas tran gp5_9 find v(xf.gp5) at=ts9
if gp5_9 > 1e29
  let failures = failures + 1
end
let gn5_9 = 1e30
meas tran gn5_9 find v(xf.gn5) at=ts9
if gn5_9 > 1e29
  let failures = failures + 1
end
let gp6_9 = 1e30
meas tran gp6_9 find v(xf.gp6) at=ts9
if gp6_9 > 1e29
  let failures = failures + 1
end
let gn6_9 = 1e30
meas tran gn6_9 find v(xf.gn6) at=ts9
if gn6_9 > 1e29
  let failures = failures + 1
end
let xp10 = 1e30
meas tran xp10 find v(vinp) at=ts10
if xp10 > 1e29
  let failures = failures + 1
end
let xn10 = 1e30
meas tran xn10 find v(vinn) at=ts10
if xn10 > 1e29
  let failures = failures + 1
end
let gp1_10 = 1e30
meas tran gp1_10 find v(xf.gp1) at=ts10
if gp1_10 > 1e29
  let failures = failures + 1
end
let gn1_10 = 1e30
meas tran gn1_10 find v(xf.gn1) at=ts10
if gn1_10 > 1e29
  let failures = failures + 1
end
let gp2_10 = 1e30
meas tran gp2_10 find v(xf.gp2) at=ts10
if gp2_10 > 1e29
  let failures = failures + 1
end
let gn2_10 = 1e30
meas tran gn2_10 find v(xf.gn2) at=ts10
if gn2_10 > 1e29
  let failures = failures + 1
end
let gp3_10 = 1e30
meas tran gp3_10 find v(xf.gp3) at=ts10
if gp3_10 > 1e29
  let failures = failures + 1
end
let gn3_10 = 1e30
meas tran gn3_10 find v(xf.gn3) at=ts10
if gn3_10 > 1e29
  let failures = failures + 1
end
let gp4_10 = 1e30
meas tran gp4_10 find v(xf.gp4) at=ts10
if gp4_10 > 1e29
  let failures = failures + 1
end
let gn4_10 = 1e30
meas tran gn4_10 find v(xf.gn4) at=ts10
if gn4_10 > 1e29
  let failures = failures + 1
end
let gp5_10 = 1e30
meas tran gp5_10 find v(xf.gp5) at=ts10
if gp5_10 > 1e29
  let failures = failures + 1
end
let gn5_10 = 1e30
meas tran gn5_10 find v(xf.gn5) at=ts10
if gn5_10 > 1e29
  let failures = failures + 1
end
let gp6_10 = 1e30
meas tran gp6_10 find v(xf.gp6) at=ts10
if gp6_10 > 1e29
  let failures = failures + 1
end
let gn6_10 = 1e30
meas tran gn6_10 find v(xf.gn6) at=ts10
if gn6_10 > 1e29
  let failures = failures + 1
end
let xp11 = 1e30
meas tran xp11 find v(vinp) at=ts11
if xp11 > 1e29
  let failures = failures + 1
end
let xn11 = 1e30
meas tran xn11 find v(vinn) at=ts11
if xn11 > 1e29
  let failures = failures + 1
end
let gp1_11 = 1e30
meas tran gp1_11 find v(xf.gp1) at=ts11
if gp1_11 > 1e29
  let failures = failures + 1
end
let gn1_11 = 1e30
meas tran gn1_11 find v(xf.gn1) at=ts11
if gn1_11 > 1e29
  let failures = failures + 1
end
let gp2_11 = 1e30
meas tran gp2_11 find v(xf.gp2) at=ts11
if gp2_11 > 1e29
  let failures = failures + 1
end
let gn2_11 = 1e30
meas tran gn2_11 find v(xf.gn2) at=ts11
if gn2_11 > 1e29
  let failures = failures + 1
end
let gp3_11 = 1e30
meas tran gp3_11 find v(xf.gp3) at=ts11
if gp3_11 > 1e29
  let failures = failures + 1
end
let gn3_11 = 1e30
meas tran gn3_11 find v(xf.gn3) at=ts11
if gn3_11 > 1e29
  let failures = failures + 1
end
let gp4_11 = 1e30
meas tran gp4_11 find v(xf.gp4) at=ts11
if gp4_11 > 1e29
  let failures = failures + 1
end
let gn4_11 = 1e30
meas tran gn4_11 find v(xf.gn4) at=ts11
if gn4_11 > 1e29
  let failures = failures + 1
end
let gp5_11 = 1e30
meas tran gp5_11 find v(xf.gp5) at=ts11
if gp5_11 > 1e29
  let failures = failures + 1
end
let gn5_11 = 1e30
meas tran gn5_11 find v(xf.gn5) at=ts11
if gn5_11 > 1e29
  let failures = failures + 1
end
let gp6_11 = 1e30
meas tran gp6_11 find v(xf.gp6) at=ts11
if gp6_11 > 1e29
  let failures = failures + 1
end
let gn6_11 = 1e30
meas tran gn6_11 find v(xf.gn6) at=ts11
if gn6_11 > 1e29
  let failures = failures + 1
end
let xp12 = 1e30
meas tran xp12 find v(vinp) at=ts12
if xp12 > 1e29
  let failures = failures + 1
end
let xn12 = 1e30
meas tran xn12 find v(vinn) at=ts12
if xn12 > 1e29
  let failures = failures + 1
end
let gp1_12 = 1e30
meas tran gp1_12 find v(xf.gp1) at=ts12
if gp1_12 > 1e29
  let failures = failures + 1
end
let gn1_12 = 1e30
meas tran gn1_12 find v(xf.gn1) at=ts12
if gn1_12 > 1e29
  let failures = failures + 1
end
let gp2_12 = 1e30
meas tran gp2_12 find v(xf.gp2) at=ts12
if gp2_12 > 1e29
  let failures = failures + 1
end
let gn2_12 = 1e30
meas tran gn2_12 find v(xf.gn2) at=ts12
if gn2_12 > 1e29
  let failures = failures + 1
end
let gp3_12 = 1e30
meas tran gp3_12 find v(xf.gp3) at=ts12
if gp3_12 > 1e29
  let failures = failures + 1
end
let gn3_12 = 1e30
meas tran gn3_12 find v(xf.gn3) at=ts12
if gn3_12 > 1e29
  let failures = failures + 1
end
let gp4_12 = 1e30
meas tran gp4_12 find v(xf.gp4) at=ts12
if gp4_12 > 1e29
  let failures = failures + 1
end
let gn4_12 = 1e30
meas tran gn4_12 find v(xf.gn4) at=ts12
if gn4_12 > 1e29
  let failures = failures + 1
end
let gp5_12 = 1e30
meas tran gp5_12 find v(xf.gp5) at=ts12
if gp5_12 > 1e29
  let failures = failures + 1
end
let gn5_12 = 1e30
meas tran gn5_12 find v(xf.gn5) at=ts12
if gn5_12 > 1e29
  let failures = failures + 1
end
let gp6_12 = 1e30
meas tran gp6_12 find v(xf.gp6) at=ts12
if gp6_12 > 1e29
  let failures = failures + 1
end
let gn6_12 = 1e30
meas tran gn6_12 find v(xf.gn6) at=ts12
if gn6_12 > 1e29
  let failures = failures + 1
end

* read the spare latch offsets after eleven steps
let os1 = 1e30
meas tran os1 find v(acc1) at=ts12
if os1 > 1e29
  let failures = failures + 1
end
let os2 = 1e30
meas tran os2 find v(acc2) at=ts12
if os2 > 1e29
  let failures = failures + 1
end
let os3 = 1e30
meas tran os3 find v(acc3) at=ts12
if os3 > 1e29
  let failures = failures + 1
end
let os4 = 1e30
meas tran os4 find v(acc4) at=ts12
if os4 > 1e29
  let failures = failures + 1
end
let os5 = 1e30
meas tran os5 find v(acc5) at=ts12
if os5 > 1e29
  let failures = failures + 1
end
let os6 = 1e30
meas tran os6 find v(acc6) at=ts12
if os6 > 1e29
  let failures = failures + 1
end

* time the spare latch decisions with 1 mV at the latch
let tstb = 1e30
meas tran tstb when v(strobe)=0.9 rise=1 td=675.3n
if tstb > 1e29
  let failures = failures + 1
end
let tph2d = 1e30
meas tran tph2d when v(ph2d)=0.9 rise=1 td=679.3n
if tph2d > 1e29
  let failures = failures + 1
end
let tq1 = 1e30
meas tran tq1 when v(sq1)=0.9 rise=1 td=679.3n
if tq1 > 1e29
  let failures = failures + 1
end
let tq2 = 1e30
meas tran tq2 when v(sq2)=0.9 rise=1 td=679.3n
if tq2 > 1e29
  let failures = failures + 1
end
let tq3 = 1e30
meas tran tq3 when v(sq3)=0.9 rise=1 td=679.3n
if tq3 > 1e29
  let failures = failures + 1
end
let tq4 = 1e30
meas tran tq4 when v(sq4)=0.9 rise=1 td=679.3n
if tq4 > 1e29
  let failures = failures + 1
end
let tq5 = 1e30
meas tran tq5 when v(sq5)=0.9 rise=1 td=679.3n
if tq5 > 1e29
  let failures = failures + 1
end
let tq6 = 1e30
meas tran tq6 when v(sq6)=0.9 rise=1 td=679.3n
if tq6 > 1e29
  let failures = failures + 1
end

* thresholds, gains and errors
let err1max = 0
let err2max = 0
let tdmax = 0
let dpos = gp1_1 - gn1_1
let slope = ((gp1_2 - gn1_2) - (gp1_1 - gn1_1)) / ((xp2 - xn2) - (xp1 - xn1))
let gainp = (gp1_2 - gp1_1) / (xp2 - xp1)
let gainn = (gn1_2 - gn1_1) / (xn2 - xn1)
let thr = (xp1 - xn1) + (os1 - dpos) / slope
let err = 1000 * (thr - (-0.3125))
let aerr = abs(err)
if aerr > err1max
  let err1max = aerr
end
echo "gain_g1p_1vpp = $&gainp"
echo "gain_g1n_1vpp = $&gainn"
echo "threshold1_error_1vpp_mv = $&err"
let dpos = gp2_2 - gn2_2
let slope = ((gp2_3 - gn2_3) - (gp2_1 - gn2_1)) / ((xp3 - xn3) - (xp1 - xn1))
let gainp = (gp2_3 - gp2_1) / (xp3 - xp1)
let gainn = (gn2_3 - gn2_1) / (xn3 - xn1)
let thr = (xp2 - xn2) + (os2 - dpos) / slope
let err = 1000 * (thr - (-0.1875))
let aerr = abs(err)
if aerr > err1max
  let err1max = aerr
end
echo "gain_g2p_1vpp = $&gainp"
echo "gain_g2n_1vpp = $&gainn"
echo "threshold2_error_1vpp_mv = $&err"
let dpos = gp3_3 - gn3_3
let slope = ((gp3_4 - gn3_4) - (gp3_2 - gn3_2)) / ((xp4 - xn4) - (xp2 - xn2))
let gainp = (gp3_4 - gp3_2) / (xp4 - xp2)
let gainn = (gn3_4 - gn3_2) / (xn4 - xn2)
let thr = (xp3 - xn3) + (os3 - dpos) / slope
let err = 1000 * (thr - (-0.0625))
let aerr = abs(err)
if aerr > err1max
  let err1max = aerr
end
echo "gain_g3p_1vpp = $&gainp"
echo "gain_g3n_1vpp = $&gainn"
echo "threshold3_error_1vpp_mv = $&err"
let dpos = gp4_4 - gn4_4
let slope = ((gp4_5 - gn4_5) - (gp4_3 - gn4_3)) / ((xp5 - xn5) - (xp3 - xn3))
let gainp = (gp4_5 - gp4_3) / (xp5 - xp3)
let gainn = (gn4_5 - gn4_3) / (xn5 - xn3)
let thr = (xp4 - xn4) + (os4 - dpos) / slope
let err = 1000 * (thr - (0.0625))
let aerr = abs(err)
if aerr > err1max
  let err1max = aerr
end
echo "gain_g4p_1vpp = $&gainp"
echo "gain_g4n_1vpp = $&gainn"
echo "threshold4_error_1vpp_mv = $&err"
let dpos = gp5_5 - gn5_5
let slope = ((gp5_6 - gn5_6) - (gp5_4 - gn5_4)) / ((xp6 - xn6) - (xp4 - xn4))
let gainp = (gp5_6 - gp5_4) / (xp6 - xp4)
let gainn = (gn5_6 - gn5_4) / (xn6 - xn4)
let thr = (xp5 - xn5) + (os5 - dpos) / slope
let err = 1000 * (thr - (0.1875))
let aerr = abs(err)
if aerr > err1max
  let err1max = aerr
end
echo "gain_g5p_1vpp = $&gainp"
echo "gain_g5n_1vpp = $&gainn"
echo "threshold5_error_1vpp_mv = $&err"
let dpos = gp6_6 - gn6_6
let slope = ((gp6_6 - gn6_6) - (gp6_5 - gn6_5)) / ((xp6 - xn6) - (xp5 - xn5))
let gainp = (gp6_6 - gp6_5) / (xp6 - xp5)
let gainn = (gn6_6 - gn6_5) / (xn6 - xn5)
let thr = (xp6 - xn6) + (os6 - dpos) / slope
let err = 1000 * (thr - (0.3125))
let aerr = abs(err)
if aerr > err1max
  let err1max = aerr
end
echo "gain_g6p_1vpp = $&gainp"
echo "gain_g6n_1vpp = $&gainn"
echo "threshold6_error_1vpp_mv = $&err"
let dpos = gp1_7 - gn1_7
let slope = ((gp1_8 - gn1_8) - (gp1_7 - gn1_7)) / ((xp8 - xn8) - (xp7 - xn7))
let gainp = (gp1_8 - gp1_7) / (xp8 - xp7)
let gainn = (gn1_8 - gn1_7) / (xn8 - xn7)
let thr = (xp7 - xn7) + (os1 - dpos) / slope
let err = 1000 * (thr - (-0.625))
let aerr = abs(err)
if aerr > err2max
  let err2max = aerr
end
echo "gain_g1p_2vpp = $&gainp"
echo "gain_g1n_2vpp = $&gainn"
echo "threshold1_error_2vpp_mv = $&err"
let dpos = gp2_8 - gn2_8
let slope = ((gp2_9 - gn2_9) - (gp2_7 - gn2_7)) / ((xp9 - xn9) - (xp7 - xn7))
let gainp = (gp2_9 - gp2_7) / (xp9 - xp7)
let gainn = (gn2_9 - gn2_7) / (xn9 - xn7)
let thr = (xp8 - xn8) + (os2 - dpos) / slope
let err = 1000 * (thr - (-0.375))
let aerr = abs(err)
if aerr > err2max
  let err2max = aerr
end
echo "gain_g2p_2vpp = $&gainp"
echo "gain_g2n_2vpp = $&gainn"
echo "threshold2_error_2vpp_mv = $&err"
let dpos = gp3_9 - gn3_9
let slope = ((gp3_10 - gn3_10) - (gp3_8 - gn3_8)) / ((xp10 - xn10) - (xp8 - xn8))
let gainp = (gp3_10 - gp3_8) / (xp10 - xp8)
let gainn = (gn3_10 - gn3_8) / (xn10 - xn8)
let thr = (xp9 - xn9) + (os3 - dpos) / slope
let err = 1000 * (thr - (-0.125))
let aerr = abs(err)
if aerr > err2max
  let err2max = aerr
end
echo "gain_g3p_2vpp = $&gainp"
echo "gain_g3n_2vpp = $&gainn"
echo "threshold3_error_2vpp_mv = $&err"
let dpos = gp4_10 - gn4_10
let slope = ((gp4_11 - gn4_11) - (gp4_9 - gn4_9)) / ((xp11 - xn11) - (xp9 - xn9))
let gainp = (gp4_11 - gp4_9) / (xp11 - xp9)
let gainn = (gn4_11 - gn4_9) / (xn11 - xn9)
let thr = (xp10 - xn10) + (os4 - dpos) / slope
let err = 1000 * (thr - (0.125))
let aerr = abs(err)
if aerr > err2max
  let err2max = aerr
end
echo "gain_g4p_2vpp = $&gainp"
echo "gain_g4n_2vpp = $&gainn"
echo "threshold4_error_2vpp_mv = $&err"
let dpos = gp5_11 - gn5_11
let slope = ((gp5_12 - gn5_12) - (gp5_10 - gn5_10)) / ((xp12 - xn12) - (xp10 - xn10))
let gainp = (gp5_12 - gp5_10) / (xp12 - xp10)
let gainn = (gn5_12 - gn5_10) / (xn12 - xn10)
let thr = (xp11 - xn11) + (os5 - dpos) / slope
let err = 1000 * (thr - (0.375))
let aerr = abs(err)
if aerr > err2max
  let err2max = aerr
end
echo "gain_g5p_2vpp = $&gainp"
echo "gain_g5n_2vpp = $&gainn"
echo "threshold5_error_2vpp_mv = $&err"
let dpos = gp6_12 - gn6_12
let slope = ((gp6_12 - gn6_12) - (gp6_11 - gn6_11)) / ((xp12 - xn12) - (xp11 - xn11))
let gainp = (gp6_12 - gp6_11) / (xp12 - xp11)
let gainn = (gn6_12 - gn6_11) / (xn12 - xn11)
let thr = (xp12 - xn12) + (os6 - dpos) / slope
let err = 1000 * (thr - (0.625))
let aerr = abs(err)
if aerr > err2max
  let err2max = aerr
end
echo "gain_g6p_2vpp = $&gainp"
echo "gain_g6n_2vpp = $&gainn"
echo "threshold6_error_2vpp_mv = $&err"
let osmv = 1000 * os1
echo "latch1_offset_mv = $&osmv"
let td = 1e9 * (tq1 - tstb)
if td > tdmax
  let tdmax = td
end
let osmv = 1000 * os2
echo "latch2_offset_mv = $&osmv"
let td = 1e9 * (tq2 - tstb)
if td > tdmax
  let tdmax = td
end
let osmv = 1000 * os3
echo "latch3_offset_mv = $&osmv"
let td = 1e9 * (tq3 - tstb)
if td > tdmax
  let tdmax = td
end
let osmv = 1000 * os4
echo "latch4_offset_mv = $&osmv"
let td = 1e9 * (tq4 - tstb)
if td > tdmax
  let tdmax = td
end
let osmv = 1000 * os5
echo "latch5_offset_mv = $&osmv"
let td = 1e9 * (tq5 - tstb)
if td > tdmax
  let tdmax = td
end
let osmv = 1000 * os6
echo "latch6_offset_mv = $&osmv"
let td = 1e9 * (tq6 - tstb)
if td > tdmax
  let tdmax = td
end
let ph2dns = 1e9 * (tph2d - tstb)
if failures > 0
  echo "Error: $&failures measurements of the flash bench found nothing"
else
  echo "error_1vpp_mv = $&err1max"
  echo "error_2vpp_mv = $&err2max"
  echo "decision_max_ns = $&tdmax"
  echo "ph2d_rise_ns = $&ph2dns"
end
.endc

.end
