# ============================================================================
# fit.py    parameter fits of the wickbridge channel model
# ============================================================================

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23

# bridge full scale at each gain setting
FULL_SCALE_V = {32: 10e-3, 64: 4.7e-3, 128: 1.8e-3}


def full_scale_out(setting):
    """Nominal output swing at full scale, OUT - VREF."""
    return setting * FULL_SCALE_V[setting]


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run outputs
# ----------------------------------------------------------------------------

def read_table(path, columns):
    """Numeric table written by ngspice wrdata, every row COLUMNS wide."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path.name}: not written, so its run failed")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise FitError(f"{path.name} line {number}: {len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path.name} line {number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path.name} line {number}: not finite: {line.strip()}")
        rows.append(values)
    if not rows:
        raise FitError(f"{path.name}: empty")
    return np.array(rows)


def read_complex(path):
    """Frequency and complex value from a wrdata of real(x) and imag(x)."""
    table = read_table(path, 4)
    if not np.allclose(table[:, 0], table[:, 2]):
        raise FitError(f"{Path(path).name}: real and imaginary parts on different frequencies")
    return table[:, 0], table[:, 1] + 1j * table[:, 3]


# ----------------------------------------------------------------------------
# Gain as the gain bench takes it
# ----------------------------------------------------------------------------

def point(x, y, at, tolerance=1e-7):
    match = np.flatnonzero(np.abs(np.asarray(x) - at) < tolerance)
    if match.size != 1:
        raise FitError(f"no single DC point at {at * 1e3:g} mV")
    return float(np.asarray(y)[match[0]])


def full_scale_gain(x, y, full_scale=FULL_SCALE_V[32]):
    return (point(x, y, full_scale) - point(x, y, -full_scale)) / (2 * full_scale)


# ----------------------------------------------------------------------------
# DC transfer
# ----------------------------------------------------------------------------

def soft_limit(v, high, low, sharpness):
    v = np.asarray(v, dtype=float)
    limit = np.where(v >= 0, high, low)
    return v / (1 + (v / limit) ** sharpness) ** (1 / sharpness)


def unlimit(y, high, low, sharpness):
    y = np.asarray(y, dtype=float)
    limit = np.where(y >= 0, high, low)
    return y / (1 - (y / limit) ** sharpness) ** (1 / sharpness)


def transfer(x, params):
    w = np.asarray(x, dtype=float) + params["offset"]
    v = params["gain"] * w * (1 + params["curve2"] * w + params["curve3"] * w * w)
    return soft_limit(v, params["limit_high"], params["limit_low"], params["sharpness"])


def ramp_average(time, x, y, grid):
    """Mean of the rising and falling halves of a triangular ramp on GRID.

    The output lags the ramp by the same amount in both directions, so the
    mean cancels the lag to first order.
    """
    turn = int(np.argmax(x))
    if turn == 0 or turn == len(x) - 1:
        raise FitError("the ramp has no rising and falling half")
    rise_x, rise_y = x[:turn + 1], y[:turn + 1]
    fall_x, fall_y = x[turn:][::-1], y[turn:][::-1]
    for half_x in (rise_x, fall_x):
        if half_x[0] > grid[0] or half_x[-1] < grid[-1]:
            raise FitError("the ramp does not cover the sweep")
    rise = np.interp(grid, *_monotonic(rise_x, rise_y))
    fall = np.interp(grid, *_monotonic(fall_x, fall_y))
    return (rise + fall) / 2


def _monotonic(x, y):
    keep = np.concatenate([[True], np.diff(x) > 0])
    return x[keep], y[keep]


def output_limits(x, y, gain_estimate, end_share=1 / 60, flat=0.1):
    """Output limits at both ends of a sweep, which must have flattened there.

    Each end is END_SHARE of the sweep's span wide, 2 mV of the 120 mV sweep
    at gain 32.
    """
    end = end_share * (x.max() - x.min())
    ends = {"high": x >= x.max() - end, "low": x <= x.min() + end}
    for side, chosen in ends.items():
        if chosen.sum() < 2:
            raise FitError(f"too few points at the {side} end of the sweep")
        slope = np.polyfit(x[chosen], y[chosen], 1)[0]
        if abs(slope) > flat * abs(gain_estimate):
            raise FitError(f"the output has not reached its {side} limit by the end of the sweep "
                           f"(slope {slope:.3g} V/V)")
    high, low = float(y.max()), float(y.min())
    if not high > 0 > low:
        raise FitError(f"output limits {low:.3g} V and {high:.3g} V do not straddle VREF")
    return high, low


def fit_dc(x, y, setting=32, sharpness_grid=np.arange(2.0, 30.01, 0.25), near_limit=0.99, emphasis=100.0):
    """Cubic through an inverted soft limit, least squares on the output.

    Points within the full scale of the gain SETTING carry EMPHASIS times
    the weight, because gain and linearity are judged there.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    full_scale = FULL_SCALE_V[setting]
    if x.size < 8:
        raise FitError("too few points for the DC fit")
    middle = np.abs(x) <= full_scale
    if middle.sum() < 4:
        raise FitError("too few DC points within full scale")
    gain_estimate = np.polyfit(x[middle], y[middle], 1)[0]
    if gain_estimate <= 0:
        raise FitError(f"the transfer does not rise (slope {gain_estimate:.3g} V/V)")
    high, low = output_limits(x, y, gain_estimate)

    best = None
    for sharpness in sharpness_grid:
        limit = np.where(y >= 0, high, low)
        share = np.abs(y / limit)
        usable = share < near_limit
        v = unlimit(y[usable], high, low, sharpness)
        weight = (1 - share[usable] ** sharpness) ** (1 + 1 / sharpness)
        weight = weight * np.where(np.abs(x[usable]) <= 1.2 * full_scale, emphasis, 1.0)
        basis = np.vander(x[usable], 4, increasing=True)
        coeffs, *_ = np.linalg.lstsq(basis * weight[:, None], v * weight, rcond=None)
        model = soft_limit(np.polyval(coeffs[::-1], x), high, low, sharpness)
        score = np.sqrt(np.mean((model - y) ** 2 * np.where(np.abs(x) <= 1.2 * full_scale,
                                                              emphasis ** 2, 1.0)))
        if best is None or score < best[0]:
            best = (score, sharpness, coeffs)
    _, sharpness, (c0, c1, c2, c3) = best

    # zero of the cubic, so that the offset stands apart from the curvature
    root = -c0 / c1
    for _ in range(50):
        root -= (c0 + c1 * root + c2 * root**2 + c3 * root**3) / (c1 + 2 * c2 * root + 3 * c3 * root**2)
    if not abs(root) < full_scale:
        raise FitError(f"the fitted offset {-root * 1e3:.3g} mV lies beyond full scale")
    gain = c1 + 2 * c2 * root + 3 * c3 * root**2
    params = {"gain": gain, "offset": -root, "curve2": (c2 + 3 * c3 * root) / gain,
              "curve3": c3 / gain, "limit_high": high, "limit_low": low, "sharpness": sharpness}

    error = transfer(x, params) - y
    params["residual_fs_pct"] = 100 * float(np.max(np.abs(error[middle]))) / full_scale_out(setting)
    params["residual_mv"] = 1e3 * float(np.max(np.abs(error)))
    return params


