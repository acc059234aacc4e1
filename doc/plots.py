#!/usr/bin/env python3
# ============================================================================
# plots.py               datasheet figures from a sign-off run
# ============================================================================
# This script generated doc/dhp_decision.png, dhp_bandwidth.png, dhp_psrr.png,
# dhp_trim.png, dhp_shift.png and dhp_core.png (which frames
# dhp_core_layout.png):
#   make plots RUN=<CI clone>/build/signoff/dhowpulse \
#       LABEL="CI sign-off run of commit bf31b06"
"""Draws the datasheet figures from the bench folders of a sign-off run.

RUN is the folder that `signoff run` or `signoff sim` wrote (it holds
spec/BENCH/CORNER/). CURVES is a run of the bandwidth and psrr benches with
their wrdata curves, by default RUN itself.
"""

import argparse
import io
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import channel_post                    # noqa: E402
from shift_post import ideal           # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SAMPLE = re.compile(r"^(\w+?)_sample_(\d+)$")
SHIFT_LINE = re.compile(r"^shift\s+(\S+)\s+ns\s+measured\s+(\S+)\s+ideal\s+(\S+)\s*$")

SOURCE = "Extracted core (dhp_mult, dhp_cmfb), other blocks schematic"
DPI = 100
TRIM_LIMIT_MV = 8.0
PSRR_LIMIT_DB = 30.0
AGREEMENT = 1e-3               # relative, between a curves run and RUN

# Curve, -3 dB figure, 20 MHz gain figure and legend of each bandwidth path
BANDWIDTH_PATHS = {
    "db_fr_rx": ("fr_rx_mhz", "fr_gain_db", "full-rate, received input"),
    "db_fr_tpl": ("fr_tpl_mhz", "fr_tpl_gain_db", "full-rate, template input"),
    "db_lp_rx": ("lp_rx_mhz", "lp_gain_db", "low-power, received input"),
    "db_lp_tpl": ("lp_tpl_mhz", "lp_tpl_gain_db", "low-power, template input"),
}


