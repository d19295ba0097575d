#!/usr/bin/env python3
"""Flash threshold bench writer"""

import sys

PERIOD_NS = 50.0
FIRST_STROBE_NS = 30.3
CONVERSIONS = 14
THRESHOLDS = {1: [-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125],
              2: [-0.625, -0.375, -0.125, 0.125, 0.375, 0.625]}
LATCHES = range(1, 7)
SEARCH_WINDOWS = 11
SEARCH_STEP = 16e-3
TIMING_STEP = 1e-3
WINDOW_NS = 10.0
INTEGRATOR_FARAD = 1e-9
COMMON_MODE = 0.9


def strobe_time(conversion):
    return FIRST_STROBE_NS + PERIOD_NS * conversion


def inputs():
    """Differential input of each conversion: 1 Vpp thresholds in 1 to 6, 2 Vpp thresholds in 7 to 12."""
    values = [0.0] * CONVERSIONS
    for index in range(6):
        values[1 + index] = THRESHOLDS[1][index]
        values[7 + index] = THRESHOLDS[2][index]
    return values


def header():
    return [
        "* Flash threshold bench",
        "* Written by scripts/flash_bench.py; edit that script, not this deck.",
        "",
        ".include ../spice/flash.spice",
        "",
        "* KLU saves a fifth of the run time; the thresholds moved by 0.04 mV at most",
        ".options reltol=1e-3 klu",
        "",
    ]


def supplies():
    return [
        "* supply",
        "vsupply vsup 0 {vdd}",
        "rsupply vsup vdd 0.2",
        "",
        "* references through their bond wires",
        "vrefp_source vrefp_s 0 1.15",
        "rrefp vrefp_s vrefp 10",
        "vrefn_source vrefn_s 0 0.65",
        "rrefn vrefn_s vrefn 10",
        "vcm_source vcm_s 0 0.9",
        "rvcm vcm_s vcm 10",
        "",
    ]


def clock():
    change = strobe_time(6) - 10
    return [
        "* clock and range, 2 Vpp from the seventh conversion",
        "vclock clk_s 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)",
        "rclock clk_s clk 50",
        f"vrange range_s 0 pwl(0 0 {change:.1f}n 0 {change + 0.1:.1f}n {{vdd}})",
        "rrange range_s range 1k",
        "xclk clk range ph1 ph1b ph1e ph1eb ph2 ph2b ph2d ph2db ph2e strobe range_q range_qb",
        "+ ph1r1 ph1r1b ph1r2 ph1r2b vdd 0 clockgen",
        "",
    ]


def input_sources():
    """Each side steps in the middle of ph2, half the differential input on either side of the common mode."""
    values = inputs()
    positive, negative = ["0 0.9"], ["0 0.9"]
    for conversion in range(1, CONVERSIONS):
        step = strobe_time(conversion - 1) + 20
        before, after = values[conversion - 1] / 2, values[conversion] / 2
        positive.append(f"{step:.1f}n {COMMON_MODE + before:.5f} {step + 0.1:.1f}n {COMMON_MODE + after:.5f}")
        negative.append(f"{step:.1f}n {COMMON_MODE - before:.5f} {step + 0.1:.1f}n {COMMON_MODE - after:.5f}")
    return [
        "* input at each nominal threshold in turn, changed in the middle of ph2",
        "vinp_source vinp_s 0 pwl(" + " ".join(positive) + ")",
        "vinn_source vinn_s 0 pwl(" + " ".join(negative) + ")",
        "rinp vinp_s vinp 50",
        "rinn vinn_s vinn 50",
        "",
    ]


