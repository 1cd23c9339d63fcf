import math
from dataclasses import dataclass

import numpy as np
from scipy.signal import windows

from model.nsadc import ideal_code

SAMPLE_RATE = 2e6
WINDOW_LOBE = 5               # Blackman-Harris main lobe with margin, bins a side
COHERENT_LEAKAGE = 1e-3       # neighbour bins against the peak, rectangular window
MIN_NOISE_BINS = 4


@dataclass
class BandPowers:
    signal: float             # code units^2
    noise: float              # noise and distortion in the band, DC excluded, code units^2
    signal_hz: float
    window: str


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


def band_powers(codes, fs, band_hz, signal_hz=None, window="auto"):
    data = _series(codes, "codes", minimum=16)
    fs = _positive(fs, "fs")
    band_hz = _positive(band_hz, "band_hz")
    if band_hz > fs / 2:
        raise ValueError(f"band {band_hz} Hz is above fs/2")
    if window not in ("auto", "rect", "blackmanharris"):
        raise ValueError(f"unknown window {window!r}")
    count = data.size
    data = data - data.mean()
    if not np.any(data):
        raise ValueError("codes are constant: no tone")

    # One period of the tone must fit, or no bin can hold it.
    if signal_hz is not None:
        signal_hz = _positive(signal_hz, "signal_hz")
        if signal_hz >= fs / 2:
            raise ValueError(f"tone at {signal_hz:g} Hz is not below fs/2")
        if count < fs / signal_hz:
            raise ValueError(f"record of {count} samples is shorter than one period of the "
                             f"{signal_hz:g} Hz tone ({fs / signal_hz:.1f} samples)")

    # Rectangular only when the tone sits on a bin.
    rect = np.abs(np.fft.rfft(data)) ** 2
    if signal_hz is not None:
        peak = int(round(signal_hz * count / fs))
    else:
        peak = 1 + int(np.argmax(rect[1:count // 2]))
    neighbours = max(rect[peak - 1] if peak >= 1 else 0.0,
                     rect[peak + 1] if peak + 1 < rect.size else 0.0)
    coherent = peak >= 2 and neighbours < COHERENT_LEAKAGE * rect[peak]
    if window == "auto":
        window = "rect" if coherent else "blackmanharris"
    if window == "rect" and not coherent:
        raise ValueError(f"the tone at bin {peak} is not coherent with the record; use a window")

    if window == "rect":
        taper = np.ones(count)
        lobe = 0
    else:
        taper = windows.blackmanharris(count, sym=False)
        lobe = WINDOW_LOBE
    power = 2 * np.abs(np.fft.rfft(data * taper)) ** 2 / (count * np.sum(taper ** 2))
    if signal_hz is None and window != "rect":
        peak = 1 + int(np.argmax(power[1:count // 2]))
    if peak <= 2 * lobe or peak < 1:
        raise ValueError(f"the tone at bin {peak} is not resolved from DC: the record is "
                         f"shorter than the {window} window needs ({2 * lobe + 1} cycles)")

    band_bins = int(math.floor(band_hz * count / fs))
    if peak + lobe > band_bins:
        raise ValueError(f"the tone at {peak * fs / count:g} Hz lies outside the {band_hz:g} Hz band")
    signal_bins = np.arange(peak - lobe, peak + lobe + 1)
    excluded = set(range(0, lobe + 1)) | set(signal_bins.tolist())
    noise_bins = [k for k in range(1, band_bins + 1) if k not in excluded]
    if len(noise_bins) < MIN_NOISE_BINS:
        raise ValueError(f"the band holds {len(noise_bins)} noise bins, at least {MIN_NOISE_BINS} are needed")

    # The bins under the DC and signal lobes are counted at the mean density of the rest.
    signal = float(np.sum(power[signal_bins]))
    noise = float(np.mean(power[noise_bins]) * band_bins)
    centroid = float(np.sum(signal_bins * power[signal_bins]) / signal)
    return BandPowers(signal=signal, noise=noise, signal_hz=centroid * fs / count, window=window)


def sndr_db(codes, fs, band_hz, signal_hz=None, window="auto"):
    powers = band_powers(codes, fs, band_hz, signal_hz, window)
    if powers.noise <= 0:
        raise ValueError("no noise in the band: the record is not a converter output")
    return 10 * math.log10(powers.signal / powers.noise), powers.signal_hz


def sndr_osr(codes, osr, fs=SAMPLE_RATE, signal_hz=None, window="auto"):
    return sndr_db(codes, fs, fs / (2 * osr), signal_hz, window)


def noise_transfer(record):
    """Zero and pole of y_n = q y_(n-1) - e_n + p e_(n-1) + c, fitted by least squares."""
    dac = _series(record.dac, "dac", minimum=8)
    error = _series(record.e, "e", minimum=8)
    vin = _series(record.vin, "vin", minimum=8)
    if not (dac.size == error.size == vin.size):
        raise ValueError("dac, e and vin of the record differ in length")

    # The output error is taken at the DAC's own levels, which equal the codes for an ideal
    # DAC. With the codes a mismatched DAC's error enters y and pulls the fit off the loop.
    # The constant c takes the offset capacitor and any comparator offset.
    output = dac - ideal_code(vin, record.vref)
    regressors = np.column_stack([output[:-1], error[:-1], np.ones(dac.size - 1)])
    target = output[1:] + error[1:]
    solution, _, rank, _ = np.linalg.lstsq(regressors, target, rcond=None)
    if rank < 3:
        raise ValueError("the record does not excite the loop (rank-deficient fit)")
    pole, zero = float(solution[0]), float(solution[1])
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
