#!/usr/bin/env python3
# ============================================================================
# model_bench.py         channel model extraction and transistor comparison
# ============================================================================
"""Extracts the model parameters from block runs, runs the channel on
transistors and in the model, and prints the figures as name = value."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stimulus  # noqa: E402
from channel_post import InputError, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Received pulse of the product run, differential peak
RECEIVED_V = 0.020

# Multiplier run: template DC level at which the received gain is read
TEMPLATE_DC_V = 0.1
RECEIVED_DC_V = 0.02
PASSBAND_HZ = 20e6
AZ_READ_HZ = 100e6

# Product run: template levels of the +/- received pairs
PRODUCT_TEMPLATE_V = (0.2, 0.1)
PRODUCT_STOP_NS = 200
MODEL_STEP_S = 10e-12

# Gm run: input step, trim code and injected current
GM_STEP_V = 0.020
TRIM_CODE = 15
INJECT_A = 1e-6
SOURCE_OHM = 3000            # multiplier output resistance seen by C_az

# Latch run: input ramp
LATCH_STEPS = 41
LATCH_SPAN_V = 0.004

# Channel run, with alternating bits so that offsets cancel in each pair.
# Pairs are scored only after the symbols that the valid flag skips after
# reset and after the change to low-power.
CHANNEL_SEGMENTS = [("fr", stimulus.SETTLE_SYMBOLS["reset"], "warmup"), ("fr", 4, "fr"),
                    ("lp", stimulus.SETTLE_SYMBOLS["lp"], "settle"), ("lp", 4, "lp")]

CHANNEL_NODES = "v(xdut.int_p) v(xdut.int_n) v(strobe) v(vdd)"

NGSPICE_TIMEOUT_S = 900


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def header_lines(env):
    return [f".include {env['header']}", f".include {env['netlist']}"]


def bias_loads():
    # Diode loads of the bias outputs that the block run leaves unused
    return [
        "xlm ib_mult ib_mult vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        "xlc ib_cmfb ib_cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    ]


def network_lines():
    """Coupling network, core and Gm load of a front-end path, as in
    dhp_channel; the path supplies rxs_p/n and tpls_p/n and its rx_dc,
    tpl_dc parameters."""
    return [
        "rsrx_p rxs_p rx_p 50",
        "rsrx_n rxs_n rx_n 50",
        "xcrx_p rx_p rxi_p sky130_fd_pr__cap_mim_m3_1 w=31 l=31",
        "xcrx_n rx_n rxi_n sky130_fd_pr__cap_mim_m3_1 w=31 l=31",
        "vrxr_p rxr_p vcm_rx dc {rx_dc/2}",
        "vrxr_n rxr_n vcm_rx dc {-rx_dc/2}",
        "xrrx_p rxi_p rxr_p 0 sky130_fd_pr__res_high_po w=0.35 l=300",
        "xrrx_n rxi_n rxr_n 0 sky130_fd_pr__res_high_po w=0.35 l=300",
        "rstpl_p tpls_p tpl_p 50",
        "rstpl_n tpls_n tpl_n 50",
        "xctpl_p tpl_p tpli_p sky130_fd_pr__cap_mim_m3_1 w=31 l=31",
        "xctpl_n tpl_n tpli_n sky130_fd_pr__cap_mim_m3_1 w=31 l=31",
        "vtplr_p tplr_p vcm_tpl dc {tpl_dc/2}",
        "vtplr_n tplr_n vcm_tpl dc {-tpl_dc/2}",
        "xrtpl_p tpli_p tplr_p 0 sky130_fd_pr__res_high_po w=0.35 l=300",
        "xrtpl_n tpli_n tplr_n 0 sky130_fd_pr__res_high_po w=0.35 l=300",
        "xcore vdd 0 rxi_p rxi_n tpli_p tpli_n out_p out_n vcm_ref ib_mult ib_cmfb 0 mode dhp_core",
        "* Gm stage integrating, its capacitors held 0.3 V down the droop",
        "eint int 0 vpre 0 1",
        "vint int_d int dc -0.3",
        "xgm vdd 0 out_p out_n int_d int_d vpre 0 vdd 0 mode ib_gm dhp_gmint",
    ]


def multiplier_deck(env):
    """AC run of the core as dhp_channel feeds and loads it, both modes."""
    lines = ["model bench: multiplier poles, both modes", *header_lines(env),
             f".include {ROOT}/cells/dhp_core.spice", "",
             "vdd vdd 0 {vdd}", "vfr fr 0 {vdd}", "vlp lp 0 0", "",
             ".subckt path vdd mode out_p out_n rx_ac=0 tpl_ac=0 rx_dc=0 tpl_dc=0",
             "xbias vdd 0 mode ib_mult ib_cmfb ib_gm ib_trim vcm_rx vcm_tpl vcm_ref vpre dhp_bias",
             "xtrim ib_trim ib_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "vrx_p rxs_p 0 dc 0 ac {rx_ac/2}",
             "vrx_n rxs_n 0 dc 0 ac {rx_ac/2} 180",
             "vtpl_p tpls_p 0 dc 0 ac {tpl_ac/2}",
             "vtpl_n tpls_n 0 dc 0 ac {tpl_ac/2} 180",
             *network_lines(),
             ".ends path", ""]
    names = []
    for mode in ("fr", "lp"):
        names += [f"{mode}_rx", f"{mode}_tpl"]
        lines.append(f"x{mode}_rx vdd {mode} {mode}_rx_p {mode}_rx_n path rx_ac=1 tpl_dc={TEMPLATE_DC_V}")
        lines.append(f"x{mode}_tpl vdd {mode} {mode}_tpl_p {mode}_tpl_n path tpl_ac=1 rx_dc={RECEIVED_DC_V}")
    lines += ["", ".control", "op"]
    for mode in ("fr", "lp"):
        gm = f"x{mode}_rx.xgm"
        lines += [f"print @m.{gm}.xinp.msky130_fd_pr__nfet_01v8[gm]",
                  f"print @m.{gm}.xinp.msky130_fd_pr__nfet_01v8[id]",
                  f"print v({gm}.src_p)", f"print v({gm}.tail)"]
    lines.append("ac dec 40 100k 10g")
    vectors = []
    for name in names:
        # Gain from the channel pins of the swept input
        pins = f"v(x{name}.tpl_p)-v(x{name}.tpl_n)" if name.endswith("tpl") \
            else f"v(x{name}.rx_p)-v(x{name}.rx_n)"
        lines.append(f"let g_{name} = mag((v({name}_p)-v({name}_n))/({pins}))")
        vectors.append(f"g_{name}")
    for mode in ("fr", "lp"):
        # C_az divider and gate leak, seen from the multiplier outputs
        gm = f"x{mode}_rx.xgm"
        lines.append(f"let g_{mode}_az = mag((v({gm}.gate_p)-v({gm}.gate_n))/(v({mode}_rx_p)-v({mode}_rx_n)))")
        vectors.append(f"g_{mode}_az")
    lines += ["set wr_singlescale", "set wr_vecnames",
              "wrdata multiplier.txt " + " ".join(vectors),
              ".endc", ".end", ""]
    return "\n".join(lines), vectors


def product_plan(mode):
    """Pulse pairs of the product run: a warm-up, then +/- received pairs at
    each template level."""
    period = stimulus.symbol_ns(mode)
    pattern = [(level, sign) for level in PRODUCT_TEMPLATE_V for sign in (1, -1)]
    count = int(PRODUCT_STOP_NS // period)
    symbols = []
    for k in range(count):
        level, sign = pattern[0] if k == 0 else pattern[(k - 1) % len(pattern)]
        symbols.append({"start": k * period, "end": (k + 1) * period,
                        "template": level, "sign": sign, "warmup": k == 0})
    return symbols


def product_deck(env):
    """Transient of the core with received and template pulses, both modes."""
    lines = ["model bench: multiplier product, both modes", *header_lines(env),
             f".include {ROOT}/cells/dhp_core.spice", stimulus.pulse_function(), "",
             "vdd vdd 0 {vdd}", "vfr fr 0 {vdd}", "vlp lp 0 0", "",
             ".subckt pulsepath vdd mode out_p out_n rxlev tpllev period=10n sigma=1n rx_dc=0 tpl_dc=0",
             "xbias vdd 0 mode ib_mult ib_cmfb ib_gm ib_trim vcm_rx vcm_tpl vcm_ref vpre dhp_bias",
             "xtrim ib_trim ib_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "brx_p rxs_p 0 v = 0.5*v(rxlev)*dhp_pulse((time-{period}*floor(time/{period})-{period/2})/{sigma})",
             "brx_n rxs_n 0 v = -v(rxs_p)",
             "btpl_p tpls_p 0 v = 0.5*v(tpllev)*dhp_pulse((time-{period}*floor(time/{period})-{period/2})/{sigma})",
             "btpl_n tpls_n 0 v = -v(tpls_p)",
             *network_lines(),
             ".ends pulsepath", ""]
    plans = {}
    for mode in ("fr", "lp"):
        plans[mode] = product_plan(mode)
        rx = [(0.0, RECEIVED_V * plans[mode][0]["sign"])]
        tpl = [(0.0, plans[mode][0]["template"])]
        for symbol in plans[mode][1:]:
            rx += [(symbol["start"], rx[-1][1]), (symbol["start"] + 0.1, RECEIVED_V * symbol["sign"])]
            tpl += [(symbol["start"], tpl[-1][1]), (symbol["start"] + 0.1, symbol["template"])]
        sigma = stimulus.PHASES[mode]["sigma_ns"]
        period = stimulus.symbol_ns(mode)
        lines += [f"v{mode}_rx {mode}_rxlev 0 {pwl(rx)}",
                  f"v{mode}_tpl {mode}_tpllev 0 {pwl(tpl)}",
                  f"x{mode} vdd {mode} {mode}_out_p {mode}_out_n {mode}_rxlev {mode}_tpllev pulsepath "
                  f"period={period}n sigma={sigma}n"]
    names = []
    for mode in ("fr", "lp"):
        names += [f"v(x{mode}.rx_p)", f"v(x{mode}.rx_n)", f"v(x{mode}.tpl_p)", f"v(x{mode}.tpl_n)",
                  f"v({mode}_out_p)", f"v({mode}_out_n)"]
    lines += ["", f".tran 10p {PRODUCT_STOP_NS}n 0 50p", "", ".control",
              "save " + " ".join(names), "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata product.txt " + " ".join(names), ".endc", ".end", ""]
    return "\n".join(lines), plans


def low_pass(values, pole_hz, step_s):
    """First-order low pass on a uniform grid, as the model steps it."""
    alpha = 1 - math.exp(-2 * math.pi * pole_hz * step_s)
    out = np.empty_like(values)
    state = 0.0
    for k, value in enumerate(values):
        state += (value - state) * alpha
        out[k] = state
    return out


def template_pole(output_hz, template_hz):
    """Extra pole on the template input that, behind the output pole, puts
    the template path's -3 dB point where the AC run found it."""
    if not template_hz > 0 or not output_hz > 0:
        raise InputError("a pole of the multiplier is missing")
    if template_hz >= output_hz:
        return float("inf")
    ratio = 2 / (1 + (template_hz / output_hz) ** 2) - 1
    return template_hz / math.sqrt(ratio)


