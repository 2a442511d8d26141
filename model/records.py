#!/usr/bin/env python3
# ============================================================================
# records.py    long model runs: linearity ramp and noise
# ============================================================================

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import extract
import fit

# The ramp runs to 1.2 times full scale in 2,400 steps, and the sweep over
# the transistor curve on its own grid.
RAMP = ("dc vdiff {ramp_low:.6g} {ramp_high:.6g} {ramp_step:.6g}\nlet y = v(out) - v(vref)\n"
        "wrdata {prefix}_ramp.txt y\n")
SWEEP = ("dc vdiff {sweep_low:.6g} {sweep_high:.6g} {sweep_step:.6g}\nlet y = v(out) - v(vref)\n"
         "wrdata {prefix}_sweep.txt y\n")
NOISE = ("noise v(out, vref) vdiff dec 20 0.01 100k\nsetplot noise1\n"
         "wrdata {prefix}_noise.txt inoise_spectrum\n")


def inl(x, y, span, out_span=2 * fit.full_scale_out(32)):
    """End-point and best-fit nonlinearity over |x| <= SPAN, in % of OUT_SPAN."""
    inside = np.abs(x) <= span * (1 + 1e-9)
    x, y = x[inside], y[inside]
    end_slope = (y[-1] - y[0]) / (x[-1] - x[0])
    end_line = y[0] + end_slope * (x - x[0])
    best_line = np.polyval(np.polyfit(x, y, 1), x)
    return (100 * float(np.max(np.abs(y - end_line))) / out_span,
            100 * float(np.max(np.abs(y - best_line))) / out_span)


def model_run(out, osdi, params, kind, runs, setting):
    prefix = "records" if setting == 32 else f"records_{setting}"
    full_scale = fit.FULL_SCALE_V[setting]
    scale = extract.sweep_scale(setting)
    text = extract.deck(f"wb_channel {kind} record at gain {setting}, Verilog-A model", [],
                        extract.model_preamble(params) + extract.MODEL, f"pre_osdi {osdi}\n" + runs,
                        prefix, setting,
                        ramp_low=-1.2 * full_scale, ramp_high=1.2 * full_scale, ramp_step=full_scale / 1000,
                        sweep_low=-extract.SWEEP_V * scale, sweep_high=extract.SWEEP_V * scale,
                        sweep_step=extract.GRID_STEP_V * scale)
    extract.run(out, f"{prefix}_{kind}", text)
    return fit.read_table(out / f"{prefix}_{kind}.txt", 2)


def transfer_record(sweep, mode):
    """Model sweep beside the transistor curve of the same corner on its grid."""
    grid, curve = (np.array(values) for values in mode["curve"])
    inside = np.abs(sweep[:, 0]) <= grid[-1] * (1 + 1e-9)
    channel = np.full(len(sweep), np.nan)
    channel[inside] = np.interp(sweep[inside, 0], grid, curve)
    return np.column_stack([sweep, channel])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the fitted model over long records.")
    parser.add_argument("--fit", required=True, help="fit.json of the model bench")
    parser.add_argument("--osdi", required=True)
    parser.add_argument("--out", default="build/model")
    args = parser.parse_args(argv)

    fit_path = Path(args.fit).resolve()
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        params = json.loads(fit_path.read_text())
    except (OSError, ValueError) as error:
        print(f"records: cannot read {fit_path}: {error}", file=sys.stderr)
        return 1

    try:
        card = extract.model_card(params)
    except KeyError as missing:
        print(f"records: {fit_path} has no {missing.args[0]}; run the model bench again", file=sys.stderr)
        return 1

    (out / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (out / "wb_fit.spice").write_text(card)
    osdi = Path(args.osdi).resolve()
    try:
        ramp = model_run(out, osdi, params, "ramp", RAMP, 32)
        sweep = model_run(out, osdi, params, "sweep", SWEEP, 32)
        noise = model_run(out, osdi, params, "noise", NOISE, 32)
        ramp_128 = model_run(out, osdi, params, "ramp", RAMP, 128)
        sweep_128 = model_run(out, osdi, params, "sweep", SWEEP, 128)
        fs_end, fs_best = inl(ramp[:, 0], ramp[:, 1], fit.FULL_SCALE_V[32])
        over_end, over_best = inl(ramp[:, 0], ramp[:, 1], 12e-3)
        span_128 = 2 * fit.full_scale_out(128)
        fs_end_128, fs_best_128 = inl(ramp_128[:, 0], ramp_128[:, 1], fit.FULL_SCALE_V[128], span_128)
        low_band = fit.noise_rms(noise[:, 0], noise[:, 1], 0.1, 10.0)
        audio_band = fit.noise_rms(noise[:, 0], noise[:, 1], 1.0, 1e3)
    except fit.FitError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    header = "vd_v model_v channel_v (OUT - VREF)"
    np.savetxt(out / "transfer.txt", transfer_record(sweep, params["modes"]["32"]), header=header, fmt="%.9e")
    np.savetxt(out / "transfer_128.txt", transfer_record(sweep_128, params["modes"]["128"]), header=header,
               fmt="%.9e")
    np.savetxt(out / "linearity.txt", ramp, header="vd_v model_v (OUT - VREF)", fmt="%.9e")
    np.savetxt(out / "linearity_128.txt", ramp_128, header="vd_v model_v (OUT - VREF)", fmt="%.9e")

    try:
        shown_path = fit_path.relative_to(extract.ROOT)
    except ValueError:
        shown_path = fit_path
    source = f"Verilog-A model, parameters fitted at {params['corner']} ({shown_path})"
    figures = [
        ("inl_end_fs_pct", fs_end, "end-point INL over +-10 mV, % of the 0.64 V span"),
        ("inl_best_fs_pct", fs_best, "best-fit INL over +-10 mV, % of the 0.64 V span"),
        ("inl_end_12mv_pct", over_end, "end-point INL over +-12 mV, % of the 0.64 V span"),
        ("inl_best_12mv_pct", over_best, "best-fit INL over +-12 mV, % of the 0.64 V span"),
        ("inl_end_fs_128_pct", fs_end_128, "end-point INL at gain 128 over +-1.8 mV, % of the 0.46 V span"),
        ("inl_best_fs_128_pct", fs_best_128, "best-fit INL at gain 128 over +-1.8 mV, % of the 0.46 V span"),
        ("noise_0p1_10hz_uvrms", 1e6 * low_band, "input-referred noise 0.1 Hz to 10 Hz, 5 kOhm bridge included"),
        ("noise_1_1khz_uvrms", 1e6 * audio_band, "input-referred noise 1 Hz to 1 kHz, 5 kOhm bridge included"),
    ]
    lines = [f"# from the {source}"]
    lines += [f"{name:22s} = {value:10.5g}    # {about}" for name, value, about in figures]
    (out / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
