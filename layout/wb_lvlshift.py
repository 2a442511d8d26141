#!/usr/bin/env python3
# ============================================================================
# wb_lvlshift.py    wb_lvlshift layout, DVDD to AVDD shifter
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cells import main, mos, row

PORTS = ["DVDD", "AVDD", "AVSS", "IN", "OUT"]


def placement(s):
    # DVDD input inverters
    inverters_p = mos(["INB", "DVDD", "INT"], ["IN", "INB"], s["ls_w_dp"], s["ls_l_dp"])
    inverters_n = mos(["INB", "AVSS", "INT"], ["IN", "INB"], s["ls_w_dn"], s["ls_l_dn"])

    # cross-coupled stage and output inverter on AVDD
    pull = mos(["XB", "AVSS", "X"], ["INT", "INB"], s["ls_w_pull"], s["ls_l_pull"])
    latch = mos(["XB", "AVDD", "X"], ["X", "XB"], s["ls_w_latch"], s["ls_l_latch"])
    output_n = mos(["OUT", "AVSS"], "XB", s["ls_w_on"], s["ls_l_on"])
    output_p = mos(["OUT", "AVDD"], "XB", s["ls_w_op"], s["ls_l_op"])

    rows = [row("p", "DVDD", [inverters_p]),
            row("n", "AVSS", [inverters_n, pull, output_n]),
            row("p", "AVDD", [latch, output_p])]
    return {"rows": rows, "ports": PORTS, "left": ["AVSS", "DVDD"], "right": ["AVDD"]}


if __name__ == "__main__":
    sys.exit(main("wb_lvlshift", placement))
