import itertools
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import welch
from scipy.stats import f as f_distribution

from model.nsadc import BITS, ideal_code

SAMPLE_RATE = 2e6
MIN_POINTS = 64
FALSE_ALARM = 1e-6            # chance that a coherent record is taken for an off-grid one
RAIL_LIMIT = 0.25             # part of a record at the ends of the code range
FIT_SEGMENT = 256             # conversions a Welch segment
FIT_SEGMENTS = 64             # least record, in segments
FIT_BOUND = 0.999
MIN_SHAPING = 0.05            # least distance of zero and pole


@dataclass
class BandPowers:
    signal: float             # code units^2
    noise: float              # noise and distortion in the band, DC excluded, code units^2


def _series(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as err:
        raise ValueError(f"{name} is not numeric ({err})") from err
    if array.ndim != 1:
        raise ValueError(f"{name} must be 1-D, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} holds {array.size} values, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as err:
        raise ValueError(f"{name} is not a number ({err})") from err
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def _count(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} {value} lies outside {low} to {high}")
    return int(value)


def _loop_held(codes):
    top = 2 ** BITS - 1
    share = float(np.mean((codes <= 0) | (codes >= top)))
    if share > RAIL_LIMIT:
        raise ValueError(f"unstable loop: {share:.1%} of the codes sit at 0 or {top}, so the loop "
                         "has run away or the input overloads it")


def _leakage(spectrum, points, tone_bin, bins):
    """Leakage of the tone into bins against the noise there, its offset in bins, and the limit."""
    # First-order change of the record's spectrum as the tone moves off its bin. The image at
    # negative frequency is kept, because it adds to the leakage of a tone a few bins from DC.
    n = np.arange(points)
    phasor = 2 * spectrum[tone_bin] / points
    slope = np.real(1j * phasor * (2 * np.pi * n / points) * np.exp(2j * np.pi * tone_bin * n / points))
    pattern = np.fft.rfft(slope)[bins]
    weight = np.sum(np.abs(pattern) ** 2)
    offset = float(np.real(np.vdot(pattern, spectrum[bins])) / weight)
    residual = spectrum[bins] - offset * pattern
    noise = np.sum(np.abs(pattern) ** 2 * np.abs(residual) ** 2) / weight
    if noise <= 0:
        return (0.0 if offset == 0 else math.inf), offset, math.inf

    # The noise is taken from the same few bins, so the statistic follows an F distribution.
    limit = float(f_distribution.isf(FALSE_ALARM, 1, 2 * len(bins) - 1))
    return 2 * offset ** 2 * weight / noise, offset, limit


def band_powers(codes, points, tone_bin, band_bins):
    data = _series(codes, "codes", minimum=MIN_POINTS)
    points = _count(points, "points", MIN_POINTS, 2 ** 30)
    if data.size != points:
        raise ValueError(f"the record holds {data.size} codes, not the {points} it was told: "
                         "a truncated or padded record cannot be coherent")
    tone_bin = _count(tone_bin, "tone_bin", 2, points // 2 - 1)
    band_bins = _count(band_bins, "band_bins", 1, points // 2)
    if tone_bin >= band_bins:
        raise ValueError(f"the tone at bin {tone_bin} lies outside the band of {band_bins} bins")
    _loop_held(data)
    data = data - data.mean()
    if not np.any(data):
        raise ValueError("codes are constant: no tone")

    # Coherent rectangular record only
    spectrum = np.fft.rfft(data)
    power = 2 * np.abs(spectrum) ** 2 / points ** 2
    if points % 2 == 0:
        power[-1] /= 2
    largest = 1 + int(np.argmax(power[1:points // 2]))
    if largest != tone_bin:
        raise ValueError(f"the largest component is at bin {largest}, not at the tone's bin {tone_bin}")
    bins = np.array([k for k in range(1, min(band_bins, points // 2 - 1) + 1) if k != tone_bin])
    leakage, offset, limit = _leakage(spectrum, points, tone_bin, bins)
    if leakage > limit:
        raise ValueError(f"the tone is not on bin {tone_bin} of the {points}-point record (about "
                         f"{offset:+.3g} bin off, its leakage {leakage:.3g} times the noise): the "
                         "record is truncated or not coherent")

    # The tone's own bin is counted at the mean of its neighbours.
    signal = float(power[tone_bin])
    noise = float(np.sum(power[1:band_bins + 1]) - signal
                  + (power[tone_bin - 1] + power[tone_bin + 1]) / 2)
    return BandPowers(signal=signal, noise=noise)


def sndr_db(codes, points, tone_bin, band_bins):
    powers = band_powers(codes, points, tone_bin, band_bins)
    if powers.noise <= 0:
        raise ValueError("no noise in the band: the record is not a converter output")
    return 10 * math.log10(powers.signal / powers.noise)


def sndr_osr(codes, osr, points, tone_bin):
    osr = _positive(osr, "osr")
    if isinstance(points, bool) or not isinstance(points, (int, np.integer)):
        raise ValueError(f"points must be a whole number, got {points!r}")
    return sndr_db(codes, points, tone_bin, int(points // (2 * osr)))


def noise_transfer(codes, vin, vref, segment=FIT_SEGMENT):
    """Zero and pole of the noise transfer, fitted to the spectrum of the code error."""
    data = _series(codes, "codes")
    level = _series(vin, "vin")
    vref = _positive(vref, "vref")
    segment = _count(segment, "segment", 16, 2 ** 20)
    if data.size != level.size:
        raise ValueError(f"codes and vin differ in length ({data.size} and {level.size})")
    needed = FIT_SEGMENTS * segment
    if data.size < needed:
        raise ValueError(f"the record of {data.size} conversions is shorter than the {needed} "
                         "the noise-transfer fit needs")
    _loop_held(data)

    # Gain and offset of the whole path are taken off, so the tone leaves no line.
    error = data - ideal_code(level, vref)
    path = np.column_stack([np.ones(level.size), level])
    error = error - path @ np.linalg.lstsq(path, error, rcond=None)[0]
    frequency, density = welch(error, nperseg=segment, noverlap=segment // 2, window="hann",
                               detrend="constant")
    keep = (frequency > 0) & (frequency < 0.5)
    if np.any(density[keep] <= 0):
        raise ValueError("the code error has empty bins: the record is not a converter output")
    delay = np.exp(-2j * np.pi * frequency[keep])
    measured = np.log(density[keep])

    # No white floor is fitted. Under a first-order shaped spectrum a floor only pulls the zero
    # down, so the two cannot both be free, and the record must carry the quantization error
    # alone (the model's noiseless record, with a busy input that keeps that error white).
    def residual(values):
        level_log, zero, pole = values
        return (level_log + np.log(np.abs(1 - zero * delay) ** 2)
                - np.log(np.abs(1 - pole * delay) ** 2) - measured)

    # A zero and a pole mirrored through the unit circle give the same spectrum, so both are
    # held inside it, and a few starts keep the fit off a local minimum.
    bounds = ([-np.inf, -FIT_BOUND, -FIT_BOUND], [np.inf, FIT_BOUND, FIT_BOUND])
    best = None
    for zero, pole in itertools.product((-0.5, 0.0, 0.5), repeat=2):
        result = least_squares(residual, [float(np.mean(measured)), zero, pole], bounds=bounds)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise ValueError("the noise-transfer fit did not converge")
    zero, pole = float(best.x[1]), float(best.x[2])
    if abs(zero - pole) < MIN_SHAPING:
        raise ValueError(f"the code error is not shaped (zero {zero:.3f}, pole {pole:.3f}): a white "
                         "error has no zero and pole of its own")
    if max(abs(zero), abs(pole)) > 0.99:
        raise ValueError(f"the fit ran to the unit circle (zero {zero:.3f}, pole {pole:.3f}): "
                         "the code error is not first-order shaped")
    return zero, pole


def ntf_magnitude(zero, pole, f, fs=SAMPLE_RATE):
    z = np.exp(-2j * np.pi * np.asarray(f, dtype=float) / fs)
    return np.abs((1 - zero * z) / (1 - pole * z))


def noise_bandwidth_rms(density, t_int):
    density = float(density)
    if not math.isfinite(density) or density < 0:
        raise ValueError(f"density must be finite and not negative, got {density}")
    t_int = _positive(t_int, "t_int")
    return density * math.sqrt(1 / (2 * t_int))


def dc_offset(codes, vin, vref, averaged=8):
    data = _series(codes, "codes", minimum=averaged)
    level = _series(np.atleast_1d(vin), "vin")
    vref = _positive(vref, "vref")
    if level.size not in (1, data.size):
        raise ValueError("vin must be one DC value or one value a code")
    target = ideal_code(level[-averaged:], vref).mean()
    return float(data[-averaged:].mean() - target)


def dc_error(codes, vin, vref, averaged=8):
    return abs(dc_offset(codes, vin, vref, averaged))


def prime_at_most(number):
    for candidate in range(int(number), 1, -1):
        if all(candidate % d for d in range(2, int(math.isqrt(candidate)) + 1)):
            return candidate
    raise ValueError(f"no prime at or below {number}")


def tone(n, fs, f_bin, dbfs=-1.0, vref=0.8):
    if n < 16:
        raise ValueError("a tone needs at least 16 samples")
    cycles = prime_at_most(f_bin)
    if cycles >= n / 2:
        raise ValueError(f"{cycles} cycles do not fit below fs/2 in {n} samples")
    amplitude = vref * 10 ** (dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(n) / n)


def histogram_linearity(codes, first, last):
    """DNL and INL (LSB) of codes first..last from a uniform-ramp histogram.

    The INL of a code is that of its lower edge, with a line through the first and last edges
    taken off.
    """
    data = _series(codes, "codes", minimum=2)
    if first < 0 or last <= first:
        raise ValueError("need 0 <= first < last")
    if np.any(data != np.round(data)):
        raise ValueError("codes must be integers")
    inside = data[(data >= first) & (data <= last)].astype(int)
    counts = np.bincount(inside - first, minlength=last - first + 1)
    if np.any(counts == 0):
        missing = first + int(np.flatnonzero(counts == 0)[0])
        raise ValueError(f"code {missing} never occurs: the ramp misses it or holds too few conversions")
    dnl = counts / counts.mean() - 1
    inl = np.concatenate([[0.0], np.cumsum(dnl)[:-1]])
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return dnl, inl


def worst(values):
    """Index and value of the largest magnitude, sign kept."""
    array = _series(values, "values")
    index = int(np.argmax(np.abs(array)))
    return index, float(array[index])


def recovery_conversions(codes, vin, vref, start, tolerance=1.0):
    """Conversions from start until a code first lies within tolerance LSB of its input."""
    data = _series(codes, "codes")
    level = _series(vin, "vin")
    if data.size != level.size:
        raise ValueError("codes and vin differ in length")
    if not 0 <= start < data.size:
        raise ValueError(f"start {start} lies outside the record")
    error = np.abs(data[start:] - ideal_code(level[start:], vref))
    inside = np.flatnonzero(error <= tolerance)
    if inside.size == 0:
        raise ValueError(f"the code never came within {tolerance} LSB of the input")
    return int(inside[0])
