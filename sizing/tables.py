#!/usr/bin/env python3
# ============================================================================
# tables.py    gm/ID tables of the kit's 1.8 V devices
# ============================================================================
"""Sweep nfet_01v8 and pfet_01v8 in ngspice and write gm/ID tables.

Each row holds one gate bias at one length: gm/ID, ID/W, gm/gds, Cgg/W and the
input-referred flicker density at 1 Hz for one square micrometre of gate.
"""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

KITS = {"sky130": "sky130A/libs.tech/combined/sky130.lib.spice"}
DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "polarity": 1},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "polarity": -1},
}
LENGTHS_UM = [0.5, 1, 2, 4, 8, 15, 20]
WIDTH_UM = 10.0
VDS = 0.6
VGS_STEPS = [round(0.20 + 0.025 * k, 3) for k in range(45)]
COLUMNS = ["l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "cgg_per_w", "flicker_1hz_um2"]


def library_path(kit, pdk_root):
    if kit not in KITS:
        raise SystemExit(f"tables: unknown kit '{kit}' (known: {', '.join(KITS)})")
    path = Path(pdk_root) / KITS[kit]
    if not path.is_file():
        raise SystemExit(f"tables: model library not found: {path}")
    return path


def deck(device, library, corner, temp, out):
    model = DEVICES[device]["model"]
    sign = DEVICES[device]["polarity"]
    lines = [
        f"{device} gm/ID sweep",
        f".lib {library} {corner}",
        f".temp {temp}",
        f".param length=1 width={WIDTH_UM}",
        f"XM d g 0 0 {model} W={{width}} L={{length}} nf=1"
        " ad={width*0.29} as={width*0.29} pd={2*width+0.58} ps={2*width+0.58}",
        f"Vd dd 0 {sign * VDS}",
        "Vmeas dd d 0",
        "Vg g 0 0 ac 1",
        "Hout out 0 Vmeas 1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    inner = "m.xm.m" + model
    for length in LENGTHS_UM:
        lines += [f"alterparam length={length}", "reset"]
        for vgs in VGS_STEPS:
            vg = sign * vgs
            lines += [
                f"alter vg dc = {vg}",
                "op",
                f"let idw = abs(@{inner}[id]) / {WIDTH_UM}",
                f"let gmid = @{inner}[gm] / abs(@{inner}[id])",
                f"let gmgds = @{inner}[gm] / @{inner}[gds]",
                f"let cggw = abs(@{inner}[cgg]) / {WIDTH_UM}",
                f"echo tablerow {length} {vgs} $&idw $&gmid $&gmgds $&cggw",
                "noise v(out) vg dec 1 1 1",
                f"let sv = inoise_spectrum^2 * {WIDTH_UM} * {length}",
                "echo tablenoise $&sv",
                "destroy all",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log_text):
    rows = []
    pending = None
    for line in log_text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("tablerow", "tablenoise"):
            continue
        expected = len(COLUMNS) - 1 if fields[0] == "tablerow" else 1
        if len(fields) - 1 != expected or (fields[0] == "tablenoise") != (pending is not None):
            raise ValueError(f"garbled table line: {line!r}")
        values = [float(field) for field in fields[1:]]
        if fields[0] == "tablerow":
            pending = values
        else:
            rows.append(pending + values)
            pending = None
    if pending is not None:
        raise ValueError("table row without its noise figure")
    if not rows:
        raise ValueError("no table rows in the ngspice output")
    return rows


def run(device, kit, pdk_root, corner, temp, outdir):
    library = library_path(kit, pdk_root)
    with tempfile.TemporaryDirectory(prefix="tables-") as work:
        path = Path(work) / f"{device}.sp"
        path.write_text(deck(device, library, corner, temp, outdir))
        proc = subprocess.run(["ngspice", "-b", str(path)], cwd=work,
                              capture_output=True, text=True)
    if proc.returncode != 0:
        sys.stderr.write(proc.stdout[-2000:] + proc.stderr[-2000:])
        raise SystemExit(f"tables: ngspice failed on {device}")
    rows = parse(proc.stdout)
    expected = len(LENGTHS_UM) * len(VGS_STEPS)
    if len(rows) != expected:
        raise SystemExit(f"tables: {device} gave {len(rows)} rows, expected {expected}")
    target = Path(outdir) / f"{device}.csv"
    with open(target, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    os.makedirs(args.out, exist_ok=True)
    library_path(args.kit, pdk_root)
    for device in DEVICES:
        print(f"tables: {run(device, args.kit, pdk_root, args.corner, args.temp, args.out)}")


if __name__ == "__main__":
    main()
