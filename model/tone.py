import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model.blocks import BlockError, measure_parameters
from model.model_bench import print_figures
from model.nsadc import Parameters, simulate
from model.transient import TransientError, build_deck, load_post, run_ngspice, set_param

FS = 2e6
POINTS = 256
SEGMENTS = 8
KEPT = POINTS // SEGMENTS    # conversions of each segment in the record
TONE_BIN = 5                 # 39.06 kHz, HD2 and HD3 inside the OSR 8 band
LEVEL_DBFS = -1.0
TONE_HZ = TONE_BIN * FS / POINTS

# Each segment starts from reset. With the pole near 0 the reset state's linear transient is
# gone after a conversion, and three give every kept residue a shaped predecessor. The
# noiseless loop's code pattern keeps its start for tens of conversions, so the record is held
# against the model segmented the same way (the datasheet, section Tone record).
WARMUP = 3

# Sampled input from the deck's sine against the source column that ngspice wrote.
INPUT_CHECK_V = 1e-4


class ToneError(Exception):
    pass


# DECK
def segment_phase_deg(segment):
    """Source phase that puts record sample segment*KEPT - WARMUP at the first sampling."""
    first = segment * KEPT - WARMUP
    return 360.0 * ((TONE_BIN * first / POINTS) % 1.0)


def segment_deck(base, segment, amplitude):
    deck = set_param(base, "level", 0)
    deck = set_param(deck, "nconv", WARMUP + KEPT)
    deck = set_param(deck, "amplitude", f"{amplitude:.9g}")
    deck = set_param(deck, "ftone", f"{TONE_HZ:.9g}")
    return set_param(deck, "phase", f"{segment_phase_deg(segment):.9g}")


def amplitude_v(vref):
    """Differential amplitude of the -1 dBFS tone; full scale is +-vref."""
    return vref * 10 ** (LEVEL_DBFS / 20)


# ONE SEGMENT
def read_segment(folder, amplitude, segment):
    """Codes and sampled inputs of one segment, warm-up included."""
    post = load_post()
    try:
        table = post.read_table(Path(folder) / "conv.txt")
    except post.PostError as err:
        raise ToneError(str(err)) from err
    if "xadc.vgtop" not in table:
        raise ToneError(f"{folder}: conv.txt holds no xadc.vgtop")
    time = table["time"]
    threshold = post.logic_threshold(table)
    conversions = WARMUP + KEPT

    valid = post.rising_edges(time, table["valid"], threshold)
    if len(valid) != conversions:
        raise ToneError(f"{folder}: {len(valid)} valid strobes, {conversions} expected")

    # The top-plate switch opens at the end of sampling, which fixes the sampled input. A
    # conversion's sampling is the last opening less than one conversion before its strobe.
    openings = post.falling_edges(time, table["xadc.vgtop"], threshold)
    samples = []
    for strobe in valid:
        before = openings[(openings < strobe) & (openings > strobe - 1 / FS)]
        if not len(before):
            raise ToneError(f"{folder}: no sampling before the strobe at {strobe * 1e6:.4f} us")
        samples.append(before[-1])
    samples = np.array(samples)
    if np.any(np.diff(samples) < 0.9 / FS):
        raise ToneError(f"{folder}: two strobes share a sampling")
    codes = post.codes_at(table, valid + 2e-9, threshold)

    phase = math.radians(segment_phase_deg(segment))
    vin = amplitude * np.sin(2 * np.pi * TONE_HZ * samples + phase)
    written = post.sample(time, table["level_vinp"] - table["level_vinn"], samples)
    if np.max(np.abs(written - vin)) > INPUT_CHECK_V:
        raise ToneError(f"{folder}: the source differs from the tone by "
                        f"{np.max(np.abs(written - vin)) * 1e3:.3f} mV")
    return codes, vin, samples


def run_segment(base, folder, segment, amplitude):
    segment_folder = Path(folder) / f"segment{segment}"
    segment_folder.mkdir(parents=True, exist_ok=True)
    (segment_folder / "conv.txt").unlink(missing_ok=True)
    log = run_ngspice(segment_deck(base, segment, amplitude), segment_folder, "transient")
    usage = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if not usage:
        raise ToneError(f"segment {segment}: no analysis time in the log")
    return float(usage.group(1))


# MODEL ON THE SAME INPUT
def model_segments(params, inputs):
    """The model from reset on each segment's sampled inputs, without noise or mismatch."""
    codes = []
    for vin in inputs:
        codes.append(simulate(params, vin, noise=False).codes[WARMUP:])
    return np.concatenate(codes)