def flash():
    lines = [
        "* flash under test",
        "xf vinp vinn vrefp vrefn vcm ph1 ph1b ph1r1 ph1r1b ph1r2 ph1r2b ph2d ph2db strobe range_q range_qb",
        "+ q1 q2 q3 q4 q5 q6 qb1 qb2 qb3 qb4 qb5 qb6 vdd 0 flash",
        "",
        "* encoder by cosimulation, registering on the rise of CLK",
        "vreset reset_s 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd})",
        "aencoder_in [clk reset_s range_q q6 q5 q4 q3 q2 q1] [d_clk d_reset d_range d_t6 d_t5 d_t4 d_t3 d_t2 d_t1]"
        " encoder_in",
        "aencoder [d_clk d_reset d_range d_t6 d_t5 d_t4 d_t3 d_t2 d_t1] [d_flag d_code2 d_code1 d_code0] encoder",
        "aencoder_out [d_flag d_code2 d_code1 d_code0] [flag code2 code1 code0] encoder_out",
        ".model encoder_in adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=50p fall_delay=50p)",
        '.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/encoder.vvp"]',
        ".model encoder_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)",
        "",
        "* decode and bridge load",
    ]
    for latch in LATCHES:
        lines += [f"cload_q{latch} q{latch} 0 30f", f"cload_qb{latch} qb{latch} 0 30f"]
    return lines + [""]


def current_pulse(start, height):
    return f"{start:.1f}n 0 {start + 0.1:.1f}n {height:.6g} {start + WINDOW_NS:.1f}n {height:.6g} {start + WINDOW_NS + 0.1:.1f}n 0"


def spare_latches():
    """Search sources, then six spare latches whose inputs an integrator moves by halving steps."""
    search, timing = ["0 0"], ["0 0"]
    for window in range(1, SEARCH_WINDOWS + 2):
        start = strobe_time(window) + 6
        if window <= SEARCH_WINDOWS:
            step = SEARCH_STEP / 2 ** (window - 1)
            search.append(current_pulse(start, step * INTEGRATOR_FARAD / (WINDOW_NS * 1e-9)))
        else:
            timing.append(current_pulse(start, TIMING_STEP * INTEGRATOR_FARAD / (WINDOW_NS * 1e-9)))
    lines = [
        "* offset search on six spare latches",
        "* Each spare latch input is held by a binary search on an integrator. The step of window k is",
        "* 16 mV / 2^(k-1) for k = 1 to 11, window 12 adds 1 mV for the decision-time strobe.",
        "vstep step 0 pwl(" + " ".join(search) + ")",
        "vfix fix 0 pwl(" + " ".join(timing) + ")",
    ]
    for latch in LATCHES:
        lines += [
            f"bacc{latch} 0 acc{latch} i = v(step) * (v(sq{latch}) > v(sqb{latch}) ? -1 : 1) + v(fix)",
            f"cacc{latch} acc{latch} 0 1n",
            f"racc{latch} acc{latch} 0 1e15",
            f"bsp{latch} sp{latch}_s 0 v = 0.65 + v(acc{latch}) / 2",
            f"bsn{latch} sn{latch}_s 0 v = 0.65 - v(acc{latch}) / 2",
            f"rsp{latch} sp{latch}_s sp{latch} 10k",
            f"rsn{latch} sn{latch}_s sn{latch} 10k",
            f"csp{latch} sp{latch} 0 0.45p",
            f"csn{latch} sn{latch} 0 0.45p",
            f"xs{latch} sp{latch} sn{latch} strobe sq{latch} sqb{latch} vdd 0 strongarm",
            f"cload_sq{latch} sq{latch} 0 30f",
            f"cload_sqb{latch} sqb{latch} 0 30f",
        ]
    return lines + [""]


def measure(name, specification):
    """A meas that counts a failure, since a failed meas would keep an older value."""
    return [f"let {name} = 1e30", f"meas tran {name} {specification}",
            f"if {name} > 1e29", "  let failures = failures + 1", "end"]


def analysis():
    stop = strobe_time(CONVERSIONS - 1) + 10
    saved = " ".join(f"v(xf.gp{latch}) v(xf.gn{latch}) v(acc{latch}) v(sq{latch})" for latch in LATCHES)
    return [
        f".tran 1n {stop:.1f}n 0 5n",
        "",
        ".control",
        "save v(strobe) v(ph2d) v(vinp) v(vinn) " + saved,
        "run",
        "rusage time",
        "let failures = 0",
        "",
    ]


