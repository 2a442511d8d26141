#!/usr/bin/env python3
# ============================================================================
# plot.py    typical curves of the datasheet from bench runs
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

ROOT = Path(__file__).resolve().parents[2]
# "name = number", and the measure lines that carry their window after it
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s+(from|at)=.*)?\s*$")
CURVE = re.compile(r"^curve (\w+)_(-?\d+)_([pn]): f_unity_hz = (\S+) pm_deg = (\S+)")

NOISE_CORNERS = ["tt_027C_1v80", "ff_085C_1v98_rc_high"]
WAKE_CORNERS  = ["tt_027C_1v80", "ss_000C_1v62"]
LOOP_CORNERS  = ["tt_027C_1v80", "ss_000C_1v62_rc_low"]
CMRR_CORNERS  = ["tt_027C_1v80", "ff_085C_1v98"]
CORNER_TEMP   = {"tt_027C_1v80": 27, "ff_085C_1v98": 85}
CMRR_SAMPLES  = 3

COLORS = {
    "tt_027C_1v80":         "tab:blue",
    "ss_000C_1v62":         "tab:red",
    "ss_000C_1v62_rc_low":  "tab:red",
    "ff_085C_1v98":         "tab:green",
    "ff_085C_1v98_rc_high": "tab:green",
}

SIZE = (8.0, 5.0)
DPI  = 100


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def run_folder(runs, bench, corner, out=None):
    folder = runs / (out or bench) / "spec" / bench / corner
    if not folder.is_dir():
        sys.exit(f"plot: no run in {folder}; run make plots")
    return folder


def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {name: data[:, column] for column, name in enumerate(names)}


def read_figures(folder):
    figures = {}
    for line in (folder / "run.log").read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def title(figure, quantity, bench, corners):
    figure.suptitle(
        f"{quantity}\n{bench} bench at {' and '.join(corners)}, "
        "extracted wb_core, from make plots",
        fontsize=9,
    )


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)

    # A palette of 128 colours keeps each picture well under 100 kB.
    with Image.open(path) as picture:
        picture = picture.convert("RGB").quantize(colors=128)
    picture.save(path, optimize=True)
    print(f"plot: wrote {path} ({path.stat().st_size // 1024} kB)")


# ----------------------------------------------------------------------------
# Input-referred noise density
# ----------------------------------------------------------------------------

