import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build/flow/results/ihp-sg13g2/sar_logic/base"
NETLIST = RESULTS / "6_final.v"
PARASITICS = RESULTS / "6_final.spef"
SDC = ROOT / "flow/constraint.sdc"
TESTBENCH = ROOT / "tb/sar_logic_power_tb.sv"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = KIT / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = [KIT / "verilog/sg13g2_stdcell.v", KIT / "verilog/sg13g2_udp.v"]

# The logic's inputs in the order the testbench reads them, with their columns in conv.txt
INPUTS = {"clk": "clk", "rst_n": "rst_n", "comp": "xadc.comp"}

# Every net of the netlist is dumped, so every pin should carry activity.
# Fewer than 90 % annotated means that the dump or its scope does not fit the
# netlist, and OpenSTA would fall back to default activity for the rest.
MIN_ANNOTATED = 0.9

TIMEOUT_S = 600

# The run goes on past the window until the last code is loaded and read
FINISH_AFTER_S = 40e-9


class PowerError(Exception):
    pass


def digital_edges(time, signal, threshold):
    """Initial level and the crossings of the threshold, interpolated, with the level after each."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) < 2 or len(time) != len(signal):
        raise PowerError("a waveform needs at least two samples and one time per sample")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise PowerError("a waveform holds a value that is not a number")
    above = signal > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    start, stop = signal[index], signal[index + 1]
    fraction = (threshold - start) / (stop - start)
    times = time[index] + fraction * (time[index + 1] - time[index])
    return bool(above[0]), times, above[index + 1]


def input_events(table, threshold):
    """Times in s at which clk, rst_n or comp change, each with the three levels from then on."""
    waves = []
    for name, column in INPUTS.items():
        if column not in table:
            raise PowerError(f"conv.txt has no column {column} for {name}")
        waves.append(digital_edges(table["time"], table[column], threshold))
    levels = [initial for initial, _, _ in waves]
    changes = sorted((at, position, level) for position, (_, times, after) in enumerate(waves)
                     for at, level in zip(times, after))
    events = [(0.0, "".join(str(int(v)) for v in levels))]
    for at, position, level in changes:
        levels[position] = bool(level)
        events.append((float(at), "".join(str(int(v)) for v in levels)))
    return events


def run(command, folder, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as err:
        raise PowerError(f"{what} took more than {TIMEOUT_S} s") from err
    except FileNotFoundError as err:
        raise PowerError(f"{what}: {err}") from err
    output = result.stdout + result.stderr
    (folder / f"{what}.log").write_text(output)
    if result.returncode != 0:
        raise PowerError(f"{what} failed, see {folder / what}.log")
    return output


def sta_preamble():
    return "\n".join([
        f"read_liberty {LIBERTY}",
        f"read_verilog {NETLIST}",
        "link_design sar_logic",
        f"read_spef {PARASITICS}",
        "set ::clock_tree_built 1",
        f"read_sdc {SDC}",
    ])


def write_delays(folder):
    """Typical cell and wire delays of the routed netlist for the gate-level simulation."""
    script = folder / "logic_delays.tcl"
    script.write_text(sta_preamble() + "\nwrite_sdf -include_typ -digits 4 logic.sdf\n")
    output = run(["sta", "-no_init", "-exit", str(script)], folder, "logic_delays")
    if re.search(r"^Error", output, re.M) or not (folder / "logic.sdf").is_file():
        raise PowerError(f"no delays written, see {folder}/logic_delays.log")
    # Icarus reads no operating conditions, only delays
    sdf = (folder / "logic.sdf").read_text()
    sdf = re.sub(r"^\s*\((VOLTAGE|PROCESS|TEMPERATURE) .*\)\n", "", sdf, flags=re.M)
    (folder / "logic.sdf").write_text(sdf)


def cut_vcd(path, stop_ps):
    """Drops the value changes after stop_ps and ends the dump there."""
    kept = []
    with open(path) as dump:
        for line in dump:
            if line.startswith("#") and int(line[1:]) > stop_ps:
                break
            kept.append(line)
    if not re.search(r"\$timescale\s+1\s*ps\s+\$end", "".join(kept[:40])):
        raise PowerError(f"{path} is not in steps of 1 ps")
    if not any(line.startswith("#") for line in kept):
        raise PowerError(f"{path} holds no value change before {stop_ps} ps")
    kept.append(f"#{stop_ps}\n")
    path.write_text("".join(kept))


def simulate(folder, events, start_s, stop_s):
    """Gate-level run of the routed netlist; returns the codes read after each valid edge."""
    finish_s = stop_s + FINISH_AFTER_S
    lines = [f"{at * 1e9:.3f} {levels}" for at, levels in events if at <= finish_s]
    (folder / "logic_events.txt").write_text("\n".join(lines) + "\n")
    run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-s", "sar_logic_power_tb",
         "-o", "logic_power.vvp", str(TESTBENCH), str(NETLIST)] + [str(m) for m in CELL_MODELS],
        folder, "logic_compile")
    output = run(["vvp", "-n", "logic_power.vvp", "+events=logic_events.txt", "+sdf=logic.sdf",
                  "+vcd=logic.vcd", f"+start={start_s * 1e9:.3f}",
                  f"+finish={finish_s * 1e9:.3f}"],
                 folder, "logic_simulation")
    if re.search(r"^error|SDF ERROR", output, re.M):
        raise PowerError(f"gate-level simulation failed, see {folder}/logic_simulation.log")
    match = re.search(r"^events = (\d+)$", output, re.M)
    if not match or int(match.group(1)) != len(lines):
        raise PowerError(f"the gate-level simulation did not read all {len(lines)} events")
    if not (folder / "logic.vcd").is_file():
        raise PowerError("the gate-level simulation wrote no VCD")
    cut_vcd(folder / "logic.vcd", round(stop_s * 1e12))
    return [int(code) for code in re.findall(r"^valid \S+ code (\d+)$", output, re.M)]


def report_power(folder):
    """OpenSTA's power of the routed netlist with the simulated activity, in W, by group."""
    script = folder / "logic_power.tcl"
    script.write_text(sta_preamble() + "\n" + "\n".join([
        "read_vcd -scope sar_logic_power_tb/dut logic.vcd",
        "report_activity_annotation",
        "report_power -digits 5",
    ]) + "\n")
    output = run(["sta", "-no_init", "-exit", str(script)], folder, "logic_power")
    if re.search(r"^Error", output, re.M):
        raise PowerError(f"OpenSTA failed, see {folder}/logic_power.log")
    annotated = re.search(r"^Annotated (\d+) pin activities", output, re.M)
    unannotated = re.search(r"^unannotated\s+(\d+)$", output, re.M)
    if not annotated or not unannotated:
        raise PowerError("OpenSTA reported no activity annotation")
    pins = int(annotated.group(1)) + int(unannotated.group(1))
    share = int(annotated.group(1)) / pins if pins else 0.0
    if share < MIN_ANNOTATED:
        raise PowerError(f"the VCD annotates {share:.1%} of {pins} pins, "
                         f"less than {MIN_ANNOTATED:.0%}")
    groups = {}
    for name in ("Sequential", "Combinational", "Clock", "Total"):
        match = re.search(rf"^{name}(\s+\S+){{3}}\s+(\S+)", output, re.M)
        if not match:
            raise PowerError(f"the power report has no {name} line")
        groups[name.lower()] = float(match.group(2))
    groups["annotated"] = share
    return groups


def logic_power(folder, table, threshold, start_s, stop_s):
    """Logic power over the window, and the codes the routed logic gave for the run's inputs."""
    for path in (NETLIST, PARASITICS, SDC, TESTBENCH, LIBERTY, *CELL_MODELS):
        if not path.is_file():
            raise PowerError(f"{path} is missing")
    if not stop_s > start_s:
        raise PowerError(f"empty power window {start_s} s to {stop_s} s")
    events = input_events(table, threshold)
    write_delays(folder)
    codes = simulate(folder, events, start_s, stop_s)
    return report_power(folder), codes
