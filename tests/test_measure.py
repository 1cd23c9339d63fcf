import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure  # noqa: E402
from model.nsadc import Record, ideal_code  # noqa: E402

FS = 2e6
VREF = 0.8
LSB = 2 * VREF / 1024


def coherent_record(count, cycles, amplitude, noise_rms, seed):
    rng = np.random.default_rng(seed)
    n = np.arange(count)
    return 512 + amplitude * np.sin(2 * np.pi * cycles * n / count + 0.3) + rng.normal(size=count) * noise_rms


def multitone_noise(count, band_bins, skip, power, seed):
    """Sines on every band bin but skip, with a total power of exactly power."""
    rng = np.random.default_rng(seed)
    bins = [k for k in range(1, band_bins + 1) if k not in skip]
    amplitude = math.sqrt(2 * power / len(bins))
    n = np.arange(count)
    phases = rng.uniform(0, 2 * np.pi, len(bins))
    return sum(amplitude * np.sin(2 * np.pi * k * n / count + phase) for k, phase in zip(bins, phases))


# KNOWN TONE
def test_sndr_of_a_known_multitone_noise():
    count, cycles, amplitude = 4096, 53, 300.0
    band_bins = count // 16
    noise_power = 2e-3
    codes = 512 + amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count) \
        + multitone_noise(count, band_bins, {cycles}, noise_power * (band_bins - 1) / band_bins, seed=3)
    expected = 10 * math.log10(amplitude ** 2 / 2 / noise_power)
    sndr, signal_hz = measure.sndr_osr(codes, 8)
    assert sndr == pytest.approx(expected, abs=0.1)
    assert signal_hz == pytest.approx(cycles * FS / count)


def test_sndr_of_a_coherent_tone_in_white_noise():
    count, amplitude, noise_rms = 2 ** 16, 400.0, 0.5
    codes = coherent_record(count, 1031, amplitude, noise_rms, seed=11)
    expected = 10 * math.log10(amplitude ** 2 / 2 / noise_rms ** 2)
    sndr, _ = measure.sndr_db(codes, FS, FS / 2)
    assert sndr == pytest.approx(expected, abs=0.1)

    # A quarter of the band holds a quarter of the white noise.
    sndr, _ = measure.sndr_db(codes, FS, FS / 8)
    assert sndr == pytest.approx(expected + 10 * math.log10(4), abs=0.1)


def test_sndr_of_a_tone_between_bins_takes_the_window():
    count, amplitude, noise_rms = 2 ** 16, 400.0, 0.5
    n = np.arange(count)
    codes = 512 + amplitude * np.sin(2 * np.pi * 1031.37 * n / count) \
        + np.random.default_rng(5).normal(size=count) * noise_rms
    expected = 10 * math.log10(amplitude ** 2 / 2 / noise_rms ** 2)
    powers = measure.band_powers(codes, FS, FS / 2)
    assert powers.window == "blackmanharris"
    assert 10 * math.log10(powers.signal / powers.noise) == pytest.approx(expected, abs=0.1)
    assert powers.signal_hz == pytest.approx(1031.37 * FS / count, rel=1e-3)


@pytest.mark.parametrize("cycles", [1031, 1031.37])
def test_band_powers_are_absolute(cycles):
    count, amplitude, noise_rms = 2 ** 16, 400.0, 0.5
    n = np.arange(count)
    codes = 512 + amplitude * np.sin(2 * np.pi * cycles * n / count) \
        + np.random.default_rng(8).normal(size=count) * noise_rms
    powers = measure.band_powers(codes, FS, FS / 2)
    assert powers.signal == pytest.approx(amplitude ** 2 / 2, rel=0.01)
    assert powers.noise == pytest.approx(noise_rms ** 2, rel=0.03)
    quarter = measure.band_powers(codes, FS, FS / 8)
    assert quarter.noise == pytest.approx(noise_rms ** 2 / 4, rel=0.05)


