import os
import re
from pathlib import Path

import numpy as np

from model.comparator import TRIP_FIGURES, ComparatorError, noise_figures, read_spectrum
from model.measure import noise_bandwidth_rms
from model.nsadc import Parameters
from model.transient import TransientError, run_ngspice, set_param

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
COMPARATOR_DECK = ROOT / "bench" / "comp_noise.sp"   # the comparator bench, at the loop's levels

BITS = 10
VSTEP = 0.25                 # differential input of conversion 4 in loop_blocks, V

# cap_cmim of the kit's compact model: 1.5 fF/um2 of area and 40 aF/um of perimeter
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_PERIMETER_F_PER_UM = 40e-18

LOOP_FIGURES = ([f"u_walk_{k}" for k in range(BITS + 1)]
                + ["u_448", "u_ns0", "x_1", "x_2", "x_3", "x_4", "u_512", "u_step",
                   "cm_top", "cm_int", "v_ref"])
COMPARATOR_FIGURES = ["t_int_ns", "g", "density_nv"] + TRIP_FIGURES


class BlockError(Exception):
    pass


# CORNER AND NETLIST
def corner(environ):
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR",
             "corner": "SIGNOFF_CORNER", "temp": "SIGNOFF_TEMP", "vdd": "SIGNOFF_VDD",
             "vref": "SIGNOFF_VREF"}
    missing = [var for var in names.values() if not environ.get(var)]
    if missing:
        raise BlockError(f"not run by signoff: {', '.join(missing)} unset")
    setting = {key: environ[var] for key, var in names.items()}
    for key in ("header", "netlist"):
        if not Path(setting[key]).is_file():
            raise BlockError(f"{setting[key]} is missing")
    setting["folder"] = Path(setting["folder"])
    for key in ("temp", "vdd", "vref"):
        setting[key] = float(setting[key])
    return setting


def core_is_extracted(netlist_text):
    """Magic names the comparator's inner nets xcmp_dp and so on; the schematic keeps xcmp.dp."""
    return re.search(r"^\s*X\S*\s.*\bxcmp_dp\b", netlist_text, re.MULTILINE) is not None


def c3_from_netlist(netlist_text):
    """C3 of one side: cap_cmim devices and extracted capacitors on intp."""
    total = 0.0
    for line in netlist_text.splitlines():
        fields = line.split()
        if len(fields) < 3 or "intp" not in fields[1:3]:
            continue
        if "cap_cmim" in fields:
            size = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)u\b", line))
            if set(size) != {"w", "l"}:
                raise BlockError(f"cap_cmim without w and l: {line}")
            w, l = float(size["w"]), float(size["l"])
            total += MIM_AREA_F_PER_UM2 * w * l + MIM_PERIMETER_F_PER_UM * 2 * (w + l)
        elif fields[0][0] in "cC" and len(fields) >= 4:
            total += spice_number(fields[3])
    if total <= 0:
        raise BlockError("no capacitance on intp in the netlist")
    return total


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)(meg|[fpnumk])?[a-zA-Z]*", text.lower())
    if not match:
        raise BlockError(f"unreadable value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# SIMULATION
def compose(template, setting, extracted, params=None):
    """Title line, the corner's header and cells, then the deck's body."""
    lines = template.read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    if extracted:
        body = body.replace("xcore.xcmp.", "xcore.xcmp_")
    try:
        for name, value in (params or {}).items():
            body = set_param(body, name, f"{value:.9g}")
    except TransientError as err:
        raise BlockError(f"{template.name}: {err}") from None
    return f"{title}\n.include {setting['header']}\n.include {setting['netlist']}\n{body}\n"


def simulate(name, text, folder, wanted):
    try:
        log = run_ngspice(text, folder, name)
    except TransientError as err:
        raise BlockError(str(err)) from None
    figures = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match and match.group(1) in wanted:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BlockError(f"{name}: unreadable {line.strip()}") from None
    missing = [figure for figure in wanted if figure not in figures]
    if missing:
        raise BlockError(f"{name}: not measured: {', '.join(missing)}")
    return figures


# LOOP PARAMETERS
def loop_parameters(read):
    """DAC steps, input gain, b, p and retention from the loop_blocks readings."""
    walk = np.array([read[f"u_walk_{k}"] for k in range(BITS + 1)])
    # bit 9 is added first, so step j of the walk belongs to bit 9 - j
    bit_step = -np.diff(walk)[::-1]
    if np.any(bit_step <= 0):
        raise BlockError(f"a DAC step is not positive: {bit_step}")
    x1, x2, x3 = read["x_1"], read["x_2"], read["x_3"]
    if abs(x2 - x1) < 1e-4:
        raise BlockError("C3 did not move after the residue step")
    if abs(read["u_448"]) < 1e-3:
        raise BlockError("no residue before ns0")
    if abs(x3) < 1e-4:
        raise BlockError("C3 holds too little to read its retention")
    retention = read["x_4"] / x3
    return {"dac_zero": walk[0],
            "bit_step": bit_step,
            "input_gain": (read["u_step"] - read["u_512"]) / VSTEP,
            "b": read["u_ns0"] / read["u_448"],
            "p": (x3 - x2) / (x2 - x1),
            "retention": retention,
            "dac_check": read["u_512"] - (walk[0] - bit_step[9])}


def measure_parameters(environ=None):
    """Block simulations at the run's corner; returns the model's parameters and the readings."""
    setting = corner(os.environ if environ is None else environ)
    netlist_text = Path(setting["netlist"]).read_text()
    extracted = core_is_extracted(netlist_text)
    folder = setting["folder"]

    read = simulate("loop_blocks",
                    compose(DECKS / "loop_blocks.sp", setting, extracted, {"vstep": VSTEP}),
                    folder, LOOP_FIGURES)
    loop = loop_parameters(read)

    levels = {"cmtop": read["cm_top"], "cmint": read["cm_int"]}
    (folder / "latch_noise.txt").unlink(missing_ok=True)
    comparator = simulate("comparator_blocks",
                          compose(COMPARATOR_DECK, setting, extracted, levels),
                          folder, COMPARATOR_FIGURES)
    preamplifier = noise_bandwidth_rms(comparator["density_nv"] * 1e-9, comparator["t_int_ns"] * 1e-9)
    try:
        noise = noise_figures(comparator, read_spectrum(folder / "latch_noise.txt"), preamplifier)
    except ComparatorError as err:
        raise BlockError(f"comparator_blocks: {err}") from None

    c3 = c3_from_netlist(netlist_text)
    c2 = c3 * (1 - loop["p"]) / loop["p"]
    c1 = c2 * loop["b"] / (1 - loop["b"])
    params = Parameters(vref=read["v_ref"], temperature_c=setting["temp"],
                        input_gain=loop["input_gain"], dac_zero=loop["dac_zero"],
                        bit_step=loop["bit_step"], b=loop["b"], p=loop["p"],
                        g=comparator["g"], retention=loop["retention"],
                        comparator_noise=noise["vn_total_uv"] * 1e-6, comparator_offset=0.0,
                        c1=c1, c2=c2, c3=c3)

    figures = {"extracted_core": float(extracted), "cm_top": read["cm_top"],
               "cm_int": read["cm_int"], "t_int_ns": comparator["t_int_ns"],
               "density_nv": comparator["density_nv"], "dac_check_uv": loop["dac_check"] * 1e6,
               "comparator_preamplifier_uv": preamplifier * 1e6,
               "comparator_latch_uv": noise["vn_latch_uv"], "comparator_gain_trip": noise["gain_trip"]}
    return params, figures
