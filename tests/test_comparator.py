import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import comparator  # noqa: E402
from model.comparator import ComparatorError  # noqa: E402

DENSITY = 20e-9               # V/sqrt(Hz) at the latch's input
POLE = 2e9                    # Hz
GAIN = 3.0


def single_pole(start=1e6, stop=1e12, per_decade=20, pole=POLE):
    frequency = np.logspace(math.log10(start), math.log10(stop),
                            int(round(per_decade * math.log10(stop / start))) + 1)
    output = DENSITY * GAIN / np.sqrt(1 + (frequency / pole) ** 2)
    return frequency, output, np.full(frequency.size, DENSITY)


def write_spectrum(path, frequency, output, inputs, names="frequency onoise_spectrum inoise_spectrum"):
    rows = [names] + [f"{f:.9e} {o:.9e} {i:.9e}" for f, o, i in zip(frequency, output, inputs)]
    path.write_text("\n".join(rows) + "\n")


# PREAMPLIFIER GAIN AT THE TRIP
def test_trip_gain_of_a_known_pair_of_runs():
    assert comparator.trip_gain(0.5e-3, -0.5e-3, 1.0e-3, -1.0e-3) == pytest.approx(2.0)
    # an offset common to both runs drops out
    assert comparator.trip_gain(0.5e-3, -0.5e-3, 5.0e-3, 3.0e-3) == pytest.approx(2.0)


def test_trip_gain_refuses_a_swapped_sign_or_no_step():
    with pytest.raises(ComparatorError, match="against"):
        comparator.trip_gain(0.5e-3, -0.5e-3, -1.0e-3, 1.0e-3)
    with pytest.raises(ComparatorError, match="differ"):
        comparator.trip_gain(0.5e-3, 0.5e-3, 1.0e-3, -1.0e-3)
    with pytest.raises(ComparatorError, match="finite"):
        comparator.trip_gain(float("nan"), -0.5e-3, 1.0e-3, -1.0e-3)


# LATCH NOISE
def test_latch_noise_of_a_single_pole():
    rms, bandwidth = comparator.latch_noise(*single_pole())
    # white density over pi/2 times the pole, less the part below 1 MHz and above 1 THz
    band = POLE * (math.atan(1e12 / POLE) - math.atan(1e6 / POLE))
    assert bandwidth == pytest.approx(band, rel=0.005)
    assert bandwidth == pytest.approx(math.pi / 2 * POLE, rel=0.01)
    assert rms == pytest.approx(DENSITY * math.sqrt(band), rel=0.005)


def test_latch_noise_is_referred_at_the_gain():
    frequency, output, inputs = single_pole()
    rms, _ = comparator.latch_noise(frequency, output, inputs)
    # the same output noise behind twice the gain is half the noise at the input
    half, _ = comparator.latch_noise(frequency, output, inputs / 2)
    assert half == pytest.approx(rms / 2, rel=1e-9)


def test_latch_noise_refuses_a_short_or_garbled_sweep():
    with pytest.raises(ComparatorError, match="before the latch"):
        comparator.latch_noise(*single_pole(stop=1e10))
    frequency, output, inputs = single_pole()
    with pytest.raises(ComparatorError, match="passband"):
        comparator.latch_noise(frequency, DENSITY * 1e9 / frequency, inputs)
    with pytest.raises(ComparatorError, match="NaN"):
        comparator.latch_noise(frequency, np.where(frequency > 1e9, np.nan, output), inputs)
    with pytest.raises(ComparatorError, match="equal"):
        comparator.latch_noise(frequency, output[:-1], inputs)
    with pytest.raises(ComparatorError, match="rising"):
        comparator.latch_noise(frequency[::-1], output, inputs)


# TOTAL
def test_total_noise_refers_the_latch_through_the_gain():
    assert comparator.total_noise(150e-6, 400e-6, 2.0) == pytest.approx(250e-6)
    assert comparator.total_noise(0.0, 400e-6, 4.0) == pytest.approx(100e-6)
    with pytest.raises(ComparatorError, match="not positive"):
        comparator.total_noise(150e-6, 400e-6, -2.0)
    with pytest.raises(ComparatorError, match="negative"):
        comparator.total_noise(-150e-6, 400e-6, 2.0)


# READING THE RUNS
def test_read_figures_needs_each_figure_once():
    text = "t_int_ns = 2.5\nnoise\n g = 4.0 \n"
    assert comparator.read_figures(text, ["t_int_ns", "g"]) == {"t_int_ns": 2.5, "g": 4.0}
    with pytest.raises(ComparatorError, match="not measured: density_nv"):
        comparator.read_figures(text, ["t_int_ns", "density_nv"])
    with pytest.raises(ComparatorError, match="twice"):
        comparator.read_figures(text + "g = 4.1\n", ["g"])
    with pytest.raises(ComparatorError, match="not a number"):
        comparator.read_figures("g = four\n", ["g"])


def test_read_spectrum_refuses_a_missing_or_garbled_file(tmp_path):
    path = tmp_path / "latch_noise.txt"
    with pytest.raises(ComparatorError, match="missing"):
        comparator.read_spectrum(path)
    write_spectrum(path, *single_pole(), names="frequency onoise_spectrum")
    with pytest.raises(ComparatorError, match="columns"):
        comparator.read_spectrum(path)
    path.write_text("frequency onoise_spectrum inoise_spectrum\n1e6 2e-8 x\n")
    with pytest.raises(ComparatorError, match="unreadable"):
        comparator.read_spectrum(path)


# BENCH POST
def load_post():
    spec = importlib.util.spec_from_file_location("comp_noise_post", ROOT / "bench" / "comp_noise_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_post_adds_the_referred_latch_to_the_preamplifier(tmp_path, capsys):
    # about 470 uV of preamplifier and 560 uV of latch at the main input
    density_nv, t_int_ns = 30.0, 2.0
    preamplifier = density_nv * 1e-9 * math.sqrt(1 / (2 * t_int_ns * 1e-9))
    (tmp_path / "run.log").write_text(
        f"t_int_ns = {t_int_ns}\ndensity_nv = {density_nv}\nvin_pos_mv = 0.5\nvin_neg_mv = -0.5\n"
        "dd_pos_mv = 1.0\ndd_neg_mv = -1.0\n")
    frequency, output, inputs = single_pole()
    write_spectrum(tmp_path / "latch_noise.txt", frequency, output, inputs)
    post = load_post()
    assert post.main(tmp_path) == 0
    printed = comparator.read_figures(capsys.readouterr().out, ["gain_trip", "vn_latch_uv", "vn_total_uv"])
    latch = DENSITY * math.sqrt(math.pi / 2 * POLE) / 2.0
    assert printed["gain_trip"] == pytest.approx(2.0)
    assert printed["vn_latch_uv"] == pytest.approx(latch * 1e6, rel=0.01)
    assert printed["vn_total_uv"] == pytest.approx(math.hypot(preamplifier, latch) * 1e6, rel=0.01)

    (tmp_path / "latch_noise.txt").unlink()
    assert post.main(tmp_path) == 1
    assert "vn_total_uv not measured" in capsys.readouterr().out
