import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "flow"))

import flow_bench  # noqa: E402
import conv_post  # noqa: E402
import logic_power  # noqa: E402
from test_conv_post import VDD, VREF, synthetic_run  # noqa: E402

PERIOD = 31.25e-9
# released before the first falling clock edge, so the logic's valid edges
# follow those of synthetic_run by 8 ns
RESET_END = 5e-9


def ramp_pair(step=0.5e-9):
    """Low, a 2 ns rise from 10 ns, high, and a 1 ns fall from 30 ns, at VDD."""
    time = np.arange(0, 40e-9 + step / 2, step)
    signal = np.interp(time, [0, 10e-9, 12e-9, 30e-9, 31e-9, 40e-9], [0, 0, VDD, VDD, 0, 0])
    return time, signal


def logic_inputs(time, comp_level):
    """clk with its edges a quarter period late as in the deck, rst_n released at RESET_END."""
    phase = (time - PERIOD / 4) % PERIOD
    clk = np.where((time >= PERIOD / 4) & (phase < PERIOD / 2), VDD, 0.0)
    rst_n = np.where(time >= RESET_END, VDD, 0.0)
    comp = np.full_like(time, comp_level)
    return {"clk": clk, "rst_n": rst_n, "xadc.comp": comp}


def power_run(folder, codes, comp_level):
    """A synthetic converter run with the logic's inputs added to its conv.txt."""
    synthetic_run(folder, codes, 0.0)
    lines = (folder / "conv.txt").read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(folder / "conv.txt", skiprows=1)
    extra = logic_inputs(data[:, names.index("time")], comp_level)
    with open(folder / "conv.txt", "w") as out:
        out.write(" ".join(names + [f"v({n})" for n in extra]) + "\n")
        np.savetxt(out, np.column_stack([data] + list(extra.values())), fmt="%.9e")


# WAVEFORM EXTRACTION
def test_edges_at_half_supply():
    time, signal = ramp_pair()
    initial, times, levels = logic_power.digital_edges(time, signal, VDD / 2)
    assert initial is False
    assert times == pytest.approx([11e-9, 30.5e-9], abs=1e-13)
    assert list(levels) == [True, False]


def test_edges_follow_the_threshold():
    # a quarter of the supply moves the slow rise by 0.5 ns and the fast fall by 0.25 ns
    time, signal = ramp_pair()
    _, times, _ = logic_power.digital_edges(time, signal, VDD / 4)
    assert times == pytest.approx([10.5e-9, 30.75e-9], abs=1e-13)


def test_edges_of_an_inverted_signal():
    time, signal = ramp_pair()
    initial, times, levels = logic_power.digital_edges(time, VDD - signal, VDD / 2)
    assert initial is True
    assert times == pytest.approx([11e-9, 30.5e-9], abs=1e-13)
    assert list(levels) == [False, True]


def test_edges_between_samples():
    # coarse samples straddle each crossing, and the interpolation still finds it
    time, signal = ramp_pair(step=0.3e-9)
    _, times, _ = logic_power.digital_edges(time, signal, VDD / 2)
    assert times == pytest.approx([11e-9, 30.5e-9], abs=1e-13)


def test_events_keep_the_input_order():
    time = np.arange(0, 20e-9, 0.1e-9)

    def step(at, low, high):
        return np.interp(time, [0, at - 0.5e-9, at + 0.5e-9, 20e-9], [low, low, high, high])

    table = {"time": time, "clk": step(10e-9, 0, VDD), "rst_n": step(5e-9, 0, VDD),
             "xadc.comp": step(15e-9, VDD, 0)}
    events = logic_power.input_events(table, VDD / 2)
    assert [levels for _, levels in events] == ["001", "011", "111", "110"]
    assert [at for at, _ in events] == pytest.approx([0, 5e-9, 10e-9, 15e-9], abs=1e-13)


