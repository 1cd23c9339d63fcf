import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure  # noqa: E402
from model import model_bench as bench  # noqa: E402
from model.nsadc import (OFFSET_UNITS, Parameters, draw_mismatch, ideal_code, ideal_parameters,  # noqa: E402
                         lsb, mid_step_lsb, noise_sigmas, pole, simulate)

VREF = 0.8
LSB = lsb(VREF)


def tone_record(params, count=4096, seed=1, noise=True):
    vin = measure.tone(count, 2e6, count * 0.013, -1.0, VREF)
    rng = np.random.default_rng(seed) if noise else None
    return simulate(params, vin, rng, noise=noise)


def fitted_loop(params, noise=False):
    """Zero and pole fitted to the model bench's own noise-transfer record."""
    vin = bench.fit_input(VREF)
    rng = np.random.default_rng(1) if noise else None
    return measure.noise_transfer(simulate(params, vin, rng, noise=noise).codes, vin, VREF)


def with_loop(params, p, b, g):
    return dataclasses.replace(params, p=p, b=b, g=g)


# LOOP ALGEBRA
def test_ideal_design_has_no_pole():
    params = ideal_parameters()
    assert (params.p, params.b, params.g) == (0.75, 0.75, 4.0)
    assert pole(params.p, params.b, params.g) == 0.0
    assert params.input_gain == pytest.approx(1024 * 6.3e-15 / 6.8e-12)


@pytest.mark.parametrize("p, b, g", [(0.75, 0.75, 4.0), (0.6, 0.8, 3.0), (0.75, 0.75, 6.0)])
def test_code_error_follows_the_noise_transfer(p, b, g):
    params = with_loop(ideal_parameters(), p, b, g)
    record = tone_record(params, count=2048, noise=False)
    output = record.codes - ideal_code(record.vin, VREF)
    q = pole(p, b, g)

    # y_n - q y_(n-1) = -e_n + p e_(n-1), plus the offset pair's share (1 - q)
    residual = output[1:] - q * output[:-1] + record.e[1:] - p * record.e[:-1]
    assert np.allclose(residual, OFFSET_UNITS / 2 * (1 - q), atol=1e-9)
    assert fitted_loop(params) == (pytest.approx(p, abs=0.02), pytest.approx(q, abs=0.02))


@pytest.mark.xfail(strict=True, reason="kT/C and comparator noise in the record add a white floor "
                   "that the first-order fit cannot tell from its zero, which reads 0.69 against 0.75")
def test_ideal_model_zero_and_pole_with_noise():
    params = dataclasses.replace(ideal_parameters(), comparator_noise=250e-6)
    zero, fitted_pole = fitted_loop(params, noise=True)
    assert 0.705 <= zero <= 0.795
    assert abs(fitted_pole) < 0.05


def test_swapped_integrator_sign_moves_the_pole_outside():
    params = dataclasses.replace(ideal_parameters(), g=-4.0, comparator_noise=250e-6)
    assert pole(params.p, params.b, params.g) == pytest.approx(1.5)
    with pytest.raises(ValueError, match="unstable loop"):
        fitted_loop(params, noise=True)


def test_charge_loss_scales_zero_and_pole():
    params = dataclasses.replace(with_loop(ideal_parameters(), 0.75, 0.75, 3.0), retention=0.9)
    zero, fitted_pole = fitted_loop(params)
    assert zero == pytest.approx(0.9 * 0.75, abs=0.02)
    assert fitted_pole == pytest.approx(0.9 * pole(0.75, 0.75, 3.0), abs=0.02)


@pytest.mark.xfail(strict=True, reason="the DAC's mismatch leaves its nonlinearity in the code error "
                   "unshaped, and the fit reads the pole of draw 3 as 0.085")
def test_mismatch_leaves_the_fitted_loop_alone():
    params = draw_mismatch(ideal_parameters(), np.random.default_rng(3))
    zero, fitted_pole = fitted_loop(params)
    assert zero == pytest.approx(params.p, abs=0.02)
    assert fitted_pole == pytest.approx(pole(params.p, params.b, params.g), abs=0.02)


