import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from model.blocks import BlockError, measure_parameters
from model.measure import noise_transfer, sndr_db, tone
from model.nsadc import draw_mismatch, pole, simulate

FS = 2e6
POINTS = 4096
TONE_BIN = 67                # prime, 32.7 kHz, inside the OSR 16 band
LEVEL_DBFS = -1.0
SEEDS = range(1, 17)         # fixed mismatch and noise draws
SETTLE = 64                  # conversions from reset left out of the spectrum


def sndr_over_draws(params, vin):
    """Lowest SNDR at OSR 8 and 16 over the fixed-seed draws, and the seed of the lowest."""
    results = []
    for seed in SEEDS:
        rng = np.random.default_rng(seed)
        drawn = draw_mismatch(params, rng)
        codes = simulate(drawn, vin, rng=rng, noise=True).codes[SETTLE:]
        results.append((seed,
                        sndr_db(codes, FS, FS / 16)[0],
                        sndr_db(codes, FS, FS / 32)[0]))
    results = np.array(results)
    worst = int(np.argmin(results[:, 1]))
    return {"sndr_osr8_db": float(results[:, 1].min()),
            "sndr_osr16_db": float(results[:, 2].min()),
            "sndr_osr8_mean_db": float(results[:, 1].mean()),
            "sndr_osr16_mean_db": float(results[:, 2].mean()),
            "worst_seed": int(results[worst, 0])}


def main():
    try:
        params, readings = measure_parameters()
    except BlockError as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    block_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    simulated = time.process_time()

    figures = {"pole": pole(params.p, params.b, params.g), "zero": params.p, "b": params.b,
               "g": params.g, "retention": params.retention,
               "input_gain": params.input_gain,
               "lsb_uv": float(np.sum(params.bit_step)) / 1023 * 1e6,
               "comparator_noise_uv": params.comparator_noise * 1e6,
               "c1_pf": params.c1 * 1e12, "c2_pf": params.c2 * 1e12, "c3_pf": params.c3 * 1e12}
    unit = float(np.sum(params.bit_step)) / 1023
    for k, step in enumerate(params.bit_step):
        figures[f"bit{k}_lsb"] = step / unit / 2 ** k
    figures.update(readings)

    print_figures(figures)

    # The long records of the model read this file.
    path = Path(os.environ["SIGNOFF_DIR"]) / "parameters.json"
    path.write_text(params.to_json())
    print(f"parameters: {path}")

    # The tone is periodic in POINTS, so its last SETTLE samples lead into the record.
    record = tone(POINTS, FS, TONE_BIN, LEVEL_DBFS, params.vref)
    vin = np.concatenate([record[-SETTLE:], record])

    # An unstable loop saturates the code, so its SNDR and noise transfer cannot be measured.
    # They are then left unprinted, and their rows fail as not measured, while the pole above
    # still stands.
    figures = {}
    try:
        figures.update(sndr_over_draws(params, vin))
    except ValueError as err:
        print(f"sndr not measured: {err}")
    try:
        nominal = simulate(params, vin, noise=False)
        figures["fit_zero"], figures["fit_pole"] = noise_transfer(nominal)
    except ValueError as err:
        print(f"noise transfer not fitted: {err}")

    figures["block_cpu_s"] = block_cpu
    figures["model_cpu_s"] = time.process_time() - simulated
    print_figures(figures)
    return 0


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
