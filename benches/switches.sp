* Switch on-resistance

* Supply the blocks and the references
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vground vss 0 0
vrefp_src refp_src 0 1.15
rrefp refp_src vrefp 10
vrefn_src refn_src 0 0.65
rrefn refn_src vrefn 10
vcm_src cm_src 0 0.9
rcm cm_src vcm 10
vcmi_src cmi_src 0 0.5
rcmi cmi_src vcmi 10

* Drive the phases, period 50 ns
vph1 ph1_src 0 pulse(0 {vdd} 0 0.1n 0.1n 24.5n 50n)
rph1 ph1_src ph1 50
vph1b ph1b_src 0 pulse({vdd} 0 0 0.1n 0.1n 24.5n 50n)
rph1b ph1b_src ph1b 50
vph1e ph1e_src 0 pulse(0 {vdd} 0 0.1n 0.1n 24.1n 50n)
rph1e ph1e_src ph1e 50
vph1eb ph1eb_src 0 pulse({vdd} 0 0 0.1n 0.1n 24.1n 50n)
rph1eb ph1eb_src ph1eb 50
vph2 ph2_src 0 pulse(0 {vdd} 25n 0.1n 0.1n 24.5n 50n)
rph2 ph2_src ph2 50
vph2b ph2b_src 0 pulse({vdd} 0 25n 0.1n 0.1n 24.5n 50n)
rph2b ph2b_src ph2b 50
vph1r2 ph1r2_src 0 0
rph1r2 ph1r2_src ph1r2 50
vph1r2b ph1r2b_src 0 {vdd}
rph1r2b ph1r2b_src ph1r2b 50

* Present word A (levels +1 -1 -1 +1) in even cycles and word B (all 0) in odd cycles, decided 1.2 ns into ph2
vdecided decided_src 0 pulse(0 {vdd} 26.2n 0.1n 0.1n 24.2n 50n)
vworda worda_src 0 pulse(0 {vdd} 26.2n 0.1n 0.1n 24.2n 100n)
vwordb wordb_src 0 pulse(0 {vdd} 76.2n 0.1n 0.1n 24.2n 100n)
rq1 decided_src q1 1k
rqb5 decided_src qb5 1k
rq4 worda_src q4 1k
rqb2 worda_src qb2 1k
rqb3 worda_src qb3 1k
rq6 worda_src q6 1k
rqb4 wordb_src qb4 1k
rq2 wordb_src q2 1k
rq3 wordb_src q3 1k
rqb6 wordb_src qb6 1k
rqb1 0 qb1 1k
rq5 0 q5 1k

* Step the input from 0.4 to 1.4 V at the pin, one level a cycle after two warm-up cycles
vin_src in_src 0 pwl(0 0.42 100n 0.42 100.1n 0.42 150n 0.42 150.1n 0.52 200n 0.52 200.1n 0.62 250n 0.62 250.1n 0.72
+ 300n 0.72 300.1n 0.82 350n 0.82 350.1n 0.92 400n 0.92 400.1n 1.02 450n 1.02 450.1n 1.12 500n 1.12 500.1n 1.22
+ 550n 1.22 550.1n 1.32 600n 1.32 600.1n 1.42)
rin in_src vin 50

* Place the blocks
xboot vin out1 out2 ph1 ph1b vdd vss bootstrap
xsw q1 q2 q3 q4 q5 q6 qb1 qb2 qb3 qb4 qb5 qb6 ph1 ph1b ph1e ph1eb ph2 ph2b ph1r2 ph1r2b
+ b1p b2p b3p b4p b1n b2n b3n b4n xp xn outp outn vrefp vrefn vcm vcmi vdd vss mdac_switches

* Load the sampling switches
xcs1 out1 vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xcs2 out2 vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
cbp1 out1 vss 15f
cbp2 out2 vss 15f

* Load the plates, summing nodes and outputs
cb1p b1p vss 500f
cb2p b2p vss 500f
cb3p b3p vss 500f
cb4p b4p vss 500f
cb1n b1n vss 500f
cb2n b2n vss 500f
cb3n b3n vss 500f
cb4n b4n vss 500f
cxp xp vss 1p
cxn xn vss 1p
coutp outp vss 500f
vout_src outn_src 0 0.9
rout outn_src outn 10