def integ_window(period_ns):
    """Start and length in ns of the integrate phase within a symbol of the
    given period."""
    for mode in ("fr", "lp"):
        if abs(stimulus.symbol_ns(mode) - period_ns) < 1e-6:
            reset, integ, _ = phase_ns(mode)
            return reset, integ
    raise InputError(f"no mode has a symbol of {period_ns:g} ns")


def fit_product(time, x, y, out, symbols, output_hz, template_hz, step_s=MODEL_STEP_S):
    """K_m and compression c of out = LPF(K_m x y_f (1 - c y_f^2)), y_f the
    template behind its own pole, from the odd part of each +/- pair.

    The Gm stage integrates the output over the integrate phase, so K_m and
    c are fitted to that integral of each pair. The shape residue over the
    symbol is returned as fit_pct.
    """
    grid = np.arange(time[0], time[-1], step_s)
    x = np.interp(grid, time, x)
    y = np.interp(grid, time, y)
    out = np.interp(grid, time, out)
    y_f = y if math.isinf(template_hz) else low_pass(y, template_hz, step_s)
    linear = low_pass(x * y_f, output_hz, step_s)
    cubic = low_pass(x * y_f ** 3, output_hz, step_s)
    rows, target, shapes, shape_target = [], [], [], []
    scored = [s for s in symbols if not s["warmup"]]
    for first, second in zip(scored[::2], scored[1::2]):
        if first["sign"] != -second["sign"] or first["template"] != second["template"]:
            raise InputError("product run symbols do not pair up")
        period = first["end"] - first["start"]
        span = int(round(period * 1e-9 / step_s))
        a = int(round(first["start"] * 1e-9 / step_s))
        b = int(round(second["start"] * 1e-9 / step_s))
        if b + span > len(grid):
            raise InputError("product run ends inside a pair")
        offset, length = integ_window(period)
        window = slice(int(round(offset * 1e-9 / step_s)), int(round((offset + length) * 1e-9 / step_s)))
        sign = first["sign"]
        odd = lambda v: sign * (v[a:a + span] - v[b:b + span]) / 2  # noqa: E731
        pair = np.column_stack([odd(linear), -odd(cubic)])
        rows.append(pair[window].sum(axis=0) * step_s)
        target.append(odd(out)[window].sum() * step_s)
        shapes.append(pair)
        shape_target.append(odd(out))
    if not rows:
        raise InputError("no pair in the product run")
    (k_m, k_c), *_ = np.linalg.lstsq(np.array(rows), np.array(target), rcond=None)
    if not k_m > 0:
        raise InputError("the product run gives no positive gain")
    matrix = np.vstack(shapes)
    shape_target = np.concatenate(shape_target)
    residue = shape_target - matrix @ np.array([k_m, k_c])
    fit_pct = 100 * math.sqrt(np.mean(residue ** 2) / np.mean(shape_target ** 2))
    return k_m, k_c / k_m, fit_pct


