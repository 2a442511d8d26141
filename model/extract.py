#!/usr/bin/env python3
# ============================================================================
# extract.py    model parameters from this corner's block runs
# ============================================================================

import json
import os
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

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# The differential source drives both arms through VCVS halves around a 0.9 V
# common mode, so one source can be swept, stepped and used as the noise input.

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

Xdut AVDD 0 DVDD INP INN OUT VREF BIAS_EN_D CLAMP_D BIAS_OK_D wb_analog
"""

DC_RUNS = """\
dc vdiff -20m 20m 10m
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


def deck(title, includes, circuit, runs, prefix):
    fixture = FIXTURE.format(low=-SWEEP_V, high=SWEEP_V, top=1e-3 + RAMP_S, back=1e-3 + 2 * RAMP_S)
    lines = [f"* {title}"] + [f".include {path}" for path in includes]
    body = runs.format(prefix=prefix, end=1e-3 + 2 * RAMP_S)
    return "\n".join(lines) + f"\n\n{fixture}\n{circuit}\n.control\nset num_threads=1\n{body}.endc\n.end\n"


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
    values = {"gain": params["gain"], "offset": params["offset"],
              "curve2": params["curve2"], "curve3": params["curve3"],
              "limit_high": params["limit_high"], "limit_low": params["limit_low"],
              "sharpness": params["sharpness"], "tscale": params["tscale"],
              "a1": params["a"][0], "a2": params["a"][1], "a3": params["a"][2],
              "b1": params["b"][0], "b2": params["b"][1],
              "ro": params["ro"], "co": params["co"],
              "noise_white": params["noise_white"], "noise_flicker": params["noise_flicker"],
              "flicker_exp": params["flicker_exp"]}
    fields = "\n".join(f"+ {name}={value:.9g}" for name, value in values.items())
    return f".model wb_fit wb_channel\n{fields}\n"


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

def channel_runs(workdir, header, netlist):
    includes = [header, netlist, ROOT / "cells" / "wb_analog.spice"]
    for name, runs in (("channel_dc", DC_RUNS), ("channel_ac", AC_RUNS), ("channel_noise", NOISE_RUNS)):
        run(workdir, name, deck(f"wb_channel {name[8:]} runs, transistors", includes, CHANNEL, runs, "channel"))


def fit_channel(workdir, temp_c):
    params = {}

    dc = fit.read_table(workdir / "channel_dc.txt", 2)
    if len(dc) != 5:
        raise fit.FitError(f"channel_dc.txt: {len(dc)} DC points, expected 5")
    params["dc_points"] = dc.tolist()
    ramp = fit.read_table(workdir / "channel_ramp.txt", 4)
    settled = ramp[:, 0] >= 1e-3
    grid = np.linspace(-SWEEP_V, SWEEP_V, int(round(2 * SWEEP_V / GRID_STEP_V)) + 1)
    curve = fit.ramp_average(ramp[settled, 0], ramp[settled, 1], ramp[settled, 3], grid)
    params["curve"] = [grid.tolist(), curve.tolist()]
    params.update(fit.fit_dc(grid, curve))
    check = fit.transfer(dc[:, 0], params) - dc[:, 1]
    params["dc_point_residual_mv"] = 1e3 * float(np.max(np.abs(check)))

    freq, response = fit.read_complex(workdir / "channel_gain.txt")
    freq_z, impedance = fit.read_complex(workdir / "channel_output.txt")
    if not np.allclose(freq, freq_z):
        raise fit.FitError("the two AC runs are on different frequencies")
    params["ro"], params["co"] = fit.fit_output(freq, impedance, CLOAD)
    loop = fit.fit_response(freq, response * params["ro"] / impedance)
    params.update({"tscale": loop["tscale"], "a": loop["a"], "b": loop["b"],
                   "ac_residual_pct": loop["residual_pct"], "ac_band_hz": loop["band_hz"],
                   "poles": [[p.real, p.imag] for p in loop["poles_hz"]],
                   "zeros": [[z.real, z.imag] for z in loop["zeros_hz"]]})
    params["bandwidth_hz"] = fit.bandwidth(freq, response)

    noise = fit.read_table(workdir / "channel_noise.txt", 2)
    spectrum = fit.fit_noise(noise[:, 0], noise[:, 1], temp_c, SOURCE_OHMS)
    params.update({"noise_white": spectrum["white"], "noise_flicker": spectrum["flicker"],
                   "flicker_exp": spectrum["exponent"], "noise_corner_hz": spectrum["corner_hz"],
                   "noise_residual_pct": spectrum["residual_pct"],
                   "noise_uvrms": 1e6 * fit.noise_rms(noise[:, 0], noise[:, 1])})
    return params


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def model_runs(workdir, osdi, params, temp_c):
    card = model_card(params)
    (workdir / "wb_fit.spice").write_text(card)
    circuit = "N1 INP INN OUT VREF wb_fit\n"
    # Tighten reltol, because a DC sweep step of the smooth model is accepted
    # within reltol of the 0.9 V node, which is up to 0.3 mV at OUT.
    preamble = f".temp {temp_c}\n.options reltol=1e-6\n.include wb_fit.spice\n"
    for name, runs in (("model_dc", DC_RUNS), ("model_ac", AC_RUNS), ("model_noise", NOISE_RUNS)):
        text = deck(f"wb_channel {name[6:]} runs, Verilog-A model", [], preamble + circuit,
                    f"pre_osdi {osdi}\n" + runs, "model")
        run(workdir, name, text)


