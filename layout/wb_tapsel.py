#!/usr/bin/env python3
# ============================================================================
# wb_tapsel.py    wb_tapsel layout, Ro tap decoder
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cells import main, mos, row

PORTS = ["AVDD", "AVSS", "GAIN_SEL1", "GAIN_SEL0", "SEL4", "SEL4_N", "SEL8", "SEL8_N",
         "SEL16", "SEL16_N"]


def placement(s):
    wn, ln, wp, lp = s["sel_w_n"], s["sel_l_n"], s["sel_w_p"], s["sel_l_p"]

    # each tap's gate and output inverter share one island
    nmos = [mos(["SEL16_N", "AVSS", "SEL16"], ["GAIN_SEL1", "SEL16_N"], wn, ln),
            mos(["SEL8_N", "NAND", "AVSS", "SEL8"], ["GAIN_SEL0", "SEL16_N", "SEL8_N"], wn, ln),
            mos(["SEL4_N", "AVSS", "SEL4", "AVSS"], ["SEL4", "GAIN_SEL1", "GAIN_SEL0"], wn, ln)]
    pmos = [mos(["SEL16_N", "AVDD", "SEL16"], ["GAIN_SEL1", "SEL16_N"], wp, lp),
            mos(["SEL8", "AVDD", "SEL8_N", "AVDD"], ["SEL8_N", "GAIN_SEL0", "SEL16_N"], wp, lp),
            mos(["SEL4", "NOR", "AVDD", "SEL4_N"], ["GAIN_SEL0", "GAIN_SEL1", "SEL4"], wp, lp)]

    rows = [row("n", "AVSS", nmos), row("p", "AVDD", pmos)]
    return {"rows": rows, "ports": PORTS, "left": ["AVSS"], "right": ["AVDD"]}


if __name__ == "__main__":
    sys.exit(main("wb_tapsel", placement))
