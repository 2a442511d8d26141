#!/usr/bin/env python3
# ============================================================================
# extract.py    model parameters from this corner's block runs
# ============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit

ROOT = Path(__file__).resolve().parent.parent
SOURCE_OHMS = 5e3
CLOAD = 2e-12
SWEEP_V = 60e-3
GRID_STEP_V = 0.25e-3
RAMP_S = 10e-3

# GAIN_SEL1 and GAIN_SEL0 of each gain setting
SELECT = {32: (0, 0), 64: (0, 1), 128: (1, 0)}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# The differential source drives both arms through VCVS halves around a 0.9 V
# common mode, so one source can be swept, stepped and used as the noise input.
# Each deck sets sel1 and sel0, the gain select bits, to 0 or 1.

FIXTURE = """\
* reference
Vref   vref_s 0 0.9
Rref   vref_s VREF 1k

* bridge, Thevenin form of 5 kOhm arms
Vcm    cm     0 0.9
Vdiff  dif    0 dc 0 ac 1 pwl(0 {low} 1m {low} {top} {high} {back} {low})
Ep     inp_s  cm dif 0 0.5
En     inn_s  cm dif 0 -0.5
Rbp    inp_s  INP 2.5k
Rbn    inn_s  INN 2.5k

* ADC load and an AC probe for the output impedance
Cload  OUT    0 2p
Iout   0      OUT dc 0 ac 0
"""

CHANNEL = """\
* supplies
Vavdd  AVDD   0 {vdd}
Vdvdd  DVDD   0 {vaon}

* enabled, clamp open
Ven    en_d    0 {vaon}
Rsen   en_d    BIAS_EN_D 1k
Vcl    clamp_d 0 0
Rscl   clamp_d CLAMP_D 1k

* gain select
Vgs1   GAIN_SEL1_D 0 {sel1 * vaon}
Vgs0   GAIN_SEL0_D 0 {sel0 * vaon}

Xdut AVDD 0 DVDD INP INN OUT VREF BIAS_EN_D CLAMP_D BIAS_OK_D GAIN_SEL1_D GAIN_SEL0_D
+    wb_analog
"""

MODEL = """\
N1     INP INN OUT VREF GAIN_SEL1 GAIN_SEL0 wb_fit
Vgs1   GAIN_SEL1 0 {sel1 * vaon}
Vgs0   GAIN_SEL0 0 {sel0 * vaon}
"""

DC_RUNS = """\
dc vdiff {dc_low:.6g} {dc_high:.6g} {dc_step:.6g}
let y = v(out) - v(vref)
wrdata {prefix}_dc.txt y
tran 20u {end} 0 20u
let y = v(out) - v(vref)
wrdata {prefix}_ramp.txt v(dif) y
"""

AC_RUNS = """\
ac dec 20 1 10meg
let h = v(out) - v(vref)
wrdata {prefix}_gain.txt real(h) imag(h)
alter vdiff acmag = 0
alter iout acmag = 1
ac dec 20 1 10meg
let z = v(out) - v(vref)
wrdata {prefix}_output.txt real(z) imag(z)
"""

# default solver, because KLU breaks .noise
NOISE_RUNS = """\
noise v(out, vref) vdiff dec 10 0.1 100k
setplot noise1
wrdata {prefix}_noise.txt inoise_spectrum
"""


def sweep_scale(setting):
    """Sweeps and grids shrink as 32/gain, so OUT spans the same range at every gain."""
    return 32 / setting


def deck(title, includes, circuit, runs, prefix, setting=32, **values):
    sweep = SWEEP_V * sweep_scale(setting)
    full_scale = fit.FULL_SCALE_V[setting]
    sel1, sel0 = SELECT[setting]
    fixture = FIXTURE.format(low=-sweep, high=sweep, top=1e-3 + RAMP_S, back=1e-3 + 2 * RAMP_S)
    lines = [f"* {title}"] + [f".include {path}" for path in includes]
    body = runs.format(prefix=prefix, end=1e-3 + 2 * RAMP_S,
                       dc_low=-2 * full_scale, dc_high=2 * full_scale, dc_step=full_scale, **values)
    return ("\n".join(lines) + f"\n\n{fixture}\n* gain {setting}\n.param sel1={sel1} sel0={sel0}\n\n"
            f"{circuit}\n.control\nset num_threads=1\n{body}.endc\n.end\n")


