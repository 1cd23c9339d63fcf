import shutil
from dataclasses import replace
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model.conv_dc import c3_error, compare, transient_deck
from model.nsadc import ideal_parameters, integrator_states, lsb, noise_sigmas, simulate
from model.transient import (TransientError, Transient, build_deck, check_log, read_lines,
                             read_result, run)
from test_conv_post import synthetic_run

ROOT = Path(__file__).resolve().parents[1]
CONVERTER = ROOT / "spice" / "nsadc.sp"
BENCH = ROOT / "bench" / "conv.sp"
VDIFF = -0.48                # conv_dc input, -0.6 of full scale
C3_LIMIT = 0.08              # c3_agreement, LSB


@pytest.fixture
def run_files(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return header, netlist


def is_include(line):
    return line.split()[:1] == [".include"]


# DECK
def test_deck_keeps_every_line_but_the_two_includes(run_files):
    header, netlist = run_files
    deck = build_deck(header, netlist).splitlines()
    converter = CONVERTER.read_text().splitlines()
    bench = BENCH.read_text().splitlines()

    assert deck[0] == bench[0]
    assert deck[1:3] == [f".include {header}", f".include {netlist}"]
    assert len(deck) == 3 + (len(converter) - 1) + (len(bench) - 2)
    assert [line for line in deck if is_include(line)] == deck[1:3]

    converter_kept = [line for line in converter if line.strip() != ".include core.sp"]
    assert deck[3:3 + len(converter_kept)] == converter_kept
    bench_kept = [line.replace("$ROOT", str(ROOT)) for line in bench[1:]
                  if line.strip() != ".include $ROOT/spice/nsadc.sp"]
    assert deck[3 + len(converter_kept):] == bench_kept
    assert deck[-1].strip().lower() == ".end"


def test_deck_names_the_project_root(run_files, tmp_path):
    header, netlist = run_files
    deck = build_deck(header, netlist, root=tmp_path / "project")
    assert "$ROOT" not in deck
    assert f'sim_args=["{tmp_path / "project"}/build/rtl/sar_cosim.vvp"]' in deck


@pytest.mark.parametrize("missing", ["header", "netlist", "converter", "bench"])
def test_deck_fails_on_a_missing_file(run_files, tmp_path, missing):
    header, netlist = run_files
    paths = {"header": header, "netlist": netlist, "converter": CONVERTER, "bench": BENCH}
    paths[missing] = tmp_path / "absent.sp"
    with pytest.raises(TransientError, match="absent.sp is missing"):
        build_deck(paths["header"], paths["netlist"], converter=paths["converter"],
                   bench=paths["bench"])


@pytest.mark.parametrize("copies", [0, 2])
def test_deck_fails_without_exactly_one_include(run_files, tmp_path, copies):
    header, netlist = run_files
    lines = [line for line in read_lines(BENCH) if ".include $ROOT/spice/nsadc.sp" not in line]
    lines[1:1] = [".include $ROOT/spice/nsadc.sp"] * copies
    bench = tmp_path / "conv.sp"
    bench.write_text("\n".join(lines) + "\n")
    with pytest.raises(TransientError, match=f"{copies} lines"):
        build_deck(header, netlist, bench=bench)


# RESULT
def test_result_reads_codes_mean_input_and_states(tmp_path):
    codes = [180, 190, 200, 204, 205, 205, 205, 204, 205, 205, 205, 204]
    states = np.linspace(200e-6, -100e-6, 12)
    synthetic_run(tmp_path, codes, VDIFF, cpu=120.0, states=states)
    result = read_result(tmp_path, tmp_path / "run.log")
    assert list(result.codes) == codes
    assert result.mean_code == pytest.approx(204.75)
    assert result.vin == pytest.approx(VDIFF)
    assert result.states == pytest.approx(states, abs=1e-9)
    assert result.held_states == pytest.approx(states, abs=1e-9)
    assert result.figures["cpu_s_per_conversion"] == pytest.approx(10.0)


def test_result_fails_without_the_ns0_column(tmp_path):
    synthetic_run(tmp_path, [204] * 12, VDIFF)
    lines = (tmp_path / "conv.txt").read_text().splitlines()
    column = lines[0].split().index("xadc.ns0")
    text = [" ".join(f for k, f in enumerate(line.split()) if k != column) for line in lines]
    (tmp_path / "conv.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(TransientError, match="missing columns \\['xadc.ns0'\\]"):
        read_result(tmp_path, tmp_path / "run.log")


def test_result_fails_with_fewer_than_12_conversions(tmp_path):
    synthetic_run(tmp_path, [204] * 11, VDIFF)
    with pytest.raises(TransientError, match="11 conversions"):
        read_result(tmp_path, tmp_path / "run.log")


def test_result_fails_without_its_files(tmp_path):
    synthetic_run(tmp_path, [204] * 12, VDIFF)
    shutil.copy(tmp_path / "run.log", tmp_path / "kept.log")
    (tmp_path / "run.log").unlink()
    with pytest.raises(TransientError, match="run.log is missing"):
        read_result(tmp_path, tmp_path / "run.log")
    (tmp_path / "conv.txt").unlink()
    with pytest.raises(TransientError, match="conv.txt is missing"):
        read_result(tmp_path, tmp_path / "kept.log")


def test_result_fails_on_a_garbled_table(tmp_path):
    synthetic_run(tmp_path, [204] * 12, VDIFF)
    table = tmp_path / "conv.txt"
    lines = table.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(TransientError, match="unreadable number"):
        read_result(tmp_path, tmp_path / "run.log")


# LOG
@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xadc nsadc",
    "Warning: mismatched XSPICE/co-simulator output counts: 0/30.",
    "doAnalyses: TRAN:  Timestep too small; time = 1.67e-06, timestep = 1.25e-20",
    "run simulation(s) aborted",
])
def test_log_fails_on_a_simulator_error(line):
    log = "Circuit: conv\nReducing trtol to 1 for xspice 'A' devices\n" + line + "\n"
    with pytest.raises(TransientError):
        check_log(log, "transient")


