import math
import re
from pathlib import Path

import numpy as np

# Printed by the comparator decks, in their units
TRIP_FIGURES = ["vin_pos_mv", "vin_neg_mv", "dd_pos_mv", "dd_neg_mv"]
SPECTRUM_COLUMNS = ["frequency", "onoise_spectrum", "inoise_spectrum"]

# The sweep must reach well past the latch's pole, or the integral stops short.
ROLLOFF = 0.01                # gain squared at the top of the sweep against its peak
PLATEAU = 0.5                 # least gain squared over the first decade against its peak
MIN_POINTS = 8


class ComparatorError(ValueError):
    pass


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ComparatorError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ComparatorError(f"{name} is not finite")
    return value


# PREAMPLIFIER GAIN AT THE TRIP
def trip_gain(vin_pos, vin_neg, dd_pos, dd_neg):
    """Change of dn - dp per volt of main input, from two transients read at the latch's trip."""
    vin_pos, vin_neg = _finite(vin_pos, "vin_pos"), _finite(vin_neg, "vin_neg")
    dd_pos, dd_neg = _finite(dd_pos, "dd_pos"), _finite(dd_neg, "dd_neg")
    step = vin_pos - vin_neg
    if step <= 0:
        raise ComparatorError(f"the main inputs of the two transients do not differ the right way "
                              f"({vin_pos:g} and {vin_neg:g} V)")
    gain = (dd_pos - dd_neg) / step
    # A larger main input discharges dp faster, so dn - dp must rise with it.
    if gain <= 0:
        raise ComparatorError(f"dn - dp moves against the main input (gain {gain:g})")
    return gain


# LATCH NOISE
def latch_noise(frequency, output_density, input_density):
    """Latch noise at its own input and its noise bandwidth.

    The output density is integrated over the sweep and referred back at the peak gain, which
    for a single pole gives the density at the input times sqrt(pi/2 f_pole).
    """
    f = np.asarray(frequency, dtype=float)
    out = np.asarray(output_density, dtype=float)
    inp = np.asarray(input_density, dtype=float)
    if f.ndim != 1 or f.size < MIN_POINTS or out.shape != f.shape or inp.shape != f.shape:
        raise ComparatorError(f"the spectrum needs at least {MIN_POINTS} points in three equal columns")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(out)) and np.all(np.isfinite(inp))):
        raise ComparatorError("the spectrum holds NaN or infinite values")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ComparatorError("the frequencies are not positive and rising")
    if np.any(out <= 0) or np.any(inp <= 0):
        raise ComparatorError("a noise density is not positive")

    gain2 = (out / inp) ** 2
    peak = float(gain2.max())
    if gain2[-1] > ROLLOFF * peak:
        raise ComparatorError(f"the sweep ends at {f[-1]:g} Hz before the latch's gain has fallen")
    decade = int(np.searchsorted(f, 10 * f[0]))
    if decade >= f.size or gain2[0] < PLATEAU * peak or gain2[decade] < PLATEAU * gain2[0]:
        raise ComparatorError(f"the gain is not flat over the sweep's first decade from {f[0]:g} Hz, "
                              "so it has no passband")

    # trapezoids in log frequency: the integrand f S(f) is smooth there
    log_f = np.log(f)
    output_power = float(np.sum(np.diff(log_f) * (f[1:] * out[1:] ** 2 + f[:-1] * out[:-1] ** 2) / 2))
    gain_area = float(np.sum(np.diff(log_f) * (f[1:] * gain2[1:] + f[:-1] * gain2[:-1]) / 2))
    return math.sqrt(output_power / peak), gain_area / peak


# TOTAL
def total_noise(preamplifier, latch, gain):
    """Preamplifier and latch noise at the main input, the latch referred back through gain."""
    preamplifier, latch, gain = (_finite(preamplifier, "preamplifier"), _finite(latch, "latch"),
                                 _finite(gain, "gain"))
    if preamplifier < 0 or latch < 0:
        raise ComparatorError("a noise figure is negative")
    if gain <= 0:
        raise ComparatorError(f"the preamplifier gain {gain:g} is not positive")
    return math.hypot(preamplifier, latch / gain)


# READING THE RUNS
def read_figures(text, names):
    """Figures printed as 'name = value' in a simulator log; each must be there once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ComparatorError(f"{match.group(1)} is printed twice")
            found[match.group(1)] = _finite(match.group(2), match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise ComparatorError(f"not measured: {', '.join(missing)}")
    return found


def read_spectrum(path):
    """Columns of the latch's noise sweep, as wrdata writes them with their names."""
    path = Path(path)
    if not path.is_file():
        raise ComparatorError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise ComparatorError(f"{path} has no data")
    names = lines[0].split()
    if names != SPECTRUM_COLUMNS:
        raise ComparatorError(f"{path}: columns {names}, expected {SPECTRUM_COLUMNS}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as err:
        raise ComparatorError(f"{path}: unreadable number ({err})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ComparatorError(f"{path}: rows do not match the named columns")
    return data.T


def noise_figures(read, spectrum, preamplifier):
    """Trip gain, latch noise and the total at the main input from one run's readings."""
    gain = trip_gain(read["vin_pos_mv"] * 1e-3, read["vin_neg_mv"] * 1e-3,
                     read["dd_pos_mv"] * 1e-3, read["dd_neg_mv"] * 1e-3)
    latch, bandwidth = latch_noise(*spectrum)
    return {"gain_trip": gain,
            "latch_bandwidth_mhz": bandwidth * 1e-6,
            "vn_latch_own_uv": latch * 1e6,
            "vn_latch_uv": latch / gain * 1e6,
            "vn_total_uv": total_noise(preamplifier, latch, gain) * 1e6}
