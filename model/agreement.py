import os
import sys

import numpy as np

from model.blocks import BlockError, measure_parameters
from model.nsadc import simulate
from model.transient import TransientError, build_deck, run

AVERAGED = 8


def compare(params, transistors):
    """The model on the transient's input, from reset and without noise or mismatch."""
    vin = np.full(len(transistors.codes), transistors.vin)
    codes = np.asarray(simulate(params, vin, noise=False).codes)
    if len(codes) != len(transistors.codes) or len(codes) < AVERAGED:
        raise TransientError(f"{len(codes)} model codes for {len(transistors.codes)} conversions")
    model_mean = float(np.mean(codes[-AVERAGED:]))
    transistor_mean = transistors.mean_code
    figures = {"error_lsb": abs(model_mean - transistor_mean),
               "model_mean_code": model_mean,
               "transistor_mean_code": transistor_mean,
               "cpu_s_per_conversion": transistors.cpu_s_per_conversion}
    return codes, figures


def main():
    try:
        params, _ = measure_parameters()
        deck = build_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        transistors = run(deck, os.environ["SIGNOFF_DIR"])
        codes, figures = compare(params, transistors)
    except (BlockError, TransientError, ValueError) as err:
        print(f"agreement: {err}", file=sys.stderr)
        return 1

    print("codes: model " + " ".join(str(code) for code in codes))
    print("codes: transistors " + " ".join(str(code) for code in transistors.codes))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