def runs_at(setting):
    """DC, ramp and AC at every gain, and the noise at 32 alone.

    The input stage and loops do not change with the tap, so one noise run
    serves every gain. It goes ahead of the AC runs, which move the AC input
    from Vdiff to Iout.
    """
    return DC_RUNS + (NOISE_RUNS if setting == 32 else "") + AC_RUNS


def run(workdir, name, text):
    path = workdir / f"{name}.sp"
    path.write_text(text)
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise fit.FitError(f"{name}: ngspice exited with {proc.returncode}, see {name}.log")
    for line in (proc.stdout + proc.stderr).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "iteration limit" in lowered:
            raise fit.FitError(f"{name}: {line.strip()}")


def compile_model(workdir):
    osdi = workdir / "wb_channel.osdi"
    proc = subprocess.run(["openvaf", str(ROOT / "model" / "wb_channel.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    if proc.returncode != 0 or not osdi.is_file():
        raise fit.FitError(f"openvaf failed: {proc.stdout}{proc.stderr}")
    return osdi


def model_card(params):
    values = {"vlogic": params["vlogic"]}
    for setting in SELECT:
        mode = params["modes"][str(setting)]
        values.update({
            f"gain_{setting}":       mode["gain"],
            f"offset_{setting}":     mode["offset"],
            f"curve2_{setting}":     mode["curve2"],
            f"curve3_{setting}":     mode["curve3"],
            f"limit_high_{setting}": mode["limit_high"],
            f"limit_low_{setting}":  mode["limit_low"],
            f"sharpness_{setting}":  mode["sharpness"],
            f"ro_{setting}":         mode["ro"],
            f"co_{setting}":         mode["co"],
        })
    values.update({"tscale": params["tscale"],
                   "a1": params["a"][0], "a2": params["a"][1], "a3": params["a"][2],
                   "b1": params["b"][0], "b2": params["b"][1],
                   "noise_white": params["noise_white"], "noise_flicker": params["noise_flicker"],
                   "flicker_exp": params["flicker_exp"]})
    fields = "\n".join(f"+ {name}={value:.9g}" for name, value in values.items())
    return f".model wb_fit wb_channel\n{fields}\n"


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

def defines(netlist, cell):
    pattern = re.compile(rf"^\.subckt\s+{cell}\s", re.IGNORECASE | re.MULTILINE)
    return bool(pattern.search(Path(netlist).read_text()))


def channel_runs(workdir, header, netlist):
    # The drawn macro comes extracted in the netlist; its schematic stands
    # in only where signoff gave the leaves alone.
    includes = [header, netlist]
    if not defines(netlist, "wb_analog"):
        includes.append(ROOT / "cells" / "wb_analog.spice")
    for setting in SELECT:
        run(workdir, f"channel_{setting}",
            deck(f"wb_channel runs at gain {setting}, transistors", includes, CHANNEL,
                 runs_at(setting), f"channel_{setting}", setting))


def read_ac(workdir, prefix):
    freq, response = fit.read_complex(workdir / f"{prefix}_gain.txt")
    freq_z, impedance = fit.read_complex(workdir / f"{prefix}_output.txt")
    if not np.allclose(freq, freq_z):
        raise fit.FitError(f"{prefix}: the two AC runs are on different frequencies")
    return freq, response, impedance


def fit_mode(workdir, setting):
    """Transfer and output at one gain setting."""
    prefix = f"channel_{setting}"
    mode = {}

    dc = fit.read_table(workdir / f"{prefix}_dc.txt", 2)
    if len(dc) != 5:
        raise fit.FitError(f"{prefix}_dc.txt: {len(dc)} DC points, expected 5")
    mode["dc_points"] = dc.tolist()
    ramp = fit.read_table(workdir / f"{prefix}_ramp.txt", 4)
    settled = ramp[:, 0] >= 1e-3
    sweep = SWEEP_V * sweep_scale(setting)
    grid = np.linspace(-sweep, sweep, int(round(2 * SWEEP_V / GRID_STEP_V)) + 1)
    curve = fit.ramp_average(ramp[settled, 0], ramp[settled, 1], ramp[settled, 3], grid)
    mode["curve"] = [grid.tolist(), curve.tolist()]
    mode.update(fit.fit_dc(grid, curve, setting))
    check = fit.transfer(dc[:, 0], mode) - dc[:, 1]
    mode["dc_point_residual_mv"] = 1e3 * float(np.max(np.abs(check)))

    freq, response, impedance = read_ac(workdir, prefix)
    mode["ro"], mode["co"] = fit.fit_output(freq, impedance, CLOAD)
    mode["bandwidth_hz"] = fit.bandwidth(freq, response)
    return mode


def fit_channel(workdir, temp_c):
    params = {"modes": {str(setting): fit_mode(workdir, setting) for setting in SELECT}}

    # The loop response is taken at 32 and serves every gain, because only
    # the output pole moves with the tap and Ro and Co carry it.
    freq, response, impedance = read_ac(workdir, "channel_32")
    loop = fit.fit_response(freq, response * params["modes"]["32"]["ro"] / impedance)
    params.update({"tscale": loop["tscale"], "a": loop["a"], "b": loop["b"],
                   "ac_residual_pct": loop["residual_pct"], "ac_band_hz": loop["band_hz"],
                   "poles": [[p.real, p.imag] for p in loop["poles_hz"]],
                   "zeros": [[z.real, z.imag] for z in loop["zeros_hz"]]})

    noise = fit.read_table(workdir / "channel_32_noise.txt", 2)
    spectrum = fit.fit_noise(noise[:, 0], noise[:, 1], temp_c, SOURCE_OHMS)
    params.update({"noise_white": spectrum["white"], "noise_flicker": spectrum["flicker"],
                   "flicker_exp": spectrum["exponent"], "noise_corner_hz": spectrum["corner_hz"],
                   "noise_residual_pct": spectrum["residual_pct"],
                   "noise_uvrms": 1e6 * fit.noise_rms(noise[:, 0], noise[:, 1])})
    return params


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def model_preamble(params):
    # Tighten reltol, because a DC sweep step of the smooth model is accepted
    # within reltol of the 0.9 V node, which is up to 0.3 mV at OUT.
    return (f".temp {params['temp_c']}\n.options reltol=1e-6\n.param vaon={params['vlogic']}\n"
            ".include wb_fit.spice\n")


def model_runs(workdir, osdi, params):
    (workdir / "wb_fit.spice").write_text(model_card(params))
    for setting in SELECT:
        run(workdir, f"model_{setting}",
            deck(f"wb_channel runs at gain {setting}, Verilog-A model", [], model_preamble(params) + MODEL,
                 f"pre_osdi {osdi}\n" + runs_at(setting), f"model_{setting}", setting))


def compare(workdir, params):
    figures = {}
    for setting in SELECT:
        mode = params["modes"][str(setting)]
        full_scale = fit.FULL_SCALE_V[setting]
        dc = fit.read_table(workdir / f"model_{setting}_dc.txt", 2)
        channel_dc = np.array(mode["dc_points"])
        channel_gain = fit.full_scale_gain(channel_dc[:, 0], channel_dc[:, 1], full_scale)
        model_gain = fit.full_scale_gain(dc[:, 0], dc[:, 1], full_scale)
        freq, response = fit.read_complex(workdir / f"model_{setting}_gain.txt")
        figures[setting] = {
            "gain_error_pct": 100 * (model_gain / channel_gain - 1),
            "channel_gain_vv": channel_gain,
            "model_full_scale_gain_vv": model_gain,
            "bandwidth_error_pct": 100 * (fit.bandwidth(freq, response) / mode["bandwidth_hz"] - 1),
        }

    noise = fit.read_table(workdir / "model_32_noise.txt", 2)
    figures["noise_error_pct"] = 100 * (1e6 * fit.noise_rms(noise[:, 0], noise[:, 1]) / params["noise_uvrms"] - 1)
    return figures


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
# Gain 32 keeps the names that the project rows and the datasheet read. The
# other gains put the setting ahead of the unit, as in gain_error_128_pct,
# and each figure is printed for the three gains in turn.

def mode_lines(mode, figures):
    return [
        ("gain_error",            "pct",    figures["gain_error_pct"]),
        ("gain",                  "vv",     mode["gain"]),
        ("channel_gain",          "vv",     figures["channel_gain_vv"]),
        ("model_full_scale_gain", "vv",     figures["model_full_scale_gain_vv"]),
        ("offset",                "uv",     1e6 * mode["offset"]),
        ("curve2",                "per_v",  mode["curve2"]),
        ("curve3",                "per_v2", mode["curve3"]),
        ("limit_high",            "v",      mode["limit_high"]),
        ("limit_low",             "v",      mode["limit_low"]),
        ("limit_sharpness",       "",       mode["sharpness"]),
        ("dc_fit_residual_fs",    "pct",    mode["residual_fs_pct"]),
        ("dc_fit_residual",       "mv",     mode["residual_mv"]),
        ("dc_point_residual",     "mv",     mode["dc_point_residual_mv"]),
        ("ro",                    "kohm",   mode["ro"] / 1e3),
        ("co",                    "ff",     mode["co"] * 1e15),
        ("bandwidth",             "khz",    mode["bandwidth_hz"] / 1e3),
        ("bandwidth_error",       "pct",    figures["bandwidth_error_pct"]),
    ]


def report_lines(params, figures):
    rows = zip(*(mode_lines(params["modes"][str(setting)], figures[setting]) for setting in SELECT))
    printed = {}
    for row in rows:
        for setting, (name, unit, value) in zip(SELECT, row):
            suffix = "" if setting == 32 else str(setting)
            printed["_".join(filter(None, (name, suffix, unit)))] = value

    poles = [complex(*p) for p in params["poles"]]
    printed.update({
        "pole1_khz":              abs(poles[0]) / 1e3,
        "pole2_khz":              abs(poles[1]) / 1e3,
        "pole3_khz":              abs(poles[2]) / 1e3,
        "pole23_q":               fit.quadratic_q(poles[1], poles[2]),
        "ac_fit_residual_pct":    params["ac_residual_pct"],
        "ac_fit_band_khz":        params["ac_band_hz"] / 1e3,
        "noise_white_nv":         1e9 * params["noise_white"] ** 0.5,
        "noise_corner_hz":        params["noise_corner_hz"],
        "flicker_exponent":       params["flicker_exp"],
        "noise_fit_residual_pct": params["noise_residual_pct"],
        "noise_uvrms":            params["noise_uvrms"],
        "noise_error_pct":        figures["noise_error_pct"],
    })
    return printed


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        vaon = float(os.environ["SIGNOFF_VAON"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"extract: {missing.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 1

    # the plain decks need the kit's compatibility settings
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    try:
        osdi = compile_model(workdir)
        channel_runs(workdir, header, netlist)
        params = fit_channel(workdir, temp_c)
        params.update({"corner": corner, "temp_c": temp_c, "vlogic": vaon, "netlist": str(netlist)})
        model_runs(workdir, osdi, params)
        figures = compare(workdir, params)
    except fit.FitError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1

    (workdir / "fit.json").write_text(json.dumps(params, indent=1))
    for name, value in report_lines(params, figures).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
