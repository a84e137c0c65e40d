#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

# pattern timing
BIT = 400e-12
T0 = 200e-12
PERIOD = 127
NBITS = 2 * PERIOD
EDGE = 50e-12

# phase scan
SCAN_MAX = 2e-9
SCAN_STEP = 2e-12

F_REF = 100e6


class Failure(Exception):
    pass


def prbs7(n):
    # x^7 + x^6 + 1, fibonacci lfsr of seven stages seeded with ones: bit k is the
    # bit shifted out of stage 7 at step k while stage 1 takes stage 6 xor stage 7,
    # so b[k] = 1 for k < 7 and b[k] = b[k-6] ^ b[k-7]: 1111111 0000001 0000011 ...
    bits = [1] * 7
    while len(bits) < n:
        bits.append(bits[-6] ^ bits[-7])
    return np.array(bits[:n], dtype=int)


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, names):
    if not path.is_file():
        raise Failure(f"{path}: missing file")
    text = path.read_text(errors="replace")
    lines = [(i + 1, s) for i, s in enumerate(text.splitlines()) if s.strip()]
    if not lines:
        raise Failure(f"{path}: empty file")
    header = lines[0][1].split()
    if is_number(header[0]):
        raise Failure(f"{path}: no header line of column names (line 1 starts with a number)")
    for name in names:
        count = header.count(name)
        if count == 0:
            raise Failure(f"{path}: missing column '{name}' (header has: {' '.join(header)})")
        if count > 1:
            raise Failure(f"{path}: column '{name}' appears more than once (a complex vector? write a real one)")
    rows = lines[1:]
    if not rows:
        raise Failure(f"{path}: empty table, a header but no data rows")
    width = len(header)
    data = np.empty((len(rows), width))
    for j, (lineno, line) in enumerate(rows):
        fields = line.split()
        last = j == len(rows) - 1
        if len(fields) != width:
            if last and len(fields) < width:
                raise Failure(f"{path}: truncated, last line {lineno} has {len(fields)} of {width} fields")
            raise Failure(f"{path}: wrong column count, line {lineno} has {len(fields)} fields, the header names {width}")
        try:
            data[j] = [float(f) for f in fields]
        except ValueError:
            if last and not text.endswith("\n"):
                raise Failure(f"{path}: truncated, last line {lineno} is cut off: {line.strip()!r}")
            raise Failure(f"{path}: not a number on line {lineno}: {line.strip()!r}")
    bad = ~np.isfinite(data)
    if bad.any():
        j, c = np.argwhere(bad)[0]
        raise Failure(f"{path}: not finite ({data[j, c]}) in column '{header[c]}' on line {rows[j][0]}")
    table = {name: data[:, header.index(name)] for name in names}
    scale = names[0]
    x = table[scale]
    if len(x) < 2:
        raise Failure(f"{path}: only one data row")
    falls = np.flatnonzero(np.diff(x) < 0)
    if falls.size:
        lineno = rows[falls[0] + 1][0]
        raise Failure(f"{path}: '{scale}' not monotonic, it falls on line {lineno}")
    if x[-1] <= x[0]:
        raise Failure(f"{path}: '{scale}' does not span any range")
    return table


def crossing(xs, ys, target):
    # first point at or below target, interpolated from the point before
    below = np.flatnonzero(ys <= target)
    if below.size == 0:
        return None
    j = below[0]
    frac = (ys[j - 1] - target) / (ys[j - 1] - ys[j])
    return xs[j - 1] + frac * (xs[j] - xs[j - 1])


