import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.comparator import (TRIP_FIGURES, ComparatorError, noise_figures,  # noqa: E402
                              read_figures, read_spectrum)
from model.measure import noise_bandwidth_rms  # noqa: E402


def main(folder):
    log = folder / "run.log"
    try:
        read = read_figures(log.read_text() if log.is_file() else "", ["t_int_ns", "density_nv"] + TRIP_FIGURES)
        preamplifier = noise_bandwidth_rms(read["density_nv"] * 1e-9, read["t_int_ns"] * 1e-9)
        figures = noise_figures(read, read_spectrum(folder / "latch_noise.txt"), preamplifier)
    except (ComparatorError, ValueError) as err:
        print(f"vn_total_uv not measured: {err}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])))
