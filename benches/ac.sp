* Amplify-phase loop gain of the MDAC over the trim codes

* blocks around the OTA, for the configuration that lists the OTA alone
.include ../spice/clockgen.spice
.include ../spice/bias.spice
.include ../spice/bootstrap.spice
.include ../spice/mdac_caps.spice
.include ../spice/mdac_switches.spice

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

* trim code and range, set for each run
vtrim2 trim2_s 0 dc 0
rtrim2 trim2_s trim2 1k
vtrim1 trim1_s 0 dc 0
rtrim1 trim1_s trim1 1k
vtrim0 trim0_s 0 dc 0
rtrim0 trim0_s trim0 1k
vrange_source range_s 0 dc 0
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

* stage, with the OTA inputs and the CMFB sinks' gates behind the injection sources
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
xota gp gn vresp vresn vcm vbp vcp vfold vbn cmfb cmgate ph1 ph1b ph2 ph2b vdd 0 ota

* next stage: bottom-plate sampling on ph2e, 0.5 pF per side, plates held at 0.5 V as in the stage fixture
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

* load the held values before the first clock edge, so that one cycle settles the transient
vpreset preset 0 dc 0 pwl(0 1 3n 1 3.1n 0)
spreset_cm cmfb hold_cm preset 0 preset_switch
spreset_xp xp hold_xp preset 0 preset_switch
spreset_xn xn hold_xn preset 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* differential injection at the OTA inputs, voltage and current
vinjp gp xn dc 0 ac 0
vinjn gn xp dc 0 ac 0
iinjp 0 gp dc 0 ac 0
iinjn 0 gn dc 0 ac 0

* CM injection between the switched-capacitor network and the CMFB sinks' gates, voltage and current
vinjc cmgate cmfb dc 0 ac 0
iinjc 0 cmgate dc 0 ac 0

.control
set failed = 0
set worst1 = 1000
set worst2 = 1000
set worstcm = 1000

* read the supply for the pin levels
op
let supply_v = v(vsup)
set supply = "$&supply_v"
destroy all

* Figure names are printed in pieces by echo -n, because ngspice reads a variable set to 1vpp
* as the number 1 and takes an underscore into a variable name.
* sweep the ranges that the configuration names in its start-up (ac_ranges)
if $?ac_ranges = 0
  echo "Error: the configuration sets no ac_ranges"
  set ac_ranges = ( )
  set failed = 1
end
set ran1 = 0
set ran2 = 0