def measure_ac(folder):
    path = folder / "ac.txt"
    tab = read_table(path, ["frequency", "zt"])
    f, zt = tab["frequency"], tab["zt"]
    if f[0] <= 0:
        raise Failure(f"{path}: frequency must be positive for a logarithmic sweep, first is {f[0]:g}")
    if np.any(zt <= 0):
        raise Failure(f"{path}: zt must be a positive magnitude in ohm, found {zt.min():g}")
    if not f[0] <= F_REF <= f[-1]:
        raise Failure(f"{path}: sweep {f[0]:g} Hz to {f[-1]:g} Hz does not contain 100 MHz")
    lf, db = np.log10(f), 20 * np.log10(zt)
    lref = math.log10(F_REF)
    ref = float(np.interp(lref, lf, db))
    target = ref - 3.0

    # high corner: first crossing above 100 MHz
    up = f > F_REF
    hi = crossing(np.r_[lref, lf[up]], np.r_[ref, db[up]], target)
    if hi is None:
        raise Failure(f"{path}: zt never falls 3 dB below its 100 MHz value up to {f[-1] / 1e9:g} GHz, no bandwidth")

    # low corner: highest crossing below 100 MHz
    down = f < F_REF
    lo = crossing(np.r_[lref, lf[down][::-1]], np.r_[ref, db[down][::-1]], target)
    if lo is None:
        raise Failure(f"{path}: zt never lies 3 dB below its 100 MHz value down to {f[0]:g} Hz, the sweep does not reach the low corner")

    # peaking anywhere in the sweep, so loop peaking near the low corner counts too
    peak = float(db.max()) - ref

    return [("zt_dbohm", ref), ("bw_ghz", 10 ** hi / 1e9), ("f_low_khz", 10 ** lo / 1e3), ("zt_peak_db", max(peak, 0.0))]


def window_mean(t, y, a, b):
    inside = (t > a) & (t < b)
    tt = np.r_[a, t[inside], b]
    yy = np.interp(tt, t, y)
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (b - a))


def measure_prbs(folder):
    path = folder / "prbs.txt"
    tab = read_table(path, ["time", "vdiff", "isupply", "vsupply"])
    t, v = tab["time"], tab["vdiff"]
    bits = prbs7(NBITS)[PERIOD:]
    ones = bits == 1
    centres = T0 + (np.arange(PERIOD, NBITS) + 0.5) * BIT
    start, stop = T0 + PERIOD * BIT, T0 + NBITS * BIT
    if t[0] > start:
        raise Failure(f"{path}: starts at {t[0] * 1e9:g} ns, after the second period begins at {start * 1e9:g} ns")
    need = centres[-1] + SCAN_MAX
    if t[-1] < need:
        raise Failure(
            f"{path}: ends at {t[-1] * 1e9:g} ns, does not cover the second period plus the "
            f"{SCAN_MAX * 1e9:g} ns delay scan (needs {need * 1e9:g} ns)"
        )

    # phase scan
    delays = np.arange(int(round(SCAN_MAX / SCAN_STEP)) + 1) * SCAN_STEP
    samples = np.interp(centres[None, :] + delays[:, None], t, v)
    hi, lo = samples[:, ones], samples[:, ~ones]
    opening = hi.min(axis=1) - lo.max(axis=1)
    swing = hi.mean(axis=1) - lo.mean(axis=1)
    if not np.any(swing != 0):
        raise Failure(f"{path}: vdiff does not tell ones from zeros at any phase, no eye")
    with np.errstate(divide="ignore", invalid="ignore"):
        eye = np.where(swing != 0, 100 * opening / np.abs(swing), -np.inf)
    best = int(np.argmax(eye))

    # decisions at the eye's own mid-level
    threshold = 0.5 * (hi[best].mean() + lo[best].mean())
    errors = int(np.count_nonzero((samples[best] > threshold) != ones))

    mean_v = window_mean(t, tab["vsupply"], start, stop)
    mean_i = window_mean(t, tab["isupply"], start, stop)
    if mean_i <= 0:
        raise Failure(f"{path}: mean isupply is {mean_i:g} A, the current drawn from the supply must be positive")
    if mean_v <= 0:
        raise Failure(f"{path}: mean vsupply is {mean_v:g} V, not a supply")

    return [
        ("errors", errors),
        ("eye_pct", float(eye[best])),
        ("latency_ps", delays[best] * 1e12),
        ("power_mw", mean_v * mean_i * 1e3),
    ]