def test_log_of_a_clean_run_passes():
    clean = ("Note: No compatibility mode selected!\nReducing trtol to 1 for xspice 'A' "
             "devices\nUsing SPARSE 1.3 as Direct Linear Solver\n")
    check_log(clean, "transient")

    # The same log with one failure line must be stopped at that line.
    with pytest.raises(TransientError) as caught:
        check_log(clean + "run simulation(s) aborted\n", "transient")
    assert str(caught.value) == "transient: run simulation(s) aborted"


def test_run_fails_when_the_deck_writes_no_table(tmp_path):
    # a table left by an earlier run must not be read
    synthetic_run(tmp_path, [204] * 12, VDIFF)
    deck = "idle deck\nv1 a 0 1\nr1 a 0 1k\n.tran 1n 10n\n.control\nrun\n.endc\n.end\n"
    with pytest.raises(TransientError, match="conv.txt is missing"):
        run(deck, tmp_path)


# COMPARISON
def transient_of(codes, states=None, held=None):
    codes = np.asarray(codes)
    if states is None:
        states = integrator_states(ideal_parameters(), np.full(codes.size, VDIFF), codes)
    held = states if held is None else held
    return Transient(codes=codes, mean_code=float(np.mean(codes[-8:])), vin=VDIFF,
                     states=np.asarray(states), held_states=np.asarray(held),
                     figures={"cpu_s_per_conversion": 100.0})


def model_run(params=None):
    return simulate(params or ideal_parameters(), np.full(12, VDIFF), noise=False)


