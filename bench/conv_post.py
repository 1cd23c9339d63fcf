"""Codes, DC error, C3 and supply figures of a whole-converter transient.

Reads conv.txt (wrdata with vector names, one time column) and the simulator's
log run.log from the run folder ($SIGNOFF_DIR, or the folder given as the first
argument) and prints figures as `name = value`. With --power it adds the
logic's power from a gate-level run of the routed netlist.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

import logic_power

CONVERSIONS = 12
AVERAGED = 8
BITS = 10
G_WEIGHT = 4.0
CONVERSION_PERIOD = 500e-9
HELD_AFTER_NS1 = 62.5e-9      # two clock periods, as the loop block deck

REQUIRED = ["time", "level_vinp", "level_vinn", "level_vref", "level_vdd", "valid",
            "ns1", "c3p", "c3n", "i_vdd", "i_vref", "vgd_samp", "xadc.topp",
            "xadc.topn", "xadc.clkc", "xadc.ns0"] + [f"code{k}" for k in range(BITS)]


POWER_COLUMNS = list(logic_power.INPUTS.values())


class PostError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    if not path.is_file():
        raise PostError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise PostError(f"{path} has no data")
    names = [clean_name(n) for n in lines[0].split()]
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as err:
        raise PostError(f"{path}: unreadable number ({err})") from err
    if data.ndim != 2 or data.shape[1] != len(names):
        raise PostError(f"{path}: rows do not match the {len(names)} named columns")
    table = dict(zip(names, data.T))
    missing = [n for n in REQUIRED if n not in table]
    if missing:
        raise PostError(f"{path}: missing columns {missing}")
    return table


def clean_name(name):
    """v(code3) -> code3, i(vvdd) -> i_vdd style names as the deck writes them."""
    match = re.fullmatch(r"[vi]\((.+)\)", name)
    return match.group(1) if match else name


def rising_edges(time, signal, threshold):
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0] + 1
    return time[index]


def falling_edges(time, signal, threshold):
    return rising_edges(time, -signal, -threshold)


def sample(time, signal, at):
    return np.interp(at, time, signal)


def codes_at(table, instants, threshold):
    code = np.zeros(len(instants), dtype=int)
    for k in range(BITS):
        bit = sample(table["time"], table[f"code{k}"], instants) > threshold
        code += bit.astype(int) << k
    return code


def ideal_code(vinp, vinn, vref):
    """Offset binary: 512 + v / LSB with LSB = 2 vref / 1024."""
    lsb = 2.0 * vref / 2 ** BITS
    return 2 ** (BITS - 1) + (vinp - vinn) / lsb


def c3_drift(table, threshold):
    """C3 differential change between the end of one ns1 pulse and the start of the next."""
    time = table["time"]
    diff = table["c3p"] - table["c3n"]
    starts = rising_edges(time, table["ns1"], threshold)
    ends = falling_edges(time, table["ns1"], threshold)
    drifts = []
    for end in ends:
        following = starts[starts > end]
        if len(following):
            drifts.append(sample(time, diff, following[0]) - sample(time, diff, end))
    return np.array(drifts)


def msb_window_change(table, threshold):
    """Largest change of the top plates' difference while the comparator takes the MSB.

    The MSB decision is the first comparator clock after each ns1 pulse; the
    window leaves 1 ns at each end for the clock edges. The figure holds the
    leakage of the off top-plate switches and the comparator's kickback, which
    returns when the comparator resets.
    """
    time = table["time"]
    diff = table["xadc.topn"] - table["xadc.topp"]
    rises = rising_edges(time, table["xadc.clkc"], threshold)
    falls = falling_edges(time, table["xadc.clkc"], threshold)
    ns1_ends = falling_edges(time, table["ns1"], threshold)
    changes = []
    for end in ns1_ends:
        rise = rises[rises > end]
        if not len(rise):
            continue
        fall = falls[falls > rise[0]]
        if not len(fall):
            continue
        changes.append(sample(time, diff, fall[0] - 1e-9) - sample(time, diff, rise[0] + 1e-9))
    return np.array(changes)


def pulse_in_conversion(rises, edge, name):
    """The one rising edge of a phase inside the conversion that ends at a valid edge."""
    inside = rises[(rises < edge) & (rises > edge - CONVERSION_PERIOD)]
    if len(inside) != 1:
        raise PostError(f"{len(inside)} {name} pulses in the conversion that ends at "
                        f"{edge * 1e9:.1f} ns, expected one")
    return inside[0]


def c3_states(table, valid_edges, threshold):
    """C3's difference intn - intp at the decisions and held, for each conversion.

    Both use the comparator's sign, as the model's integrator state x. The first is read
    1 ns before ns0, after the last decision, where the comparator has just used it. The
    second is read two clock periods after ns1 rises, where the loop block deck reads C3:
    the top plates are held at zero difference then, and C3 holds its charge without the
    decision phase's coupling.
    """
    time = table["time"]
    difference = table["c3n"] - table["c3p"]
    ns0 = rising_edges(time, table["xadc.ns0"], threshold)
    ns1 = rising_edges(time, table["ns1"], threshold)
    decisions, held = [], []
    for edge in valid_edges:
        decisions.append(sample(time, difference, pulse_in_conversion(ns0, edge, "ns0") - 1e-9))
        held.append(sample(time, difference,
                           pulse_in_conversion(ns1, edge, "ns1") + HELD_AFTER_NS1))
    return np.array(decisions), np.array(held)


def logic_threshold(table):
    return float(np.median(table["level_vdd"])) / 2


def conversion_edges(table):
    """Rising valid edges of the conversions, and the power window over the last AVERAGED of them."""
    valid_edges = rising_edges(table["time"], table["valid"], logic_threshold(table))
    if len(valid_edges) < CONVERSIONS:
        raise PostError(f"{len(valid_edges)} conversions found, {CONVERSIONS} needed")
    valid_edges = valid_edges[:CONVERSIONS]
    return valid_edges, (valid_edges[-AVERAGED - 1], valid_edges[-1])


def analyse(table, usage=None):
    time = table["time"]
    vref = float(np.median(table["level_vref"]))
    threshold = logic_threshold(table)
    lsb = 2.0 * vref / 2 ** BITS

    valid_edges, (start, stop) = conversion_edges(table)
    # sample the code a little after valid rises, while it is held
    instants = valid_edges + 2e-9
    codes = codes_at(table, instants, threshold)

    ideal = ideal_code(float(np.median(table["level_vinp"])),
                       float(np.median(table["level_vinn"])), vref)
    mean = float(np.mean(codes[-AVERAGED:]))
    figures = {"error_lsb": abs(mean - ideal), "mean_code": mean, "ideal_code": ideal}

    cm = 0.5 * (sample(time, table["c3p"], instants) + sample(time, table["c3n"], instants))
    for k, value in enumerate(cm, start=1):
        figures[f"c3_cm_{k}"] = float(value)

    drifts = c3_drift(table, threshold)
    if len(drifts):
        figures["c3_drift_max_uv"] = float(np.max(np.abs(drifts)) * 1e6)
        figures["c3_drift_lsb"] = float(np.max(np.abs(drifts)) * G_WEIGHT / lsb)

    changes = msb_window_change(table, threshold)
    if len(changes):
        figures["msb_window_change_uv"] = float(np.max(np.abs(changes)) * 1e6)

    figures["vgd_samp_max_v"] = float(np.max(np.abs(table["vgd_samp"])))

    window = (time >= start) & (time <= stop)
    power = -(table["i_vdd"] * table["level_vdd"] + table["i_vref"] * table["level_vref"])
    figures["analog_power_uw"] = float(np.trapezoid(power[window], time[window])
                                       / (time[window][-1] - time[window][0]) * 1e6)

    if usage is not None:
        figures["cpu_s_per_conversion"] = usage["cpu_s"] / CONVERSIONS
        figures["accepted_points"] = usage["accepted_points"]
        figures["rejected_points"] = usage["rejected_points"]
    return codes, figures


RUSAGE = {"cpu_s": r"Total analysis time \(seconds\) = ([0-9.eE+-]+)",
          "accepted_points": r"Accepted timepoints = ([0-9]+)",
          "rejected_points": r"Rejected timepoints = ([0-9]+)"}


def read_rusage(path):
    """Analysis time and accepted and rejected time points from ngspice's rusage output."""
    if not path.is_file():
        raise PostError(f"{path} is missing")
    text = path.read_text()
    usage = {}
    for name, pattern in RUSAGE.items():
        match = re.search(pattern, text)
        if not match:
            raise PostError(f"{path}: no '{pattern.split(' ')[0]}' line of rusage")
        usage[name] = float(match.group(1))
    return usage