def test_distortion_counts_as_noise():
    count = 4096
    n = np.arange(count)
    codes = 512 + 300 * np.sin(2 * np.pi * 53 * n / count) + 3 * np.sin(2 * np.pi * 159 * n / count)
    codes = codes + np.random.default_rng(2).normal(size=count) * 1e-3
    sndr, _ = measure.sndr_osr(codes, 8)
    assert sndr == pytest.approx(20 * math.log10(300 / 3), abs=0.1)


# TRUNCATED RECORD
def test_record_shorter_than_one_period_fails():
    count = 1000
    codes = 512 + 300 * np.sin(2 * np.pi * 0.7 * np.arange(count) / count)
    with pytest.raises(ValueError, match="not resolved|shorter"):
        measure.sndr_db(codes, FS, FS / 2)
    with pytest.raises(ValueError, match="shorter than one period"):
        measure.sndr_db(codes, FS, FS / 2, signal_hz=0.7 * FS / count)


def test_record_shorter_than_the_window_needs_fails():
    count = 256
    codes = 512 + 300 * np.sin(2 * np.pi * 6.4 * np.arange(count) / count)
    with pytest.raises(ValueError, match="window needs"):
        measure.sndr_db(codes, FS, FS / 2)


def test_rectangular_window_on_a_tone_between_bins_fails():
    count = 4096
    codes = 512 + 300 * np.sin(2 * np.pi * 53.5 * np.arange(count) / count)
    with pytest.raises(ValueError, match="not coherent"):
        measure.sndr_db(codes, FS, FS / 16, window="rect")


def test_tone_outside_the_band_fails():
    codes = coherent_record(4096, 601, 300, 0.1, seed=1)
    with pytest.raises(ValueError, match="outside"):
        measure.sndr_osr(codes, 8)


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("codes", [[], [float("nan")] * 4096, ["a"] * 64, np.zeros((64, 2)), np.full(4096, 512.0)])
def test_garbled_codes_fail(codes):
    with pytest.raises(ValueError):
        measure.sndr_osr(codes, 8)


