import argparse
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import measure  # noqa: E402
from model import model_bench as bench  # noqa: E402
from model.nsadc import NOISE_SOURCES, Parameters, draw_mismatch, ideal_code, lsb, simulate  # noqa: E402

# The draws, tone and record of the model bench, so its lowest draw is the one taken here
FS = bench.FS
DRAW_SEEDS = bench.SEEDS
SHORT_RECORD = bench.POINTS
TONE_HZ = bench.TONE_BIN * FS / bench.POINTS
SETTLE = bench.SETTLE
LONG_RECORD = 2 ** 16
LEVELS_DBFS = [-60, -50, -40, -30, -20, -10, -6, -3, -1, 0]
LEVEL_RECORD = 2 ** 14
RAMP_PER_CODE = 256
RAMP_OVERDRIVE = 4            # LSB beyond each end of the range
OVERLOAD = 1.05
OVERLOAD_CONVERSIONS = 20
IN_RANGE_CONVERSIONS = 20
RECOVERY_LEVELS = [-0.6, 0.1, 0.6]
PNG_LIMIT = 60_000
OFFSET_SEEDS = range(1, 201)
OFFSET_CONVERSIONS = 12

# Input-referred offset spread of the comparator, both pairs and the latch, from the
# comparator_offset row: 30 fixed-seed samples at tt on the extracted core, in the CI run of
# commit d964a7f. The weighted pair's share is already multiplied by g in that figure, because
# the bench trips the main input with the integrator inputs at zero difference.
COMPARATOR_OFFSET_SIGMA = 3.88e-3


class RecordError(Exception):
    pass


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"parameters file {path} is missing")
    try:
        return Parameters.from_json(path.read_text())
    except ValueError as err:
        raise RecordError(f"{path}: {err}") from err


def drawn(params, seed):
    """Mismatch draw of a seed, and its Generator left for the noise, as the model bench does."""
    rng = np.random.default_rng(seed)
    return draw_mismatch(params, rng), rng


def settled(vin):
    return np.concatenate([vin[-SETTLE:], vin])


def tone_input(count, dbfs, vref):
    """Coherent tone near TONE_HZ, and its bin."""
    cycles = measure.prime_at_most(count * TONE_HZ / FS)
    return measure.tone(count, FS, cycles, dbfs, vref), cycles


def save(figure, path):
    figure.savefig(path, dpi=80, pil_kwargs={"optimize": True})
    plt.close(figure)
    size = path.stat().st_size
    if size > PNG_LIMIT:
        raise RecordError(f"{path} is {size} bytes, above {PNG_LIMIT}")


class Summary:
    def __init__(self, folder):
        self.lines = []
        self.folder = folder

    def __call__(self, text=""):
        print(text, flush=True)
        self.lines.append(text)

    def write(self):
        (self.folder / "summary.txt").write_text("\n".join(self.lines) + "\n")


# DRAWS AT -1 DBFS
def draw_sweep(params, say):
    vin, cycles = tone_input(SHORT_RECORD, -1.0, params.vref)
    signal_hz = cycles * FS / SHORT_RECORD
    rows = []
    for seed in DRAW_SEEDS:
        draw, rng = drawn(params, seed)
        codes = simulate(draw, settled(vin), rng).codes[SETTLE:]
        rows.append((seed, measure.sndr_osr(codes, 8, SHORT_RECORD, cycles),
                     measure.sndr_osr(codes, 16, SHORT_RECORD, cycles)))
    osr8 = np.array([row[1] for row in rows])
    osr16 = np.array([row[2] for row in rows])
    lowest = rows[int(np.argmin(osr8))][0]
    say(f"Mismatch draws: seeds {DRAW_SEEDS[0]} to {DRAW_SEEDS[-1]}, {SHORT_RECORD} conversions, "
        f"-1 dBFS at {signal_hz / 1e3:.2f} kHz, noise on")
    say("seed  sndr_osr8_db  sndr_osr16_db")
    for seed, value8, value16 in rows:
        say(f"{seed:4d}  {value8:12.2f}  {value16:13.2f}")
    say(f"draws_sndr_osr8_db mean = {osr8.mean():.2f}")
    say(f"draws_sndr_osr8_db lowest = {osr8.min():.2f} (seed {lowest})")
    say(f"draws_sndr_osr16_db mean = {osr16.mean():.2f}")
    say(f"draws_sndr_osr16_db lowest = {osr16.min():.2f} (seed {rows[int(np.argmin(osr16))][0]})")
    return lowest