def test_comparator_offset_moves_no_zero():
    params = dataclasses.replace(ideal_parameters(), comparator_offset=20 * LSB)
    assert fitted_loop(params) == (pytest.approx(0.75, abs=0.02), pytest.approx(0.0, abs=0.02))


# DC ERROR OVER THE INPUT'S FRACTIONAL POSITION (R4)
def dc_error_span(params):
    errors = []
    for fraction in np.linspace(0, 1, 100, endpoint=False):
        vin = (204 - 512 + fraction) * LSB
        codes = simulate(params, np.full(12, vin), noise=False).codes
        errors.append(measure.dc_offset(codes, vin, VREF))
    return min(errors), max(errors)


def offset_applied(times):
    params = ideal_parameters()
    return dataclasses.replace(params, dac_zero=params.dac_zero + (times - 1) * OFFSET_UNITS / 2 * params.bit_step[0])


def centred(span):
    low, high = span
    return -0.16 < low < -0.11 and 0.11 < high < 0.16


def test_offset_capacitor_centres_the_dc_error():
    assert centred(dc_error_span(ideal_parameters()))


def test_dc_error_without_the_offset_capacitor():
    low, high = dc_error_span(offset_applied(0))
    assert low == pytest.approx(-0.26, abs=0.02)
    assert high == pytest.approx(0.01, abs=0.02)


@pytest.mark.parametrize("times", [-1, 2])
def test_offset_of_the_wrong_sign_or_twice_is_not_centred(times):
    assert not centred(dc_error_span(offset_applied(times)))


# NOISE
def test_ktc_noise_of_each_switch():
    sigma = noise_sigmas(ideal_parameters())
    kt = 1.380649e-23 * 300.15
    assert sigma["sampling"] == pytest.approx(math.sqrt(2 * kt / 6.8e-12))
    assert sigma["clear"] == pytest.approx(math.sqrt(kt / (2.27e-12 / 2)))
    assert sigma["ns0"] == pytest.approx(math.sqrt(2 * kt * 0.75 / 2.27e-12), rel=1e-3)
    assert sigma["ns1"] == pytest.approx(math.sqrt(2 * kt * 0.25 / 6.8e-12), rel=1e-3)