def test_model_runs_on_the_transient_input():
    params = ideal_parameters()
    model = model_run(params)
    codes, states, figures = compare(params, transient_of(model.codes, model.x))
    assert list(codes) == list(model.codes)
    assert states == pytest.approx(model.x, abs=1e-15)
    assert figures["model_error_lsb"] == 0.0
    assert figures["c3_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["model_mean_code"] == pytest.approx(204.8, abs=0.5)
    assert figures["cpu_s_per_conversion"] == 100.0


@pytest.mark.parametrize("shift", [1, -1])
def test_error_is_the_difference_of_the_last_8_means(shift):
    params = ideal_parameters()
    model_codes = model_run(params).codes
    late = np.array(model_codes) + np.r_[np.zeros(4, int), np.full(8, shift)]
    assert compare(params, transient_of(late))[2]["model_error_lsb"] == pytest.approx(1.0)
    early = np.array(model_codes) + np.r_[np.full(4, shift), np.zeros(8, int)]
    assert compare(params, transient_of(early))[2]["model_error_lsb"] == 0.0
    half = np.array(model_codes) + np.r_[np.zeros(8, int), np.full(4, shift)]
    assert compare(params, transient_of(half))[2]["model_error_lsb"] == pytest.approx(0.5)


def test_model_mean_leaves_out_the_first_4_codes(monkeypatch):
    calls = []

    def stub(params, vin, noise):
        calls.append((np.array(vin), noise))
        return SimpleNamespace(codes=np.r_[np.full(4, 100), np.full(8, 200)])

    monkeypatch.setattr("model.conv_dc.simulate", stub)
    figures = compare(ideal_parameters(), transient_of([205] * 12))[2]
    assert figures["model_mean_code"] == 200.0
    assert figures["model_error_lsb"] == 5.0
    vin, noise = calls[0]
    assert noise is False
    assert np.all(vin == VDIFF) and len(vin) == 12


# C3 AGAINST THE MODEL'S INTEGRATOR STATE
def test_integrator_states_repeat_the_model():
    params = ideal_parameters()
    model = model_run(params)
    states = integrator_states(params, np.full(12, VDIFF), model.codes)
    assert states == pytest.approx(model.x, abs=1e-15)
    assert np.max(np.abs(states)) > 1e-4


@pytest.mark.parametrize("offset", [100e-6, -100e-6])
@pytest.mark.parametrize("conversion", [0, 6, 11])
def test_c3_error_of_a_known_difference(offset, conversion):
    # 100 uV at C3 through g = 4 is 0.4 mV against an LSB of 0.9487 x 1.5625 mV
    params = ideal_parameters()
    model = model_run(params)
    states = model.x.copy()
    states[conversion] += offset
    error, held_error, _ = c3_error(params, transient_of(model.codes, states, model.x))
    assert error == pytest.approx(100e-6 * 4 / (params.input_gain * lsb(params.vref)), rel=1e-9)
    assert error == pytest.approx(0.2698, abs=1e-4)
    assert held_error == pytest.approx(0.0, abs=1e-9)
    held_error = c3_error(params, transient_of(model.codes, model.x, states))[1]
    assert held_error == pytest.approx(0.2698, abs=1e-4)


def test_c3_error_takes_the_worst_conversion_in_either_order():
    params = ideal_parameters()
    model = model_run(params)
    for small, large in [(2, 9), (9, 2)]:
        states = model.x.copy()
        states[small] += 20e-6
        states[large] -= 60e-6
        error = c3_error(params, transient_of(model.codes, states))[0]
        assert error == pytest.approx(60e-6 * 4 / (params.input_gain * lsb(params.vref)))


def test_c3_error_follows_the_transistor_codes():
    # a code decided a conversion early moves both integrators alike
    params = ideal_parameters()
    codes = np.array(model_run(params).codes)
    codes[[4, 5]] = codes[[5, 4]]
    states = integrator_states(params, np.full(12, VDIFF), codes)
    assert not np.allclose(states, model_run(params).x)
    assert c3_error(params, transient_of(codes, states))[0] == pytest.approx(0.0, abs=1e-9)


def test_c3_error_fails_on_a_short_record():
    params = ideal_parameters()
    model = model_run(params)
    with pytest.raises(TransientError, match="11 C3 states for 12 conversions"):
        c3_error(params, transient_of(model.codes, model.x[:11], model.x))
    with pytest.raises(TransientError, match="11 C3 states for 12 conversions"):
        c3_error(params, transient_of(model.codes, model.x, model.x[:11]))


def test_c3_states_fail_without_an_ns0_pulse(tmp_path):
    synthetic_run(tmp_path, [204] * 12, VDIFF)
    lines = (tmp_path / "conv.txt").read_text().splitlines()
    column = lines[0].split().index("xadc.ns0")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if float(row[0]) > 3e-6:
            row[column] = "0.000000000e+00"
    text = [lines[0]] + [" ".join(row) for row in rows]
    (tmp_path / "conv.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(TransientError, match="0 ns0 pulses"):
        read_result(tmp_path, tmp_path / "run.log")


def test_c3_states_fail_without_an_ns1_pulse(tmp_path):
    synthetic_run(tmp_path, [204] * 12, VDIFF)
    lines = (tmp_path / "conv.txt").read_text().splitlines()
    column = lines[0].split().index("ns1")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if 3e-6 < float(row[0]) < 3.2e-6:
            row[column] = "0.000000000e+00"
    text = [lines[0]] + [" ".join(row) for row in rows]
    (tmp_path / "conv.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(TransientError, match="0 ns1 pulses"):
        read_result(tmp_path, tmp_path / "run.log")


def test_c3_limit_is_the_state_noise_at_the_coolest_corner():
    # kT/C of ns1, and of the sampling, ns0 and the C2 clear through C2 and 1 - p, on a
    # state that keeps p of itself, at ss_1p08V_m20C with its measured p, b, g and input gain
    params = replace(ideal_parameters(temperature_c=-20.0), p=0.7516, b=0.7381, g=4.005,
                     input_gain=0.961)
    c2 = params.c3 * (1 - params.p) / params.p
    params = replace(params, c2=c2, c1=c2 * params.b / (1 - params.b))
    sigma = noise_sigmas(params)
    c2_noise = ((params.b * sigma["sampling"]) ** 2 + ((1 - params.b) * sigma["clear"]) ** 2
                + sigma["ns0"] ** 2)
    step = (1 - params.p) ** 2 * c2_noise + sigma["ns1"] ** 2
    state = np.sqrt(step / (1 - params.p ** 2))
    noise_lsb = state * params.g / (params.input_gain * lsb(params.vref))
    assert noise_lsb == pytest.approx(0.0855, abs=0.0005)
    assert C3_LIMIT <= noise_lsb


# BROKEN LOOPS
# Each broken model plays the transistors: its own codes and integrator states, against the
# nominal model's integrator on those codes. g only enters the decisions, so a wrong g
# leaves the integrator's states exactly as the nominal model computes them from the same
# codes, and this figure cannot see it.
@pytest.mark.parametrize("change, expected, caught", [
    ({"g": 1.0}, 0.0, False),
    ({"b": 0.5}, 0.250, True),
    ({"retention": 0.9}, 0.127, True),
])
def test_broken_loops_against_the_c3_limit(change, expected, caught):
    nominal = ideal_parameters()
    broken = model_run(replace(nominal, **change))
    error = c3_error(nominal, transient_of(broken.codes, broken.x))[0]
    assert error == pytest.approx(expected, abs=0.001)
    assert (error > C3_LIMIT) == caught


# BENCH DECK
def test_deck_takes_the_power_up_ramp(run_files):
    header, netlist = run_files
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    assert "\n.param tramp=0\n" in transient_deck(environ)
    deck = transient_deck(dict(environ, SIGNOFF_TRAMP="1e-6"))
    assert "\n.param tramp=1e-06\n" in deck
    assert "\n.param tramp=0\n" not in deck


def test_bench_fails_outside_signoff(tmp_path):
    environ = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "model.conv_dc"], cwd=ROOT, env=environ,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert " = " not in result.stdout


def test_post_loads_with_its_neighbours_in_a_fresh_interpreter():
    # the bench imports the post by path, without bench/ on the module path
    result = subprocess.run([sys.executable, "-c", "from model.transient import load_post; "
                             "print(load_post().CONVERSIONS)"], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "12"
