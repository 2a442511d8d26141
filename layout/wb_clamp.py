#!/usr/bin/env python3
# ============================================================================
# wb_clamp.py    wb_clamp layout, output clamp
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cells import fingers, main, mos, row

PORTS  = ["AVDD", "AVSS", "CLAMP", "OUT", "VREF"]
WIDE   = {"OUT": 1.0, "VREF": 1.0}
STRIPE = 0.5


def placement(s):
    # gate inverter
    inverter_n = mos(["CLAMPB", "AVSS"], "CLAMP", s["clamp_w_in"], s["clamp_l_in"])
    inverter_p = mos(["CLAMPB", "AVDD"], "CLAMP", s["clamp_w_ip"], s["clamp_l_ip"])

    # Transmission gate, OUT and VREF stripes interleaved. The stripes are
    # narrowed to 0.5 um, which keeps the junctions on OUT near the
    # schematic's W * 0.29 um.
    count_n, count_p = round(s["clamp_nf_n"]), round(s["clamp_nf_p"])
    gate_n = fingers("OUT", "VREF", "CLAMP", count_n, s["clamp_w_n"] / count_n, s["clamp_l_n"], STRIPE)
    gate_p = fingers("OUT", "VREF", "CLAMPB", count_p, s["clamp_w_p"] / count_p, s["clamp_l_p"], STRIPE)

    rows = [row("n", "AVSS", [inverter_n, gate_n]), row("p", "AVDD", [inverter_p, gate_p])]
    return {"rows": rows, "ports": PORTS, "left": ["AVSS"], "right": ["AVDD"], "widths": WIDE}


if __name__ == "__main__":
    sys.exit(main("wb_clamp", placement))