def test_events_need_every_input():
    time = np.arange(0, 20e-9, 0.1e-9)
    table = {"time": time, "clk": np.zeros_like(time), "xadc.comp": np.zeros_like(time)}
    with pytest.raises(logic_power.PowerError, match="rst_n"):
        logic_power.input_events(table, VDD / 2)


def test_edges_refuse_a_number_that_is_not_one():
    time, signal = ramp_pair()
    signal[5] = np.nan
    with pytest.raises(logic_power.PowerError):
        logic_power.digital_edges(time, signal, VDD / 2)


# ACTIVITY WINDOW
def test_vcd_cut_at_the_window_end(tmp_path):
    path = tmp_path / "a.vcd"
    path.write_text("$timescale\n\t1ps\n$end\n$enddefinitions $end\n"
                    "#1000\n1!\n#2000\n0!\n#3000\n1!\n")
    logic_power.cut_vcd(path, 2500)
    assert path.read_text().splitlines()[-4:] == ["1!", "#2000", "0!", "#2500"]


def test_vcd_in_other_units_fails(tmp_path):
    path = tmp_path / "a.vcd"
    path.write_text("$timescale\n\t1ns\n$end\n$enddefinitions $end\n#1\n1!\n")
    with pytest.raises(logic_power.PowerError, match="1 ps"):
        logic_power.cut_vcd(path, 2)


# ROUTED NETLIST
def test_routed_logic_follows_the_comparator(tmp_path):
    time = np.arange(0, 2.2e-6, 0.25e-9)
    codes = {}
    for level, name in ((VDD, "high"), (0.0, "low")):
        folder = tmp_path / name
        folder.mkdir()
        table = {"time": time, **logic_inputs(time, level)}
        events = logic_power.input_events(table, VDD / 2)
        logic_power.write_delays(folder)
        codes[name] = logic_power.simulate(folder, events, 1.0e-6, 2.0e-6)
    assert len(codes["high"]) == 4
    assert set(codes["high"]) == {1023}
    assert set(codes["low"]) == {0}