def product_params(path, plans, poles):
    params = {}
    for mode in ("fr", "lp"):
        names = [f"v(x{mode}.rx_p)", f"v(x{mode}.rx_n)", f"v(x{mode}.tpl_p)", f"v(x{mode}.tpl_n)",
                 f"v({mode}_out_p)", f"v({mode}_out_n)"]
        waves = read_columns(path, names)
        x = waves[names[0]] - waves[names[1]]
        y = waves[names[2]] - waves[names[3]]
        out = waves[names[4]] - waves[names[5]]
        output_hz = poles[f"{mode}_pole_mhz"] * 1e6
        template_hz = template_pole(output_hz, poles[f"{mode}_tpl_pole_mhz"] * 1e6)
        k_m, compression, fit_pct = fit_product(waves["time"], x, y, out, plans[mode],
                                                output_hz, template_hz)
        params[f"{mode}_k_m"] = k_m
        params[f"{mode}_compression"] = compression
        params[f"{mode}_fit_pct"] = fit_pct
        params[f"{mode}_tpl_input_mhz"] = template_hz / 1e6
    return params


def phase_ns(mode):
    phase = stimulus.PHASES[mode]
    clock = stimulus.CLOCK_NS
    return clock * phase["reset"], clock * phase["integ"], clock * phase["strobe"]


def gm_plan(mode):
    """Symbols of the Gm run: warm-up, +step, -step, trim code, injection."""
    reset, integ, strobe = phase_ns(mode)
    period = reset + integ + strobe
    first = strobe
    symbols = []
    for index, kind in enumerate(("warmup", "plus", "minus", "trim", "inject")):
        start = first + index * period
        symbols.append({"kind": kind, "start": start, "integ": start + reset,
                        "strobe": start + reset + integ, "end": start + period})
    return symbols


def pwl(points):
    return "pwl(" + " ".join(f"{t:.3f}n {v:.6g}" for t, v in points) + ")"


def logic_points(symbols, phase, edge=0.05, initial=0):
    """Levels of rst_int, integ or strobe over the symbols, with the deck's
    supply written as a parameter."""
    points = [(0.0, initial)]
    for symbol in symbols:
        ranges = {"rst_int": (symbol["start"], symbol["integ"]),
                  "integ": (symbol["integ"], symbol["strobe"]),
                  "strobe": (symbol["strobe"], symbol["end"])}
        low, high = ranges[phase]
        points += [(low, 0), (low + edge, 1), (high, 1), (high + edge, 0)]
    return points


