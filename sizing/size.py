#!/usr/bin/env python3
# ============================================================================
# size.py    device sizes from the gm/ID tables
# ============================================================================
"""Write cells/wb_sizes.spice from the gm/ID tables of sizing/tables.py.

Each device is given by its intent: a drain current with an inversion level
(gm/ID), or a gate area set by flicker noise, or a plain switch size.
"""

import argparse
import csv
import math
import sys
from pathlib import Path

GRID_UM = 0.01

# ----------------------------------------------------------------------------
# Table access
# ----------------------------------------------------------------------------

def load_table(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"size: table not found: {path}")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "cgg_per_w", "flicker_1hz_um2"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise SystemExit(f"size: {path} lacks the columns {sorted(needed)}")
        for line_number, row in enumerate(reader, start=2):
            try:
                values = {key: float(row[key]) for key in needed}
            except (TypeError, ValueError):
                raise SystemExit(f"size: {path}:{line_number}: unreadable row")
            if not all(math.isfinite(value) for value in values.values()):
                raise SystemExit(f"size: {path}:{line_number}: value not finite")
            rows.setdefault(values["l_um"], []).append(values)
    if not rows:
        raise SystemExit(f"size: {path} holds no rows")
    for length in rows:
        rows[length].sort(key=lambda row: row["vgs"])
    return rows


def strong_side(rows):
    """Rows from the gm/ID peak upwards in VGS, where gm/ID falls monotonically."""
    peak = max(range(len(rows)), key=lambda index: (rows[index]["gm_id"], index))
    side = [rows[peak]]
    for row in rows[peak + 1:]:
        if row["gm_id"] < side[-1]["gm_id"] and row["id_per_w"] > side[-1]["id_per_w"]:
            side.append(row)
    return side


def density_at(rows, gm_id):
    """ID/W (A/um) at one gm/ID, interpolated in log(ID/W)."""
    side = strong_side(rows)
    if not side[-1]["gm_id"] <= gm_id <= side[0]["gm_id"]:
        raise ValueError(f"gm/ID {gm_id} outside {side[-1]['gm_id']:.3g} to {side[0]['gm_id']:.3g}")
    for upper, lower in zip(side, side[1:]):
        if lower["gm_id"] <= gm_id <= upper["gm_id"]:
            span = upper["gm_id"] - lower["gm_id"]
            share = (upper["gm_id"] - gm_id) / span if span else 0.0
            low = math.log(upper["id_per_w"])
            high = math.log(lower["id_per_w"])
            return math.exp(low + share * (high - low))
    raise ValueError(f"gm/ID {gm_id} not bracketed")


def density(table, length, gm_id):
    """ID/W at any length inside the table, interpolated in log(L)."""
    lengths = sorted(table)
    if not lengths[0] <= length <= lengths[-1]:
        raise ValueError(f"L = {length} um outside the table ({lengths[0]} to {lengths[-1]})")
    if length in table:
        return density_at(table[length], gm_id)
    shorter = max(value for value in lengths if value < length)
    longer = min(value for value in lengths if value > length)
    share = math.log(length / shorter) / math.log(longer / shorter)
    low = math.log(density_at(table[shorter], gm_id))
    high = math.log(density_at(table[longer], gm_id))
    return math.exp(low + share * (high - low))


def snap(value):
    return max(GRID_UM, round(value / GRID_UM) * GRID_UM)

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# name, table, L (um), rule, value, current (A) and reason.
#   gmid:   W = ID / (ID/W at gm/ID)
#   area:   W = gate area / L, the area set by flicker noise or matching
#   width:  W as given, for switches and fixed-ratio parts