def chosen_seed(params, seed, say):
    if seed is not None:
        say(f"Mismatch draw: seed {seed}, as given")
        return seed
    seed = draw_sweep(params, say)
    say(f"Mismatch draw: seed {seed}, the lowest at OSR 8")
    return seed


# SPECTRUM
def spectrum(params, folder, seed, say):
    seed = chosen_seed(params, seed, say)
    vin, cycles = tone_input(LONG_RECORD, -1.0, params.vref)
    signal_hz = cycles * FS / LONG_RECORD
    step = lsb(params.vref)

    def inband(mismatch, noise):
        values, rng = drawn(params, seed) if mismatch else (params, np.random.default_rng(seed))
        record = simulate(values, vin, rng, noise=noise)
        powers = measure.band_powers(record.codes, LONG_RECORD, cycles, LONG_RECORD // 16)
        return record, powers.noise * step ** 2

    record, total = inband(True, True)
    codes = record.codes
    osr8 = measure.sndr_osr(codes, 8, LONG_RECORD, cycles)
    osr16 = measure.sndr_osr(codes, 16, LONG_RECORD, cycles)
    say()
    say(f"Spectrum: seed {seed}, {LONG_RECORD} conversions, -1 dBFS at {signal_hz / 1e3:.3f} kHz")
    say(f"sndr_osr8_db = {osr8:.2f}")
    say(f"sndr_osr16_db = {osr16:.2f}")

    # Noise budget: each source alone over the quantization of the nominal converter.
    _, quantization = inband(False, False)
    parts = {"quantization": quantization}
    for source in NOISE_SOURCES:
        parts[source] = max(inband(False, [source])[1] - quantization, 0.0)
    parts["mismatch"] = max(inband(True, False)[1] - quantization, 0.0)
    labels = {"quantization": "quantization", "sampling": "kT/C sampling (C1)",
              "c2": "kT/C ns0 and C2 clear", "c3": "kT/C ns1 (C3)",
              "comparator": f"comparator ({params.comparator_noise * 1e6:.0f} uV)",
              "mismatch": "capacitor mismatch"}
    signal_power = (params.vref * 10 ** (-1 / 20)) ** 2 / 2
    say()
    say(f"Noise in band at OSR 8, referred to the input (signal {signal_power:.3f} V^2):")
    say("source                        uV rms")
    for name, power in parts.items():
        say(f"{labels[name]:28s}  {math.sqrt(power) * 1e6:7.1f}")
    ktc = parts["sampling"] + parts["c2"] + parts["c3"]
    say(f"{'kT/C, all switches':28s}  {math.sqrt(ktc) * 1e6:7.1f}")
    say(f"{'sum of the parts':28s}  {math.sqrt(sum(parts.values())) * 1e6:7.1f}")
    say(f"{'all together':28s}  {math.sqrt(total) * 1e6:7.1f}")

    # Noise transfer from the model bench's own noiseless record
    fit_vin = bench.fit_input(params.vref)
    fit_codes = simulate(params, fit_vin, noise=False).codes
    zero, pole = measure.noise_transfer(fit_codes, fit_vin, params.vref)
    say()
    say(f"Noise transfer: nominal noiseless record, {bench.FIT_POINTS} conversions, tone and a "
        f"uniform input of +-{bench.BUSY_LSB:g} LSB")
    say(f"ntf_zero = {zero:.4f}")
    say(f"ntf_pole = {pole:.4f}")

    # Plots
    power = np.abs(np.fft.rfft((codes - codes.mean()) * np.hanning(codes.size))) ** 2
    full_scale = (512 * codes.size / 4) ** 2
    frequency = np.fft.rfftfreq(codes.size, 1 / FS)
    keep = frequency > 0
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.semilogx(frequency[keep] / 1e3, 10 * np.log10(power[keep] / full_scale + 1e-20), lw=0.4, color="tab:blue")
    axes.axvspan(frequency[1] / 1e3, FS / 16 / 1e3, color="tab:green", alpha=0.12, label="OSR 8 band")
    axes.axvline(FS / 16 / 1e3, color="tab:green", lw=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS (Hann)")
    axes.set_ylim(-160, 5)
    axes.set_title(f"-1 dBFS, seed {seed}: {osr8:.1f} dB at OSR 8, {osr16:.1f} dB at OSR 16", fontsize=9)
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, folder / "spectrum.png")

    ratios = [osr for osr in (2, 3, 4, 6, 8, 12, 16, 24, 32, 48, 64) if FS / (2 * osr) > 1.1 * signal_hz]
    values = [measure.sndr_osr(codes, osr, LONG_RECORD, cycles) for osr in ratios]
    figure, axes = plt.subplots(figsize=(5.0, 3.4))
    axes.semilogx(ratios, values, "o-", ms=3)
    axes.scatter([8, 16], [osr8, osr16], color="tab:red", zorder=3)
    ticks = [osr for osr in (2, 4, 8, 16, 32, 64) if osr <= ratios[-1]]
    axes.set_xticks(ticks, [str(osr) for osr in ticks])
    axes.minorticks_off()
    axes.set_xlabel("OSR")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"-1 dBFS, seed {seed}, {LONG_RECORD} conversions", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, folder / "sndr_osr.png")

    ntf_plot(zero, pole, folder / "ntf.png")