* Draw test currents, 200 uA through each sampling switch in ph1 and 100 uA elsewhere
isample1 out1 vss pulse(0 200u 10n 0.1n 0.1n 11n 50n)
isample2 out2 vss pulse(0 200u 10n 0.1n 0.1n 11n 50n)
iresetp xp vss pulse(0 100u 10n 0.1n 0.1n 11n 50n)
iresetn xn vss pulse(0 100u 10n 0.1n 0.1n 11n 50n)
ishort vss outp pulse(0 100u 10n 0.1n 0.1n 11n 50n)
itest1p b1p vss pulse(0 100u 35n 0.1n 0.1n 11n 50n)
itest2p b2p vss pulse(0 100u 35n 0.1n 0.1n 11n 50n)
itest3p b3p vss pulse(0 100u 35n 0.1n 0.1n 11n 50n)
itest4p b4p vss pulse(0 100u 35n 0.1n 0.1n 11n 50n)
itest1n b1n vss pulse(0 100u 35n 0.1n 0.1n 11n 50n)
itest2n b2n vss pulse(0 100u 35n 0.1n 0.1n 11n 50n)
itest3n b3n vss pulse(0 100u 35n 0.1n 0.1n 11n 50n)
itest4n b4n vss pulse(0 100u 35n 0.1n 0.1n 11n 50n)

.tran 0.05n 650n

.control
set num_threads=1
save vin out1 out2 vrefp vrefn vcm vcmi xp xn outp outn b1p b2p b3p b4p b1n b2n b3n b4n
run

* Sweep the sampling paths
let rmin = 1e9
let rmax = 0
let k = 0
while k < 11
  let t0 = 119e-9 + k*50e-9
  meas tran vpin find v(vin) at=$&t0
  meas tran vout1 find v(out1) at=$&t0
  meas tran vout2 find v(out2) at=$&t0
  let r1 = (vpin - vout1)/200e-6
  let r2 = (vpin - vout2)/200e-6
  echo "level $&k: vin $&vpin V, paths $&r1 and $&r2 ohm"
  let rmin = min(rmin, min(r1, r2))
  let rmax = max(rmax, max(r1, r2))
  let k = k + 1
end
let rvar = rmax - rmin

* Measure the reset and short switches in ph1
meas tran vcmi_pin find v(vcmi) at=119n
meas tran vxp find v(xp) at=119n
meas tran vxn find v(xn) at=119n
meas tran voutp find v(outp) at=119n
meas tran voutn find v(outn) at=119n
let rreset = max(vcmi_pin - vxp, vcmi_pin - vxn)/100e-6
let rshort = (voutp - voutn)/100e-6

* Measure the reference switches in word A and the vcm switches in word B
meas tran refp_a find v(vrefp) at=144n
meas tran refn_a find v(vrefn) at=144n
meas tran a1p find v(b1p) at=144n
meas tran a2p find v(b2p) at=144n
meas tran a3p find v(b3p) at=144n
meas tran a4p find v(b4p) at=144n
meas tran a1n find v(b1n) at=144n
meas tran a2n find v(b2n) at=144n
meas tran a3n find v(b3n) at=144n
meas tran a4n find v(b4n) at=144n
let rrefp = max(max(refp_a - a1p, refp_a - a4p), max(refp_a - a2n, refp_a - a3n))/100e-6
let rrefn = max(max(refn_a - a2p, refn_a - a3p), max(refn_a - a1n, refn_a - a4n))/100e-6
meas tran cm_b find v(vcm) at=194n
meas tran z1p find v(b1p) at=194n
meas tran z2p find v(b2p) at=194n
meas tran z3p find v(b3p) at=194n
meas tran z4p find v(b4p) at=194n
meas tran z1n find v(b1n) at=194n
meas tran z2n find v(b2n) at=194n
meas tran z3n find v(b3n) at=194n
meas tran z4n find v(b4n) at=194n
let zmin = min(min(min(z1p, z2p), min(z3p, z4p)), min(min(z1n, z2n), min(z3n, z4n)))
let rvcm = (cm_b - zmin)/100e-6

* Print the figures
echo "ron_sample_min = $&rmin"
echo "ron_sample_max = $&rmax"
echo "ron_sample_var = $&rvar"
echo "ron_reset = $&rreset"
echo "ron_dac_vrefp = $&rrefp"
echo "ron_dac_vrefn = $&rrefn"
echo "ron_dac_vcm = $&rvcm"
echo "ron_short = $&rshort"
.endc

.end
