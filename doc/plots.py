#!/usr/bin/env python3
"""Draws doc/ac_tt.png from the tables of `signoff sim signoff/funtia.toml ac --corner tt`."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def main(run_dir):
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for folder in sorted(Path(run_dir).glob("tt_iavg_*")):
        table = np.loadtxt(folder / "ac.txt", skiprows=1)
        iavg = float(folder.name.split("_")[-1]) * 1e6
        axes.semilogx(table[:, 0], 20 * np.log10(table[:, 1]), label=f"{iavg:.0f} uA")
    axes.set_xlim(1e4, 2e10)
    axes.set_ylim(30, 65)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBOhm)")
    axes.set_title("differential transimpedance at tt, extracted core")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(title="average photocurrent")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "ac_tt.png")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/signoff/funtia.sim.ac/spec/ac")