def ntf_plot(zero, pole, path):
    frequency = np.logspace(2, math.log10(FS / 2), 400)
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.2), gridspec_kw={"width_ratios": [1.7, 1]})
    left.semilogx(frequency / 1e3, 20 * np.log10(measure.ntf_magnitude(zero, pole, frequency)),
                  label=f"fitted, zero {zero:.3f}, pole {pole:.3f}")
    left.semilogx(frequency / 1e3, 20 * np.log10(measure.ntf_magnitude(0.75, 0.0, frequency)), "--",
                  label="design, zero 0.75, pole 0")
    left.axvline(FS / 16 / 1e3, color="tab:green", lw=0.8, label="OSR 8 band edge")
    left.set_xlabel("frequency (kHz)")
    left.set_ylabel("|NTF| (dB)")
    left.legend(fontsize=7)
    left.grid(alpha=0.3)
    circle = np.exp(1j * np.linspace(0, 2 * np.pi, 200))
    right.plot(circle.real, circle.imag, color="0.6", lw=0.8)
    right.plot([zero], [0], "o", mfc="none", color="tab:blue", label=f"zero {zero:.3f}")
    right.plot([pole], [0], "x", color="tab:red", label=f"pole {pole:.3f}")
    right.set_aspect("equal")
    right.set_xlim(-1.2, 1.2)
    right.set_ylim(-1.2, 1.2)
    right.legend(fontsize=7, loc="lower left")
    right.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, path)


# LINEARITY
def dac_inl(params):
    """INL of the drawn DAC (LSB) at every code, end points fitted."""
    codes = np.arange(1024)
    bits = (codes[:, None] >> np.arange(10)) & 1
    level = bits @ params.bit_step
    level = level / ((level[-1] - level[0]) / 1023)
    error = level - codes
    return error - error[1] - (error[1022] - error[1]) * (codes - 1) / 1021