DEVICES = [
    # wb_ota
    ("ota_in",    "nfet_01v8", 10, "area",  3000, 1.0e-6, "input pair, gate area from the flicker budget"),
    ("ota_tail",  "nfet_01v8", 20, "width",    6, 1.5e-6, "three VBN units, below the folding current"),
    ("ota_fold",  "pfet_01v8", 20, "width",   32, 2.0e-6, "four VBP units, two in series"),
    ("ota_pc",    "pfet_01v8",  2, "width",   20, 1.25e-6, "VCP unit density at the branch current"),
    ("ota_nc",    "nfet_01v8",  2, "width",    8, 1.25e-6, "below VCN unit density, room for the mirror under GP"),
    ("ota_mir",   "nfet_01v8", 20, "width",    5, 1.25e-6, "three in series, flicker falls with L squared"),
    ("ota_keep",  "nfet_01v8", 0.5, "width",   2, 0.0,    "wake-up keeper, off once VBP has settled"),
    # wb_core
    ("core_mp",   "pfet_01v8",  5, "width",   98, 2.5e-6, "weak inversion, holds GP above the OTA output stack at 1.62 V"),
    ("core_mpc",  "pfet_01v8",  2, "width",   40, 2.5e-6, "five VCP units"),
    ("core_sink", "nfet_01v8", 20, "width",   10, 2.5e-6, "five VBN units"),
    ("core_snc",  "nfet_01v8",  2, "width",   10, 2.5e-6, "five VCN units"),
    ("core_mn",   "nfet_01v8", 20, "width",   10, 2.5e-6, "mirror, matched to the sinks"),
    ("core_mnc",  "nfet_01v8",  2, "width",   10, 2.5e-6, "five VCN units"),
    ("core_sw",   "pfet_01v8", 0.5, "width",   1, 0.0,    "power-down switch"),
    ("core_stp",  "pfet_01v8", 0.15, "width", 10, 2.8e-6, "tap steering, near 1 kOhm at the top of the swing at 1.62 V"),
    ("core_stn",  "nfet_01v8", 0.15, "width",  4, 2.8e-6, "tap steering, strong at the bottom of the swing"),
    ("core_snn",  "nfet_01v8", 0.15, "width",  8, 6e-6,   "tap sense, near threshold at 0.9 V at ss_000C_1v62"),
    ("core_snp",  "pfet_01v8", 0.15, "width", 48, 6e-6,   "tap sense, 8 kOhm at ss_000C_1v62, so the clamp holds the tap within 50 mV at 6 uA"),
    # wb_bias
    ("bias_ref",  "nfet_01v8",  4, "width",   80, 0.5e-6, "reference pair unit, weak inversion"),
    ("bias_pu",   "pfet_01v8", 20, "width", 3.58, 0.5e-6, "PMOS mirror at VBP unit density"),
    ("bias_bpd",  "pfet_01v8", 20, "width", 3.58, 0.5e-6, "VBP diode units"),
    ("bias_nu",   "nfet_01v8", 20, "width", 1.93, 0.5e-6, "VBN diode, unit current at a 0.3 V drain"),
    ("bias_cpd",  "pfet_01v8", 20, "width",  1.2, 0.25e-6, "VCP diode stack"),
    ("bias_cps",  "nfet_01v8",  4, "width",   40, 0.25e-6, "VCP feed, half the reference"),
    ("bias_cnd",  "nfet_01v8", 20, "width",  0.5, 0.2e-6, "VCN diode stack"),
    ("bias_cnf",  "pfet_01v8", 20, "width",  1.6, 0.3e-6, "VCN feed, room for the degenerated OTA mirror"),
    ("bias_bst",  "nfet_01v8",  4, "width",    4, 4.0e-6, "VBP slew boost"),
    ("bias_cbst", "nfet_01v8",  4, "width",    1, 1.0e-6, "VCP slew boost"),
    ("bias_swn",  "nfet_01v8", 0.15, "width",  1, 0.0,    "power-down switch"),
    ("bias_swp",  "pfet_01v8", 0.15, "width",  1, 0.0,    "power-down switch"),
    ("bias_logn", "nfet_01v8", 0.5, "width", 0.42, 0.0,   "logic, low leakage"),
    ("bias_logp", "pfet_01v8", 0.5, "width", 0.84, 0.0,   "logic, low leakage"),
    ("bias_supu", "pfet_01v8", 20, "width", 0.42, 40e-9,  "start-up pull-up, eight in series"),
    ("bias_sus",  "nfet_01v8",  2, "width",   20, 0.5e-6, "start-up sense"),
    ("bias_inj",  "nfet_01v8",  1, "width", 0.42, 0.0,    "start-up injector"),
    ("bias_okp",  "pfet_01v8", 20, "width",  0.9, 0.12e-6, "VBP copy for BIAS_OK"),
    ("bias_okn",  "nfet_01v8", 20, "width",  0.5, 0.06e-6, "VBN sink for BIAS_OK, two in series"),
    ("bias_cmpi", "nfet_01v8",  2, "width",    2, 60e-9,  "supply comparator pair, little drain coupling from T"),
    ("bias_cmpl", "pfet_01v8",  4, "width",    1, 30e-9,  "supply comparator mirror unit"),
    ("bias_cmps", "nfet_01v8",  4, "width",    5, 30e-9,  "supply comparator feed from N"),
    ("bias_cmpt", "nfet_01v8",  1, "width",    1, 30e-9,  "supply comparator tail unit, two in the tail"),
    ("bias_dsw",  "nfet_01v8",  1, "width", 0.42, 0.0,    "divider switch"),
    # wb_lvlshift and wb_lvlshift_ok
    ("ls_dn",     "nfet_01v8", 0.15, "width", 0.42, 0.0,  "DVDD inverter"),
    ("ls_dp",     "pfet_01v8", 0.35, "width", 0.84, 0.0,  "DVDD inverter, off the minimum length"),
    ("ls_pull",   "nfet_01v8", 0.5, "width",     2, 0.0,  "flips the latch at 1.62 V against 1.98 V"),
    ("ls_latch",  "pfet_01v8",  1, "width",   0.42, 0.0,  "weak latch"),
    ("ls_on",     "nfet_01v8", 0.5, "width",  0.84, 0.0,  "AVDD output inverter"),
    ("ls_op",     "pfet_01v8", 0.5, "width",  1.68, 0.0,  "AVDD output inverter"),
    ("ls_okn",    "nfet_01v8", 0.5, "width",     1, 0.0,  "BIAS_OK pull-down stack"),
    ("ls_okp",    "pfet_01v8",  4, "width",   0.42, 0.0,  "weak BIAS_OK load"),
    # wb_clamp
    ("sel_n",     "nfet_01v8", 0.5, "width",  0.42, 0.0,  "tap decoder, low leakage"),
    ("sel_p",     "pfet_01v8", 0.5, "width",  0.84, 0.0,  "tap decoder, low leakage"),
    ("clamp_in",  "nfet_01v8", 0.5, "width",  0.84, 0.0,  "gate inverter"),
    ("clamp_ip",  "pfet_01v8", 0.5, "width",  1.68, 0.0,  "gate inverter"),
    ("clamp_n",   "nfet_01v8", 0.15, "width",   96, 6e-6, "within 10 mV at 6 uA at ss_000C_1v62"),
    ("clamp_p",   "pfet_01v8", 0.15, "width",  288, 6e-6, "within 10 mV at 6 uA at ss_000C_1v62"),
]

