import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lfilter

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure  # noqa: E402
from model import model_bench as bench  # noqa: E402
from model.nsadc import draw_mismatch, ideal_code, ideal_parameters, simulate  # noqa: E402
from model.nsadc import pole as loop_pole  # noqa: E402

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


def bench_record(params=None, seed=1, cycles=bench.TONE_BIN):
    """Codes of the model bench's record: its tone, draw and noise, after the settling conversions."""
    params = ideal_parameters() if params is None else params
    count = bench.POINTS
    n = np.arange(-bench.SETTLE, count)
    vin = params.vref * 10 ** (bench.LEVEL_DBFS / 20) * np.sin(2 * np.pi * cycles * n / count)
    rng = np.random.default_rng(seed)
    return simulate(draw_mismatch(params, rng), vin, rng).codes[bench.SETTLE:]


# KNOWN TONE
def test_sndr_of_a_known_multitone_noise():
    count, cycles, amplitude = 4096, 53, 300.0
    band_bins = count // 16
    noise_power = 2e-3
    codes = 512 + amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count) \
        + multitone_noise(count, band_bins, {cycles}, noise_power * (band_bins - 1) / band_bins, seed=3)
    expected = 10 * math.log10(amplitude ** 2 / 2 / noise_power)
    assert measure.sndr_osr(codes, 8, count, cycles) == pytest.approx(expected, abs=0.1)