def add_logic_power(folder, table, codes, figures):
    """Logic power from the routed netlist, driven by this run's own clock, reset and decisions."""
    missing = [n for n in POWER_COLUMNS if n not in table]
    if missing:
        raise PostError(f"conv.txt: missing columns {missing} for the logic power")
    _, (start, stop) = conversion_edges(table)
    try:
        groups, logic_codes = logic_power.logic_power(folder, table, logic_threshold(table),
                                                      start, stop)
    except logic_power.PowerError as err:
        raise PostError(f"logic power: {err}") from err
    if list(codes) != logic_codes:
        raise PostError(f"the routed logic gave the codes {logic_codes}, the converter "
                        f"{list(codes)}, so it did not see this run's inputs")
    for name in ("sequential", "combinational", "clock"):
        figures[f"logic_{name}_uw"] = groups[name] * 1e6
    figures["logic_annotated_share"] = groups["annotated"]
    figures["logic_power_uw"] = groups["total"] * 1e6
    figures["power_uw"] = figures["analog_power_uw"] + figures["logic_power_uw"]


def main(argv):
    arguments = argv[1:]
    power = "--power" in arguments
    arguments = [a for a in arguments if a != "--power"]
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = read_table(folder / "conv.txt")
        codes, figures = analyse(table, read_rusage(folder / "run.log"))
        if power:
            add_logic_power(folder, table, codes, figures)
    except PostError as err:
        print(f"conv_post: {err}", file=sys.stderr)
        return 1
    print("codes: " + " ".join(str(c) for c in codes))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
