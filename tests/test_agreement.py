import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model.agreement import compare
from model.nsadc import ideal_parameters, simulate
from model.transient import (TransientError, Transient, build_deck, check_log, read_lines,
                             read_result, run)
from test_conv_post import synthetic_run

ROOT = Path(__file__).resolve().parents[1]
CONVERTER = ROOT / "spice" / "nsadc.sp"
BENCH = ROOT / "bench" / "conv.sp"
VDIFF = -0.48                # conv_dc input, -0.6 of full scale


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
def test_result_reads_codes_mean_and_input(tmp_path):
    codes = [180, 190, 200, 204, 205, 205, 205, 204, 205, 205, 205, 204]
    synthetic_run(tmp_path, codes, VDIFF, cpu=120.0)
    result = read_result(tmp_path, tmp_path / "run.log")
    assert list(result.codes) == codes
    assert result.mean_code == pytest.approx(204.75)
    assert result.vin == pytest.approx(VDIFF)
    assert result.cpu_s_per_conversion == pytest.approx(10.0)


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
def transient_of(codes):
    codes = np.asarray(codes)
    return Transient(codes=codes, mean_code=float(np.mean(codes[-8:])), vin=VDIFF,
                     cpu_s_per_conversion=100.0, figures={})


def test_model_runs_on_the_transient_input():
    params = ideal_parameters()
    model_codes = simulate(params, np.full(12, VDIFF), noise=False).codes
    codes, figures = compare(params, transient_of(model_codes))
    assert list(codes) == list(model_codes)
    assert figures["error_lsb"] == 0.0
    assert figures["model_mean_code"] == pytest.approx(204.8, abs=0.5)
    assert figures["cpu_s_per_conversion"] == 100.0


@pytest.mark.parametrize("shift", [1, -1])
def test_error_is_the_difference_of_the_last_8_means(shift):
    params = ideal_parameters()
    model_codes = simulate(params, np.full(12, VDIFF), noise=False).codes
    late = np.array(model_codes) + np.r_[np.zeros(4, int), np.full(8, shift)]
    assert compare(params, transient_of(late))[1]["error_lsb"] == pytest.approx(1.0)
    early = np.array(model_codes) + np.r_[np.full(4, shift), np.zeros(8, int)]
    assert compare(params, transient_of(early))[1]["error_lsb"] == 0.0
    half = np.array(model_codes) + np.r_[np.zeros(8, int), np.full(4, shift)]
    assert compare(params, transient_of(half))[1]["error_lsb"] == pytest.approx(0.5)


def test_model_mean_leaves_out_the_first_4_codes(monkeypatch):
    calls = []

    def stub(params, vin, noise):
        calls.append((np.array(vin), noise))
        return SimpleNamespace(codes=np.r_[np.full(4, 100), np.full(8, 200)])

    monkeypatch.setattr("model.agreement.simulate", stub)
    figures = compare(ideal_parameters(), transient_of([205] * 12))[1]
    assert figures["model_mean_code"] == 200.0
    assert figures["error_lsb"] == 5.0
    vin, noise = calls[0]
    assert noise is False
    assert np.all(vin == VDIFF) and len(vin) == 12


def test_post_loads_with_its_neighbours_in_a_fresh_interpreter():
    # the bench imports the post by path, without bench/ on the module path
    result = subprocess.run([sys.executable, "-c", "from model.transient import load_post; "
                             "print(load_post().CONVERSIONS)"], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "12"