def samples():
    """Strobe times, then the input and every generator output at each strobe."""
    lines = ["* find the strobe and the latch inputs just before it"]
    for conversion in range(CONVERSIONS):
        lines += measure(f"ts{conversion}", f"when v(strobe)=0.18 rise=1 td={strobe_time(conversion) - 5:.1f}n")
    for conversion in range(1, 13):
        lines += measure(f"xp{conversion}", f"find v(vinp) at=ts{conversion}")
        lines += measure(f"xn{conversion}", f"find v(vinn) at=ts{conversion}")
        for latch in LATCHES:
            lines += measure(f"gp{latch}_{conversion}", f"find v(xf.gp{latch}) at=ts{conversion}")
            lines += measure(f"gn{latch}_{conversion}", f"find v(xf.gn{latch}) at=ts{conversion}")
    lines += ["", "* read the spare latch offsets after eleven steps"]
    for latch in LATCHES:
        lines += measure(f"os{latch}", "find v(acc%d) at=ts12" % latch)
    lines += ["", "* time the spare latch decisions with 1 mV at the latch"]
    lines += measure("tstb", f"when v(strobe)=0.9 rise=1 td={strobe_time(13) - 5:.1f}n")
    lines += measure("tph2d", f"when v(ph2d)=0.9 rise=1 td={strobe_time(13) - 1:.1f}n")
    for latch in LATCHES:
        lines += measure(f"tq{latch}", f"when v(sq{latch})=0.9 rise=1 td={strobe_time(13) - 1:.1f}n")
    return lines + [""]


def threshold(latch, range_number):
    """Threshold error of one latch from the conversions at its own and its neighbours' thresholds.

    The generator slope comes from the neighbouring conversions, or from the latch's own one at the ends.
    """
    base = 6 * (range_number - 1)
    own = base + latch
    lower = base + max(1, latch - 1)
    upper = base + min(6, latch + 1)
    nominal = THRESHOLDS[range_number][latch - 1]
    return [
        f"let dpos = gp{latch}_{own} - gn{latch}_{own}",
        f"let slope = ((gp{latch}_{upper} - gn{latch}_{upper}) - (gp{latch}_{lower} - gn{latch}_{lower}))"
        f" / ((xp{upper} - xn{upper}) - (xp{lower} - xn{lower}))",
        f"let gainp = (gp{latch}_{upper} - gp{latch}_{lower}) / (xp{upper} - xp{lower})",
        f"let gainn = (gn{latch}_{upper} - gn{latch}_{lower}) / (xn{upper} - xn{lower})",
        f"let thr = (xp{own} - xn{own}) + (os{latch} - dpos) / slope",
        f"let err = 1000 * (thr - ({nominal}))",
        "let aerr = abs(err)",
        f"if aerr > err{range_number}max",
        f"  let err{range_number}max = aerr",
        "end",
        f'echo "gain_g{latch}p_{range_number}vpp = $&gainp"',
        f'echo "gain_g{latch}n_{range_number}vpp = $&gainn"',
        f'echo "threshold{latch}_error_{range_number}vpp_mv = $&err"',
    ]


def figures():
    lines = ["* thresholds, gains and errors", "let err1max = 0", "let err2max = 0", "let tdmax = 0"]
    for range_number in (1, 2):
        for latch in LATCHES:
            lines += threshold(latch, range_number)
    for latch in LATCHES:
        lines += [f"let osmv = 1000 * os{latch}", f'echo "latch{latch}_offset_mv = $&osmv"',
                  f"let td = 1e9 * (tq{latch} - tstb)", "if td > tdmax", "  let tdmax = td", "end"]
    return lines + [
        "let ph2dns = 1e9 * (tph2d - tstb)",
        "if failures > 0",
        '  echo "Error: $&failures measurements of the flash bench found nothing"',
        "else",
        '  echo "error_1vpp_mv = $&err1max"',
        '  echo "error_2vpp_mv = $&err2max"',
        '  echo "decision_max_ns = $&tdmax"',
        '  echo "ph2d_rise_ns = $&ph2dns"',
        "end",
        ".endc",
        "",
        ".end",
    ]


def deck():
    parts = [header(), supplies(), clock(), input_sources(), flash(), spare_latches(), analysis(), samples(), figures()]
    return [line for part in parts for line in part]


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "benches/flash.sp"
    lines = deck()
    with open(target, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    print(f"wrote {len(lines)} lines to {target}")


if __name__ == "__main__":
    main()
