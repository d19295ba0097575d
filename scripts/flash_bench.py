#!/usr/bin/env python3
"""Write the flash threshold bench, benches/flash.sp."""
import sys

T = 50.0          # ns
T0 = 30.3         # first strobe rise with the bench clock, tt
NCONV = 14        # strobes 0..13
nom1 = [-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125]
nom2 = [2 * v for v in nom1]


def tk(k):
    return T0 + T * k


# input per conversion: 1..6 at the 1 Vpp thresholds, 7..12 at the 2 Vpp thresholds
xk = [0.0] * NCONV
for j in range(6):
    xk[1 + j] = nom1[j]
    xk[7 + j] = nom2[j]

L = []
L.append("* Flash threshold bench")
L.append("* Written by scripts/flash_bench.py; edit that script, not this deck.")
L.append("")
L.append(".include ../spice/flash.spice")
L.append("")
L.append(".options reltol=1e-3")
L.append("")
L.append("* supply")
L.append("vsupply vsup 0 {vdd}")
L.append("rsupply vsup vdd 0.2")
L.append("")
L.append("* references through their bond wires")
L.append("vrefp_source vrefp_s 0 1.15")
L.append("rrefp vrefp_s vrefp 10")
L.append("vrefn_source vrefn_s 0 0.65")
L.append("rrefn vrefn_s vrefn 10")
L.append("vcm_source vcm_s 0 0.9")
L.append("rvcm vcm_s vcm 10")
L.append("")
L.append("* clock and range, 2 Vpp from the seventh conversion")
L.append("vclock clk_s 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)")
L.append("rclock clk_s clk 50")
tr = tk(6) - 10
L.append(f"vrange range_s 0 pwl(0 0 {tr:.1f}n 0 {tr + 0.1:.1f}n {{vdd}})")
L.append("rrange range_s range 1k")
L.append("xclk clk range ph1 ph1b ph1e ph1eb ph2 ph2b ph2d ph2db ph2e strobe range_q range_qb")
L.append("+ ph1r1 ph1r1b ph1r2 ph1r2b vdd 0 clockgen")
L.append("")
L.append("* input at each nominal threshold in turn, changed in the middle of ph2")
pp, pn = ["0 0.9"], ["0 0.9"]
for k in range(1, NCONV):
    t = tk(k - 1) + 20
    a, b = 0.9 + xk[k - 1] / 2, 0.9 + xk[k] / 2
    pp.append(f"{t:.1f}n {a:.5f} {t + 0.1:.1f}n {b:.5f}")
    a, b = 0.9 - xk[k - 1] / 2, 0.9 - xk[k] / 2
    pn.append(f"{t:.1f}n {a:.5f} {t + 0.1:.1f}n {b:.5f}")
L.append("vinp_source vinp_s 0 pwl(" + " ".join(pp) + ")")
L.append("vinn_source vinn_s 0 pwl(" + " ".join(pn) + ")")
L.append("rinp vinp_s vinp 50")
L.append("rinn vinn_s vinn 50")
L.append("")
L.append("* flash under test")
L.append("xf vinp vinn vrefp vrefn vcm ph1 ph1b ph1r1 ph1r1b ph1r2 ph1r2b ph2d ph2db strobe range_q range_qb")
L.append("+ q1 q2 q3 q4 q5 q6 qb1 qb2 qb3 qb4 qb5 qb6 vdd 0 flash")
L.append("")
L.append("* encoder by cosimulation, registering on the rise of CLK")
L.append("vreset reset_s 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd})")
L.append("aencoder_in [clk reset_s range_q q6 q5 q4 q3 q2 q1] [d_clk d_reset d_range d_t6 d_t5 d_t4 d_t3 d_t2 d_t1] encoder_in")
L.append("aencoder [d_clk d_reset d_range d_t6 d_t5 d_t4 d_t3 d_t2 d_t1] [d_flag d_code2 d_code1 d_code0] encoder")
L.append("aencoder_out [d_flag d_code2 d_code1 d_code0] [flag code2 code1 code0] encoder_out")
L.append(".model encoder_in adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=50p fall_delay=50p)")
L.append('.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/encoder.vvp"]')
L.append(".model encoder_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)")
L.append("")
L.append("* decode and bridge load")
for j in range(1, 7):
    L.append(f"cload_q{j} q{j} 0 30f")
    L.append(f"cload_qb{j} qb{j} 0 30f")
L.append("")
L.append("* offset search on six spare latches")
L.append("* Each spare latch input is held by a binary search on an integrator. The step of window k is")
L.append("* 16 mV / 2^(k-1) for k = 1 to 11, window 12 adds 1 mV for the decision-time strobe.")
step, fix = ["0 0"], ["0 0"]
for k in range(1, 13):
    a = tk(k) + 6
    if k <= 11:
        h = 16e-3 / 2 ** (k - 1) * 1e-9 / 10e-9
        step.append(f"{a:.1f}n 0 {a + 0.1:.1f}n {h:.6g} {a + 10:.1f}n {h:.6g} {a + 10.1:.1f}n 0")
    else:
        h = 1e-3 * 1e-9 / 10e-9
        fix.append(f"{a:.1f}n 0 {a + 0.1:.1f}n {h:.6g} {a + 10:.1f}n {h:.6g} {a + 10.1:.1f}n 0")
