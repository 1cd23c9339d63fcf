import importlib.util
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CONVERTER = ROOT / "spice" / "nsadc.sp"
BENCH = ROOT / "bench" / "conv.sp"
POST = ROOT / "bench" / "conv_post.py"

# The drawn core and the leaves come from the run's netlist, so only these includes go.
CONVERTER_INCLUDE = "core.sp"
BENCH_INCLUDE = "$ROOT/spice/nsadc.sp"

# A d_cosim whose compiled logic is not found only warns, and its outputs stay low.
FAILURES = [r"^\s*(error|fatal)\b", r"timestep too small", r"simulation\(s\) aborted",
            r"mismatched XSPICE/co-simulator"]


class TransientError(Exception):
    pass


@dataclass
class Transient:
    codes: np.ndarray
    mean_code: float
    vin: float                   # differential input, V
    states: np.ndarray           # C3 difference at each conversion's decisions, V
    held_states: np.ndarray      # the same, held after ns1, V
    figures: dict


# DECK
def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise TransientError(f"{path} is missing")
    return path.read_text().splitlines()


def is_include(line, target):
    fields = line.split()
    return (len(fields) == 2 and fields[0].lower() == ".include"
            and fields[1].strip("\"'") == target)


def drop_include(lines, target, source):
    kept = [line for line in lines if not is_include(line, target)]
    if len(lines) - len(kept) != 1:
        raise TransientError(f"{source}: {len(lines) - len(kept)} lines '.include {target}', "
                             "expected one")
    return kept


def build_deck(header, netlist, root=ROOT, converter=CONVERTER, bench=BENCH):
    """Whole-converter deck on the run's header and netlist, from nsadc.sp and conv.sp."""
    for path in (header, netlist):
        if not Path(path).is_file():
            raise TransientError(f"{path} is missing")
    converter_lines = drop_include(read_lines(converter), CONVERTER_INCLUDE, converter)
    bench_lines = read_lines(bench)
    if not bench_lines:
        raise TransientError(f"{bench} is empty")
    title, body = bench_lines[0], drop_include(bench_lines[1:], BENCH_INCLUDE, bench)
    body = [line.replace("$ROOT", str(root)) for line in body]
    lines = [title, f".include {header}", f".include {netlist}"] + converter_lines + body
    return "\n".join(lines) + "\n"


def set_param(deck, name, value):
    pattern = re.compile(rf"^\.param {name}=.*$", re.MULTILINE)
    found = pattern.findall(deck)
    if len(found) != 1:
        raise TransientError(f"{len(found)} lines '.param {name}=' in the deck, expected one")
    return pattern.sub(f".param {name}={value}", deck)


# RUN
def load_post(path=POST):
    path = Path(path)
    if not path.is_file():
        raise TransientError(f"{path} is missing")
    # The post imports its neighbours in bench/, as it does when run as a script.
    if str(path.parent) not in sys.path:
        sys.path.insert(0, str(path.parent))
    spec = importlib.util.spec_from_file_location("conv_post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def check_log(text, name):
    for line in text.splitlines():
        for pattern in FAILURES:
            if re.search(pattern, line, re.IGNORECASE):
                raise TransientError(f"{name}: {line.strip()}")


def read_result(folder, log):
    """Codes, C3 states and the post's figures of a finished run, by the post's own functions."""
    post = load_post()
    try:
        table = post.read_table(Path(folder) / "conv.txt")
        codes, figures = post.analyse(table, post.read_rusage(Path(log)))
        valid_edges, _ = post.conversion_edges(table)
        states, held = post.c3_states(table, valid_edges, post.logic_threshold(table))
    except post.PostError as err:
        raise TransientError(str(err)) from err
    vin = float(np.median(table["level_vinp"] - table["level_vinn"]))
    return Transient(codes=codes, mean_code=figures["mean_code"], vin=vin, states=states,
                     held_states=held, figures=figures)


def run_ngspice(deck, folder, name):
    """ngspice -b on the deck in folder; returns its log, and fails on any simulator error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise TransientError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    text = log.read_text()
    check_log(text, name)
    return text


def run(deck, folder, name="transient"):
    """The whole-converter deck in folder; fails on any simulator error or a short record."""
    folder = Path(folder)
    (folder / "conv.txt").unlink(missing_ok=True)
    run_ngspice(deck, folder, name)
    return read_result(folder, folder / f"{name}.log")