def compare(workdir, params):
    figures = {}
    dc = fit.read_table(workdir / "model_dc.txt", 2)
    channel_dc = np.array(params["dc_points"])
    channel_gain = fit.full_scale_gain(channel_dc[:, 0], channel_dc[:, 1])
    model_gain = fit.full_scale_gain(dc[:, 0], dc[:, 1])
    figures["gain_error_pct"] = 100 * (model_gain / channel_gain - 1)
    figures["channel_gain_vv"] = channel_gain
    figures["model_full_scale_gain_vv"] = model_gain

    freq, response = fit.read_complex(workdir / "model_gain.txt")
    figures["bandwidth_error_pct"] = 100 * (fit.bandwidth(freq, response) / params["bandwidth_hz"] - 1)

    noise = fit.read_table(workdir / "model_noise.txt", 2)
    figures["noise_error_pct"] = 100 * (1e6 * fit.noise_rms(noise[:, 0], noise[:, 1]) / params["noise_uvrms"] - 1)
    return figures


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(params, figures):
    poles = [complex(*p) for p in params["poles"]]
    lines = {
        "gain_error_pct":           figures["gain_error_pct"],
        "gain_vv":                  params["gain"],
        "channel_gain_vv":          figures["channel_gain_vv"],
        "model_full_scale_gain_vv": figures["model_full_scale_gain_vv"],
        "offset_uv":                1e6 * params["offset"],
        "curve2_per_v":             params["curve2"],
        "curve3_per_v2":            params["curve3"],
        "limit_high_v":             params["limit_high"],
        "limit_low_v":              params["limit_low"],
        "limit_sharpness":          params["sharpness"],
        "dc_fit_residual_fs_pct":   params["residual_fs_pct"],
        "dc_fit_residual_mv":       params["residual_mv"],
        "dc_point_residual_mv":     params["dc_point_residual_mv"],
        "ro_kohm":                  params["ro"] / 1e3,
        "co_ff":                    params["co"] * 1e15,
        "pole1_khz":                abs(poles[0]) / 1e3,
        "pole2_khz":                abs(poles[1]) / 1e3,
        "pole3_khz":                abs(poles[2]) / 1e3,
        "pole23_q":                 fit.quadratic_q(poles[1], poles[2]),
        "ac_fit_residual_pct":      params["ac_residual_pct"],
        "ac_fit_band_khz":          params["ac_band_hz"] / 1e3,
        "bandwidth_khz":            params["bandwidth_hz"] / 1e3,
        "bandwidth_error_pct":      figures["bandwidth_error_pct"],
        "noise_white_nv":           1e9 * params["noise_white"] ** 0.5,
        "noise_corner_hz":          params["noise_corner_hz"],
        "flicker_exponent":         params["flicker_exp"],
        "noise_fit_residual_pct":   params["noise_residual_pct"],
        "noise_uvrms":              params["noise_uvrms"],
        "noise_error_pct":          figures["noise_error_pct"],
    }
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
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
        model_runs(workdir, osdi, params, temp_c)
        figures = compare(workdir, params)
    except fit.FitError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1

    params.update({"corner": corner, "temp_c": temp_c, "netlist": str(netlist)})
    (workdir / "fit.json").write_text(json.dumps(params, indent=1))
    report(params, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