L.append("vstep step 0 pwl(" + " ".join(step) + ")")
L.append("vfix fix 0 pwl(" + " ".join(fix) + ")")
for j in range(1, 7):
    L.append(f"bacc{j} 0 acc{j} i = v(step) * (v(sq{j}) > v(sqb{j}) ? -1 : 1) + v(fix)")
    L.append(f"cacc{j} acc{j} 0 1n")
    L.append(f"racc{j} acc{j} 0 1e15")
    L.append(f"bsp{j} sp{j}_s 0 v = 0.65 + v(acc{j}) / 2")
    L.append(f"bsn{j} sn{j}_s 0 v = 0.65 - v(acc{j}) / 2")
    L.append(f"rsp{j} sp{j}_s sp{j} 10k")
    L.append(f"rsn{j} sn{j}_s sn{j} 10k")
    L.append(f"csp{j} sp{j} 0 0.45p")
    L.append(f"csn{j} sn{j} 0 0.45p")
    L.append(f"xs{j} sp{j} sn{j} strobe sq{j} sqb{j} vdd 0 strongarm")
    L.append(f"cload_sq{j} sq{j} 0 30f")
    L.append(f"cload_sqb{j} sqb{j} 0 30f")
L.append("")
tstop = tk(NCONV - 1) + 5
L.append(f".tran 1n {tstop:.1f}n 0 5n")
L.append("")
L.append(".control")
L.append("save v(strobe) v(ph2d) v(vinp) v(vinn) " + " ".join(f"v(xf.gp{j}) v(xf.gn{j}) v(acc{j}) v(sq{j})" for j in range(1, 7)))
L.append("run")
L.append("rusage time")
L.append("let failures = 0")
L.append("")


def meas(name, spec):
    L.append(f"let {name} = 1e30")
    L.append(f"meas tran {name} {spec}")
    L.append(f"if {name} > 1e29")
    L.append("  let failures = failures + 1")
    L.append("end")


L.append("* find the strobe and the latch inputs just before it")
for k in range(NCONV):
    meas(f"ts{k}", f"when v(strobe)=0.18 rise=1 td={tk(k) - 5:.1f}n")
for k in list(range(1, 13)):
    meas(f"xp{k}", f"find v(vinp) at=ts{k}")
    meas(f"xn{k}", f"find v(vinn) at=ts{k}")
    for j in range(1, 7):
        meas(f"gp{j}_{k}", f"find v(xf.gp{j}) at=ts{k}")
        meas(f"gn{j}_{k}", f"find v(xf.gn{j}) at=ts{k}")
L.append("")
L.append("* read the spare latch offsets after eleven steps")
for j in range(1, 7):
    meas(f"os{j}", f"find v(acc{j}) at=ts12")
L.append("")
L.append("* time the spare latch decisions with 1 mV at the latch")
meas("tstb", f"when v(strobe)=0.9 rise=1 td={tk(13) - 5:.1f}n")
meas("tph2d", f"when v(ph2d)=0.9 rise=1 td={tk(13) - 1:.1f}n")
for j in range(1, 7):
    meas(f"tq{j}", f"when v(sq{j})=0.9 rise=1 td={tk(13) - 1:.1f}n")
L.append("")
L.append("* thresholds, gains and errors")
L.append("let err1max = 0")
L.append("let err2max = 0")
L.append("let tdmax = 0")
for r, base, noms in ((1, 0, nom1), (2, 6, nom2)):
    for j in range(1, 7):
        ka = base + max(1, j - 1)
        kb = base + min(6, j + 1)
        k = base + j
        L.append(f"let dpos = gp{j}_{k} - gn{j}_{k}")
        L.append(f"let slope = ((gp{j}_{kb} - gn{j}_{kb}) - (gp{j}_{ka} - gn{j}_{ka})) / ((xp{kb} - xn{kb}) - (xp{ka} - xn{ka}))")
        L.append(f"let gainp = (gp{j}_{kb} - gp{j}_{ka}) / (xp{kb} - xp{ka})")
        L.append(f"let gainn = (gn{j}_{kb} - gn{j}_{ka}) / (xn{kb} - xn{ka})")
        L.append(f"let thr = (xp{k} - xn{k}) + (os{j} - dpos) / slope")
        L.append(f"let err = 1000 * (thr - ({noms[j - 1]}))")
        L.append(f"let aerr = abs(err)")
        L.append(f"if aerr > err{r}max")
        L.append(f"  let err{r}max = aerr")
        L.append("end")
        L.append(f"echo \"gain_g{j}p_{r}vpp = $&gainp\"")
        L.append(f"echo \"gain_g{j}n_{r}vpp = $&gainn\"")
        L.append(f"echo \"threshold{j}_error_{r}vpp_mv = $&err\"")
for j in range(1, 7):
    L.append(f"let osmv = 1000 * os{j}")
    L.append(f"echo \"latch{j}_offset_mv = $&osmv\"")
    L.append(f"let td = 1e9 * (tq{j} - tstb)")
    L.append("if td > tdmax")
    L.append("  let tdmax = td")
    L.append("end")
L.append("let ph2dns = 1e9 * (tph2d - tstb)")
L.append("if failures > 0")
L.append("  echo \"Error: $&failures measurements of the flash bench found nothing\"")
L.append("else")
L.append("  echo \"error_1vpp_mv = $&err1max\"")
L.append("  echo \"error_2vpp_mv = $&err2max\"")
L.append("  echo \"decision_max_ns = $&tdmax\"")
L.append("  echo \"ph2d_rise_ns = $&ph2dns\"")
L.append("end")
L.append(".endc")
L.append("")
L.append(".end")
deck = "\n".join(L) + "\n"
with open(sys.argv[1] if len(sys.argv) > 1 else "benches/flash.sp", "w") as stream:
    stream.write(deck)
print(f"wrote {len(L)} lines")