def inband_uv(params, noise, count=2 ** 14, seed=4):
    record = tone_record(params, count=count, seed=seed, noise=noise)
    cycles = measure.prime_at_most(count * 0.013)
    return math.sqrt(measure.band_powers(record.codes, count, cycles, count // 16).noise) * LSB * 1e6


@pytest.mark.parametrize("source, shaped, tolerance", [("sampling", False, 0.1), ("c2", False, 0.1),
                                                      ("c3", False, 0.1), ("comparator", True, 0.2)])
def test_each_noise_source_reaches_the_band(source, shaped, tolerance):
    # Capacitors a hundred times smaller and 1 mV at the comparator put every source well
    # above the quantization noise, which is then taken off as a power.
    base = ideal_parameters()
    params = dataclasses.replace(base, comparator_noise=1e-3, c1=base.c1 / 100, c2=base.c2 / 100,
                                 c3=base.c3 / 100)
    sigma = noise_sigmas(params)
    at_input = {
        "sampling": sigma["sampling"],
        "c2": params.g * (1 - params.p) * math.hypot(sigma["ns0"], (1 - params.b) * sigma["clear"]),
        "c3": params.g * sigma["ns1"],
        "comparator": params.comparator_noise,
    }[source] / params.input_gain * 1e6
    shaping = math.sqrt(1.5625 - 1.5 * math.sin(math.pi / 8) / (math.pi / 8)) if shaped else 1.0
    expected = at_input * shaping / math.sqrt(8)
    measured = math.sqrt(inband_uv(params, [source]) ** 2 - inband_uv(params, False) ** 2)
    assert measured == pytest.approx(expected, rel=tolerance)


def test_noise_needs_a_generator_and_known_sources():
    vin = np.zeros(16)
    with pytest.raises(ValueError, match="Generator"):
        simulate(ideal_parameters(), vin)
    with pytest.raises(ValueError, match="unknown noise"):
        simulate(ideal_parameters(), vin, np.random.default_rng(1), noise=["thermal"])
    first = simulate(ideal_parameters(), vin, np.random.default_rng(1)).codes
    again = simulate(ideal_parameters(), vin, np.random.default_rng(1)).codes
    assert np.array_equal(first, again)


@pytest.mark.parametrize("vin", [[], [np.nan], np.zeros((4, 4))])
def test_garbled_input_fails(vin):
    with pytest.raises(ValueError):
        simulate(ideal_parameters(), vin, noise=False)


# MISMATCH
def test_mismatch_spreads_the_steps_as_the_kit_model_says():
    params = ideal_parameters()
    draws = [draw_mismatch(params, np.random.default_rng(seed)) for seed in range(600)]
    ratio = np.array([d.bit_step / params.bit_step for d in draws])
    spread = ratio.std(axis=0)
    expected = 0.005 / np.sqrt(2.0 ** np.arange(10)) / math.sqrt(2)

    # Bits 0 to 6 hold: the renormalised total hides the spread of the big bits.
    assert spread[:7] == pytest.approx(expected[:7], rel=0.15)
    assert np.mean([d.b for d in draws]) == pytest.approx(params.b, abs=1e-4)
    assert np.std([d.p for d in draws]) < 1e-3


def test_mid_step_of_known_arrays():
    params = ideal_parameters()
    assert mid_step_lsb(params) == pytest.approx(1.0, abs=1e-12)

    # bit 9 one unit heavy on both sides, and bit 0 missing
    unit = params.bit_step[0]
    heavy = dataclasses.replace(params, bit_step=params.bit_step + np.eye(10)[9] * unit)
    assert mid_step_lsb(heavy) == pytest.approx(2.0, abs=1e-12)
    missing = dataclasses.replace(params, bit_step=params.bit_step - np.eye(10)[0] * unit)
    assert mid_step_lsb(missing) == pytest.approx(2.0, abs=1e-12)


def test_mid_step_spread_follows_the_kit_law():
    # 0.005 sqrt(1023) units a side, both sides averaged: 0.113 LSB. 1000 draws give the
    # sigma within about 4.5 % at two standard errors.
    figures = bench.mid_step_spread(ideal_parameters())
    expected = 0.005 * math.sqrt(1023) / math.sqrt(2)
    assert figures["mid_step_sigma_lsb"] == pytest.approx(expected, rel=0.045)
    assert figures["mid_step_mean_lsb"] == pytest.approx(1.0, abs=0.02)


def test_mismatch_draw_is_fixed_by_its_seed():
    first = draw_mismatch(ideal_parameters(), np.random.default_rng(3))
    again = draw_mismatch(ideal_parameters(), np.random.default_rng(3))
    assert first.to_json() == again.to_json()


# PARAMETERS FILE
def test_parameters_round_trip():
    params = dataclasses.replace(ideal_parameters(), comparator_noise=2.5e-4, retention=0.999)
    again = Parameters.from_json(params.to_json())
    assert again.to_json() == params.to_json()
    assert isinstance(again.bit_step, np.ndarray)


@pytest.mark.parametrize("change", ["missing", "unknown", "short", "text", "nan", "garbled"])
def test_garbled_parameters_fail(change):
    data = json.loads(ideal_parameters().to_json())
    if change == "missing":
        del data["g"]
    elif change == "unknown":
        data["gain"] = 1.0
    elif change == "short":
        data["bit_step"] = data["bit_step"][:9]
    elif change == "text":
        data["b"] = "0.75"
    elif change == "nan":
        data["p"] = float("nan")
    text = json.dumps(data) if change != "garbled" else ideal_parameters().to_json()[:-20]
    with pytest.raises(ValueError):
        Parameters.from_json(text)
