import os
import sys
from pathlib import Path

import numpy as np

from model.blocks import BlockError, measure_parameters
from model.nsadc import integrator_states, lsb, simulate
from model.transient import TransientError, build_deck, run, set_param

AVERAGED = 8


def c3_error(params, transistors):
    """Largest difference of C3 from the model's state, at the decisions and held, in LSB.

    Referred to the input through g. The model's integrator takes the transistors' own
    codes, so both integrate the same residues and only the integrator and the DAC it sees
    can differ.
    """
    codes = np.asarray(transistors.codes)
    model = integrator_states(params, np.full(codes.size, transistors.vin), codes)
    scale = abs(params.g) / (params.input_gain * lsb(params.vref))
    errors = []
    for states in (transistors.states, transistors.held_states):
        states = np.asarray(states, dtype=float)
        if states.shape != codes.shape:
            raise TransientError(f"{states.size} C3 states for {codes.size} conversions")
        errors.append(float(np.max(np.abs(states - model)) * scale))
    return errors[0], errors[1], model


def compare(params, transistors):
    """The model on the transient's input, from reset and without noise or mismatch."""
    vin = np.full(len(transistors.codes), transistors.vin)
    codes = np.asarray(simulate(params, vin, noise=False).codes)
    if len(codes) != len(transistors.codes) or len(codes) < AVERAGED:
        raise TransientError(f"{len(codes)} model codes for {len(transistors.codes)} conversions")
    model_mean = float(np.mean(codes[-AVERAGED:]))
    c3_error_lsb, c3_held_error_lsb, states = c3_error(params, transistors)

    figures = dict(transistors.figures)
    figures.update({"model_error_lsb": abs(model_mean - transistors.mean_code),
                    "model_mean_code": model_mean,
                    "c3_error_lsb": c3_error_lsb,
                    "c3_held_error_lsb": c3_held_error_lsb,
                    "model_p": params.p,
                    "model_b": params.b,
                    "model_g": params.g,
                    "model_retention": params.retention,
                    "model_input_gain": params.input_gain})
    return codes, states, figures


def transient_deck(environ):
    deck = build_deck(environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"])

    # A power-up run ramps the supply and the reference from 0 V.
    if environ.get("SIGNOFF_TRAMP"):
        deck = set_param(deck, "tramp", float(environ["SIGNOFF_TRAMP"]))
    return deck


def main():
    try:
        params, _ = measure_parameters()
        folder = Path(os.environ["SIGNOFF_DIR"])
        (folder / "parameters.json").write_text(params.to_json())
        transistors = run(transient_deck(os.environ), folder)
        codes, states, figures = compare(params, transistors)
    except (BlockError, TransientError, ValueError) as err:
        print(f"conv_dc: {err}", file=sys.stderr)
        return 1

    print("codes: transistors " + " ".join(str(code) for code in transistors.codes))
    print("codes: model " + " ".join(str(code) for code in codes))
    print("c3 state uV: transistors " + " ".join(f"{x * 1e6:.1f}" for x in transistors.states))
    print("c3 state uV: held " + " ".join(f"{x * 1e6:.1f}" for x in transistors.held_states))
    print("c3 state uV: model " + " ".join(f"{x * 1e6:.1f}" for x in states))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
