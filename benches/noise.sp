* Input-referred noise estimate, 2 Vpp range

* supply through the package
vsupply vsup 0 {vdd}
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

* mid trim code, 2 Vpp range
vtrim2 trim2_s 0 dc {vdd}
rtrim2 trim2_s trim2 1k
vtrim1 trim1_s 0 dc 0
rtrim1 trim1_s trim1 1k
vtrim0 trim0_s 0 dc 0
rtrim0 trim0_s trim0 1k
vrange_source range_s 0 dc {vdd}
rrange range_s range 1k

* clock, 20 MHz; low at the operating point, so ph2 is high there
vclock clk_s 0 dc 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
rclock clk_s clk 50

* zero differential input
vinp_source vinp_s 0 0.9
rinp vinp_s vinp 50
vinn_source vinn_s 0 0.9
rinn vinn_s vinn 50

* latch decisions for a zero input: T1 to T3 high, T4 to T6 low
* They rise 2 ns after each sampling instant and stay high at the operating point.
vdecided decided_s 0 dc {vdd} pulse(0 {vdd} 32n 100p 100p 23.8n 50n)
rt1 decided_s t1 100
rt2 decided_s t2 100
rt3 decided_s t3 100
rqb4 decided_s qb4 100
rqb5 decided_s qb5 100
rqb6 decided_s qb6 100
vundecided undecided_s 0 0
rqb1 undecided_s qb1 100
rqb2 undecided_s qb2 100
rqb3 undecided_s qb3 100
rt4 undecided_s t4 100
rt5 undecided_s t5 100
rt6 undecided_s t6 100

* stage
xclock clk range ph1 ph1b ph1e ph1eb ph2 ph2b ph2d ph2db ph2e strobe range_q range_qb
+ ph1r1 ph1r1b ph1r2 ph1r2b vdd 0 clockgen
xbias ibias trim2 trim1 trim0 vbp vcp vfold vbn vcmi vdd 0 bias
xbootpa vinp b1p b2p ph1 ph1b vdd 0 bootstrap
xbootpb vinp b3p b4p ph1r1 ph1r1b vdd 0 bootstrap
xbootna vinn b1n b2n ph1 ph1b vdd 0 bootstrap
xbootnb vinn b3n b4n ph1r1 ph1r1b vdd 0 bootstrap
xcaps b1p b2p b3p b4p b1n b2n b3n b4n xp xn vresp vresn 0 mdac_caps
xswitches t1 t2 t3 t4 t5 t6 qb1 qb2 qb3 qb4 qb5 qb6 ph1 ph1b ph1e ph1eb ph2 ph2b ph1r2 ph1r2b
+ b1p b2p b3p b4p b1n b2n b3n b4n xp xn vresp vresn vrefp vrefn vcm vcmi vdd 0 mdac_switches
xota gp gn vresp vresn vcm vbp vcp vfold vbn cmfb cmfb ph1 ph1b ph2 ph2b vdd 0 ota

* next stage: bottom-plate sampling on ph2e, 0.5 pF per side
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
xnextsp plate_p ph2e vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnextsn plate_n ph2e vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_resp vresp 0 50f
cw_resn vresn 0 50f
cw_ph2e ph2e 0 30f

* hold the floating nodes of the amplify phase
* The summing nodes and the CMFB node see only open switches in .op. Each is tied to its hold
* source through 1e6 H, open at every analysed frequency, and a resistor that alter switches
* from 1e12 ohm in the transient to 1 mohm afterwards.
* With the hold gains at 1 the sources follow the outputs, so one .op finds the held values:
* the CMFB node for an output common mode of hold_cm_ref, or for the switched-capacitor steady
* state with hold_cm_sc at 1, and the summing nodes for an output difference of hold_dm_ref
* about vcmi (hold_x_follow at 1). With the gains at 0 they are constant sources.
bhold_cm hold_cm 0 v = v(hold_cm_set) + v(hold_cm_gain) * ((v(vresp) + v(vresn)) / 2 - v(hold_cm_ref)
+ - v(hold_cm_sc) * (v(vcm) - v(vbn)))
bhold_xp hold_xp 0 v = v(hold_x_cm) + v(hold_x_follow) * v(vcmi) + v(hold_x_dm) / 2
+ + v(hold_x_gain) * (v(vresp) - v(vresn) - v(hold_dm_ref)) / 2
bhold_xn hold_xn 0 v = v(hold_x_cm) + v(hold_x_follow) * v(vcmi) - v(hold_x_dm) / 2
+ - v(hold_x_gain) * (v(vresp) - v(vresn) - v(hold_dm_ref)) / 2
vhold_cm_set hold_cm_set 0 0.7
vhold_cm_gain hold_cm_gain 0 0
vhold_cm_ref hold_cm_ref 0 0
vhold_cm_sc hold_cm_sc 0 0
vhold_x_cm hold_x_cm 0 0.5
vhold_x_follow hold_x_follow 0 0
vhold_x_dm hold_x_dm 0 0
vhold_x_gain hold_x_gain 0 0
vhold_dm_ref hold_dm_ref 0 0
rhold_cm cmfb hold_cm_l 1e12
lhold_cm hold_cm_l hold_cm 1e6
rhold_xp xp hold_xp_l 1e12
lhold_xp hold_xp_l hold_xp 1e6
rhold_xn xn hold_xn_l 1e12
lhold_xn hold_xn_l hold_xn 1e6

