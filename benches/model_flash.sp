* Flash level alone for the model's threshold errors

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

* clock, 20 MHz, falling edge samples
vclock clk_s 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
rclock clk_s clk 50
rrange range_s range 1k
xclock clk range ph1 ph1b ph1e ph1eb ph2 ph2b ph2d ph2db ph2e strobe range_q range_qb
+ ph1r1 ph1r1b ph1r2 ph1r2b vdd 0 clockgen

* input, 50 ohm per side
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* flash under test
xflash vinp vinn vrefp vrefn vcm ph1 ph1b ph1r1 ph1r1b ph1r2 ph1r2b ph2d ph2db strobe range_q range_qb
+ q1 q2 q3 q4 q5 q6 qb1 qb2 qb3 qb4 qb5 qb6 vdd 0 flash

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
