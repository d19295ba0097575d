* Stage fixture

* supply through the package, held or ramped
.param supply_start={vdd} ramp_start=1n ramp_time=1n
vsupply vsup 0 pwl(0 {supply_start} {ramp_start} {supply_start} {ramp_start + ramp_time} {vdd})
rsupply vsup vdd 0.2

* references through their bond wires
vrefp_source vrefp_s 0 1.15
rrefp vrefp_s vrefp 10
vrefn_source vrefn_s 0 0.65
rrefn vrefn_s vrefn 10
vcm_source vcm_s 0 0.9
rvcm vcm_s vcm 10

* bias current on its wire
ibias_source vsup ibias 20u
cw_ibias ibias 0 1p

* trim code
vtrim2 trim2_s 0 {trim_bit2 * vdd}
rtrim2 trim2_s trim2 1k
vtrim1 trim1_s 0 {trim_bit1 * vdd}
rtrim1 trim1_s trim1 1k
vtrim0 trim0_s 0 {trim_bit0 * vdd}
rtrim0 trim0_s trim0 1k

* clock, 20 MHz, 100 ps edges, falling edge samples
vclock clk_s 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
rclock clk_s clk 50

* range pin
rrange range_s range 1k

* input source, 50 ohm per side
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* next stage: bottom-plate sampling on ph2e, 0.5 pF per side
* The plates are held at 0.5 V, the next stage's own summing-node level, where a small nfet has
* overdrive at every corner. Large plate switches would add junction capacitance, which takes a share
* of the output step when the DAC releases the residue just after ph2e falls.
* The plate switch opens on the fall of ph2e and fixes the sample, so the later opening of the
* input switch and any move of the residue amplifier after it do not reach the stored charge.
xnextd1n ph2ed ph2e 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnextd1p ph2ed ph2e vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnextd2n ph2el ph2ed 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnextd2p ph2el ph2ed vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnextd3n ph2elb ph2el 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnextd3p ph2elb ph2el vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnextpn vresp ph2el nextp 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnextpp vresp ph2elb nextp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnextnn vresn ph2el nextn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnextnp vresn ph2elb nextn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnextcp nextp plate_p sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xnextcn nextn plate_n sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
vnext_cmi next_cmi 0 0.5
xnextsp plate_p ph2e next_cmi 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnextsn plate_n ph2e next_cmi 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_resp vresp 0 50f
cw_resn vresn 0 50f
cw_ph2e ph2e 0 30f

* encoder by cosimulation, registering on the rise of CLK
vreset reset_s 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd})
aencoder_in [clk reset_s range_q t6 t5 t4 t3 t2 t1] [d_clk d_reset d_range d_t6 d_t5 d_t4 d_t3 d_t2 d_t1] encoder_in
aencoder [d_clk d_reset d_range d_t6 d_t5 d_t4 d_t3 d_t2 d_t1] [d_flag d_code2 d_code1 d_code0] encoder
aencoder_out [d_flag d_code2 d_code1 d_code0] [flag code2 code1 code0] encoder_out
.model encoder_in adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=50p fall_delay=50p)
.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/encoder.vvp"]
.model encoder_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