# SPECTRUM
def harmonics(codes, tone_bin, count=3):
    """SFDR and harmonics 2..count in dBc from a coherent rectangular record."""
    data = np.asarray(codes, dtype=float)
    points = data.size
    power = np.abs(np.fft.rfft(data - data.mean())) ** 2
    if not 0 < tone_bin < points // 2:
        raise ValueError(f"tone bin {tone_bin} is not inside 1 to {points // 2 - 1}")
    signal = power[tone_bin]
    if signal <= 0:
        raise ValueError("no tone in the record")
    figures = {}
    for order in range(2, count + 1):
        folded = (order * tone_bin) % points
        folded = min(folded, points - folded)
        figures[f"hd{order}_dbc"] = 10 * math.log10(max(power[folded], 1e-30) / signal)
    spurs = np.delete(power[1:], tone_bin - 1)
    figures["sfdr_db"] = 10 * math.log10(signal / max(spurs.max(), 1e-30))
    return figures


def spectrum_figures(codes):
    from model.measure import sndr_osr
    figures = {}
    for osr in (8, 16):
        figures[f"sndr_osr{osr}_db"] = sndr_osr(codes, osr, POINTS, TONE_BIN)
    figures.update(harmonics(codes, TONE_BIN))
    return figures


def analyse(folder, params=None):
    """Both records from a finished run folder: transistor codes, model codes, figures."""
    folder = Path(folder)
    if params is None:
        path = folder / "parameters.json"
        if not path.is_file():
            raise ToneError(f"{path} is missing")
        params = Parameters.from_json(path.read_text())
    amplitude = amplitude_v(params.vref)
    transistor_codes, inputs = [], []
    for segment in range(SEGMENTS):
        codes, vin, _ = read_segment(folder / f"segment{segment}", amplitude, segment)
        transistor_codes.append(codes[WARMUP:])
        inputs.append(vin)
    transistors = np.concatenate(transistor_codes)
    model = model_segments(params, inputs)
    record = {"transistors": transistors.tolist(), "model": model.tolist(),
              "vin": np.concatenate([v[WARMUP:] for v in inputs]).tolist()}
    (folder / "tone.json").write_text(json.dumps(record))
    figures = {}
    for name, codes in (("transistor", transistors), ("model", model)):
        for key, value in spectrum_figures(codes).items():
            figures[f"{name}_{key}"] = value
    return figures


def plot(folder, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = json.loads((Path(folder) / "tone.json").read_text())
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    frequency = np.arange(POINTS // 2 + 1) * FS / POINTS / 1e3
    for name, style in (("model", "-"), ("transistors", "-")):
        codes = np.asarray(record[name], dtype=float)
        spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
        spectrum_db = 10 * np.log10(np.maximum(spectrum / spectrum.max(), 1e-14))
        ax.plot(frequency[1:], spectrum_db[1:], style, lw=0.9, label=name)
    for osr in (8, 16):
        ax.axvline(FS / (2 * osr) / 1e3, color="0.5", lw=0.6, ls="--")
    ax.set_xscale("log")
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("dB against the tone")
    ax.set_ylim(-130, 5)
    ax.legend(loc="lower right", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(output)


# COMMAND BENCH
def main(argv):
    if len(argv) == 3 and argv[0] == "plot":
        plot(argv[1], argv[2])
        return 0
    if len(argv) == 2 and argv[0] == "analyse":
        try:
            figures = analyse(argv[1])
        except (ToneError, TransientError, ValueError) as err:
            print(f"tone: {err}", file=sys.stderr)
            return 1
        print_figures(figures)
        return 0
    if argv:
        print("usage: python3 -m model.tone [analyse FOLDER | plot FOLDER PNG]", file=sys.stderr)
        return 2

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        params, _ = measure_parameters()
        (folder / "parameters.json").write_text(params.to_json())
        base = build_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        amplitude = amplitude_v(params.vref)
        with ThreadPoolExecutor(max_workers=SEGMENTS) as pool:
            cpu = list(pool.map(lambda s: run_segment(base, folder, s, amplitude),
                                range(SEGMENTS)))
        figures = analyse(folder, params)
    except (KeyError, BlockError, ToneError, TransientError, ValueError) as err:
        print(f"tone: {err}", file=sys.stderr)
        return 1
    figures["cpu_s_per_conversion"] = sum(cpu) / (SEGMENTS * (WARMUP + KEPT))
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