def test_power_of_a_synthetic_run(tmp_path, capsys):
    power_run(tmp_path, [1023] * 12, VDD)
    assert conv_post.main(["conv_post", "--power", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    logic = float(figures["logic_power_uw"])
    # 35 storage cells at about 1.9 uW each at 32 MHz in OpenSTA give 66 uW, less the gated
    # code register and more the clock buffers; a factor of 2 either way falls outside.
    assert 55 < logic < 100
    assert float(figures["logic_annotated_share"]) >= logic_power.MIN_ANNOTATED
    assert float(figures["power_uw"]) == pytest.approx(float(figures["analog_power_uw"]) + logic,
                                                       rel=1e-5)


def test_decisions_that_do_not_give_the_codes_fail(tmp_path, capsys):
    # the comparator says 1 at every decision, but the run's codes are mid-scale
    power_run(tmp_path, [512] * 12, VDD)
    assert conv_post.main(["conv_post", "--power", str(tmp_path)]) != 0
    assert "did not see this run's inputs" in capsys.readouterr().err


def test_dump_of_another_scope_fails(tmp_path):
    time = np.arange(0, 1.6e-6, 0.25e-9)
    table = {"time": time, **logic_inputs(time, VDD)}
    logic_power.write_delays(tmp_path)
    logic_power.simulate(tmp_path, logic_power.input_events(table, VDD / 2), 1.0e-6, 1.5e-6)
    vcd = tmp_path / "logic.vcd"
    vcd.write_text(vcd.read_text().replace("$scope module dut $end", "$scope module other $end"))
    with pytest.raises(logic_power.PowerError, match="annotates"):
        logic_power.report_power(tmp_path)


# MISSING AND GARBLED INPUTS
def test_missing_netlist_fails(tmp_path, capsys, monkeypatch):
    power_run(tmp_path, [1023] * 12, VDD)
    monkeypatch.setattr(logic_power, "NETLIST", tmp_path / "6_final.v")
    assert conv_post.main(["conv_post", "--power", str(tmp_path)]) != 0
    assert "6_final.v is missing" in capsys.readouterr().err


def test_missing_parasitics_fail(tmp_path, capsys, monkeypatch):
    power_run(tmp_path, [1023] * 12, VDD)
    monkeypatch.setattr(logic_power, "PARASITICS", tmp_path / "6_final.spef")
    assert conv_post.main(["conv_post", "--power", str(tmp_path)]) != 0
    assert "6_final.spef is missing" in capsys.readouterr().err


def test_garbled_conv_txt_fails(tmp_path, capsys):
    power_run(tmp_path, [1023] * 12, VDD)
    lines = (tmp_path / "conv.txt").read_text().splitlines()
    lines[2000] = lines[2000][:40]
    (tmp_path / "conv.txt").write_text("\n".join(lines) + "\n")
    assert conv_post.main(["conv_post", "--power", str(tmp_path)]) != 0
    assert "conv.txt" in capsys.readouterr().err


def test_conv_txt_without_the_clock_fails(tmp_path, capsys):
    synthetic_run(tmp_path, [1023] * 12, 0.0)
    assert conv_post.main(["conv_post", "--power", str(tmp_path)]) != 0
    assert "missing columns" in capsys.readouterr().err


# FLOW BENCH
TIMING_LOG = """Found 3 unannotated drivers.
 clkload0/X
unannotated_loaded_drivers = 0
worst slack max {setup}
worst slack min 0.1587
cell_count = 201
area_um2 = 2901.23
"""


def test_slack_and_size_from_the_timing_log():
    figures = flow_bench.parse_timing(TIMING_LOG.format(setup="2.1893"), "max")
    assert figures == {"slack_ns": 2.1893, "unannotated_loaded_drivers": 0, "cell_count": 201,
                       "area_um2": 2901.23}
    assert flow_bench.parse_timing(TIMING_LOG.format(setup="2.1893"), "min")["slack_ns"] == 0.1587


def test_negative_slack_is_kept():
    assert flow_bench.parse_timing(TIMING_LOG.format(setup="-0.0300"), "max")["slack_ns"] == -0.03


def test_nothing_timed_fails():
    with pytest.raises(flow_bench.BenchError, match="nothing is timed"):
        flow_bench.parse_timing(TIMING_LOG.format(setup="INF"), "max")


def test_timing_log_without_slack_fails():
    with pytest.raises(flow_bench.BenchError, match="worst slack max"):
        flow_bench.parse_timing(TIMING_LOG.format(setup="2.1").replace("worst slack max", "slack"), "max")


def test_setup_at_slow_and_hold_at_fast():
    assert "slow" in flow_bench.CORNERS["max"] and "fast" in flow_bench.CORNERS["min"]


def route_files(folder, counts, listed):
    log = folder / "5_2_route.log"
    log.write_text("".join(f"[INFO DRT-0199]   Number of violations = {n}.\n" for n in counts))
    report = folder / "5_route_drc.rpt"
    report.write_text("".join(f"  violation type: Short\n    srcs: net{k} net{k + 1}\n"
                              "    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
                              for k in range(listed)))
    return log, report


def test_route_violations_of_the_last_iteration(tmp_path):
    assert flow_bench.route_violations(*route_files(tmp_path, [12, 3, 0], 0)) == 0
    assert flow_bench.route_violations(*route_files(tmp_path, [12, 2], 2)) == 2


def test_route_report_that_disagrees_fails(tmp_path):
    with pytest.raises(flow_bench.BenchError, match="lists 1 violations"):
        flow_bench.route_violations(*route_files(tmp_path, [0], 1))


def test_route_log_without_count_fails(tmp_path):
    log, report = route_files(tmp_path, [], 0)
    with pytest.raises(flow_bench.BenchError, match="Number of violations"):
        flow_bench.route_violations(log, report)


def test_missing_route_report_fails(tmp_path):
    log, report = route_files(tmp_path, [0], 0)
    report.unlink()
    with pytest.raises(flow_bench.BenchError, match="missing"):
        flow_bench.route_violations(log, report)