# Passives and finger counts: name, value and reason.
FIXED = [
    ("ota_nf_in",   15,    "20 um fingers"),
    ("core_w_res",  0.69,  "res_high_po unit width"),
    ("core_l_res",  105,   "50 kOhm unit"),
    ("ota_w_deg",   0.69,  "res_high_po unit width"),
    ("ota_l_deg",   105,   "50 kOhm unit, fold source and mirror degeneration"),
    ("core_w_cc",   27.29, "Miller capacitor unit, twelve give the 18.1 pF of a 95 um plate, common-mode margin with low passives"),
    ("core_l_cc",   27.29, "Miller capacitor unit, square, within the 30 um MIM limit of the kit"),
    ("core_n_cc",   12,    "Miller capacitor units, 3 x 4, read by the layout"),
    ("core_l_rz",   125,   "nulling resistor, about 60 kOhm, best common-mode margin at ss with low passives"),
    ("core_w_ck",   23.21, "cascode-node capacitor unit, nine give the 9.9 pF of a 70 um plate, little load on GP in differential mode"),
    ("core_l_ck",   23.21, "cascode-node capacitor unit, square, within the 30 um MIM limit of the kit"),
    ("core_n_ck",   9,     "cascode-node capacitor units, 3 x 3, read by the layout"),
    ("bias_nf_ref", 8,     "10 um fingers"),
    ("bias_w_res",  0.69,  "res_high_po unit width"),
    ("bias_l_res",  105,   "50 kOhm unit"),
    ("bias_w_kick", 10,    "start-up kick capacitor, about 210 fF, three times the drawn SU node"),
    ("bias_l_kick", 10,    "start-up kick capacitor, square"),
    ("bias_w_div",  0.35,  "divider segment width"),
    ("bias_l_div",  1380,  "divider segment, about 1.3 MOhm"),
    ("clamp_nf_n",  12,    "8 um fingers"),
    ("clamp_nf_p",  36,    "8 um fingers"),
]


def param_names(name):
    block, part = name.split("_", 1)
    return f"{block}_w_{part}", f"{block}_l_{part}"


def width_of(device, tables):
    name, table, length, rule, value, current, _ = device
    if rule == "gmid":
        return snap(current / density(tables[table], length, value))
    if rule == "area":
        return snap(value / length)
    if rule == "width":
        return snap(value)
    raise ValueError(f"{name}: unknown rule {rule}")


def render(devices, tables, generator):
    lines = [
        "* " + "=" * 76,
        "* wb_sizes.spice    generated device sizes",
        "* " + "=" * 76,
        f"* Generated by {generator} from the gm/ID tables; do not edit by hand.",
        "",
    ]
    for device in devices:
        name, table, length, rule, value, current, reason = device
        width = width_of(device, tables)
        w_name, l_name = param_names(name)
        lines.append(f".param {w_name:<11} = {width:<8.4g} {l_name:<11} = {length:<6g}"
                     f" $ {rule} {value:g}, {reason}")
    lines.append("")
    for name, value, reason in FIXED:
        lines.append(f".param {name:<11} = {value:<8g} $ {reason}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--out", default="cells/wb_sizes.spice")
    args = parser.parse_args(argv)
    tables = {kind: load_table(Path(args.tables) / f"{kind}.csv")
              for kind in ("nfet_01v8", "pfet_01v8")}
    try:
        text = render(DEVICES, tables, "sizing/size.py")
    except ValueError as error:
        raise SystemExit(f"size: {error}")
    Path(args.out).write_text(text)
    print(f"size: wrote {args.out} ({len(DEVICES)} devices)")


if __name__ == "__main__":
    sys.exit(main())
