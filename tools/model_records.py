#!/usr/bin/env python3
# ============================================================================
# model_records.py       long records of the channel model at typical
# ============================================================================
"""Runs the channel model with the parameters that the model bench extracted
and writes the error rate, shift correlation and trim flip records."""

import argparse
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
import stimulus  # noqa: E402
from model_bench import InputError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Error rate: amplitudes in multiples of the input-referred noise
NOISE_MULTIPLES = (0.5, 1.0, 1.5, 2.0, 3.0)
NOISE_SYMBOLS = 200
NOISE_SEED = 1
NOISE_SWEEP = "dec 20 1meg 10g"

SHIFTS_NS = [0.25 * step for step in range(-12, 13)]
TRIM_CODES = list(range(-15, 16))
FLIP_AMPLITUDES_MV = [4.0 * step for step in range(-12, 13)]


# ----------------------------------------------------------------------------
# Plans
# ----------------------------------------------------------------------------

def segments(mode, count, group):
    # The sequencer leaves reset in full-rate, so low-power records start
    # with a change of mode
    if mode == "fr":
        return [("fr", 2, "warmup"), ("fr", count, group)]
    return [("fr", 2, "warmup"), ("lp", 1, "settle"), ("lp", count, group)]


def noise_plan(mode, sigma_mv):
    generator = np.random.default_rng(NOISE_SEED)
    count = len(NOISE_MULTIPLES) * NOISE_SYMBOLS
    bits = [1, 0, 1] + list(generator.integers(0, 2, count))
    symbols = stimulus.plan(segments(mode, count, "noise"), bits=[int(b) for b in bits])
    noise = generator.normal(0.0, sigma_mv, count)
    amplitude = {}
    scored = [s for s in symbols if s.group == "noise"]
    for k, symbol in enumerate(scored):
        level = NOISE_MULTIPLES[k // NOISE_SYMBOLS] * sigma_mv
        amplitude[symbol.index] = (level, (1 if symbol.bit else -1) * level + noise[k])
    return symbols, amplitude


def shift_plan(mode):
    count = 2 * len(SHIFTS_NS)
    bits = [1, 0, 1] + [1, 0] * len(SHIFTS_NS)
    symbols = stimulus.plan(segments(mode, count, "shift"), bits=bits)
    shifts = {}
    scored = [s for s in symbols if s.group == "shift"]
    for k, symbol in enumerate(scored):
        shifts[symbol.index] = SHIFTS_NS[k // 2]
    return symbols, shifts


def trim_plan(mode):
    count = len(TRIM_CODES) * len(FLIP_AMPLITUDES_MV)
    symbols = stimulus.plan(segments(mode, count, "trim"), bits=[1] * (count + 3))
    setting = {}
    scored = [s for s in symbols if s.group == "trim"]
    for k, symbol in enumerate(scored):
        setting[symbol.index] = (TRIM_CODES[k // len(FLIP_AMPLITUDES_MV)],
                                 FLIP_AMPLITUDES_MV[k % len(FLIP_AMPLITUDES_MV)])
    return symbols, setting


def pin_code(code):
    """Sign-magnitude trim pins {t4, t3..t0} of a signed code."""
    if not -15 <= code <= 15:
        raise InputError(f"trim code {code} is out of range")
    return (16 if code < 0 else 0) + abs(code)


# ----------------------------------------------------------------------------
# Model output
# ----------------------------------------------------------------------------

def read_decisions(text):
    """Decision events of the model bench: (time in ns, dec)."""
    events = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "decision":
            if len(fields) != 3 or fields[2] not in ("0", "1"):
                raise InputError(f"garbled model line: {line}")
            try:
                events.append((float(fields[1]), int(fields[2])))
            except ValueError:
                raise InputError(f"garbled model line: {line}") from None
    return events


def symbol_decisions(symbols, events, tolerance_ns=1.0):
    decisions = {}
    for symbol in symbols:
        near = [dec for at, dec in events if abs(at - symbol.end_ns) < tolerance_ns]
        if len(near) != 1:
            raise InputError(f"symbol {symbol.index} has {len(near)} decisions")
        decisions[symbol.index] = near[0]
    return decisions


# ----------------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------------

def pulse_spectrum(frequency, sigma_s):
    """|P(f)| of the unit-peak pulse, in V s per V."""
    time = np.arange(-8 * sigma_s, 8 * sigma_s, sigma_s / 200)
    shape = stimulus.pulse(time / sigma_s)
    step = time[1] - time[0]
    return np.abs(np.exp(-2j * np.pi * np.outer(frequency, time)) @ shape) * step, \
        float(np.sum(shape ** 2) * step)


def input_noise_mv(frequency, output_noise, gain, sigma_s):
    """Received amplitude, differential peak, equal to one sigma of the
    correlator's decision noise, for a matched template."""
    if np.any(gain <= 0):
        raise InputError("the front-end gain is not positive over the sweep")
    density = (output_noise / gain) ** 2
    spectrum, energy = pulse_spectrum(frequency, sigma_s)
    weighted = density * spectrum ** 2
    variance = float(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(frequency)))
    return 1e3 * math.sqrt(variance) / energy


def ideal_correlation(shift_ns, mode):
    """Integral of the template product over the window, normalised to zero
    shift."""
    sigma = stimulus.PHASES[mode]["sigma_ns"]
    half = stimulus.CLOCK_NS * stimulus.PHASES[mode]["integ"] / 2
    time = np.linspace(-half, half, 4001)
    base = stimulus.pulse(time / sigma)
    return float(np.sum(base * stimulus.pulse((time - shift_ns) / sigma)) / np.sum(base * base))


def flip_amplitude(rows, threshold_v):
    """Received amplitude at which int_diff crosses the latch threshold,
    from (amplitude mV, int_diff V, dec) rows of a rising sweep; None when
    the sweep never flips."""
    rows = sorted(rows)
    for (a0, v0, d0), (a1, v1, d1) in zip(rows, rows[1:]):
        if d0 == 0 and d1 == 1:
            if v1 == v0:
                return (a0 + a1) / 2
            return a0 + (threshold_v - v0) * (a1 - a0) / (v1 - v0)
    return None


def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def noise_deck(folder, mode):
    level = "{vdd}" if mode == "fr" else "0"
    lines = [f"model records: front-end noise, {mode}",
             f".include {folder / 'header.spice'}", f".include {folder / 'cells.spice'}",
             f".include {ROOT}/cells/dhp_core.spice", ".options sparse", "",
             "vdd vdd 0 {vdd}", f"vmode mode 0 {level}",
             f".param rx_dc=0 tpl_dc={model_bench.TEMPLATE_DC_V}",
             "xbias vdd 0 mode ib_mult ib_cmfb ib_gm ib_trim vcm_rx vcm_tpl vcm_ref vpre dhp_bias",
             "xtrim ib_trim ib_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "vrx_p rxs_p 0 dc 0 ac 0.5", "vrx_n rxs_n 0 dc 0 ac 0.5 180",
             "vtpl_p tpls_p 0 dc 0", "vtpl_n tpls_n 0 dc 0",
             *model_bench.network_lines(), "",
             ".control",
             f"noise v(out_p,out_n) vrx_p {NOISE_SWEEP}",
             "setplot noise1", "set wr_singlescale", "set wr_vecnames",
             f"wrdata noise_{mode}.txt onoise_spectrum",
             f"ac {NOISE_SWEEP}",
             "let g = mag((v(out_p)-v(out_n))/(v(rx_p)-v(rx_n)))",
             f"wrdata gain_{mode}.txt g",
             ".endc", ".end", ""]
    return "\n".join(lines)


def run_noise(folder, workdir, mode):
    deck = workdir / f"noise_{mode}.sp"
    deck.write_text(noise_deck(folder, mode))
    init = folder.parents[2] / "spice"
    log = workdir / f"noise_{mode}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT,
                                env=dict(os.environ, SPICE_USERINIT_DIR=str(init))).returncode
    if status != 0:
        raise model_bench.BenchError(f"{log.name}: ngspice failed ({status})")
    noise = model_bench.read_columns(workdir / f"noise_{mode}.txt", ["onoise_spectrum"])
    gain = model_bench.read_columns(workdir / f"gain_{mode}.txt", ["g"])
    if len(noise["time"]) != len(gain["time"]) or np.any(np.abs(noise["time"] / gain["time"] - 1) > 1e-6):
        raise InputError("the noise and gain sweeps differ")
    sigma_s = stimulus.PHASES[mode]["sigma_ns"] * 1e-9
    return input_noise_mv(noise["time"], noise["onoise_spectrum"], gain["g"], sigma_s)


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def records(folder, outdir, names=("error_rate", "shift", "trim")):
    folder = Path(folder).resolve()
    outdir = Path(outdir).resolve()
    defines = (folder / "model_params.svh").read_text()
    threshold_v = None
    for line in defines.splitlines():
        if "LATCH_OFFSET_MV" in line:
            threshold_v = float(line.split("=")[1].rstrip(";")) * 1e-3
    if threshold_v is None:
        raise InputError("model_params.svh lacks the latch offset")
    outdir.mkdir(parents=True, exist_ok=True)
    for name in names:
        RECORDS[name](folder, outdir, defines, threshold_v)


def error_rate_record(folder, outdir, defines, threshold_v):
    """Error rate against amplitude, with the noise estimate of .noise."""
    rows = []
    for mode in ("fr", "lp"):
        sigma_mv = run_noise(folder, outdir, mode)
        print(f"{mode}: input-referred noise {sigma_mv:.4f} mV, an estimate from .noise of the "
              f"front end at {model_bench.TEMPLATE_DC_V * 1e3:g} mV template DC (ngspice has no "
              f"periodic noise analysis and its devices are silent in transient)")
        symbols, amplitude = noise_plan(mode, sigma_mv)
        output = model_bench.run_model(outdir, model_bench.model_plan(
            symbols, received_for=lambda s: amplitude.get(s.index, (0, 20.0 if s.bit else -20.0))[1]),
            defines, name=f"noise_{mode}")
        decisions = symbol_decisions(symbols, read_decisions(output))
        for multiple in NOISE_MULTIPLES:
            level = multiple * sigma_mv
            members = [s for s in symbols if s.index in amplitude and amplitude[s.index][0] == level]
            errors = sum(decisions[s.index] != s.bit for s in members)
            rate = errors / len(members)
            rows.append([mode, f"{level:.5f}", multiple, len(members), errors, f"{rate:.4f}",
                         f"{q_function(multiple):.4f}"])
            print(f"{mode}: {level:.4f} mV ({multiple:g} sigma): {errors} of {len(members)} wrong, "
                  f"rate {rate:.3f} against {q_function(multiple):.3f} for Gaussian noise alone")
    write_csv(outdir / "error_rate.csv", ["mode", "amplitude_mv", "sigma_multiple", "symbols",
                                          "errors", "rate", "gaussian_rate"], rows)


def shift_record(folder, outdir, defines, threshold_v):
    """Correlation against template shift."""
    rows = []
    for mode in ("fr", "lp"):
        symbols, shifts = shift_plan(mode)
        output = model_bench.run_model(outdir, model_bench.model_plan(
            symbols, shift_for=lambda s: shifts.get(s.index, 0.0)), defines, name=f"shift_{mode}")
        levels = model_bench.match_symbols(symbols, model_bench.read_model_output(output))
        scored = [s for s in symbols if s.group == "shift"]
        peaks = {}
        for first, second in zip(scored[::2], scored[1::2]):
            peaks[shifts[first.index]] = (levels[first.index] - levels[second.index]) / 2
        if not peaks.get(0.0):
            raise InputError("no peak at zero shift")
        worst = 0.0
        for shift in SHIFTS_NS:
            model = peaks[shift] / peaks[0.0]
            ideal = ideal_correlation(shift, mode)
            worst = max(worst, abs(model - ideal))
            rows.append([mode, shift, f"{model:.4f}", f"{ideal:.4f}", f"{model - ideal:.4f}"])
        print(f"{mode}: correlation over -3 to 3 ns lies within {worst:.3f} of the ideal template product")
    write_csv(outdir / "shift.csv", ["mode", "shift_ns", "model", "ideal", "difference"], rows)


def trim_record(folder, outdir, defines, threshold_v):
    """Flip amplitude against trim code."""
    rows = []
    for mode in ("fr", "lp"):
        symbols, setting = trim_plan(mode)
        output = model_bench.run_model(outdir, model_bench.model_plan(
            symbols, received_for=lambda s: setting.get(s.index, (0, 20.0))[1],
            code_for=lambda s: pin_code(setting.get(s.index, (0, 0))[0])),
            defines, name=f"trim_{mode}")
        levels = model_bench.match_symbols(symbols, model_bench.read_model_output(output))
        decisions = symbol_decisions(symbols, read_decisions(output))
        flips = {}
        for code in TRIM_CODES:
            members = [s for s in symbols if s.index in setting and setting[s.index][0] == code]
            flip = flip_amplitude([(setting[s.index][1], levels[s.index], decisions[s.index])
                                   for s in members], threshold_v)
            if flip is None:
                print(f"{mode}: code {code:+d} does not flip within "
                      f"{FLIP_AMPLITUDES_MV[0]:g} to {FLIP_AMPLITUDES_MV[-1]:g} mV")
                rows.append([mode, code, "out of range"])
            else:
                flips[code] = flip
                rows.append([mode, code, f"{flip:.3f}"])
        codes = sorted(flips)
        if len(codes) >= 2:
            slope = np.polyfit(codes, [flips[c] for c in codes], 1)[0]
            print(f"{mode}: flip at code 0 {flips.get(0, float('nan')):.3f} mV, "
                  f"{-slope:.3f} mV a code over codes {codes[0]:+d} to {codes[-1]:+d}")
    write_csv(outdir / "trim_flip.csv", ["mode", "code", "flip_mv"], rows)


RECORDS = {"error_rate": error_rate_record, "shift": shift_record, "trim": trim_record}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="model bench run at typical")
    parser.add_argument("outdir", type=Path)
    parser.add_argument("--record", action="append", choices=sorted(RECORDS),
                        help="one record; every record when left out")
    args = parser.parse_args(argv)
    try:
        records(args.folder, args.outdir, args.record or sorted(RECORDS))
    except (model_bench.BenchError, InputError, OSError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