def linearity(params, folder, say):
    step = lsb(params.vref)
    span = params.vref + RAMP_OVERDRIVE * step
    count = RAMP_PER_CODE * (1024 + 2 * RAMP_OVERDRIVE)
    vin = np.linspace(-span, span, count)
    rows = []
    for seed in DRAW_SEEDS:
        draw, rng = drawn(params, seed)
        codes = simulate(draw, vin, rng).codes
        dnl, inl = measure.histogram_linearity(codes, 1, 1022)
        dnl_at, dnl_worst = measure.worst(dnl)
        inl_at, inl_worst = measure.worst(inl)
        static = dac_inl(draw)[1:1023]
        rows.append((seed, dnl_worst, dnl_at + 1, inl_worst, inl_at + 1, measure.worst(static)[1], dnl, inl, static))
    say(f"Histogram of a ramp from {-span:.4f} V to {span:.4f} V, {count} conversions "
        f"({RAMP_PER_CODE} a code), noise on, codes 1 to 1022, end points fitted")
    say("seed  worst_dnl_lsb  at_code  worst_inl_lsb  at_code  dac_inl_lsb")
    for seed, dnl_worst, dnl_code, inl_worst, inl_code, static, *_ in rows:
        say(f"{seed:4d}  {dnl_worst:13.3f}  {dnl_code:7d}  {inl_worst:13.3f}  {inl_code:7d}  {static:11.3f}")
    dnl_row = max(rows, key=lambda row: abs(row[1]))
    inl_row = max(rows, key=lambda row: abs(row[3]))
    say(f"worst_dnl_lsb = {dnl_row[1]:.3f} (seed {dnl_row[0]}, code {dnl_row[2]})")
    say(f"worst_inl_lsb = {inl_row[3]:.3f} (seed {inl_row[0]}, code {inl_row[4]})")

    seed, *_, dnl, inl, static = inl_row
    code_axis = np.arange(1, 1023)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.0), sharex=True)
    upper.plot(code_axis, dnl, lw=0.5)
    upper.set_ylabel("DNL (LSB)")
    upper.grid(alpha=0.3)
    lower.plot(code_axis, inl, lw=0.6, label="histogram")
    lower.plot(code_axis, static, lw=0.6, label="drawn DAC weights")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.legend(fontsize=7)
    lower.grid(alpha=0.3)
    upper.set_title(f"Seed {seed}, the worst INL of {len(rows)} draws", fontsize=9)
    figure.tight_layout()
    save(figure, folder / "inl_dnl.png")


# LEVELS
def levels(params, folder, seed, say):
    seed = chosen_seed(params, seed, say)
    rows = []
    for level in LEVELS_DBFS:
        vin, cycles = tone_input(LEVEL_RECORD, level, params.vref)
        draw, rng = drawn(params, seed)
        codes = simulate(draw, vin, rng).codes
        rows.append((level, measure.sndr_osr(codes, 8, LEVEL_RECORD, cycles)))
    signal_hz = cycles * FS / LEVEL_RECORD
    say()
    say(f"SNDR at OSR 8 against input level: seed {seed}, {LEVEL_RECORD} conversions, tone at {signal_hz / 1e3:.2f} kHz")
    say("level_dbfs  sndr_osr8_db")
    for level, value in rows:
        say(f"{level:10.0f}  {value:12.2f}")
    peak = max(rows, key=lambda row: row[1])
    say(f"peak_sndr_osr8_db = {peak[1]:.2f} at {peak[0]} dBFS")

    figure, axes = plt.subplots(figsize=(5.0, 3.4))
    axes.plot([row[0] for row in rows], [row[1] for row in rows], "o-", ms=3)
    axes.plot([-60, 0], [20, 80], ":", color="0.5", lw=0.8, label="slope 1 dB/dB")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR at OSR 8 (dB)")
    axes.set_title(f"Seed {seed}, {LEVEL_RECORD} conversions", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, folder / "levels.png")


# RECOVERY
def recovery(params, folder, say):
    cases = [(sign * OVERLOAD, level) for sign in (1, -1) for level in RECOVERY_LEVELS]
    say(f"Input at +-{OVERLOAD} of full scale for {OVERLOAD_CONVERSIONS} conversions from reset, then a DC "
        f"input for {IN_RANGE_CONVERSIONS}; conversions until a code lies within 1 LSB of the input, "
        f"worst of seeds {DRAW_SEEDS[0]} to {DRAW_SEEDS[-1]}, noise on")
    say("overload_fs  level_fs  worst_conversions  seed  mean_error_of_last_8_lsb")
    worst_case = None
    for overload, level in cases:
        vin = np.concatenate([np.full(OVERLOAD_CONVERSIONS, overload * params.vref),
                              np.full(IN_RANGE_CONVERSIONS, level * params.vref)])
        results = []
        for seed in DRAW_SEEDS:
            draw, rng = drawn(params, seed)
            codes = simulate(draw, vin, rng).codes
            count = measure.recovery_conversions(codes, vin, params.vref, OVERLOAD_CONVERSIONS)
            results.append((count, seed, measure.dc_offset(codes, vin, params.vref), codes, vin))
        count, seed, offset, codes, vin_case = max(results, key=lambda row: row[0])
        say(f"{overload:+11.2f}  {level:+8.2f}  {count:17d}  {seed:4d}  {offset:+24.3f}")
        if worst_case is None or count > worst_case[0]:
            worst_case = (count, seed, overload, level, codes, vin_case)
    count, seed, overload, level, codes, vin = worst_case
    say(f"recovery_conversions = {count} (overload {overload:+.2f}, level {level:+.2f}, seed {seed})")

    figure, axes = plt.subplots(figsize=(5.6, 3.2))
    axes.plot(np.arange(codes.size), codes - ideal_code(vin, params.vref), "o-", ms=3)
    axes.axvspan(-0.5, OVERLOAD_CONVERSIONS - 0.5, color="tab:red", alpha=0.08, label="overload")
    axes.axhspan(-1, 1, color="tab:green", alpha=0.12, label="within 1 LSB")
    axes.set_ylim(-8, 8)
    axes.set_xlabel("conversion")
    axes.set_ylabel("code - ideal code (LSB)")
    axes.set_title(f"{overload:+.2f} FS, then {level:+.2f} FS, seed {seed}", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, folder / "recovery.png")