# ----------------------------------------------------------------------------
# Output impedance and loop response
# ----------------------------------------------------------------------------

def fit_output(freq, impedance, cload, band=(1e4, 1e6)):
    """Ro from the lowest frequency, the shunt capacitance from the band."""
    admittance = 1 / impedance
    ro = 1 / admittance[0].real
    if not ro > 0:
        raise FitError(f"output resistance {ro:.3g} Ohm is not positive")
    chosen = (freq >= band[0]) & (freq <= band[1])
    if chosen.sum() < 3:
        raise FitError("too few AC points in the band of the output capacitance")
    omega = 2 * np.pi * freq[chosen]
    total = float(np.sum(omega * admittance[chosen].imag) / np.sum(omega**2))
    co = total - cload
    if co < 0:
        raise FitError(f"output capacitance {total * 1e12:.3g} pF is below the load of {cload * 1e12:.3g} pF")
    return ro, co


def fit_response(freq, response, floor=0.2, top=1e6, zeros=2, poles=3, passes=30):
    """Rational fit of RESPONSE, normalised to its first point.

    The band runs up to where the response has fallen to FLOOR of its DC
    value (at most TOP). Sanathanan-Koerner passes reweight the linearised
    problem by the previous denominator.
    """
    shape = response / response[0]
    inside = (np.abs(shape) >= floor) & (freq <= top)
    end = np.flatnonzero(~inside)
    band = slice(0, end[0] if end.size else len(freq))
    freq_band, shape_band = freq[band], shape[band]
    if freq_band.size < 2 * (zeros + poles):
        raise FitError("too few AC points within the band of the response fit")
    tscale = 1 / (2 * np.pi * freq_band[-1])
    s = 2j * np.pi * freq_band * tscale

    denominator = np.ones_like(s)
    for _ in range(passes):
        columns = [s**k for k in range(1, zeros + 1)] + [-(s**k) * shape_band for k in range(1, poles + 1)]
        weight = 1 / (denominator * np.abs(shape_band))
        matrix = np.array(columns).T * weight[:, None]
        target = (shape_band - 1) * weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        numer = np.concatenate([[1.0], solution[:zeros]])
        denom = np.concatenate([[1.0], solution[zeros:]])
        denominator = np.polyval(denom[::-1], s)

    fitted = np.polyval(numer[::-1], s) / denominator
    residual = float(np.max(np.abs(fitted - shape_band) / np.abs(shape_band)))
    pole_roots = np.roots(denom[::-1]) / (2 * np.pi * tscale)
    if np.any(pole_roots.real >= 0):
        raise FitError(f"the fitted response has unstable poles: {pole_roots}")
    zero_roots = np.roots(numer[::-1]) / (2 * np.pi * tscale) if zeros else np.array([])
    return {"tscale": tscale, "a": list(denom[1:]), "b": list(numer[1:]),
            "poles_hz": sorted(pole_roots, key=abs), "zeros_hz": sorted(zero_roots, key=abs),
            "residual_pct": 100 * residual, "band_hz": float(freq_band[-1])}