def gm_deck(env, mode):
    symbols = gm_plan(mode)
    stop = symbols[-1]["end"]
    level = "{vdd}"
    step = [(0.0, 0.0)]
    code = [(0.0, 0.0)]
    inject = [(0.0, 0.0)]
    for symbol in symbols:
        value = {"plus": GM_STEP_V, "minus": -GM_STEP_V}.get(symbol["kind"], 0.0)
        step += [(symbol["start"] + 0.1, 0.0), (symbol["start"] + 0.2, value),
                 (symbol["strobe"] + 0.5, value), (symbol["strobe"] + 0.6, 0.0)]
        on = 1.0 if symbol["kind"] == "trim" else 0.0
        code += [(symbol["start"] + 0.1, code[-1][1]), (symbol["start"] + 0.15, on)]
        if symbol["kind"] == "inject":
            inject += [(symbol["integ"], 0.0), (symbol["integ"] + 0.05, INJECT_A),
                       (symbol["strobe"] - 0.05, INJECT_A), (symbol["strobe"], 0.0)]
    # strobe starts high so that the gates are equalised before the first symbol
    strobe = [(0.0, 1)] + logic_points(symbols, "strobe")[1:]
    logic = {"rst_int": logic_points(symbols, "rst_int"),
             "integ": logic_points(symbols, "integ"), "strobe": strobe}
    lines = [f"model bench: Gm integrator, trim and latch, {mode}", *header_lines(env), "",
             "vdd vdd 0 {vdd}", f"vmode mode_q 0 {level if mode == 'fr' else 0}"]
    for name, points in logic.items():
        lines.append(f"b{name} {name}_src 0 v = {{vdd}}*v({name}_level)")
        lines.append(f"v{name} {name}_level 0 {pwl(points)}")
        lines.append(f"r{name} {name}_src {name} 50")
    lines += [f"vstep step 0 {pwl(step)}",
              f"vcode code_on 0 {pwl(code)}",
              "bcode3 t3 0 v = {vdd}*v(code_on)", "bcode2 t2 0 v = {vdd}*v(code_on)",
              "bcode1 t1 0 v = {vdd}*v(code_on)", "bcode0 t0 0 v = {vdd}*v(code_on)",
              "vcode4 t4 0 0", "",
              "xbias vdd 0 mode_q ib_mult ib_cmfb ib_gm ib_trim vcm_rx vcm_tpl vcm_ref vpre dhp_bias",
              *bias_loads(),
              "* The multiplier outputs through their own resistance",
              "bsrc_p src_p 0 v = v(vcm_ref) + 0.5*v(step)",
              "bsrc_n src_n 0 v = v(vcm_ref) - 0.5*v(step)",
              f"rsrc_p src_p in_p {SOURCE_OHM}",
              f"rsrc_n src_n in_n {SOURCE_OHM}",
              "xgm vdd 0 in_p in_n int_p int_n vpre rst_int integ strobe mode_q ib_gm dhp_gmint",
              "xtrim vdd 0 t4 t3 t2 t1 t0 int_p int_n ib_trim dhp_trim",
              "xlatch vdd 0 int_p int_n strobe dec dhp_latch",
              "cdec dec 0 5f",
              f"iinj int_n int_p {pwl(inject)}", "",
              f".tran 10p {stop:.3f}n 0 50p", "", ".control",
              "save v(int_p) v(int_n) v(in_p) v(in_n) v(xgm.gate_p) v(xgm.gate_n) v(vpre) v(strobe)",
              "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata gm_{mode}.txt v(int_p) v(int_n) v(in_p) v(in_n) v(xgm.gate_p) v(xgm.gate_n) v(vpre) v(strobe)",
              ".endc", ".end", ""]
    return "\n".join(lines), symbols


def latch_plan():
    _, _, strobe = phase_ns("fr")
    period = sum(phase_ns("fr"))
    levels = [-LATCH_SPAN_V / 2 + LATCH_SPAN_V * k / (LATCH_STEPS - 1) for k in range(LATCH_STEPS)]
    symbols = []
    for index, level in enumerate(levels):
        start = 2.0 + index * period
        symbols.append({"level": level, "strobe": start + period - strobe,
                        "end": start + period})
    return symbols


def latch_deck(env, common_v):
    symbols = latch_plan()
    points = [(0.0, symbols[0]["level"])]
    strobe = [(0.0, 0)]
    for symbol in symbols:
        points += [(symbol["strobe"] - 4.0, points[-1][1]), (symbol["strobe"] - 3.9, symbol["level"])]
        strobe += [(symbol["strobe"], 0), (symbol["strobe"] + 0.05, 1),
                   (symbol["end"], 1), (symbol["end"] + 0.05, 0)]
    lines = ["model bench: latch threshold", *header_lines(env), "",
             "vdd vdd 0 {vdd}",
             f"vlevel level 0 {pwl(points)}",
             f"vcommon common 0 {common_v:.4f}",
             "* The integrator nodes, 0.5 pF each",
             "bsrc_p src_p 0 v = v(common) + 0.5*v(level)",
             "bsrc_n src_n 0 v = v(common) - 0.5*v(level)",
             "rsrc_p src_p in_p 2k", "rsrc_n src_n in_n 2k",
             "cin_p in_p 0 0.5p", "cin_n in_n 0 0.5p",
             "bstrobe strobe_src 0 v = {vdd}*v(strobe_level)",
             f"vstrobe strobe_level 0 {pwl(strobe)}",
             "rstrobe strobe_src strobe 50",
             "xlatch vdd 0 in_p in_n strobe dec dhp_latch",
             "cdec dec 0 5f", "",
             f".tran 10p {symbols[-1]['end'] + 1:.3f}n 0 50p", "", ".control",
             "save v(dec) v(in_p) v(in_n) v(vdd)",
             "run", "set wr_singlescale", "set wr_vecnames",
             "wrdata latch.txt v(dec) v(in_p) v(in_n) v(vdd)",
             ".endc", ".end", ""]
    return "\n".join(lines), symbols


