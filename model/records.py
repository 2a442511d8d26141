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

RAMP = "dc vdiff -12m 12m 10u\nlet y = v(out) - v(vref)\nwrdata {prefix}_ramp.txt y\n"
SWEEP = "dc vdiff -60m 60m 0.25m\nlet y = v(out) - v(vref)\nwrdata {prefix}_sweep.txt y\n"
NOISE = ("noise v(out, vref) vdiff dec 20 0.01 100k\nsetplot noise1\n"
         "wrdata {prefix}_noise.txt inoise_spectrum\n")
SPAN_V = 2 * fit.FULL_SCALE_OUT_V


def inl(x, y, span):
    """End-point and best-fit nonlinearity over |x| <= SPAN, in % of the full-scale span."""
    inside = np.abs(x) <= span * (1 + 1e-9)
    x, y = x[inside], y[inside]
    end_slope = (y[-1] - y[0]) / (x[-1] - x[0])
    end_line = y[0] + end_slope * (x - x[0])
    best_line = np.polyval(np.polyfit(x, y, 1), x)
    return (100 * float(np.max(np.abs(y - end_line))) / SPAN_V,
            100 * float(np.max(np.abs(y - best_line))) / SPAN_V)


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

    (out / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (out / "wb_fit.spice").write_text(extract.model_card(params))
    preamble = f".temp {params['temp_c']}\n.options reltol=1e-6\n.include wb_fit.spice\n"
    circuit = "N1 INP INN OUT VREF wb_fit\n"
    osdi = Path(args.osdi).resolve()
    try:
        for name, runs in (("records_ramp", RAMP), ("records_sweep", SWEEP), ("records_noise", NOISE)):
            text = extract.deck(f"wb_channel {name[8:]} record, Verilog-A model", [], preamble + circuit,
                                f"pre_osdi {osdi}\n" + runs, "records")
            extract.run(out, name, text)
        ramp = fit.read_table(out / "records_ramp.txt", 2)
        sweep = fit.read_table(out / "records_sweep.txt", 2)
        noise = fit.read_table(out / "records_noise.txt", 2)
        fs_end, fs_best = inl(ramp[:, 0], ramp[:, 1], fit.FULL_SCALE_V)
        over_end, over_best = inl(ramp[:, 0], ramp[:, 1], 12e-3)
        low_band = fit.noise_rms(noise[:, 0], noise[:, 1], 0.1, 10.0)
        audio_band = fit.noise_rms(noise[:, 0], noise[:, 1], 1.0, 1e3)
    except fit.FitError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    # transistor curve of the same corner on the model's sweep grid
    grid, curve = (np.array(values) for values in params["curve"])
    inside = np.abs(sweep[:, 0]) <= grid[-1] * (1 + 1e-9)
    channel = np.full(len(sweep), np.nan)
    channel[inside] = np.interp(sweep[inside, 0], grid, curve)
    np.savetxt(out / "transfer.txt", np.column_stack([sweep, channel]),
               header="vd_v model_v channel_v (OUT - VREF)", fmt="%.9e")
    np.savetxt(out / "linearity.txt", ramp, header="vd_v model_v (OUT - VREF)", fmt="%.9e")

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