def settling(t, v, ramp_end, band, path, name):
    outside = np.flatnonzero(np.abs(v) > band)
    if outside.size and outside[-1] == len(v) - 1:
        raise Failure(
            f"{path}: not settled, abs({name}) is {abs(v[-1]) * 1e3:g} mV at the last point "
            f"({t[-1] * 1e6:g} us), outside the {band * 1e3:g} mV band"
        )
    if not outside.size:
        return 0.0
    i = outside[-1]
    level = band if v[i] > 0 else -band
    enter = t[i] + (v[i] - level) / (v[i] - v[i + 1]) * (t[i + 1] - t[i])
    return max(0.0, enter - ramp_end)


def measure_startup(folder, ramp_end, band):
    path = folder / "startup.txt"
    if band <= 0:
        raise Failure(f"band must be positive, got {band:g} V")
    tab = read_table(path, ["time", "vdiff", "vg2"])
    t = tab["time"]
    if t[0] > ramp_end:
        raise Failure(f"{path}: starts at {t[0] * 1e6:g} us, after the ramp end at {ramp_end * 1e6:g} us")
    if t[-1] <= ramp_end:
        raise Failure(f"{path}: ends at {t[-1] * 1e6:g} us, not after the ramp end at {ramp_end * 1e6:g} us")
    settle = settling(t, tab["vdiff"], ramp_end, band, path, "vdiff")
    settle_g2 = settling(t, tab["vg2"], ramp_end, band, path, "vg2")
    return [("settle_us", settle * 1e6), ("settle_g2_us", settle_g2 * 1e6)]


def fmt_time(seconds):
    ps = round(seconds * 1e12, 3)
    text = f"{ps:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("0", "-0") else text + "p"


def pwl_points():
    levels = 2 * prbs7(NBITS) - 1
    half = EDGE / 2
    # first edge: half the height, same slope, centred on t0
    points = [(0.0, 0), (T0 - half / 2, 0), (T0 + half / 2, int(levels[0]))]
    for k in range(1, NBITS):
        if levels[k] != levels[k - 1]:
            edge = T0 + k * BIT
            points += [(edge - half, int(levels[k - 1])), (edge + half, int(levels[k]))]
    return points


def pwl_source():
    pairs = [f"{fmt_time(t)} {level}" for t, level in pwl_points()]
    lines = ["* generated by benches/measure.py pwl, do not edit"]
    chunks = [pairs[i:i + 8] for i in range(0, len(pairs), 8)]
    lines.append("vpattern pattern 0 pwl(" + " ".join(chunks[0]))
    lines += ["+ " + " ".join(chunk) for chunk in chunks[1:]]
    lines[-1] += ")"
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.py", description="figures of the funtia testbenches")
    modes = parser.add_subparsers(dest="mode", required=True)
    for mode in ("ac", "prbs", "startup"):
        p = modes.add_parser(mode)
        p.add_argument("--dir", help="run folder with the tables, default $SIGNOFF_DIR")
        if mode == "startup":
            p.add_argument("--ramp-end", type=float, default=1e-6, help="end of the supply ramp in s")
            p.add_argument("--band", type=float, default=0.02, help="settling band of abs(vdiff) and abs(vg2) in V")
    modes.add_parser("pwl")
    args = parser.parse_args(argv)
    name = f"measure.py {args.mode}"

    if args.mode == "pwl":
        print(pwl_source())
        return 0

    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise Failure("no run folder: give --dir or set SIGNOFF_DIR")
        folder = Path(folder)
        if not folder.is_dir():
            raise Failure(f"run folder {folder} does not exist")
        if args.mode == "ac":
            figures = measure_ac(folder)
        elif args.mode == "prbs":
            figures = measure_prbs(folder)
        else:
            figures = measure_startup(folder, args.ramp_end, args.band)
    except Failure as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        return 1

    for key, value in figures:
        if isinstance(value, int):
            print(f"{key} = {value}")
        else:
            print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
