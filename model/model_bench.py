import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from model.blocks import BlockError, measure_parameters
from model.measure import noise_transfer, sndr_osr, tone
from model.nsadc import draw_mismatch, lsb, mid_step_lsb, pole, simulate

FS = 2e6
POINTS = 4096
TONE_BIN = 67                # prime, 32.7 kHz, inside the OSR 16 band
LEVEL_DBFS = -1.0
SEEDS = range(1, 17)         # fixed mismatch and noise draws
SETTLE = 64                  # conversions from reset left out of the spectrum
MID_STEP_SEEDS = range(1001, 2001)  # DAC draws for the mid-scale step's spread
FIT_POINTS = 2 ** 16         # noiseless record of the noise-transfer fit
BUSY_LSB = 4.0               # uniform input added to its tone
BUSY_SEED = 1


def sndr_over_draws(params, vin):
    """Lowest SNDR at OSR 8 and 16 over the fixed-seed draws, and the seed of the lowest."""
    results = []
    for seed in SEEDS:
        rng = np.random.default_rng(seed)
        drawn = draw_mismatch(params, rng)
        codes = simulate(drawn, vin, rng=rng, noise=True).codes[SETTLE:]
        results.append((seed,
                        sndr_osr(codes, 8, POINTS, TONE_BIN),
                        sndr_osr(codes, 16, POINTS, TONE_BIN)))
    results = np.array(results)
    worst = int(np.argmin(results[:, 1]))
    return {"sndr_osr8_db": float(results[:, 1].min()),
            "sndr_osr16_db": float(results[:, 2].min()),
            "sndr_osr8_mean_db": float(results[:, 1].mean()),
            "sndr_osr16_mean_db": float(results[:, 2].mean()),
            "worst_seed": int(results[worst, 0])}


def mid_step_spread(params):
    """Mean and sigma of the mid-scale step over the DAC draws, for the transistors' mismatch run."""
    steps = [mid_step_lsb(draw_mismatch(params, np.random.default_rng(seed)))
             for seed in MID_STEP_SEEDS]
    return {"mid_step_mean_lsb": float(np.mean(steps)),
            "mid_step_sigma_lsb": float(np.std(steps, ddof=1))}


def fit_input(vref):
    """Tone of the fit record with a known uniform input added, so the quantization error is white."""
    busy = np.random.default_rng(BUSY_SEED).uniform(-BUSY_LSB, BUSY_LSB, FIT_POINTS) * lsb(vref)
    return tone(FIT_POINTS, FS, TONE_BIN * FIT_POINTS // POINTS, LEVEL_DBFS, vref) + busy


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
    figures.update(mid_step_spread(params))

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

    # The fit takes a noiseless record, because kT/C noise outside the shaped error would pull
    # the zero down.
    try:
        fit_vin = fit_input(params.vref)
        fit_codes = simulate(params, fit_vin, noise=False).codes
        zero, fitted = noise_transfer(fit_codes, fit_vin, params.vref)
        figures["fit_zero"], figures["fit_pole"] = zero, fitted
        print(f"noise transfer of the nominal noiseless record: zero {zero:.4f} against p "
              f"{params.p:.4f}, pole {fitted:.4f} against {pole(params.p, params.b, params.g):.4f} "
              "from b, p and g")
    except ValueError as err:
        print(f"noise transfer not measured: {err}")

    figures["block_cpu_s"] = block_cpu
    figures["model_cpu_s"] = time.process_time() - simulated
    print_figures(figures)
    return 0


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