def test_nan_inside_a_record_fails():
    codes = coherent_record(4096, 53, 300, 0.1, seed=1)
    codes[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.sndr_osr(codes, 8)


def test_garbled_record_fails_the_noise_transfer():
    count = 64
    record = Record(codes=np.full(count, 512), u_final=np.zeros(count), x=np.zeros(count),
                    e=np.full(count, np.nan), dac=np.full(count, 512.0), vin=np.zeros(count), vref=VREF)
    with pytest.raises(ValueError, match="NaN"):
        measure.noise_transfer(record)
    record.e = np.zeros(count - 1)
    with pytest.raises(ValueError, match="length"):
        measure.noise_transfer(record)
    record.e = np.zeros(count)
    with pytest.raises(ValueError, match="rank"):
        measure.noise_transfer(record)


# NOISE BANDWIDTH OF AN INTEGRATING PREAMPLIFIER
def test_noise_bandwidth_of_a_boxcar_on_white_noise():
    density = 40e-9           # V/sqrt(Hz)
    t_int = 2e-9
    step = 20e-12
    per_window = int(round(t_int / step))
    windows = 8000
    rng = np.random.default_rng(17)

    # Samples of a one-sided density S over fs/2 = 1/(2 step) have a variance S^2 / (2 step).
    samples = rng.normal(size=(windows, per_window)) * density / math.sqrt(2 * step)
    integrated = samples.mean(axis=1)
    measured = float(np.sqrt(np.mean(integrated ** 2)))
    estimate = measure.noise_bandwidth_rms(density, t_int)
    assert measured == pytest.approx(estimate, rel=0.03)
    assert estimate == pytest.approx(density * math.sqrt(1 / (2 * t_int)))


@pytest.mark.parametrize("density, t_int", [(float("nan"), 1e-9), (-1e-9, 1e-9), (1e-9, 0.0), (1e-9, "x")])
def test_noise_bandwidth_refuses_garbled_input(density, t_int):
    with pytest.raises(ValueError):
        measure.noise_bandwidth_rms(density, t_int)


# DC ERROR, TONE, LINEARITY, RECOVERY
def test_dc_error_of_the_last_eight_codes():
    vin = (204.8 - 512) * LSB
    codes = [0, 0, 0, 0, 204, 205, 205, 205, 205, 204, 205, 205]
    assert measure.dc_offset(codes, vin, VREF) == pytest.approx(204.75 - 204.8)
    assert measure.dc_error(codes, vin, VREF) == pytest.approx(0.05)
    with pytest.raises(ValueError):
        measure.dc_error(codes[:7], vin, VREF)
    with pytest.raises(ValueError):
        measure.dc_error(codes[:-1] + [float("nan")], vin, VREF)


def test_tone_is_coherent_with_a_prime_count_of_cycles():
    vin = measure.tone(4096, FS, 56, -1.0, VREF)
    spectrum = np.abs(np.fft.rfft(vin))
    assert int(np.argmax(spectrum)) == 53
    assert np.max(np.abs(vin)) == pytest.approx(VREF * 10 ** (-1 / 20), rel=1e-4)


def ramp_through(edges, per_code):
    """Codes of a slow ramp through a converter with the given code edges (LSB)."""
    level = np.linspace(edges[0], edges[-1], per_code * (len(edges) - 1), endpoint=False)
    return np.searchsorted(edges, level, side="right") - 1


@pytest.mark.parametrize("wide, narrow", [(10, 30), (30, 10)])
def test_histogram_finds_a_wide_and_a_narrow_code(wide, narrow):
    widths = np.ones(41)
    widths[wide] += 0.5
    widths[narrow] -= 0.5
    edges = np.concatenate([[0.0], np.cumsum(widths)])
    codes = ramp_through(edges, 400)
    dnl, inl = measure.histogram_linearity(codes, 0, 40)
    assert dnl[wide] == pytest.approx(0.5, abs=0.02)
    assert dnl[narrow] == pytest.approx(-0.5, abs=0.02)
    index, value = measure.worst(inl)
    assert min(wide, narrow) < index <= max(wide, narrow)
    assert value == pytest.approx(0.5 if wide < narrow else -0.5, abs=0.05)


def test_histogram_with_a_missing_code_fails():
    codes = np.repeat(np.arange(20), 10)
    codes = codes[codes != 7]
    with pytest.raises(ValueError, match="code 7"):
        measure.histogram_linearity(codes, 0, 19)


@pytest.mark.parametrize("values, index, value", [([0.1, -0.4, 0.3], 1, -0.4), ([0.1, 0.4, -0.3], 1, 0.4),
                                                  ([-0.3, 0.1, 0.4], 2, 0.4), ([0.4, 0.1, -0.3], 0, 0.4)])
def test_worst_keeps_the_sign_in_either_order(values, index, value):
    assert measure.worst(values) == (index, pytest.approx(value))


def test_recovery_count():
    vin = np.concatenate([np.full(20, 1.05 * VREF), np.full(10, 0.0)])
    codes = np.concatenate([np.full(20, 1023), [900, 530, 513, 512, 512, 511, 512, 512, 512, 512]])
    assert measure.recovery_conversions(codes, vin, VREF, 20) == 2
    assert measure.recovery_conversions(codes, vin, VREF, 20, tolerance=0.5) == 3
    with pytest.raises(ValueError, match="never"):
        measure.recovery_conversions(codes[:22], vin[:22], VREF, 20)


def test_ideal_code_is_offset_binary():
    assert ideal_code(0.0, VREF) == 512
    assert ideal_code(-VREF, VREF) == 0
    assert ideal_code(LSB, VREF) == 513