InputError = channel_post.InputError


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_figures(path):
    """Every `name = number` line of a log, as name -> list of values."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"log {path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def one_figure(path, name):
    values = read_figures(path).get(name)
    if not values:
        raise InputError(f"log {path} prints no {name}")
    return values[-1]


def read_curves(path, names):
    """Columns of an ngspice wrdata file; the first column, the scale, comes
    back as "scale"."""
    scale, columns = channel_post.read_wrdata(path, names, scales=None)
    if np.any(np.diff(scale) <= 0):
        raise InputError(f"curve file {path} has a scale that does not rise")
    return {"scale": scale, **columns}


def samples(bench_dir):
    """Sample folders of a bench as (corner, seed, path), in seed order."""
    found = []
    for folder in Path(bench_dir).glob("*_sample_*"):
        match = SAMPLE.match(folder.name)
        if match and folder.is_dir():
            found.append((match.group(1), int(match.group(2)), folder))
    if not found:
        raise InputError(f"{bench_dir} holds no sample folder")
    return sorted(found, key=lambda item: (item[0], item[1]))


def worst_sample(bench_dir, name="worst_db"):
    """The sample with the smallest figure; every sample must print it."""
    worst = None
    for corner, seed, folder in samples(bench_dir):
        value = one_figure(folder / "run.log", name)
        if worst is None or value < worst[2]:
            worst = (corner, seed, value)
    return worst


def trim_flips(bench_dir):
    """Flip before trim and after it in each mode, per seed. A search that
    ended out of range prints no figure, so its entry is None."""
    rows = []
    for corner, seed, folder in samples(bench_dir):
        figures = read_figures(folder / "run.log")
        if not figures:
            raise InputError(f"trim log of {corner} seed {seed} prints no figure")
        rows.append({
            "corner": corner, "seed": seed,
            "raw": figures.get("raw_flip_mv", [None])[-1],
            "fr": figures.get("fr_flip_mv", [None])[-1],
            "lp": figures.get("lp_flip_mv", [None])[-1],
            "code": figures.get("code", [None])[-1],
        })
    return rows


def shift_table(path):
    """(shift, measured, ideal) rows and max_deviation of a shift post log."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"shift log {path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        match = SHIFT_LINE.match(line)
        if line.startswith("shift ") and not match:
            raise InputError(f"shift log {path} has a garbled line: {line}")
        if match:
            try:
                rows.append(tuple(float(match.group(k)) for k in (1, 2, 3)))
            except ValueError:
                raise InputError(f"shift log {path} has a garbled line: {line}") from None
    if not rows:
        raise InputError(f"shift log {path} holds no shift")
    return np.array(rows), one_figure(path, "max_deviation")


def check_agreement(what, value, reference):
    if abs(value - reference) > AGREEMENT * max(abs(reference), 1e-12):
        raise InputError(f"{what}: the curves run gives {value:g}, the sign-off run {reference:g}")


# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------

def load_decision(run, stim, first=4, count=4):
    folder = Path(run) / "spec" / "channel" / "tt"
    waves = channel_post.read_waveforms(folder / "channel.txt")
    symbols = channel_post.read_plan(Path(stim) / "channel.bits")
    shown = [s for s in symbols if first <= s["index"] < first + count]
    if len(shown) != count:
        raise InputError("the channel plan lacks the symbols to show")
    return waves, shown


def load_bandwidth(run, curves_run):
    """Curves of the four paths with their -3 dB points, each checked
    against the figure of the sign-off run."""
    folder = Path(curves_run) / "spec" / "bandwidth" / "tt"
    curves = read_curves(folder / "bandwidth.txt", list(BANDWIDTH_PATHS))
    figures = read_figures(folder / "run.log")
    reference = read_figures(Path(run) / "spec" / "bandwidth" / "tt" / "run.log")
    points = {}
    for name, (corner_figure, gain_figure, _) in BANDWIDTH_PATHS.items():
        for wanted, source in ((corner_figure, figures), (gain_figure, figures),
                               (corner_figure, reference)):
            if wanted not in source:
                raise InputError(f"a bandwidth log prints no {wanted}")
        megahertz = figures[corner_figure][-1]
        check_agreement(corner_figure, megahertz, reference[corner_figure][-1])
        points[name] = (megahertz, figures[gain_figure][-1] - 3)
    return curves, points


def load_psrr(run, curves_run):
    corner, seed, worst = worst_sample(Path(run) / "spec" / "psrr")
    folder = Path(curves_run) / "spec" / "psrr" / f"{corner}_sample_{seed}"
    check_agreement(f"psrr worst_db of {corner} seed {seed}",
                    one_figure(folder / "run.log", "worst_db"), worst)
    curves = read_curves(folder / "psrr.txt", ["rej_fr", "rej_lp", "cm_fr", "cm_lp"])
    return curves, (corner, seed, worst)


def load_layout(picture):
    picture = Path(picture)
    if not picture.is_file():
        raise InputError(f"layout picture {picture} is missing")
    return picture


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.3", ha="left", va="bottom")


def save(figure, path):
    """PNG with a 64-colour palette, which keeps each picture to tens of kB."""
    import matplotlib.pyplot as plt
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def draw_decision(plt, data, label, out):
    waves, shown = data
    start = shown[0]["strobe_ns"] - 6.0
    stop = shown[-1]["end_ns"] + 1.0
    time = waves["time"] * 1e9
    keep = (time >= start) & (time <= stop)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    upper.plot(time[keep], 1e3 * (waves["int_p"] - waves["int_n"])[keep], color="C0")
    upper.set_ylabel("int_p - int_n (mV)")
    lower.plot(time[keep], waves["arm_p"][keep], color="C1", label="StrongARM out_p")
    lower.plot(time[keep], waves["arm_n"][keep], color="C2", label="StrongARM out_n")
    lower.plot(time[keep], waves["dec"][keep], color="k", linestyle="--", label="dec")
    lower.set_ylabel("V")
    lower.set_xlabel("time (ns)")
    lower.legend(loc="center right", fontsize=7)
    high = waves["strobe"] > 0.5 * waves["vdd"]
    for axis in (upper, lower):
        axis.fill_between(time[keep], 0, 1, where=high[keep], color="0.9",
                          transform=axis.get_xaxis_transform(), step="mid")
        axis.grid(alpha=0.3)
    for symbol in shown:
        upper.annotate(f"bit {symbol['bit']}", (symbol["strobe_ns"] - 2.5, 0.9),
                       xycoords=("data", "axes fraction"), fontsize=7, ha="left")
    upper.set_title("Decision at the strobe, full-rate, 20 mV received (strobe shaded)", fontsize=9)
    figure.subplots_adjust(left=0.11, right=0.98, top=0.93, bottom=0.17, hspace=0.1)
    caption(figure, f"{label}, channel bench at tt, symbols {shown[0]['index']} to "
                    f"{shown[-1]['index']}. {SOURCE}.")
    save(figure, Path(out) / "dhp_decision.png")


def draw_bandwidth(plt, data, label, out):
    curves, points = data
    figure, axis = plt.subplots(figsize=(7, 4.2))
    for index, (name, (_, _, text)) in enumerate(BANDWIDTH_PATHS.items()):
        megahertz, level = points[name]
        colour = f"C{index}"
        axis.semilogx(curves["scale"], curves[name], color=colour,
                      label=f"{text}: {megahertz:.0f} MHz")
        axis.plot(megahertz * 1e6, level, "o", color=colour)
    axis.set_xlim(1e6, 20e9)
    axis.set_ylim(-20, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential gain (dB)")
    axis.set_title("Multiplier gain, other input at 100 mV DC (dots: -3 dB from 20 MHz)", fontsize=9)
    axis.legend(loc="lower left", fontsize=7)
    axis.grid(alpha=0.3, which="both")
    figure.subplots_adjust(left=0.1, right=0.98, top=0.93, bottom=0.18)
    caption(figure, f"{label}, bandwidth bench at tt. {SOURCE}.")
    save(figure, Path(out) / "dhp_bandwidth.png")


def draw_psrr(plt, data, label, out):
    curves, (corner, seed, worst) = data
    frequency = curves["scale"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.semilogx(frequency, curves["rej_fr"], color="C0", label="full-rate")
    upper.semilogx(frequency, curves["rej_lp"], color="C1", label="low-power")
    upper.axhline(PSRR_LIMIT_DB, color="r", linestyle="--", linewidth=1, label="limit 30 dB")
    upper.set_ylabel("rejection (dB)")
    upper.legend(fontsize=7, loc="upper right")
    lower.semilogx(frequency, curves["cm_fr"], color="C0")
    lower.semilogx(frequency, curves["cm_lp"], color="C1")
    lower.set_ylabel("supply to CM (dB)")
    lower.set_xlabel("frequency (Hz)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3, which="both")
    upper.set_title(f"Supply rejection of the worst seed ({corner} seed {seed}, {worst:.1f} dB)",
                    fontsize=9)
    figure.subplots_adjust(left=0.11, right=0.98, top=0.93, bottom=0.17, hspace=0.1)
    caption(figure, f"{label}, psrr bench at {corner} seed {seed}. {SOURCE}.")
    save(figure, Path(out) / "dhp_psrr.png")


def draw_trim(plt, rows, label, out):
    figure, axis = plt.subplots(figsize=(7, 3.8))
    marks = (("raw", "before trim, full-rate", "x", "0.5"),
             ("fr", "after trim, full-rate", "o", "C0"),
             ("lp", "after trim, low-power", "s", "C1"))
    for key, text, marker, colour in marks:
        points = [(r["seed"], r[key]) for r in rows if r[key] is not None]
        if points:
            seeds, values = zip(*points)
            axis.plot(seeds, values, marker, color=colour, label=text, markerfacecolor="none")
    axis.axhspan(-TRIM_LIMIT_MV, TRIM_LIMIT_MV, color="g", alpha=0.08, label="limit +-8 mV")
    axis.set_xticks([r["seed"] for r in rows])
    axis.set_xlabel("mismatch seed")
    axis.set_ylabel("flip amplitude (mV)")
    axis.set_title("Received amplitude at which the decision flips, one code a seed", fontsize=9,
                   pad=22)
    axis.legend(fontsize=7, ncol=4, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    axis.grid(alpha=0.3)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.86, bottom=0.2)
    missing = sum(r[key] is None for r in rows for key in ("raw", "fr", "lp"))
    note = f", {missing} searches out of range" if missing else ""
    caption(figure, f"{label}, trim bench at tt, {len(rows)} seeds{note}. {SOURCE}.")
    save(figure, Path(out) / "dhp_trim.png")


def draw_shift(plt, data, label, out):
    table, deviation = data
    fine = np.linspace(table[:, 0].min(), table[:, 0].max(), 121)
    figure, axis = plt.subplots(figsize=(7, 3.8))
    axis.plot(fine, [ideal(s) for s in fine], color="0.4", label="ideal, normalised template product")
    axis.plot(table[:, 0], table[:, 1], "o-", color="C0", label="measured, normalised at 0 ns")
    axis.set_xlabel("template shift (ns)")
    axis.set_ylabel("normalised correlation")
    axis.set_title(f"Correlation against template shift, full-rate (largest deviation {deviation:.2f})",
                   fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.92, bottom=0.2)
    caption(figure, f"{label}, shift bench at tt. {SOURCE}.")
    save(figure, Path(out) / "dhp_shift.png")


def draw_layout(plt, picture, label, out):
    image = plt.imread(picture)
    figure, axis = plt.subplots(figsize=(7, 4.2))
    axis.imshow(image, interpolation="antialiased")
    axis.set_axis_off()
    axis.set_title("Core layout: dhp_mult (left) and dhp_cmfb (right)", fontsize=9)
    figure.subplots_adjust(left=0.01, right=0.99, top=0.94, bottom=0.06)
    caption(figure, f"Core GDS of make layout, pictured by doc/core_picture.py. "
                    f"The {label} extracts the same layout.")
    save(figure, Path(out) / "dhp_core.png")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off run folder, holding spec/BENCH/CORNER")
    parser.add_argument("--curves", help="run folder with the bandwidth and psrr curves (default: run)")
    parser.add_argument("--stim", help="folder of the symbol plans (default: build/stim beside the run)")
    parser.add_argument("--label", default="sign-off run", help="caption naming the run")
    parser.add_argument("--curves-label", help="caption naming the curves run (default: label)")
    parser.add_argument("--layout", default=str(ROOT / "doc" / "dhp_core_layout.png"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)

    run = Path(args.run)
    curves = Path(args.curves) if args.curves else run
    stim = Path(args.stim) if args.stim else run.parent.parent / "stim"
    curves_label = args.curves_label or args.label

    # Every input is read before anything is drawn, so a bad run leaves the
    # old pictures in place.
    try:
        decision = load_decision(run, stim)
        bandwidth = load_bandwidth(run, curves)
        psrr = load_psrr(run, curves)
        trim = trim_flips(run / "spec" / "trim")
        shift = shift_table(run / "spec" / "shift" / "tt" / "post.log")
        layout = load_layout(args.layout)
    except InputError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})

    Path(args.out).mkdir(parents=True, exist_ok=True)
    draw_decision(plt, decision, args.label, args.out)
    draw_bandwidth(plt, bandwidth, curves_label, args.out)
    draw_psrr(plt, psrr, curves_label, args.out)
    draw_trim(plt, trim, args.label, args.out)
    draw_shift(plt, shift, args.label, args.out)
    draw_layout(plt, layout, args.label, args.out)
    corner, seed, worst = psrr[1]
    print(f"psrr worst sample: {corner} seed {seed}, {worst:g} dB")
    print(f"trim seeds: {len(trim)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