def bandwidth(freq, response):
    """Lowest frequency where the response falls 3 dB below its first point."""
    level = np.abs(response) / abs(response[0])
    below = np.flatnonzero(level < 1 / math.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise FitError("no -3 dB crossing in the AC run")
    i = below[0]
    fraction = (level[i - 1] - 1 / math.sqrt(2)) / (level[i - 1] - level[i])
    return float(10 ** (math.log10(freq[i - 1]) + fraction * (math.log10(freq[i]) - math.log10(freq[i - 1]))))


def quadratic_q(first, second):
    """Q of the second-order factor formed by two poles (complex or real)."""
    return float(math.sqrt(abs(first * second)) / abs((first + second).real))


# ----------------------------------------------------------------------------
# Input-referred noise
# ----------------------------------------------------------------------------

def fit_noise(freq, density, temp_c, source_ohms, band=(0.1, 1e4),
              exponents=np.arange(0.5, 1.5001, 0.01)):
    """White level and 1/f term of the amplifier, the sources' thermal noise removed."""
    chosen = (freq >= band[0]) & (freq <= band[1])
    if chosen.sum() < 6:
        raise FitError("too few noise points in the band of the fit")
    thermal = 4 * BOLTZMANN * (temp_c + 273.15) * source_ohms
    power = density[chosen] ** 2 - thermal
    if np.any(power <= 0):
        raise FitError("input noise below the thermal noise of the bridge")
    f = freq[chosen]
    best = None
    for exponent in exponents:
        matrix = np.array([1 / power, f ** -exponent / power]).T
        (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(f), rcond=None)
        score = float(np.sqrt(np.mean((matrix @ [white, flicker] - 1) ** 2)))
        if best is None or score < best[0]:
            best = (score, exponent, white, flicker)
    score, exponent, white, flicker = best
    if not (white > 0 and flicker > 0):
        raise FitError(f"noise fit gives a white level of {white:.3g} and a 1/f term of {flicker:.3g} V2/Hz")
    return {"white": float(white), "flicker": float(flicker), "exponent": float(exponent),
            "corner_hz": float((flicker / white) ** (1 / exponent)), "residual_pct": 100 * score}


def noise_rms(freq, density, low=1.0, high=1e3):
    chosen = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if chosen.sum() < 2 or freq[chosen][0] > low * 1.001 or freq[chosen][-1] < high * 0.999:
        raise FitError(f"the noise run does not cover {low:g} Hz to {high:g} Hz")
    f, power = freq[chosen], density[chosen] ** 2
    # the density is on a log grid, so integrate piecewise as power laws
    total = 0.0
    for i in range(len(f) - 1):
        slope = math.log(power[i + 1] / power[i]) / math.log(f[i + 1] / f[i])
        if abs(slope + 1) < 1e-9:
            total += power[i] * f[i] * math.log(f[i + 1] / f[i])
        else:
            total += power[i] * f[i] / (slope + 1) * ((f[i + 1] / f[i]) ** (slope + 1) - 1)
    return math.sqrt(total)
