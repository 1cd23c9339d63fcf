"""gm/ID, switch and inverter tables of the sg13_lv devices, from ngspice sweeps.

Usage: python3 tables/make_tables.py OUTDIR
"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

PDK_ROOT = os.environ["PDK_ROOT"]
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = Path(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/osdi")

CORNERS = {
    "tt": {"vdd": 1.20, "temp": 27, "rc": "typ"},
    "ss": {"vdd": 1.08, "temp": -20, "rc": "wcs"},
    "ff": {"vdd": 1.32, "temp": 85, "rc": "bcs"},
}
LENGTHS_UM = [0.13, 0.3, 0.4, 0.5, 1.0]
WIDTH_UM = 5.0
VDS = 0.6
VREF = 0.8

SWITCH_W_UM = 10.0
INV_WN_UM = [0.5, 1.0, 2.0, 4.0]
INV_LOAD_FF = [10, 50, 200]


def diffusion(w_um):
    """Source and drain area and perimeter of a one-finger device."""
    area = w_um * 0.34e-12
    perim = 2 * (w_um + 0.34) * 1e-6
    return f"as={area:.4g} ad={area:.4g} ps={perim:.4g} pd={perim:.4g}"


def header(corner):
    c = CORNERS[corner]
    return (
        f"* {corner} sweep\n"
        f".lib {MODELS}/cornerMOSlv.lib mos_{corner}\n"
        f".lib {MODELS}/cornerCAP.lib cap_{c['rc']}\n"
        f".temp {c['temp']}\n"
        ".options num_threads=1\n"
    )


def run(deck_text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    init = folder / ".spiceinit"
    init.write_text("".join(f"osdi {p}\n" for p in sorted(OSDI.glob("*.osdi"))))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout.replace("Error(s) = 0", ""):
        raise RuntimeError(f"ngspice failed on {deck}")


def read_columns(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 * count:
        raise RuntimeError(f"{path}: expected {count} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


# GM/ID SWEEPS

def gmid(corner, polarity, folder):
    vdd = CORNERS[corner]["vdd"]
    dev = f"sg13_lv_{polarity}"
    sign = 1 if polarity == "nmos" else -1
    rows = []
    for length in LENGTHS_UM:
        probe = f"@n.xm1.n{dev}"
        deck = header(corner) + (
            f"xm1 d g 0 0 {dev} w={WIDTH_UM}u l={length}u {diffusion(WIDTH_UM)}\n"
            f"vd d 0 {sign * VDS}\n"
            f"vg g 0 0\n"
            ".control\n"
            f"save {probe}[ids] {probe}[gm] {probe}[gds] {probe}[cgg]\n"
            f"dc vg 0 {sign * vdd} {sign * 0.01}\n"
            f"wrdata sweep.txt abs({probe}[ids]) {probe}[gm] {probe}[gds] {probe}[cgg]\n"
            ".endc\n.end\n"
        )
        run(deck, folder, f"gmid_{polarity}_{length}")
        vgs, (ids, gm, gds, cgg) = read_columns(folder / "sweep.txt", 4)
        keep = ids > 1e-12
        for v, i, g, o, c in zip(vgs[keep], ids[keep], gm[keep], gds[keep], cgg[keep]):
            rows.append((length, abs(v), g / i, i / WIDTH_UM * 1e6, g / (2 * np.pi * c) * 1e-9, o / i))
    return rows


# SWITCH RON

def switches(corner, folder):
    """Ron times width (ohm um) of a 10 um switch at the gate drives used in the converter."""
    vdd = CORNERS[corner]["vdd"]
    # (drive, device, lengths, source, gate, body)
    cases = [
        ("bootstrap", "nmos", (0.13, 0.3), 0.2, 0.2 + 0.95 * vdd, 0.0),
        ("bootstrap", "nmos", (0.13, 0.3), 0.6, 0.6 + 0.95 * vdd, 0.0),
        ("bootstrap", "nmos", (0.13, 0.3), 1.0, 1.0 + 0.95 * vdd, 0.0),
        ("booster", "nmos", (0.13, 0.3), 0.6, VREF + 0.9 * vdd, 0.0),
        ("booster", "nmos", (0.13, 0.3), 0.8, VREF + 0.9 * vdd, 0.0),
        ("logic", "nmos", (0.13, 0.3, 1.5), 0.0, vdd, 0.0),
        ("logic", "nmos", (0.13, 0.3), 0.6, vdd, 0.0),
        ("logic", "pmos", (0.13, 0.3), vdd, 0.0, vdd),
        ("logic", "pmos", (0.13, 0.3), VREF, 0.0, vdd),
    ]
    rows = []
    for drive, polarity, lengths, vs, vg, vb in cases:
        for length in lengths:
            sign = 1 if polarity == "nmos" else -1
            deck = header(corner) + (
                f"xm1 d g s b sg13_lv_{polarity} w={SWITCH_W_UM}u l={length}u {diffusion(SWITCH_W_UM)}\n"
                f"vs s 0 {vs}\nvd d s {sign * 0.01}\nvg g 0 {vg}\nvb b 0 {vb}\n"
                ".control\nop\n"
                "wrdata ron.txt 0.01/abs(i(vd))\n"
                ".endc\n.end\n"
            )
            run(deck, folder, f"ron_{drive}_{polarity}_{vs}")
            ron = np.loadtxt(folder / "ron.txt").ravel()[-1]
            rows.append((drive, polarity, length, round(vs, 3), round(vg, 3), ron * SWITCH_W_UM))
    return rows


# INVERTER DELAY

def inverters(corner, folder):
    vdd = CORNERS[corner]["vdd"]
    rows = []
    for wn in INV_WN_UM:
        wp = 2 * wn
        for load in INV_LOAD_FF:
            deck = header(corner) + (
                f"vdd vdd 0 {vdd}\n"
                f"vin a 0 pulse(0 {vdd} 1n 0.1n 0.1n 5n 10n)\n"
                f"xp y a vdd vdd sg13_lv_pmos w={wp}u l=0.13u {diffusion(wp)}\n"
                f"xn y a 0 0 sg13_lv_nmos w={wn}u l=0.13u {diffusion(wn)}\n"
                f"cl y 0 {load}f\n"
                ".tran 5p 12n\n.control\nrun\n"
                f"meas tran tphl trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1\n"
                f"meas tran tplh trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1\n"
                "echo $&tphl $&tplh > delay.txt\n"
                ".endc\n.end\n"
            )
            (folder / "delay.txt").unlink(missing_ok=True)
            run(deck, folder, f"inv_{wn}_{load}")
            tphl, tplh = (float(x) for x in (folder / "delay.txt").read_text().split())
            rows.append((wn, wp, load, tphl * 1e12, tplh * 1e12))
    return rows


def write_csv(path, columns, rows):
    with open(path, "w") as out:
        out.write(",".join(columns) + "\n")
        for row in rows:
            out.write(",".join(f"{x:.5g}" if isinstance(x, float) else str(x) for x in row) + "\n")


def corner_tables(corner, outdir):
    work = outdir / "work" / corner
    write_csv(outdir / f"gmid_nmos_{corner}.csv",
              ["l_um", "vgs", "gm_id", "id_w_ua_um", "ft_ghz", "gds_id"], gmid(corner, "nmos", work))
    write_csv(outdir / f"gmid_pmos_{corner}.csv",
              ["l_um", "vgs", "gm_id", "id_w_ua_um", "ft_ghz", "gds_id"], gmid(corner, "pmos", work))
    write_csv(outdir / f"switch_{corner}.csv",
              ["drive", "device", "l_um", "vs", "vg", "ron_ohm_um"], switches(corner, work))
    write_csv(outdir / f"inv_{corner}.csv",
              ["wn_um", "wp_um", "load_ff", "tphl_ps", "tplh_ps"], inverters(corner, work))
    return corner


def main():
    outdir = Path(sys.argv[1] if len(sys.argv) > 1 else "build/tables")
    outdir.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=3) as pool:
        for corner in pool.map(lambda c: corner_tables(c, outdir), CORNERS):
            print(f"tables {corner}: written")


if __name__ == "__main__":
    main()