* load the held values before the first clock edge, so that two cycles settle the transient
vpreset preset 0 dc 0 pwl(0 1 3n 1 3.1n 0)
spreset_cm cmfb hold_cm preset 0 preset_switch
spreset_xp xp hold_xp preset 0 preset_switch
spreset_xn xn hold_xn preset 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* zero-volt sources at the OTA inputs, the reference of .noise
vinjp gp xn dc 0 ac 1
vinjn gn xp 0

* summing-node capacitance as the sampling phase sees it: current into each summing node with
* the OTA dead (1 F on the folding nodes) and the outputs shorted for AC
icp 0 xp dc 0 ac 0
icn 0 xn dc 0 ac 0
cdeadp xota.foldp 0 1e-18
cdeadn xota.foldn 0 1e-18
cshort vresp vresn 1e-18

* capacitance at the corner: capacitor 1 of a second array, bottom plate to summing node, and one
* next-stage capacitor
vprobe_cu probe_cu 0 dc 0 ac 0
vprobe_sum probe_sum 0 0
xprobe_array probe_cu 0 0 0 0 0 0 0 probe_sum 0 0 0 0 mdac_caps
vprobe_next probe_next 0 dc 0 ac 0
xprobe_next probe_next 0 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65

* read the temperature of the run
btemper temper_c 0 v = temper

.control
set failed = 0

* solve the switched-capacitor steady state in DC for the start of the transient
alter vhold_cm_set dc = 0
alter vhold_cm_gain dc = 1
alter vhold_cm_ref dc = 0
alter vhold_cm_sc dc = 1
alter vhold_x_cm dc = 0
alter vhold_x_follow dc = 1
alter vhold_x_dm dc = 0
alter vhold_x_gain dc = 1
alter vhold_dm_ref dc = 0
alter rhold_cm resistance = 1m
alter rhold_xp resistance = 1m
alter rhold_xn resistance = 1m
op
alter vhold_cm_set dc = v(cmfb)
alter vhold_x_cm dc = v(vcmi)
alter vhold_x_follow dc = 0
alter vhold_x_dm dc = v(xp) - v(xn)
alter vhold_cm_gain dc = 0
alter vhold_x_gain dc = 0

* run two clocked cycles from that state with the holds open
alter rhold_cm resistance = 1e12
alter rhold_xp resistance = 1e12
alter rhold_xn resistance = 1e12
tran 1n 105.3n
set tranplot = $curplot

* measure the end of the last ph2
* meas prints under its own name, so its output is discarded. A failed meas leaves the
* sentinel set here, which the check below reports.
let ocm = (v(vresp) + v(vresn)) / 2
let tran_cm = -1
let tran_outp = -1
let tran_outn = -1
let tran_cmfb = -1
let tran_xp = -1
let tran_xn = -1
meas tran tran_cm find ocm at=105.2n > /dev/null
meas tran tran_outp find v(vresp) at=105.2n > /dev/null
meas tran tran_outn find v(vresn) at=105.2n > /dev/null
meas tran tran_cmfb find v(cmfb) at=105.2n > /dev/null
meas tran tran_xp find v(xp) at=105.2n > /dev/null
meas tran tran_xn find v(xn) at=105.2n > /dev/null
if tran_cm < 0 | tran_outp < 0 | tran_outn < 0 | tran_cmfb < 0 | tran_xp < 0 | tran_xn < 0
  echo "Error: transient measure failed"
  set failed = 1