# UNTRIMMED OFFSET
def offset(params, folder, say):
    vin = np.zeros(OFFSET_CONVERSIONS)
    step = lsb(params.vref)
    cases = {"comparator": (False, True), "dac": (True, False), "both": (True, True)}
    results = {}
    for name, (mismatch, comparator) in cases.items():
        values = []
        for seed in OFFSET_SEEDS:
            # separate streams, so every case takes the same comparator offset of a seed
            draw = draw_mismatch(params, np.random.default_rng(seed)) if mismatch else params
            shift = np.random.default_rng([seed, 1]).normal() * COMPARATOR_OFFSET_SIGMA
            shift = shift if comparator else 0.0
            draw = replace(draw, comparator_offset=draw.comparator_offset + shift)
            codes = simulate(draw, vin, noise=False).codes
            values.append(measure.dc_offset(codes, vin, params.vref))
        results[name] = np.array(values)

    nominal = measure.dc_offset(simulate(params, vin, noise=False).codes, vin, params.vref)
    say(f"Offset at zero input, mean of the last 8 of {OFFSET_CONVERSIONS} conversions from reset, "
        f"seeds {OFFSET_SEEDS[0]} to {OFFSET_SEEDS[-1]}, noise off")
    say(f"comparator offset sigma {COMPARATOR_OFFSET_SIGMA * 1e3:.2f} mV at the main input")
    say(f"nominal_offset_lsb = {nominal:+.3f}")
    say("spread        mean_lsb  sigma_lsb  sigma_mv  worst_lsb")
    for name, values in results.items():
        worst = values[np.argmax(np.abs(values))]
        say(f"{name:12s}  {values.mean():+8.3f}  {values.std(ddof=1):9.3f}  "
            f"{values.std(ddof=1) * step * 1e3:8.3f}  {worst:+9.3f}")


RECORDS = ("spectrum", "linearity", "levels", "recovery", "offset")


def main(argv=None):
    parser = argparse.ArgumentParser(description="long model records, outside CI")
    parser.add_argument("record", choices=RECORDS)
    parser.add_argument("--params", required=True, help="parameters JSON as the model bench writes it")
    parser.add_argument("--out", required=True, help="folder for summary.txt and the plots")
    parser.add_argument("--seed", type=int, help="mismatch draw for spectrum and levels (default: the lowest)")
    args = parser.parse_args(argv)
    try:
        params = load_parameters(args.params)
        folder = Path(args.out)
        folder.mkdir(parents=True, exist_ok=True)
        say = Summary(folder)
        say(f"Parameters: {Path(args.params).resolve()}")
        if args.record == "spectrum":
            spectrum(params, folder, args.seed, say)
        elif args.record == "levels":
            levels(params, folder, args.seed, say)
        elif args.record == "linearity":
            linearity(params, folder, say)
        elif args.record == "offset":
            offset(params, folder, say)
        else:
            recovery(params, folder, say)
        say.write()
    except (RecordError, ValueError) as err:
        print(f"{args.record}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
