#!/usr/bin/env python3
# ============================================================================
# plot.py    DC transfer of the channel model for the datasheet
# ============================================================================

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots the model's DC transfer and its deviation.")
    parser.add_argument("--records", default="build/model")
    parser.add_argument("--fit", required=True, help="fit.json of the model bench")
    parser.add_argument("--out", default="doc/model_transfer.png")
    args = parser.parse_args(argv)

    records = Path(args.records)
    params = json.loads(Path(args.fit).read_text())
    mode = params["modes"]["32"]
    transfer = np.loadtxt(records / "transfer.txt")
    ramp = np.loadtxt(records / "linearity.txt")
    x_mv = 1e3 * transfer[:, 0]
    shown = np.abs(x_mv) <= 40
    index = np.round((x_mv - x_mv[0]) / (x_mv[1] - x_mv[0])).astype(int)
    points = shown & (index % 8 == 0)
    fine = (np.abs(x_mv) <= 12) & (index % 2 == 0)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 6.0), dpi=100)

    # transfer over and beyond full scale
    upper.axvspan(-10, 10, color="0.92", label="full scale")
    upper.plot(x_mv[shown], transfer[shown, 1], color="C0", label="model")
    upper.plot(x_mv[points], transfer[points, 2], "o", color="C1", markersize=3.5,
               label="transistors (ramp)")
    upper.set_xlim(-40, 40)
    upper.set_xlabel("INP - INN (mV)")
    upper.set_ylabel("OUT - VREF (V)")
    upper.set_title(f"Verilog-A model at gain 32, fitted at {params['corner']} (make model)", fontsize=10)
    upper.grid(True, color="0.8")
    upper.legend(loc="upper left", fontsize=8)

    # deviation from the straight line of the fitted gain and offset
    line = mode["gain"] * (transfer[:, 0] + mode["offset"])
    ramp_line = mode["gain"] * (ramp[:, 0] + mode["offset"])
    span = 2 * 0.32
    lower.axvspan(-10, 10, color="0.92")
    lower.plot(1e3 * ramp[:, 0], 100 * (ramp[:, 1] - ramp_line) / span, color="C0", label="model")
    lower.plot(x_mv[fine], 100 * (transfer[fine, 2] - line[fine]) / span,
               "o", color="C1", markersize=3.5, label="transistors (ramp)")
    lower.set_xlim(-12, 12)
    lower.set_xlabel("INP - INN (mV)")
    lower.set_ylabel("deviation (% of 0.64 V span)")
    lower.grid(True, color="0.8")
    lower.legend(loc="lower right", fontsize=8)

    figure.tight_layout()
    figure.savefig(args.out)
    print(f"plot: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