end

* refine the held values so that .op gives the clocked output
alter vhold_cm_set dc = tran_cmfb
alter vhold_cm_ref dc = tran_cm
alter vhold_cm_sc dc = 0
alter vhold_cm_gain dc = 1
alter vhold_x_cm dc = (tran_xp + tran_xn) / 2
alter vhold_x_dm dc = tran_xp - tran_xn
alter vhold_dm_ref dc = tran_outp - tran_outn
alter vhold_x_gain dc = 1
alter rhold_cm resistance = 1m
alter rhold_xp resistance = 1m
alter rhold_xn resistance = 1m
op
alter vhold_cm_set dc = v(cmfb)
alter vhold_x_cm dc = (v(xp) + v(xn)) / 2
alter vhold_x_dm dc = v(xp) - v(xn)
alter vhold_cm_gain dc = 0
alter vhold_x_gain dc = 0

* hold them fixed and check the output common mode
op
let cm_op = (v(vresp) + v(vresn)) / 2
let cm_tran = {$tranplot}.tran_cm
let cm_shift = abs(cm_op - cm_tran)
let temp_c = v(temper_c)
let kt = 1.380649e-23 * (temp_c + 273.15)
set opplot = $curplot
echo "cm_tran_v = $&cm_tran"
echo "cm_op_v = $&cm_op"
echo "temp_c = $&temp_c"
if cm_shift > 0.02
  echo "Error: .op output common mode is more than 20 mV from the transient one"
  set failed = 1
end

* integrate the amplify-phase output noise over 1 kHz to 10 GHz, flicker included
noise v(vresp,vresn) vinjp dec 20 1k 10g 1
set noiseplot = $curplot
let amplify_uv = onoise_total / 2 * 1e6
print all > noise_contributions.txt

* measure the summing-node capacitance and the kit's Cu at this corner
alter vinjp acmag = 0
alter cdeadp capacitance = 1
alter cdeadn capacitance = 1
alter cshort capacitance = 1
alter icp acmag = 0.5
alter icn acmag = 0.5
alter icn acphase = 180
alter vprobe_cu acmag = 1
alter vprobe_next acmag = 1
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)
let c_sum = imag(1 / (v(xp) - v(xn))) / omega
let cu = abs(imag(i(vprobe_sum))) / omega
let c_next = abs(imag(i(vprobe_next))) / omega
let kt = {$opplot}.kt
let amplify_uv = {$noiseplot}.amplify_uv

* refer each part to the input, 2 Vpp range, gain 2
let sampled_uv = sqrt(2 * kt * c_sum) / (2 * cu) * 1e6
let next_stage_uv = sqrt(2 * kt / c_next) / 2 * 1e6
let input_uv = sqrt(sampled_uv ^ 2 + amplify_uv ^ 2)
let cp_ff = (c_sum - 5 * cu) * 1e15
let c_sum_ff = c_sum * 1e15
let cu_ff = cu * 1e15
if cu_ff > 100 & cu_ff < 2000 & cp_ff > 0 & cp_ff < 2000 & amplify_uv > 0 & amplify_uv < 10000
  echo "cu_ff = $&cu_ff"
  echo "c_sum_ff = $&c_sum_ff"
  echo "cp_ff = $&cp_ff"
else
  echo "Error: summing-node capacitance or amplify-phase noise out of range"
  set failed = 1
end

if $failed > 0
  echo "Error: a step failed, so the noise figures are left out"
else
  echo "Estimate of the input-referred noise: .noise of the held amplify phase plus sampled kT/C"
  echo "input_uv = $&input_uv"
  echo "sampled_uv = $&sampled_uv"
  echo "amplify_uv = $&amplify_uv"
  echo "next_stage_uv = $&next_stage_uv"
  echo "Largest amplify-phase contributors, rms V at the output (half that at the input):"
  shell grep onoise_total noise_contributions.txt | tr -d [:blank:] | tr [=] [:] | grep -v -e .id: -e .1overf: -e _thermal: -e _1overf: -e ^onoise_total: | sort -t: -k2 -g -r | head -8 | sed -e s@^onoise_total.@@ | column -t -s:
end
rusage time
.endc
.end