def test_sndr_of_a_coherent_tone_in_white_noise():
    count, amplitude, noise_rms = 2 ** 16, 400.0, 0.5
    codes = coherent_record(count, 1031, amplitude, noise_rms, seed=11)
    expected = 10 * math.log10(amplitude ** 2 / 2 / noise_rms ** 2)
    assert measure.sndr_db(codes, count, 1031, count // 2) == pytest.approx(expected, abs=0.1)

    # A quarter of the band holds a quarter of the white noise.
    assert measure.sndr_osr(codes, 4, count, 1031) == pytest.approx(expected + 10 * math.log10(4), abs=0.1)


@pytest.mark.parametrize("osr", [8, 16])
def test_sndr_of_a_first_order_shaped_record(osr):
    # Every bin but the tone's holds a sine of the power of white noise shaped by 1 - z^-1, so
    # the noise in the band is the exact sum of the shaped density over its bins.
    count, cycles, amplitude = 4096, 67, 456.0
    density = 2 * 0.3 / count                # white noise of 0.3 LSB^2 over count / 2 bins
    bins = np.arange(1, count // 2)
    shaped = density * np.abs(1 - np.exp(-2j * np.pi * bins / count)) ** 2
    phases = np.random.default_rng(7).uniform(0, 2 * np.pi, bins.size)
    n = np.arange(count)
    codes = 512 + amplitude * np.sin(2 * np.pi * cycles * n / count)
    for k, power, phase in zip(bins, shaped, phases):
        if k != cycles:
            codes = codes + math.sqrt(2 * power) * np.sin(2 * np.pi * k * n / count + phase)
    band = count // (2 * osr)
    expected = 10 * math.log10(amplitude ** 2 / 2 / np.sum(shaped[:band]))
    assert measure.sndr_osr(codes, osr, count, cycles) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("cycles", [53, 1031])
def test_band_powers_are_absolute(cycles):
    count, amplitude, noise_rms = 2 ** 16, 400.0, 0.5
    codes = coherent_record(count, cycles, amplitude, noise_rms, seed=8)
    powers = measure.band_powers(codes, count, cycles, count // 2)
    assert powers.signal == pytest.approx(amplitude ** 2 / 2, rel=0.01)
    assert powers.noise == pytest.approx(noise_rms ** 2, rel=0.03)
    quarter = measure.band_powers(codes, count, cycles, count // 8)
    assert quarter.noise == pytest.approx(noise_rms ** 2 / 4, rel=0.05)


def test_distortion_counts_as_noise():
    count = 4096
    n = np.arange(count)
    codes = 512 + 300 * np.sin(2 * np.pi * 53 * n / count) + 3 * np.sin(2 * np.pi * 159 * n / count)
    codes = codes + np.random.default_rng(2).normal(size=count) * 1e-3
    assert measure.sndr_osr(codes, 8, count, 53) == pytest.approx(20 * math.log10(300 / 3), abs=0.1)


def test_bench_record_is_measured():
    osr8 = measure.sndr_osr(bench_record(), 8, bench.POINTS, bench.TONE_BIN)
    osr16 = measure.sndr_osr(bench_record(), 16, bench.POINTS, bench.TONE_BIN)
    assert 70 < osr8 < 90
    assert osr16 > osr8 + 2


# TRUNCATED RECORD
def test_bench_record_less_one_sample_fails():
    codes = bench_record()[:-1]
    with pytest.raises(ValueError, match="4095 codes, not the 4096"):
        measure.sndr_osr(codes, 8, bench.POINTS, bench.TONE_BIN)

    # Told its own length, the record no longer holds whole periods of the tone.
    with pytest.raises(ValueError, match="not on bin 67 of the 4095-point record"):
        measure.sndr_osr(codes, 8, bench.POINTS - 1, bench.TONE_BIN)


def test_bench_record_with_its_tone_off_the_bin_fails():
    codes = bench_record(cycles=bench.TONE_BIN + 0.01)
    with pytest.raises(ValueError, match="not on bin 67"):
        measure.sndr_osr(codes, 8, bench.POINTS, bench.TONE_BIN)
    with pytest.raises(ValueError, match="not on bin 67"):
        measure.sndr_osr(codes, 16, bench.POINTS, bench.TONE_BIN)


@pytest.mark.parametrize("count, cycles", [(2 ** 16, 1031.37), (4096, 53.5), (256, 6.4)])
def test_tone_between_bins_fails(count, cycles):
    codes = coherent_record(count, cycles, 300, 0.5, seed=5)
    with pytest.raises(ValueError, match="not on bin"):
        measure.sndr_osr(codes, 4, count, int(cycles))


def test_tone_below_two_cycles_fails():
    count = 1000
    codes = 512 + 300 * np.sin(2 * np.pi * 0.7 * np.arange(count) / count)
    with pytest.raises(ValueError, match="tone_bin 1 lies outside 2 to 499"):
        measure.sndr_osr(codes, 2, count, 1)


def test_tone_outside_the_band_fails():
    codes = coherent_record(4096, 601, 300, 0.1, seed=1)
    with pytest.raises(ValueError, match="outside the band"):
        measure.sndr_osr(codes, 8, 4096, 601)


def test_wrong_tone_bin_fails():
    codes = coherent_record(4096, 53, 300, 0.1, seed=1)
    with pytest.raises(ValueError, match="largest component is at bin 53, not at the tone's bin 59"):
        measure.sndr_osr(codes, 8, 4096, 59)


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("codes", [[], [float("nan")] * 4096, ["a"] * 64, np.zeros((64, 2)), np.full(4096, 512.0)])
def test_garbled_codes_fail(codes):
    with pytest.raises(ValueError):
        measure.sndr_osr(codes, 8, 4096, 53)


@pytest.mark.parametrize("osr, points, tone_bin", [(0, 4096, 53), (8, 4096.0, 53), (8, 4096, "53"),
                                                   (8, 4096, 53.0), (8, None, 53), (float("nan"), 4096, 53)])
def test_garbled_record_description_fails(osr, points, tone_bin):
    codes = coherent_record(4096, 53, 300, 0.1, seed=1)
    with pytest.raises(ValueError):
        measure.sndr_osr(codes, osr, points, tone_bin)


def test_nan_inside_a_record_fails():
    codes = coherent_record(4096, 53, 300, 0.1, seed=1)
    codes[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.sndr_osr(codes, 8, 4096, 53)


# NOISE TRANSFER
def fit_record(params, points=bench.FIT_POINTS):
    vin = bench.fit_input(params.vref)[:points]
    return simulate(params, vin, noise=False).codes, vin


@pytest.mark.parametrize("zero, pole", [(0.75, 0.0), (0.6, 0.3), (0.75, -0.4), (0.3, 0.6)])
def test_fit_of_a_known_first_order_spectrum(zero, pole):
    count = 2 ** 16
    rng = np.random.default_rng(9)
    vin = rng.uniform(-0.5, 0.5, count)
    shaped = lfilter([1, -zero], [1, -pole], rng.uniform(-0.5, 0.5, count))
    codes = ideal_code(vin, VREF) + 0.7 + shaped
    fitted = measure.noise_transfer(codes, vin, VREF)
    assert fitted == (pytest.approx(zero, abs=0.02), pytest.approx(pole, abs=0.02))


def test_nominal_loop_is_measured():
    params = ideal_parameters()
    codes, vin = fit_record(params)
    zero, pole = measure.noise_transfer(codes, vin, VREF)
    assert zero == pytest.approx(params.p, abs=0.02)
    assert pole == pytest.approx(loop_pole(params.p, params.b, params.g), abs=0.02)


def test_weighted_pair_1x_moves_the_pole():
    params = dataclasses.replace(ideal_parameters(), g=1.0)
    assert loop_pole(params.p, params.b, params.g) == pytest.approx(0.5625)
    zero, pole = measure.noise_transfer(*fit_record(params), VREF)
    assert pole == pytest.approx(0.5625, abs=0.03)
    assert zero == pytest.approx(0.75, abs=0.02)


def test_weight_of_7_puts_the_measured_pole_outside():
    params = dataclasses.replace(ideal_parameters(), g=7.0)
    zero, pole = measure.noise_transfer(*fit_record(params), VREF)
    assert pole < -0.5
    assert pole == pytest.approx(-0.5625, abs=0.02)


def test_swapped_integrator_sign_fails_as_an_unstable_loop():
    params = dataclasses.replace(ideal_parameters(), g=-4.0)
    assert loop_pole(params.p, params.b, params.g) == pytest.approx(1.5)
    with pytest.raises(ValueError, match="unstable loop"):
        measure.noise_transfer(*fit_record(params), VREF)
    with pytest.raises(ValueError, match="unstable loop"):
        measure.sndr_osr(bench_record(params), 8, bench.POINTS, bench.TONE_BIN)


def test_loop_without_its_integrator_fails():
    params = dataclasses.replace(ideal_parameters(), g=0.0)
    with pytest.raises(ValueError, match="not shaped"):
        measure.noise_transfer(*fit_record(params), VREF)


def test_record_shorter_than_the_fit_needs_fails():
    codes, vin = fit_record(ideal_parameters(), points=measure.FIT_SEGMENTS * measure.FIT_SEGMENT - 1)
    with pytest.raises(ValueError, match="shorter than the 16384"):
        measure.noise_transfer(codes, vin, VREF)


def test_garbled_record_fails_the_noise_transfer():
    codes, vin = fit_record(ideal_parameters(), points=2 ** 14)
    with pytest.raises(ValueError, match="differ in length"):
        measure.noise_transfer(codes, vin[:-1], VREF)
    broken = codes.astype(float)
    broken[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.noise_transfer(broken, vin, VREF)
    with pytest.raises(ValueError, match="empty bins"):
        measure.noise_transfer(ideal_code(vin, VREF), vin, VREF)
    with pytest.raises(ValueError):
        measure.noise_transfer(codes, vin, 0.0)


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
