"""Waveforms of a whole-converter run, for the datasheet.

Usage: python3 doc/plot_conv.py RUN_FOLDER OUT.png [FIRST_CONVERSION]
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import conv_post  # noqa: E402

CONVERSION = 500e-9


def main(argv):
    folder, out = Path(argv[1]), Path(argv[2])
    first = int(argv[3]) if len(argv) > 3 else 1
    table = conv_post.read_table(folder / "conv.txt")
    time = table["time"]
    vdd = float(np.median(table["level_vdd"]))

    # two conversions, from the ns1 pulse that starts conversion FIRST
    ns1 = table["ns1"] > vdd / 2
    starts = time[np.nonzero(~ns1[:-1] & ns1[1:])[0] + 1]
    begin = starts[first] - 20e-9
    window = (time >= begin) & (time <= begin + 2 * CONVERSION + 40e-9)
    t = (time[window] - begin) * 1e9

    code = sum((table[f"code{k}"][window] > vdd / 2).astype(int) << k for k in range(10))

    fig, axes = plt.subplots(5, 1, figsize=(9, 9), sharex=True)
    axes[0].plot(t, table["xadc.vgp"][window], label="vgp (sampling gate)")
    axes[0].plot(t, table["xadc.vgtop"][window], label="vgtop (top-plate reset)")
    axes[0].plot(t, table["xadc.samp"][window], label="samp (drivers off)", lw=0.8)
    axes[1].plot(t, table["xadc.topp"][window], label="topp")
    axes[1].plot(t, table["xadc.topn"][window], label="topn")
    axes[2].plot(t, table["c3p"][window] * 1e3, label="C3 p side")
    axes[2].plot(t, table["c3n"][window] * 1e3, label="C3 n side")
    axes[3].plot(t, table["xadc.clkc"][window], label="clkc", lw=0.8)
    axes[3].plot(t, table["xadc.comp"][window], label="comparator outp")
    axes[4].step(t, code, where="post", label="code")
    axes[4].plot(t, table["valid"][window] / vdd * code.max(), label="valid (scaled)", lw=0.8)
    units = ["V", "V", "mV", "V", ""]
    for axis, unit in zip(axes, units):
        axis.legend(loc="upper right", fontsize=7)
        axis.set_ylabel(unit)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("ns from 20 ns before ns1")
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main(sys.argv)