def channel_symbols():
    bits = [1, 0] * 16
    return stimulus.plan(CHANNEL_SEGMENTS, bits=bits[:sum(c for _, c, _ in CHANNEL_SEGMENTS)])


def channel_deck(env, include):
    lines = ["model bench: channel on transistors, 20 mV received", *header_lines(env),
             f".include {include}",
             f".include {ROOT}/benches/sequencer.spice",
             f".include {ROOT}/cells/dhp_core.spice",
             f".include {ROOT}/cells/dhp_channel.spice",
             f".model dhp_seq_ctl d_cosim simulation=\"{ROOT}/build/cosim/dhp_seq_cosim.so\" delay=10p",
             f".include {ROOT}/benches/rig.spice", "",
             "vdd vdd 0 {vdd}",
             "vcode4 t4 0 0", "vcode3 t3 0 0", "vcode2 t2 0 0", "vcode1 t1 0 0", "vcode0 t0 0 0", "",
             ".options klu", ".tran 100p {tstop} 0 100p", "", ".control",
             f"save {CHANNEL_NODES}",
             "run", "set wr_singlescale", "set wr_vecnames",
             f"wrdata channel.txt {CHANNEL_NODES}",
             "rusage", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def read_columns(path, names):
    """Columns of an ngspice wrdata file; the scale, time or frequency,
    comes back as "time"."""
    scale, columns = read_wrdata(path, names, ("time", "frequency"))
    return {"time": scale, **columns}


def value_at(time, values, at):
    if at < time[0] or at > time[-1]:
        raise InputError(f"time {at * 1e9:.3f} ns lies outside the run")
    return float(np.interp(at, time, values))


def integral(time, values, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise InputError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run")
    grid = np.linspace(start, stop, 2001)
    samples = np.interp(grid, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2) * (grid[1] - grid[0]))


def passband_and_corner(frequency, gain):
    """Gain at PASSBAND_HZ and the frequency where it falls by 3 dB above it."""
    if frequency[0] > PASSBAND_HZ or frequency[-1] < PASSBAND_HZ:
        raise InputError("the sweep does not reach the pass band")
    passband = float(np.interp(PASSBAND_HZ, frequency, gain))
    if not passband > 0:
        raise InputError("no pass-band gain")
    target = passband / math.sqrt(2)
    above = np.nonzero((frequency > PASSBAND_HZ) & (gain < target))[0]
    if len(above) == 0:
        raise InputError("the gain never falls 3 dB within the sweep")
    k = above[0]
    # log-frequency interpolation between the two points around the target
    f0, f1 = math.log(frequency[k - 1]), math.log(frequency[k])
    g0, g1 = gain[k - 1], gain[k]
    corner = math.exp(f0 + (target - g0) * (f1 - f0) / (g1 - g0))
    return passband, corner


def highpass_corner(frequency, gain, reference_hz):
    """Gain at reference_hz and the frequency below it where the gain has
    fallen by 3 dB."""
    if frequency[0] > reference_hz or frequency[-1] < reference_hz:
        raise InputError("the sweep does not reach the reference frequency")
    reference = float(np.interp(reference_hz, frequency, gain))
    if not reference > 0:
        raise InputError("no gain at the reference frequency")
    target = reference / math.sqrt(2)
    below = np.nonzero((frequency < reference_hz) & (gain < target))[0]
    if len(below) == 0:
        raise InputError("the gain never falls 3 dB below the reference")
    k = below[-1]
    f0, f1 = math.log(frequency[k]), math.log(frequency[k + 1])
    g0, g1 = gain[k], gain[k + 1]
    return reference, math.exp(f0 + (target - g0) * (f1 - f0) / (g1 - g0))


def multiplier_params(path, log_text):
    names = ["g_fr_rx", "g_fr_tpl", "g_lp_rx", "g_lp_tpl", "g_fr_az", "g_lp_az"]
    waves = read_columns(path, names)
    frequency = waves["time"]
    params = {}
    for mode in ("fr", "lp"):
        rx_gain, rx_pole = passband_and_corner(frequency, waves[f"g_{mode}_rx"])
        tpl_gain, tpl_pole = passband_and_corner(frequency, waves[f"g_{mode}_tpl"])
        params[f"{mode}_small_k_m"] = rx_gain / TEMPLATE_DC_V
        params[f"{mode}_pole_mhz"] = rx_pole / 1e6
        params[f"{mode}_tpl_pole_mhz"] = tpl_pole / 1e6
        az_gain, az_corner = highpass_corner(frequency, waves[f"g_{mode}_az"], AZ_READ_HZ)
        params[f"{mode}_small_az_gain"] = az_gain
        params[f"{mode}_az_tau_ns"] = 1e9 / (2 * math.pi * az_corner)
        # degeneration of the Gm pair at its operating point, integrating
        gm = f"x{mode}_rx.xgm"
        device_gm = parse_print(log_text, f"@m.{gm}.xinp.msky130_fd_pr__nfet_01v8[gm]")
        current = parse_print(log_text, f"@m.{gm}.xinp.msky130_fd_pr__nfet_01v8[id]")
        drop = parse_print(log_text, f"v({gm}.src_p)") - parse_print(log_text, f"v({gm}.tail)")
        if not current > 0:
            raise InputError("the Gm pair carries no current")
        params[f"{mode}_degeneration"] = device_gm * drop / current
    return params


def gm_params(path, symbols, mode, az_tau_s, c_reference=None):
    names = ["v(int_p)", "v(int_n)", "v(in_p)", "v(in_n)", "v(xgm.gate_p)", "v(xgm.gate_n)", "v(vpre)"]
    waves = read_columns(path, names)
    time = waves["time"]
    diff = waves["v(int_p)"] - waves["v(int_n)"]
    gate = waves["v(xgm.gate_p)"] - waves["v(xgm.gate_n)"]
    source = waves["v(in_p)"] - waves["v(in_n)"]
    common = (waves["v(int_p)"] + waves["v(int_n)"]) / 2
    by_kind = {s["kind"]: s for s in symbols}
    ns = 1e-9

    def at_strobe(kind, values=diff):
        return value_at(time, values, by_kind[kind]["strobe"] * ns)

    def window(kind, values):
        return integral(time, values, by_kind[kind]["integ"] * ns, by_kind[kind]["strobe"] * ns)

    plus, minus = at_strobe("plus"), at_strobe("minus")
    baseline = (plus + minus) / 2
    charge_gate = (window("plus", gate) - window("minus", gate)) / 2
    if charge_gate == 0:
        raise InputError("no gate signal in the Gm run")
    inject = at_strobe("inject") - baseline
    if not inject > 0:
        raise InputError("the injected current did not move the integrator")
    inject_window = (by_kind["inject"]["strobe"] - by_kind["inject"]["integ"] - 0.05) * ns
    c_int = 2 * INJECT_A * inject_window / inject
    # The model has one C_int, so both modes' rates are scaled to the
    # full-rate capacitance
    c_model = c_int if c_reference is None else c_reference
    gm = c_model * (plus - minus) / 2 / charge_gate
    integ_s = (by_kind["trim"]["strobe"] - by_kind["trim"]["integ"]) * ns
    lsb_a = (at_strobe("trim") - baseline) * c_model / (TRIM_CODE * integ_s)
    vpre = at_strobe("inject", waves["v(vpre)"])
    droop = vpre - at_strobe("inject", common)
    tail = 2 * droop * c_model / integ_s
    # C_az divider while the pair integrates, with the gate leak taken out
    def leaked(kind):
        edge = (by_kind[kind]["start"] + 0.15) * ns
        return source * np.exp(-np.clip(time - edge, 0, None) / az_tau_s)

    divided = (window("plus", leaked("plus")) - window("minus", leaked("minus"))) / 2
    if divided == 0:
        raise InputError("no source signal in the Gm run")
    return {f"{mode}_gm_us": gm * 1e6, f"{mode}_c_int_ff": c_int * 1e15,
            f"{mode}_az_gain": charge_gate / divided,
            f"{mode}_lsb_na": lsb_a * 1e9, f"{mode}_droop_mv": droop * 1e3,
            f"{mode}_tail_ua": tail * 1e6, f"{mode}_vpre": vpre,
            f"{mode}_common_v": at_strobe("inject", common)}


def parse_print(text, name):
    """Value of `name = number` in an ngspice log; the last one counts."""
    found = None
    for line in text.splitlines():
        left, sep, right = line.partition("=")
        if sep and left.strip().lower() == name.lower():
            try:
                found = float(right.split()[0])
            except (ValueError, IndexError):
                raise InputError(f"garbled value of {name}: {line.strip()}") from None
    if found is None:
        raise InputError(f"no value of {name} in the log")
    return found


def latch_offset(path, symbols):
    waves = read_columns(path, ["v(dec)", "v(in_p)", "v(in_n)", "v(vdd)"])
    time = waves["time"]
    decisions = []
    for symbol in symbols:
        level = value_at(time, waves["v(dec)"], (symbol["end"] - 0.2) * 1e-9)
        supply = value_at(time, waves["v(vdd)"], (symbol["end"] - 0.2) * 1e-9)
        if level > 0.8 * supply:
            decisions.append(1)
        elif level < 0.2 * supply:
            decisions.append(0)
        else:
            raise InputError(f"dec undecided at {symbol['end']:.1f} ns")
    return threshold(decisions, [s["level"] for s in symbols])


def threshold(decisions, levels):
    """Midpoint between the last 0 and the first 1 of a rising ramp; a ramp
    that never flips, or flips back, has no threshold."""
    if decisions[0] != 0 or decisions[-1] != 1:
        raise InputError("the ramp does not cross the threshold")
    flip = decisions.index(1)
    if any(d == 0 for d in decisions[flip:]):
        raise InputError("the decision flips more than once along the ramp")
    return (levels[flip - 1] + levels[flip]) / 2


def strobe_levels(time, values, strobe, supply):
    """int_diff at each rising crossing of strobe through half the supply."""
    half = supply / 2
    rising = np.nonzero((strobe[:-1] < half[:-1]) & (strobe[1:] >= half[1:]))[0]
    levels = []
    for k in rising:
        fraction = (half[k] - strobe[k]) / (strobe[k + 1] - strobe[k])
        at = time[k] + fraction * (time[k + 1] - time[k])
        levels.append((at, float(np.interp(at, time, values))))
    return levels


def match_symbols(symbols, events, tolerance_ns=1.0):
    """int_diff of each symbol from (time in s, level) strobe events."""
    levels = {}
    for symbol in symbols:
        near = [level for at, level in events if abs(at * 1e9 - symbol.strobe_ns) < tolerance_ns]
        if len(near) != 1:
            raise InputError(f"symbol {symbol.index} has {len(near)} strobe edges near "
                             f"{symbol.strobe_ns:.2f} ns")
        levels[symbol.index] = near[0]
    return levels


def pair_peaks(symbols, levels, group):
    """Half the difference of each +/- pair of a group, in volts."""
    members = [s for s in symbols if s.group == group]
    if len(members) < 2:
        raise InputError(f"group {group} has no pair")
    peaks = []
    for first, second in zip(members[::2], members[1::2]):
        if first.bit == second.bit:
            raise InputError(f"symbols {first.index} and {second.index} carry the same bit")
        sign = 1 if first.bit else -1
        peaks.append(sign * (levels[first.index] - levels[second.index]) / 2)
    return peaks


def peak_error_pct(transistor, model):
    """Worst difference in percent of the transistors' peak, over pairs."""
    if len(transistor) != len(model) or not transistor:
        raise InputError("the model and transistor peaks do not pair up")
    worst = 0.0
    for t, m in zip(transistor, model):
        if t == 0:
            raise InputError("a transistor peak of zero")
        worst = max(worst, abs(m - t) / abs(t) * 100)
    return worst


def read_model_output(text):
    """Strobe events of the model bench: (time in s, int_diff in V)."""
    events = []
    done = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "strobe":
            if len(fields) != 4:
                raise InputError(f"garbled model line: {line}")
            try:
                events.append((float(fields[1]) * 1e-9, float(fields[2])))
            except ValueError:
                raise InputError(f"garbled model line: {line}") from None
        elif fields[0] == "done":
            done = True
        elif fields[0] == "error:":
            raise InputError(line)
    if not done:
        raise InputError("the model run did not finish")
    return events


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def ngspice(deck_path, env, log_path):
    command = ["ngspice", "-b", str(deck_path)]
    run_env = dict(os.environ, SPICE_USERINIT_DIR=str(env["init"]))
    with open(log_path, "w") as log:
        return subprocess.Popen(command, cwd=env["dir"], stdout=log, stderr=subprocess.STDOUT,
                                env=run_env)


def finish(process, log_path):
    try:
        status = process.wait(timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        process.kill()
        raise BenchError(f"{log_path.name}: ngspice timed out")
    text = log_path.read_text(errors="replace")
    if status != 0 or "error" in text.lower().replace("errors: 0", ""):
        bad = [line for line in text.splitlines() if "error" in line.lower()]
        raise BenchError(f"{log_path.name}: ngspice failed ({status}): " + "; ".join(bad[:3]))
    return text


def model_plan(symbols, shift_for=None, received_for=None, code_for=None):
    """Plan file text of model_tb.sv."""
    lines = []
    level = 1 if symbols[0].mode == "fr" else 0
    lines.append(f"mode 0 {level}")
    for time_ns, mode in stimulus.mode_edges(symbols):
        lines.append(f"mode {time_ns + 0.025:.3f} {1 if mode == 'fr' else 0}")
    for symbol in symbols:
        sigma = stimulus.PHASES[symbol.mode]["sigma_ns"]
        received = received_for(symbol) if received_for else \
            (1 if symbol.bit else -1) * stimulus.RECEIVED_MV
        shift = shift_for(symbol) if shift_for else symbol.shift_ns
        code = code_for(symbol) if code_for else 0
        lines.append(f"symbol {symbol.start_ns:.3f} {symbol.end_ns:.3f} {symbol.centre_ns:.3f} "
                     f"{sigma:g} {received:.6g} {stimulus.TEMPLATE_MV:g} {shift:g} {code}")
    lines.append(f"stop {symbols[-1].end_ns + 1.0:.3f}")
    return "\n".join(lines) + "\n"


# Model parameters and the extracted figures that set them
MODEL_PARAMETERS = {
    "K_M_FR": "fr_k_m", "K_M_LP": "lp_k_m",
    "COMPRESSION_FR": "fr_compression", "COMPRESSION_LP": "lp_compression",
    "POLE_FR_MHZ": "fr_pole_mhz", "POLE_LP_MHZ": "lp_pole_mhz",
    "TEMPLATE_POLE_FR_MHZ": "fr_tpl_input_mhz", "TEMPLATE_POLE_LP_MHZ": "lp_tpl_input_mhz",
    "AZ_GAIN_FR": "fr_az_gain", "AZ_GAIN_LP": "lp_az_gain", "AZ_TAU_NS": "lp_az_tau_ns",
    "GM_FR_US": "fr_gm_us", "GM_LP_US": "lp_gm_us",
    "C_INT_FF": "fr_c_int_ff", "VPRE": "fr_vpre",
    "TAIL_FR_UA": "fr_tail_ua", "TAIL_LP_UA": "lp_tail_ua",
    "LSB_FR_NA": "fr_lsb_na", "LSB_LP_NA": "lp_lsb_na",
    "LATCH_OFFSET_MV": "latch_offset_mv",
}


def model_defines(params):
    """defparam lines of model_tb.sv; a missing or non-finite value fails."""
    lines = []
    for parameter, key in MODEL_PARAMETERS.items():
        if key not in params:
            raise InputError(f"parameter {key} was not extracted")
        value = params[key]
        if not math.isfinite(value):
            raise InputError(f"parameter {key} is not a number")
        lines.append(f"  defparam dut.{parameter} = {value:.9g};")
    return "\n".join(lines) + "\n"


def run_model(workdir, plan_text, defines, name="model"):
    workdir = Path(workdir)
    plan_path = workdir / f"{name}_plan.txt"
    plan_path.write_text(plan_text)
    binary = workdir / f"{name}.vvp"
    sources = [ROOT / "benches/model/model_tb.sv", ROOT / "rtl/dhp_channel_model.sv",
               ROOT / "rtl/dhp_seq.sv"]
    (workdir / "model_params.svh").write_text(defines)
    compile_command = ["iverilog", "-g2012", "-s", "model_tb", "-DMODEL_PARAMS", "-I", str(workdir),
                       "-o", str(binary)] + [str(s) for s in sources]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed: " + result.stderr.strip())
    result = subprocess.run(["vvp", "-n", str(binary), f"+plan={plan_path}"],
                            capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed ({result.returncode}): " + result.stdout[-500:])
    return result.stdout


def environment():
    missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
               if not os.environ.get(key)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    directory = Path(os.environ["SIGNOFF_DIR"])
    init = directory.parents[2] / "spice"
    if not (init / ".spiceinit").is_file():
        raise BenchError(f"no start-up file in {init}")
    return {"dir": directory, "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"], "init": init}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def bench():
    env = environment()
    directory = env["dir"]

    # Channel on transistors, started first because it is the longest run
    symbols = channel_symbols()
    include = directory / "model_channel.inc"
    include.write_text(stimulus.include_text(symbols))
    decks = {"channel": channel_deck(env, include)}
    decks["multiplier"], _ = multiplier_deck(env)
    decks["product"], product_plans = product_deck(env)
    gm_symbols = {}
    for mode in ("fr", "lp"):
        decks[f"gm_{mode}"], gm_symbols[mode] = gm_deck(env, mode)
    for name, text in decks.items():
        (directory / f"{name}.sp").write_text(text)
    channel_log = directory / "channel.log"
    channel = ngspice(directory / "channel.sp", env, channel_log)

    # Block runs, one at a time beside the channel
    params = {}
    logs = {}
    try:
        for name in ("multiplier", "product", "gm_fr", "gm_lp"):
            log_path = directory / f"{name}.log"
            logs[name] = finish(ngspice(directory / f"{name}.sp", env, log_path), log_path)
        params.update(multiplier_params(directory / "multiplier.txt", logs["multiplier"]))
        params.update(product_params(directory / "product.txt", product_plans, params))
        params.update(gm_params(directory / "gm_fr.txt", gm_symbols["fr"], "fr",
                                params["fr_az_tau_ns"] * 1e-9))
        params.update(gm_params(directory / "gm_lp.txt", gm_symbols["lp"], "lp",
                                params["lp_az_tau_ns"] * 1e-9, params["fr_c_int_ff"] * 1e-15))
        latch_text, latch_symbols = latch_deck(env, params["fr_common_v"])
        (directory / "latch.sp").write_text(latch_text)
        log_path = directory / "latch.log"
        finish(ngspice(directory / "latch.sp", env, log_path), log_path)
        params["latch_offset_mv"] = latch_offset(directory / "latch.txt", latch_symbols) * 1e3
        finish(channel, channel_log)
    finally:
        if channel.poll() is None:
            channel.kill()
            channel.wait()

    # Transistor peaks
    waves = read_columns(directory / "channel.txt",
                         ["v(xdut.int_p)", "v(xdut.int_n)", "v(strobe)", "v(vdd)"])
    events = strobe_levels(waves["time"], waves["v(xdut.int_p)"] - waves["v(xdut.int_n)"],
                           waves["v(strobe)"], waves["v(vdd)"])
    transistor = match_symbols(symbols, events)

    # The same symbols in the model
    output = run_model(directory, model_plan(symbols), model_defines(params))
    model = match_symbols(symbols, read_model_output(output))

    figures = {}
    worst = 0.0
    for group in ("fr", "lp"):
        t_peaks = pair_peaks(symbols, transistor, group)
        m_peaks = pair_peaks(symbols, model, group)
        figures[f"{group}_peak_mv"] = 1e3 * sum(t_peaks) / len(t_peaks)
        figures[f"{group}_model_peak_mv"] = 1e3 * sum(m_peaks) / len(m_peaks)
        worst = max(worst, peak_error_pct(t_peaks, m_peaks))
    figures["peak_error_pct"] = worst
    gain = {mode: figures[f"{mode}_model_peak_mv"] / (stimulus.RECEIVED_MV) for mode in ("fr", "lp")}
    for mode in ("fr", "lp"):
        for key in ("k_m", "compression", "fit_pct", "small_k_m", "pole_mhz", "tpl_pole_mhz",
                    "tpl_input_mhz", "gm_us", "degeneration", "c_int_ff", "droop_mv", "az_gain",
                    "small_az_gain", "az_tau_ns"):
            figures[f"{mode}_{key}"] = params[f"{mode}_{key}"]
        # LSB as the received amplitude that moves int_diff as one code does
        integ_s = phase_ns(mode)[1] * 1e-9
        step_mv = params[f"{mode}_lsb_na"] * 1e-9 * integ_s / (params["fr_c_int_ff"] * 1e-15) * 1e3
        figures[f"{mode}_lsb_mv"] = step_mv / gain[mode]
    figures["latch_offset_mv"] = params["latch_offset_mv"]
    print_figures(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        bench()
    except (BenchError, InputError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