foreach r $ac_ranges
  if $r = 1
    set ran1 = 1
  else
    set ran2 = 1
  end
  foreach code 0 1 2 3 4 5 6 7
    echo "running range $r code $code"
    let bit2 = floor($code / 4)
    let bit1 = floor($code / 2) - 2 * bit2
    let bit0 = $code - 2 * floor($code / 2)
    alter vtrim2 dc = bit2 * $supply
    alter vtrim1 dc = bit1 * $supply
    alter vtrim0 dc = bit0 * $supply
    alter vrange_source dc = ($r - 1) * $supply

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
    let start_cm = (v(vresp) + v(vresn)) / 2
    set start_cm = "$&start_cm"
    alter vhold_cm_set dc = v(cmfb)
    alter vhold_x_cm dc = v(vcmi)
    alter vhold_x_follow dc = 0
    alter vhold_x_dm dc = v(xp) - v(xn)
    alter vhold_cm_gain dc = 0
    alter vhold_x_gain dc = 0

    * run one clocked cycle from that state with the holds open
    * A second cycle moved the output common mode by 7 mV at most (ff_hot) and doubled the time.
    alter rhold_cm resistance = 1e12
    alter rhold_xp resistance = 1e12
    alter rhold_xn resistance = 1e12
    tran 1n 55.3n
    set tranplot = $curplot

    * measure the end of ph2
    * meas prints under its own name, so its output is discarded. A failed meas leaves the
    * sentinel set here, which the check below reports.
    let ocm = (v(vresp) + v(vresn)) / 2
    let tran_cm = -1
    let tran_outp = -1
    let tran_outn = -1
    let tran_cmfb = -1
    let tran_xp = -1
    let tran_xn = -1
    meas tran tran_cm find ocm at=55.2n > /dev/null
    meas tran tran_outp find v(vresp) at=55.2n > /dev/null
    meas tran tran_outn find v(vresn) at=55.2n > /dev/null
    meas tran tran_cmfb find v(cmfb) at=55.2n > /dev/null
    meas tran tran_xp find v(xp) at=55.2n > /dev/null
    meas tran tran_xn find v(xn) at=55.2n > /dev/null
    if tran_cm < 0 | tran_outp < 0 | tran_outn < 0 | tran_cmfb < 0 | tran_xp < 0 | tran_xn < 0
      echo "Error: transient measure failed, range $r code $code"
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

    * hold them fixed for .op and .ac and compare the output common mode
    op
    let cm_op = (v(vresp) + v(vresn)) / 2
    let cm_tran = {$tranplot}.tran_cm
    let cm_shift = abs(cm_op - cm_tran)
    let settle = abs(cm_tran - $start_cm) * 1000
    let hold_shift = (v(cmfb) - {$tranplot}.tran_cmfb) * 1e6
    echo -n cm_tran_$r
    echo "vpp_code{$code}_v = $&cm_tran"
    echo -n cm_op_$r
    echo "vpp_code{$code}_v = $&cm_op"
    echo -n cm_settle_$r
    echo "vpp_code{$code}_mv = $&settle"
    echo -n cmfb_hold_shift_$r
    echo "vpp_code{$code}_uv = $&hold_shift"
    if cm_shift > 0.02
      echo "Error: .op output common mode is more than 20 mV from the transient one, range $r code $code"
      set failed = 1
    end

    * inject voltage into the differential loop
    alter vinjp acmag = 0.5
    alter vinjn acmag = 0.5
    alter vinjn acphase = 180
    ac dec 20 1meg 10g
    set voltageplot = $curplot

    * inject voltage into the CM loop in a run of its own
    * An extracted OTA is not exactly symmetric, and a common-mode test signal would leak into the
    * differential response of a shared run.
    alter vinjp acmag = 0
    alter vinjn acmag = 0
    alter vinjc acmag = 1
    ac dec 20 1meg 10g
    set cmvoltageplot = $curplot

    * inject current into the differential loop
    alter vinjc acmag = 0
    alter iinjp acmag = 0.5
    alter iinjn acmag = 0.5
    alter iinjn acphase = 180
    ac dec 20 1meg 10g
    set currentplot = $curplot

    * inject current into the CM loop
    alter iinjp acmag = 0
    alter iinjn acmag = 0
    alter iinjc acmag = 1
    ac dec 20 1meg 10g
    set cmcurrentplot = $curplot
    alter iinjc acmag = 0

    * combine the injections by Middlebrook's rule
    let tv = -({$voltageplot}.v(xn) - {$voltageplot}.v(xp)) / ({$voltageplot}.v(gp) - {$voltageplot}.v(gn))
    let iy = {$currentplot}.i(vinjp) - {$currentplot}.i(vinjn)
    let ti = iy / (1 - iy)
    let tdm = (tv * ti - 1) / (tv + ti + 2)
    let tdm_db = db(tdm)
    let tdm_deg = 180 / pi * cph(tdm)

    * combine the CM injections the same way, the loop broken at the CMFB sinks' gates
    let tvc = -{$cmvoltageplot}.v(cmfb) / {$cmvoltageplot}.v(cmgate)
    let iyc = {$cmcurrentplot}.i(vinjc)
    let tic = iyc / (1 - iyc)
    let tcm = (tvc * tic - 1) / (tvc + tic + 2)
    let tcm_db = db(tcm)
    let tcm_deg = 180 / pi * cph(tcm)

    * find the crossovers
    let dm_fc = -1
    let dm_ph = -999
    let cm_fc = -1
    let cm_ph = -999
    meas ac dm_fc when tdm_db=0 fall=1 > /dev/null
    meas ac dm_ph find tdm_deg at=dm_fc > /dev/null
    meas ac cm_fc when tcm_db=0 fall=1 > /dev/null
    meas ac cm_ph find tcm_deg at=cm_fc > /dev/null
    * take each margin modulo a turn, because the continuous phase of a response that is flat at low
    * frequency can start a whole turn off
    let dm_pm = 180 + dm_ph
    let dm_pm = dm_pm - 360 * floor((dm_pm + 180) / 360)
    let cm_pm = 180 + cm_ph
    let cm_pm = cm_pm - 360 * floor((cm_pm + 180) / 360)
    if dm_fc < 0 | cm_fc < 0 | dm_ph < -900 | cm_ph < -900
      echo "Error: loop gain measure failed, range $r code $code"
      set failed = 1
    else
      echo -n fc_$r
      echo "vpp_code{$code}_hz = $&dm_fc"
      echo -n pm_$r
      echo "vpp_code{$code}_deg = $&dm_pm"
      echo -n cm_fc_$r
      echo "vpp_code{$code}_hz = $&cm_fc"
      echo -n cm_pm_$r
      echo "vpp_code{$code}_deg = $&cm_pm"
      if $r = 1
        if dm_pm < $worst1
          set worst1 = "$&dm_pm"
        end
      else
        if dm_pm < $worst2
          set worst2 = "$&dm_pm"
        end
      end
      if cm_pm < $worstcm
        set worstcm = "$&cm_pm"
      end
    end
    destroy all
  end
end

if $failed > 0
  echo "Error: a run failed, so the worst-code figures are left out"
else
  if $ran1 > 0
    echo "pm_1vpp_deg = $worst1"
  end
  if $ran2 > 0
    echo "pm_2vpp_deg = $worst2"
  end
  echo "cm_pm_deg = $worstcm"
end
rusage time
.endc
.end
