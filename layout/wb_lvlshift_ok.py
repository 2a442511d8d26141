#!/usr/bin/env python3
# ============================================================================
# wb_lvlshift_ok.py    wb_lvlshift_ok layout, BIAS_OK shifter to DVDD
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cells import main, mos, row

PORTS = ["DVDD", "AVDD", "AVSS", "IN", "OUT"]


def placement(s):
    # Every PMOS sits on DVDD, so one n-well serves. AVDD reaches only the
    # gate of the lower stack device, over a channel track to its rail.
    load = mos(["Z", "DVDD"], "IN", s["ls_w_okp"], s["ls_l_okp"])
    output_p = mos(["OUT", "DVDD"], "Z", s["ls_w_dp"], s["ls_l_dp"])
    stack = mos(["Z", "MID", "AVSS"], ["IN", "AVDD"], s["ls_w_okn"], s["ls_l_okn"])
    output_n = mos(["OUT", "AVSS"], "Z", s["ls_w_dn"], s["ls_l_dn"])

    rows = [row("p", "DVDD", [load, output_p]),
            row("n", "AVSS", [output_n, stack])]
    return {"rows": rows, "ports": PORTS, "left": ["AVSS", "DVDD"], "right": ["AVDD"]}


if __name__ == "__main__":
    sys.exit(main("wb_lvlshift_ok", placement))