def plot_noise(runs, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in NOISE_CORNERS:
        folder = run_folder(runs, "noise", corner)
        table = read_table(folder / "noise_density.txt")
        rms = read_figures(folder)["vn_in_uvrms"]
        axis.loglog(table["frequency"], table["in_nv"], color=COLORS[corner],
                    label=f"{corner}, {rms:.2f} uVrms from 1 Hz to 1 kHz")

    axis.axvline(1e3, color="gray", linestyle=":", linewidth=1)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input-referred noise (nV/\u221aHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    title(figure, "Input-referred noise density, bridge arms of 5 kOhm included",
          "noise", NOISE_CORNERS)
    figure.tight_layout()
    save(figure, out / "typical_noise.png")


# ----------------------------------------------------------------------------
# Wake-up waveform
# ----------------------------------------------------------------------------

def plot_wakeup(runs, out):
    figure, (logic, step, zoom) = plt.subplots(
        3, 1, sharex=True, figsize=SIZE, gridspec_kw={"height_ratios": [1.2, 1, 1]})
    styles = ["-", "--"]

    for style, corner in zip(styles, WAKE_CORNERS):
        folder = run_folder(runs, "channel", corner)
        table = read_table(folder / "wakeup.txt")
        figures = read_figures(folder)
        time = table["time"] * 1e6
        supply = table["en"].max()
        color = COLORS[corner]

        # logic levels stacked, each scaled to DVDD
        for offset, name in enumerate(["en", "clamp", "ready"]):
            logic.plot(time, table[name] / supply + 1.5 * offset, color=color,
                       linestyle=style, linewidth=1)

        # the first wake-up of the channel bench, EN rising at 5 us
        final = figures["final_a"] * 1e3
        band = 0.005 * abs(final)
        wake = figures["t_wake_us"] + 5
        ready = figures["t_ready_a"] * 1e6
        label = f"{corner}, wake {figures['t_wake_us']:.1f} us, READY {ready - 5:.1f} us"
        step.plot(time, table["step_mv"], color=color, linestyle=style, linewidth=1, label=label)
        zoom.plot(time, table["step_mv"] - final, color=color, linestyle=style, linewidth=1)
        for axis in (step, zoom):
            axis.axvline(wake, color=color, linestyle=":", linewidth=1)
            axis.axvline(ready, color=color, linestyle="-.", linewidth=0.8)

    zoom.axhspan(-band, band, color="gray", alpha=0.2)

    logic.set_yticks([0.5, 2.0, 3.5], ["EN", "CLAMP", "READY"])
    logic.set_ylim(-0.2, 4.7)
    step.set_ylabel("OUT \u2212 VREF\n(mV)", fontsize=8)
    step.legend(fontsize=7, loc="lower right")
    zoom.set_ylabel("from final\n(mV)", fontsize=8)
    zoom.set_ylim(-5, 5)
    zoom.set_xlabel("Time (us); EN rises at 5 us; dotted: wake time, dash-dot: READY; band: 0.5 % of the final step")
    zoom.set_xlim(0, 80)
    for axis in (logic, step, zoom):
        axis.grid(True, alpha=0.3)
    title(figure, "Wake-up by EN with +10 mV on the bridge after a long off time",
          "channel", WAKE_CORNERS)
    figure.tight_layout()
    save(figure, out / "typical_wakeup.png")


# ----------------------------------------------------------------------------
# Loop gain in common and differential mode
# ----------------------------------------------------------------------------

def loop_curves(folder):
    curves = []
    for line in (folder / "run.log").read_text().splitlines():
        match = CURVE.match(line)
        if match:
            mode, input_mv, side, f_unity, margin = match.groups()
            curves.append((mode, int(input_mv), side, float(f_unity), float(margin)))
    return curves


def plot_loop(runs, out):
    figure, axes = plt.subplots(2, 2, sharex=True, figsize=SIZE)
    modes = [("cm", "common mode (loops in phase)"), ("dm", "differential mode (antiphase)")]

    for corner in LOOP_CORNERS:
        folder = run_folder(runs, "loop", corner)
        curves = loop_curves(folder)
        color = COLORS[corner]
        for column, (mode, name) in enumerate(modes):

            # the lowest margin over the inputs and sides, as the row takes it
            _, input_mv, side, f_unity, margin = min(
                (curve for curve in curves if curve[0] == mode), key=lambda curve: curve[4])
            table = read_table(folder / f"loop_{mode}_{input_mv}_{side}.txt")
            keep = table["frequency"] >= 1
            frequency = table["frequency"][keep]
            magnitude, phase = axes[0, column], axes[1, column]
            label = f"{corner}, {'INP' if side == 'p' else 'INN'} side, {input_mv:+d} mV"
            magnitude.semilogx(frequency, table["mag_db"][keep], color=color, label=label)
            phase.semilogx(frequency, table["phase_deg"][keep], color=color)

            magnitude.plot([f_unity], [0], "o", color=color, markersize=4)
            phase.vlines(f_unity, -180, margin - 180, color=color, linewidth=2)
            first = corner == LOOP_CORNERS[0]
            phase.annotate(f"PM {margin:.1f}\u00b0", (f_unity, margin - 180),
                           xytext=(-4, -14) if first else (4, 4), ha="right" if first else "left",
                           textcoords="offset points", color=color, fontsize=8)
            magnitude.set_title(name, fontsize=8)

    for column in range(2):
        magnitude, phase = axes[0, column], axes[1, column]
        magnitude.axhline(0, color="gray", linewidth=0.8)
        phase.axhline(-180, color="gray", linewidth=0.8)
        magnitude.set_ylim(-60, 110)
        phase.set_ylim(-540, 10)
        phase.set_yticks([-540, -360, -180, 0])
        phase.set_xlabel("Frequency (Hz)")
        magnitude.legend(fontsize=7, loc="lower left")
        for axis in (magnitude, phase):
            axis.grid(True, which="both", alpha=0.3)
    axes[0, 0].set_ylabel("|T| (dB)")
    axes[1, 0].set_ylabel("Phase of T (deg)")
    title(figure, "Loop gain of the buffer loops, Tian probe, lowest margin of -5, 0 and +5 mV",
          "loop", LOOP_CORNERS)
    figure.tight_layout()
    save(figure, out / "typical_loop_gain.png")


# ----------------------------------------------------------------------------
# CMRR against frequency
# ----------------------------------------------------------------------------

def plot_cmrr(runs, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CMRR_CORNERS:
        color = COLORS[corner]
        runs_of_corner = [("cmrr_nominal", corner, "nominal devices", 2.0, "--")]
        # The cmrr row runs at two temperatures, so the samples were run at
        # the corner's own temperature and their folders carry it.
        temp = f"{CORNER_TEMP[corner]:.1f}"
        runs_of_corner += [(f"cmrr_{corner}", f"{corner}_temp_{temp}_sample_{sample}", f"sample {sample}", 1.0, "-")
                           for sample in range(1, CMRR_SAMPLES + 1)]
        for out_name, folder_name, name, width, style in runs_of_corner:
            folder = run_folder(runs, "cmrr", folder_name, out_name)
            table = read_table(folder / "cmrr_sweep.txt")
            at_50hz = read_figures(folder)["cmrr_50hz_db"]
            axis.semilogx(table["frequency"], table["cmrr_db"], color=color, linestyle=style,
                          linewidth=width, label=f"{corner}, {name}: {at_50hz:.1f} dB at 50 Hz")

    axis.plot([50], [70], "kv", markersize=6, label="limit, at least 70 dB at 50 Hz")
    axis.axvline(50, color="gray", linestyle=":", linewidth=1)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("CMRR (dB)")
    axis.set_ylim(40, 170)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="upper right", ncol=2)
    title(figure, f"CMRR, nominal devices and mismatch samples 1 to {CMRR_SAMPLES} (seeds 1 to {CMRR_SAMPLES})",
          "cmrr", CMRR_CORNERS)
    figure.tight_layout()
    save(figure, out / "typical_cmrr.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the typical curves from runs of the sign-off benches.")
    parser.add_argument("--runs", default=str(ROOT / "build" / "plots"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    runs, out = Path(args.runs), Path(args.out)

    plot_noise(runs, out)
    plot_wakeup(runs, out)
    plot_loop(runs, out)
    plot_cmrr(runs, out)


if __name__ == "__main__":
    sys.exit(main())
