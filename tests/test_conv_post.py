import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import conv_post  # noqa: E402

PERIOD = 500e-9
VDD = 1.2
VREF = 0.8
LSB = 2 * VREF / 1024


def synthetic_run(folder, codes, vdiff, c3_diff_steps=None, droop=None, cpu=24.0, states=None):
    """A conv.txt and run.log as a conversion run leaves them.

    states, if given, is C3's difference intn - intp of each conversion, set during its
    ns1 and held to the next.
    """
    step = 1e-9
    time = np.arange(0, (len(codes) + 1) * PERIOD, step)
    columns = {"time": time}
    columns["level_vinp"] = np.full_like(time, 0.6 + vdiff / 2)
    columns["level_vinn"] = np.full_like(time, 0.6 - vdiff / 2)
    columns["level_vref"] = np.full_like(time, VREF)
    columns["level_vdd"] = np.full_like(time, VDD)
    valid = np.zeros_like(time)
    ns1 = np.zeros_like(time)
    ns0 = np.zeros_like(time)
    bits = np.zeros((10, len(time)))
    c3 = np.zeros_like(time)
    for k, code in enumerate(codes):
        start = (k + 1) * PERIOD
        ns1[(time >= start - PERIOD + 20e-9) & (time < start - PERIOD + 35e-9)] = VDD
        ns0[(time >= start - 25e-9) & (time < start - 10e-9)] = VDD
        valid[(time >= start) & (time < start + 31e-9)] = VDD
        later = time >= start - 10e-9
        for bit in range(10):
            bits[bit, later] = VDD if (code >> bit) & 1 else 0.0
        if c3_diff_steps is not None:
            c3[time >= start - 200e-9] += c3_diff_steps[k]
        if states is not None:
            c3[time >= start - PERIOD + 25e-9] = -states[k]
    columns["valid"] = valid
    columns["ns1"] = ns1
    columns["xadc.ns0"] = ns0
    columns["c3p"] = 0.61 + c3 / 2
    columns["c3n"] = 0.61 - c3 / 2
    clkc = np.zeros_like(time)
    phase = (time % 31.25e-9) < 16e-9
    for k in range(len(codes)):
        start = k * PERIOD
        for cycle in range(4, 14):
            window = (time >= start + cycle * 31.25e-9) & (time < start + (cycle + 1) * 31.25e-9)
            clkc[window & phase] = VDD
    columns["xadc.clkc"] = clkc
    columns["xadc.topp"] = np.full_like(time, 0.61)
    columns["xadc.topn"] = np.full_like(time, 0.61)
    if droop is not None:
        # a linear droop of the top plates' difference during the MSB decision of conversion 3
        start = 2 * PERIOD + 4 * 31.25e-9
        window = (time >= start) & (time < start + 16e-9)
        columns["xadc.topn"][window] += droop * (time[window] - start) / 16e-9
        columns["xadc.topn"][time >= start + 16e-9] += droop
    columns["vgd_samp"] = np.full_like(time, 1.25)
    columns["i_vdd"] = np.full_like(time, -50e-6)
    columns["i_vref"] = np.full_like(time, -10e-6)
    for bit in range(10):
        columns[f"code{bit}"] = bits[bit]
    names = list(columns)
    data = np.column_stack([columns[n] for n in names])
    with open(folder / "conv.txt", "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, data, fmt="%.9e")
    (folder / "run.log").write_text(f"No. of Data Rows : 1000\nTotal analysis time (seconds) = {cpu}\n"
                                    "Accepted timepoints = 5000\nRejected timepoints = 300\n")


def run_post(folder):
    result = subprocess.run([sys.executable, str(ROOT / "bench/conv_post.py"), str(folder)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures


def test_known_codes(tmp_path):
    # -0.6 of full scale: ideal code 204.8; last eight codes average 205.0
    codes = [300, 250, 210, 206, 205, 204, 206, 205, 204, 206, 205, 205]
    synthetic_run(tmp_path, codes, -0.6 * VREF)
    status, figures = run_post(tmp_path)
    assert status == 0
    assert figures["ideal_code"] == pytest.approx(204.8, abs=1e-6)
    assert figures["mean_code"] == pytest.approx(205.0, abs=1e-9)
    assert figures["error_lsb"] == pytest.approx(0.2, abs=1e-6)
    assert figures["analog_power_uw"] == pytest.approx(1.2 * 50 + 0.8 * 10, rel=1e-3)
    assert figures["cpu_s_per_conversion"] == pytest.approx(2.0)
    assert figures["accepted_points"] == 5000
    assert figures["rejected_points"] == 300
    assert figures["vgd_samp_max_v"] == pytest.approx(1.25)


def test_input_sign(tmp_path):
    # the same codes against +0.6 of full scale are far off, so a swapped input sign shows
    codes = [205] * 12
    synthetic_run(tmp_path, codes, +0.6 * VREF)
    status, figures = run_post(tmp_path)
    assert status == 0
    assert figures["ideal_code"] == pytest.approx(819.2, abs=1e-6)
    assert figures["error_lsb"] > 600


def test_dac_half_lsb_shift_fails(tmp_path):
    # a DAC of (D - 511.5) LSB reads about 0.675 LSB low at -0.6 of full scale
    codes = [204, 204, 204, 204, 204, 204, 204, 204, 204, 204, 204, 204]
    mean_target = 204.8 - 0.675
    codes[-8:] = [204] * 7 + [int(round(8 * mean_target - 7 * 204))]
    synthetic_run(tmp_path, codes, -0.6 * VREF)
    status, figures = run_post(tmp_path)
    assert status == 0
    assert figures["error_lsb"] > 0.5


def test_c3_drift(tmp_path):
    # 0.5 mV of differential drift on C3 is 0.5e-3 * 4 / LSB = 1.28 LSB at the comparator
    codes = [205] * 12
    synthetic_run(tmp_path, codes, -0.6 * VREF, c3_diff_steps=[0.0] * 6 + [0.5e-3] + [0.0] * 5)
    status, figures = run_post(tmp_path)
    assert status == 0
    assert figures["c3_drift_max_uv"] == pytest.approx(500, rel=1e-3)
    assert figures["c3_drift_lsb"] == pytest.approx(0.5e-3 * 4 / LSB, rel=1e-3)


def test_msb_window_change(tmp_path):
    codes = [205] * 12
    synthetic_run(tmp_path, codes, -0.6 * VREF, droop=200e-6)
    status, figures = run_post(tmp_path)
    assert status == 0
    # 200 uV over the 16 ns window, read 1 ns inside each end
    assert figures["msb_window_change_uv"] == pytest.approx(200 * 14 / 16, rel=1e-3)


def test_missing_file_fails(tmp_path):
    status, figures = run_post(tmp_path)
    assert status != 0
    assert "error_lsb" not in figures


def test_garbled_file_fails(tmp_path):
    synthetic_run(tmp_path, [205] * 12, -0.6 * VREF)
    text = (tmp_path / "conv.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 3)
    (tmp_path / "conv.txt").write_text("\n".join(text) + "\n")
    status, figures = run_post(tmp_path)
    assert status != 0
    assert not figures


def test_too_few_conversions_fails(tmp_path):
    synthetic_run(tmp_path, [205] * 9, -0.6 * VREF)
    status, figures = run_post(tmp_path)
    assert status != 0
    assert not figures


def test_missing_cpu_fails(tmp_path):
    synthetic_run(tmp_path, [205] * 12, -0.6 * VREF)
    (tmp_path / "run.log").write_text("No. of Data Rows : 1000\n")
    status, _ = run_post(tmp_path)
    assert status != 0


def test_missing_rejected_points_fails(tmp_path):
    synthetic_run(tmp_path, [205] * 12, -0.6 * VREF)
    text = (tmp_path / "run.log").read_text().replace("Rejected timepoints = 300\n", "")
    (tmp_path / "run.log").write_text(text)
    status, _ = run_post(tmp_path)
    assert status != 0


# C3 STATE AT EACH CONVERSION
def table_and_edges(folder):
    table = conv_post.read_table(folder / "conv.txt")
    edges, _ = conv_post.conversion_edges(table)
    return table, edges, conv_post.logic_threshold(table)


def test_c3_states_read_before_ns0_with_the_comparator_sign(tmp_path):
    states = np.linspace(-300e-6, 250e-6, 12)
    synthetic_run(tmp_path, [205] * 12, -0.6 * VREF, states=states)
    decisions, held = conv_post.c3_states(*table_and_edges(tmp_path))
    assert decisions == pytest.approx(states, abs=1e-9)
    assert held == pytest.approx(states, abs=1e-9)


def test_c3_states_tell_the_decisions_from_the_held_charge(tmp_path):
    # a shift of C3 from 100 ns after ns1 to the end of the conversion, as the
    # decision phase's coupling, is seen at ns0 and not two clock periods after ns1
    states = np.full(12, 100e-6)
    synthetic_run(tmp_path, [205] * 12, -0.6 * VREF, states=states)
    table, edges, threshold = table_and_edges(tmp_path)
    time = table["time"]
    for edge in edges:
        window = (time > edge - PERIOD + 100e-9) & (time < edge)
        table["c3p"][window] -= 10e-6
        table["c3n"][window] += 10e-6
    decisions, held = conv_post.c3_states(table, edges, threshold)
    assert decisions == pytest.approx(states + 20e-6, abs=1e-9)
    assert held == pytest.approx(states, abs=1e-9)


def test_c3_states_fail_without_ns0(tmp_path):
    synthetic_run(tmp_path, [205] * 12, -0.6 * VREF)
    table, edges, threshold = table_and_edges(tmp_path)
    table["xadc.ns0"][table["time"] > 5 * PERIOD] = 0.0
    with pytest.raises(conv_post.PostError, match="0 ns0 pulses"):
        conv_post.c3_states(table, edges, threshold)


def test_missing_ns0_column_fails(tmp_path):
    synthetic_run(tmp_path, [205] * 12, -0.6 * VREF)
    lines = (tmp_path / "conv.txt").read_text().splitlines()
    names = lines[0].split()
    kept = [k for k, name in enumerate(names) if name != "xadc.ns0"]
    text = [" ".join(line.split()[k] for k in kept) for line in lines]
    (tmp_path / "conv.txt").write_text("\n".join(text) + "\n")
    status, figures = run_post(tmp_path)
    assert status != 0
    assert not figures
