#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import Failure, read_table  # noqa: E402
from model import build, characterise, environment, run  # noqa: E402

COLUMNS = [
    "delay_ps", "ones", "zeros",
    "quiet_one_mean", "quiet_zero_mean", "quiet_one_low", "quiet_zero_high",
    "ripple_one_mean", "ripple_zero_mean", "ripple_one_low", "ripple_zero_high",
]


def measure_eye(path):
    # opening with ripple over the ripple-free one-zero swing, at the delay where it is widest
    table = read_table(path, COLUMNS)
    if np.any(table["ones"] < 1) or np.any(table["zeros"] < 1):
        raise Failure(f"{path}: a delay without ones or zeros")
    bits = int(table["ones"][0] + table["zeros"][0])
    swing = table["quiet_one_mean"] - table["quiet_zero_mean"]
    if not np.any(swing > 0):
        raise Failure(f"{path}: the model output does not rise with photocurrent at any delay")
    with np.errstate(divide="ignore", invalid="ignore"):
        ripple = np.where(swing > 0, 100 * (table["ripple_one_low"] - table["ripple_zero_high"]) / swing, -np.inf)
        quiet = np.where(swing > 0, 100 * (table["quiet_one_low"] - table["quiet_zero_high"]) / swing, -np.inf)
    best = int(np.argmax(ripple))
    return [
        ("eye_pct", float(ripple[best])),
        ("eye_quiet_pct", float(quiet.max())),
        ("swing_mv", float(swing[best]) * 1e3),
        ("latency_ps", float(table["delay_ps"][best])),
        ("bits", bits),
    ]


def main():
    try:
        folder, header, netlist = environment()
        characterise(folder, header, netlist)
        binary = build(folder, "eye")
        run(folder, binary, "eye")
        figures = measure_eye(folder / "eye.txt")
    except Failure as exc:
        print(f"eye.py: {exc}", file=sys.stderr)
        return 1
    if figures[-1][1] < 2**15:
        print(f"eye.py: only {figures[-1][1]} bits, at least 2^15 are needed", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
