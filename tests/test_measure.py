import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from casefiles import write_table, write_text

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "measure.py"
CASES = Path(__file__).resolve().parent / "cases"

BIT = 400e-12
T0 = 200e-12
SCAN_STEP = 2e-12
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+][0-9]+)?)$")


# helpers

def prbs7_reference(n):
    # 7-bit shift register seeded with ones, output from the oldest stage, feedback taps 6 and 7
    reg = [1] * 7
    out = []
    for _ in range(n):
        out.append(reg[6])
        reg = [reg[5] ^ reg[6]] + reg[:6]
    return np.array(out)


BITS = prbs7_reference(254)


def run(mode, folder=None, *extra, env=None):
    cmd = [sys.executable, str(SCRIPT), mode]
    if folder is not None:
        cmd += ["--dir", str(folder)]
    cmd += list(extra)
    base = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    base.update(env or {})
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT, env=base, timeout=60)
    figures = {}
    if proc.returncode == 0 and mode != "pwl":
        for line in proc.stdout.splitlines():
            m = FIGURE.match(line)
            assert m, f"bad figure line {line!r}"
            figures[m.group(1)] = float(m.group(2))
    return proc, figures


def ok(mode, folder, *extra):
    proc, figures = run(mode, folder, *extra)
    assert proc.returncode == 0, proc.stderr
    return figures


def fails(mode, folder, keyword, *extra, env=None):
    proc, _ = run(mode, folder, *extra, env=env)
    assert proc.returncode != 0
    assert proc.stdout == ""
    message = proc.stderr.strip()
    assert len(message.splitlines()) == 1, message
    assert keyword in message.lower(), message
    return message


# ac

FREQ = np.logspace(3, 11, 801)


def bandpass(f, f_low=150e3, f_high=2.0e9, order=1, gain=1000.0):
    hp = (f / f_low) ** order / np.sqrt(1 + (f / f_low) ** (2 * order))
    lp = 1 / np.sqrt(1 + (f / f_high) ** (2 * order))
    return gain * hp * lp


def dip(f, centre, depth_db, width_dec):
    return 10 ** (-depth_db * np.exp(-(((np.log10(f) - math.log10(centre)) / width_dec) ** 2)) / 20)


def crossing_reference(mag, f_from, f_to):
    # first frequency from f_from towards f_to where mag lies 3 dB below mag(100 MHz)
    target = 20 * math.log10(mag(np.array([100e6]))[0]) - 3
    grid = np.logspace(math.log10(f_from), math.log10(f_to), 200001)
    db = 20 * np.log10(mag(grid))
    j = np.flatnonzero(db <= target)[0]
    a, b = grid[j - 1], grid[j]
    for _ in range(60):
        m = math.sqrt(a * b)
        if 20 * math.log10(mag(np.array([m]))[0]) <= target:
            b = m
        else:
            a = m
    return math.sqrt(a * b)


def check_ac(case, mag, freq=FREQ):
    folder = write_table(case, "ac.txt", {"frequency": freq, "zt": mag(freq)}).parent
    got = ok("ac", folder)
    assert list(got) == ["zt_dbohm", "bw_ghz", "f_low_khz", "zt_peak_db"]
    zt = 20 * math.log10(mag(np.array([100e6]))[0])
    bw = crossing_reference(mag, 100e6, 1e11)
    fl = crossing_reference(mag, 100e6, 1e3)
    assert got["zt_dbohm"] == pytest.approx(zt, rel=1e-3)
    assert got["bw_ghz"] == pytest.approx(bw / 1e9, rel=1e-2)
    assert got["f_low_khz"] == pytest.approx(fl / 1e3, rel=1e-2)
    return got


def test_ac_single_pole():
    got = check_ac("ac_single_pole", bandpass)
    assert got["zt_dbohm"] == pytest.approx(60.0, abs=0.02)
    assert got["bw_ghz"] == pytest.approx(2.0, rel=1e-2)
    assert got["f_low_khz"] == pytest.approx(150.0, rel=1e-2)


def test_ac_butterworth():
    got = check_ac("ac_butterworth", lambda f: bandpass(f, order=2))
    assert got["bw_ghz"] == pytest.approx(2.0, rel=1e-2)
    assert got["f_low_khz"] == pytest.approx(150.0, rel=1e-2)


def test_ac_dip_above_takes_first_crossing():
    def mag(f):
        return bandpass(f, f_high=6e9) * dip(f, 2.05e9, 4.0, 0.05)

    # recovers above the dip before the main fall
    ref = mag(np.array([100e6, 3e9]))
    assert 20 * math.log10(ref[1] / ref[0]) > -1
    got = check_ac("ac_dip_above_deep", mag)
    assert got["bw_ghz"] == pytest.approx(1.9, rel=1e-2)


def test_ac_shallow_dip_above_takes_main_fall():
    def mag(f):
        return bandpass(f, f_high=6e9) * dip(f, 2.0e9, 2.0, 0.05)

    got = check_ac("ac_dip_above_shallow", mag)
    assert got["bw_ghz"] > 4.0


def test_ac_dip_below_takes_highest_crossing():
    def mag(f):
        return bandpass(f) * dip(f, 3e6, 4.0, 0.05)

    got = check_ac("ac_dip_below_deep", mag)
    assert 3000 < got["f_low_khz"] < 3400


def test_ac_shallow_dip_below_takes_corner():
    def mag(f):
        return bandpass(f) * dip(f, 3e6, 2.0, 0.05)

    got = check_ac("ac_dip_below_shallow", mag)
    assert got["f_low_khz"] == pytest.approx(150.0, rel=2e-2)


def resonance(f, f0, q):
    x = f / f0
    return 1 / np.sqrt((1 - x**2) ** 2 + (x / q) ** 2)


def resonance_high_pass(f, f0, q):
    x = f / f0
    return x**2 / np.sqrt((1 - x**2) ** 2 + (x / q) ** 2)


def test_ac_no_peaking():
    # the flat top of a first-order band pass lies 0.01 dB above its 100 MHz value
    got = check_ac("ac_single_pole", bandpass)
    assert got["zt_peak_db"] == pytest.approx(0.0102, abs=2e-3)


def test_ac_peaking_high():
    # a second-order low pass with q = 1 peaks by 1.25 dB near 0.71 f0
    got = check_ac("ac_peak_high", lambda f: 1000 * bandpass(f, f_high=1e12, gain=1) * resonance(f, 3e9, 1.0))
    assert got["zt_peak_db"] == pytest.approx(1.249, abs=0.02)


def test_ac_peaking_takes_larger_of_two():
    def low_larger(f):
        return 1000 * bandpass(f, f_high=1e12, gain=1) * resonance(f, 3e9, 0.8) * resonance_high_pass(f, 1e6, 2.0)

    def high_larger(f):
        return 1000 * bandpass(f, f_high=1e12, gain=1) * resonance(f, 3e9, 2.0) * resonance_high_pass(f, 1e6, 0.8)

    # q = 2 peaks by 6.3 dB, q = 0.8 by 0.35 dB
    for case, mag in (("ac_peak_low_larger", low_larger), ("ac_peak_high_larger", high_larger)):
        got = check_ac(case, mag)
        assert got["zt_peak_db"] == pytest.approx(6.3, abs=0.1)


def test_ac_sweep_misses_low_corner():
    f = np.logspace(6, 11, 501)
    folder = write_table("ac_no_low_corner", "ac.txt", {"frequency": f, "zt": bandpass(f)}).parent
    fails("ac", folder, "corner")


def test_ac_sweep_misses_bandwidth():
    f = np.logspace(3, 9, 601)
    folder = write_table("ac_no_bandwidth", "ac.txt", {"frequency": f, "zt": bandpass(f)}).parent
    fails("ac", folder, "bandwidth")


def test_ac_sweep_misses_100mhz():
    f = np.logspace(8.5, 11, 251)
    folder = write_table("ac_no_100mhz", "ac.txt", {"frequency": f, "zt": bandpass(f)}).parent
    fails("ac", folder, "100 mhz")


# broken tables

SMALL_AC = " frequency       zt\n" + "".join(
    f" {f: .8e} {z: .8e}\n" for f, z in zip(np.logspace(3, 11, 33), bandpass(np.logspace(3, 11, 33)))
)


def broken(case, text):
    return write_text(case, "ac.txt", text).parent


def test_missing_file():
    folder = CASES / "broken_missing"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ac.txt").unlink(missing_ok=True)
    fails("ac", folder, "missing file")


def test_empty_file():
    fails("ac", broken("broken_empty", ""), "empty")


def test_header_only():
    fails("ac", broken("broken_header_only", " frequency       zt\n"), "empty")


def test_truncated_row():
    text = SMALL_AC.rstrip("\n")
    last = text.rsplit("\n", 1)[1]
    fails("ac", broken("broken_truncated", text[: len(text) - len(last) // 2]), "truncated")


def test_truncated_inside_number():
    text = SMALL_AC.rstrip("\n")
    fails("ac", broken("broken_truncated_number", text[:-3]), "truncated")


def test_garbled_field():
    lines = SMALL_AC.splitlines()
    lines[10] = lines[10].split()[0] + " abc"
    fails("ac", broken("broken_garbled", "\n".join(lines) + "\n"), "not a number")


def test_nan_field():
    lines = SMALL_AC.splitlines()
    lines[10] = lines[10].split()[0] + " nan"
    fails("ac", broken("broken_nan", "\n".join(lines) + "\n"), "not finite")


def test_wrong_column_count():
    lines = SMALL_AC.splitlines()
    lines[10] += " 1.0"
    fails("ac", broken("broken_column_count", "\n".join(lines) + "\n"), "column count")


def test_header_lacks_a_name():
    lines = SMALL_AC.splitlines()
    lines[0] = " frequency       zt"
    lines[1:] = [line + " 0.0" for line in lines[1:]]
    fails("ac", broken("broken_header_short", "\n".join(lines) + "\n"), "column count")


def test_missing_column():
    text = SMALL_AC.replace(" zt\n", " ztmag\n", 1)
    fails("ac", broken("broken_missing_column", text), "missing column 'zt'")


def test_complex_column_twice():
    lines = SMALL_AC.splitlines()
    lines[0] = " frequency zt zt"
    lines[1:] = [line + " 0.0" for line in lines[1:]]
    fails("ac", broken("broken_complex", "\n".join(lines) + "\n"), "more than once")


def test_no_header():
    fails("ac", broken("broken_no_header", SMALL_AC.split("\n", 1)[1]), "header")


def test_not_monotonic():
    lines = SMALL_AC.splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    fails("ac", broken("broken_not_monotonic", "\n".join(lines) + "\n"), "not monotonic")


def test_no_folder():
    fails("ac", None, "signoff_dir")


def test_folder_from_environment():
    folder = broken("env_folder", SMALL_AC)
    proc, figures = run("ac", None, env={"SIGNOFF_DIR": str(folder)})
    assert proc.returncode == 0, proc.stderr
    assert set(figures) == {"zt_dbohm", "bw_ghz", "f_low_khz", "zt_peak_db"}


# prbs

DELAY = 237e-12
SWING = 0.2
PRE, POST = 0.08, 0.15
START, STOP = T0 + 127 * BIT, T0 + 254 * BIT
T_END = 105e-9


def centre_values(bump=None):
    # ideal samples: main cursor plus one pre and one post cursor, the last bit held
    s = 2.0 * BITS - 1
    nxt = np.r_[s[1:], s[-1]]
    prv = np.r_[0.0, s[:-1]]
    c = SWING / 2 * (s + PRE * nxt + POST * prv)
    for k, dv in (bump or {}).items():
        c[k] += dv
    return c


def prbs_grid():
    kinks = T0 + (np.arange(254) + 0.5) * BIT + DELAY
    first = np.arange(0.0, START, 100e-12)
    steps = np.linspace(20e-12, 200e-12, 500)
    second = START + np.r_[0.0, np.cumsum(steps)]
    second = second[second < T_END]
    tail = np.arange(second[-1], T_END + 1e-12, 200e-12)
    t = np.r_[first, kinks, second, tail, T_END]
    return np.unique(np.round(t * 1e12)) * 1e-12


def supply(t):
    i = 8e-3 + 4e-3 * (t - START) / (STOP - START)
    v = 1.19 + 0.02 * (t - START) / (STOP - START)
    return i, v


def prbs_case(case, bump=None, sign=1.0, extra=None, t=None):
    t = prbs_grid() if t is None else t
    c = centre_values(bump)
    kinks = T0 + (np.arange(254) + 0.5) * BIT + DELAY
    v = sign * np.interp(t, np.r_[0.0, kinks], np.r_[0.0, c])
    if extra is not None:
        v = v + extra(t)
    i, vs = supply(t)
    return write_table(case, "prbs.txt", {"time": t, "vdiff": v, "isupply": i, "vsupply": vs}).parent


def eye_reference(c):
    second = c[127:]
    ones = BITS[127:] == 1
    hi, lo = second[ones], second[~ones]
    return 100 * (hi.min() - lo.max()) / (hi.mean() - lo.mean())


def isolated(value):
    # bits of the second period with both neighbours of the other value
    return [k for k in range(128, 253)
            if BITS[k] == value and BITS[k - 1] != value and BITS[k + 1] != value]


def test_prbs_known_eye():
    folder = prbs_case("prbs_eye")
    got = ok("prbs", folder)
    assert list(got) == ["errors", "eye_pct", "latency_ps", "power_mw"]
    assert got["errors"] == 0
    expected = eye_reference(centre_values())
    assert 50 < expected < 90
    assert got["eye_pct"] == pytest.approx(expected, rel=2e-2)
    assert abs(got["latency_ps"] - DELAY * 1e12) <= SCAN_STEP * 1e12 + 1e-6
    assert got["power_mw"] == pytest.approx(1.2 * 10e-3 * 1e3, rel=1e-4)


def test_prbs_file_size():
    prbs_case("prbs_eye")
    assert (CASES / "prbs_eye" / "prbs.txt").stat().st_size < 300_000


def test_prbs_inverted_is_not_fixed():
    got = ok("prbs", prbs_case("prbs_inverted", sign=-1.0))
    assert got["eye_pct"] < 0
    assert got["errors"] >= 120


@pytest.mark.parametrize("order", ["one_early", "one_late"])
def test_prbs_worst_bits_in_both_orders(order):
    ones, zeros = isolated(1), isolated(0)
    if order == "one_early":
        bump = {ones[0]: -0.3 * SWING / 2, zeros[-1]: 0.2 * SWING / 2}
    else:
        bump = {ones[-1]: -0.2 * SWING / 2, zeros[0]: 0.3 * SWING / 2}
    got = ok("prbs", prbs_case(f"prbs_worst_{order}", bump=bump))
    expected = eye_reference(centre_values(bump))
    assert expected < eye_reference(centre_values()) - 10
    assert got["errors"] == 0
    assert got["eye_pct"] == pytest.approx(expected, rel=2e-2)
    assert abs(got["latency_ps"] - DELAY * 1e12) <= SCAN_STEP * 1e12 + 1e-6


def test_prbs_offset_alone_gives_no_errors():
    got = ok("prbs", prbs_case("prbs_offset", extra=lambda t: 0.7 * SWING + 0 * t))
    assert got["errors"] == 0
    assert got["eye_pct"] == pytest.approx(eye_reference(centre_values()), rel=2e-2)


def test_prbs_small_drift_gives_no_errors():
    # 0.1 of the swing over the second period
    amp = 0.1 * SWING / (math.exp(-START / 40e-9) - math.exp(-STOP / 40e-9))
    got = ok("prbs", prbs_case("prbs_drift_small", extra=lambda t: 0.3 * SWING + amp * np.exp(-t / 40e-9)))
    assert got["errors"] == 0


def test_prbs_large_drift_gives_errors():
    # 1.2 of the swing over the second period, more than half of it and more than the opening
    amp = 1.2 * SWING / (math.exp(-START / 40e-9) - math.exp(-STOP / 40e-9))
    got = ok("prbs", prbs_case("prbs_drift_large", extra=lambda t: 0.3 * SWING + amp * np.exp(-t / 40e-9)))
    assert got["errors"] > 0
    assert got["eye_pct"] < 0


def test_prbs_short_run_fails():
    t = prbs_grid()
    folder = prbs_case("prbs_short", t=t[t <= 102.5e-9])
    fails("prbs", folder, "delay scan")


def test_prbs_supply_sign():
    folder = prbs_case("prbs_supply_sign")
    path = folder / "prbs.txt"
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[2] = f"{-float(row[2]): .8e}"
    write_text("prbs_supply_sign", "prbs.txt", "\n".join([lines[0]] + [" " + " ".join(r) for r in rows]) + "\n")
    fails("prbs", folder, "isupply")


def test_prbs_missing_column():
    t = np.linspace(0, T_END, 100)
    folder = write_table("prbs_missing_column", "prbs.txt", {"time": t, "vdiff": 0 * t, "vsupply": 1.2 + 0 * t}).parent
    fails("prbs", folder, "missing column 'isupply'")


# startup

def startup_case(case, t, v, g2=None):
    g2 = 0.002 + 0 * t if g2 is None else g2
    return write_table(case, "startup.txt", {"time": t, "vdiff": v, "vg2": g2}).parent


def test_startup_exponential():
    t = np.linspace(0, 40e-6, 2001)
    v = np.where(t < 1e-6, 0.3 * t / 1e-6, 0.3 * np.exp(-(t - 1e-6) / 2e-6))
    got = ok("startup", startup_case("startup_exponential", t, v))
    assert list(got) == ["settle_us", "settle_g2_us"]
    assert got["settle_us"] == pytest.approx(2 * math.log(0.3 / 0.02), rel=1e-2)
    assert got["settle_g2_us"] == 0


def test_startup_never_settles():
    t = np.linspace(0, 40e-6, 2001)
    v = np.where(t < 1e-6, 0.3 * t / 1e-6, 0.3 * np.exp(-(t - 1e-6) / 20e-6))
    fails("startup", startup_case("startup_unsettled", t, v), "not settled")


def triangles(t, pulses):
    v = 0.005 + 0 * t
    for start, width, height in pulses:
        v = v + height * np.clip(1 - np.abs(t - start - width / 2) / (width / 2), 0, None)
    return v


def pulse_grid(pulses):
    return np.unique(np.r_[np.linspace(0, 40e-6, 401),
                           [p[0] for p in pulses], [p[0] + p[1] / 2 for p in pulses], [p[0] + p[1] for p in pulses]])


def startup_pulses(case, pulses):
    t = pulse_grid(pulses)
    return startup_case(case, t, triangles(t, pulses))


def test_startup_large_then_small_excursion():
    pulses = [(4e-6, 2e-6, 0.2), (10e-6, 2e-6, 0.03)]
    got = ok("startup", startup_pulses("startup_large_first", pulses))
    # the late one: 5 mV + 30 mV peak falls to 20 mV at 1/2 of its falling half
    assert got["settle_us"] == pytest.approx(11.5 - 1.0, rel=1e-3)


def test_startup_small_then_large_negative_excursion():
    pulses = [(4e-6, 2e-6, 0.03), (10e-6, 2e-6, -0.2)]
    got = ok("startup", startup_pulses("startup_large_last", pulses))
    # 5 mV - 200 mV peak rises to -20 mV at 175/200 of its rising back half
    assert got["settle_us"] == pytest.approx(11.0 + 1.0 * 175 / 200 - 1.0, rel=1e-3)


def test_startup_settled_at_ramp_end():
    pulses = [(0.2e-6, 0.6e-6, 0.5)]
    got = ok("startup", startup_pulses("startup_at_ramp_end", pulses))
    assert got["settle_us"] == 0


def test_startup_options():
    pulses = [(4e-6, 2e-6, 0.2)]
    folder = startup_pulses("startup_options", pulses)
    got = ok("startup", folder, "--ramp-end", "2e-6", "--band", "0.105")
    # 5 mV + 200 mV peak falls to 105 mV half way down
    assert got["settle_us"] == pytest.approx(5.5 - 2.0, rel=1e-3)


def test_startup_gain2_exponential():
    t = np.linspace(0, 40e-6, 4001)
    v = np.where(t < 1e-6, 0.3 * t / 1e-6, 0.3 * np.exp(-(t - 1e-6) / 2e-6))
    g2 = np.where(t < 1e-6, -0.5 * t / 1e-6, -0.5 * np.exp(-(t - 1e-6) / 3e-6))
    got = ok("startup", startup_case("startup_g2_exponential", t, v, g2))
    assert got["settle_us"] == pytest.approx(2 * math.log(0.3 / 0.02), rel=1e-2)
    assert got["settle_g2_us"] == pytest.approx(3 * math.log(0.5 / 0.02), rel=1e-2)


@pytest.mark.parametrize("order", ["output_late", "g2_late"])
def test_startup_each_column_in_both_orders(order):
    early, late = [(3e-6, 2e-6, 0.1)], [(12e-6, 2e-6, -0.1)]
    out, g2 = (late, early) if order == "output_late" else (early, late)
    t = pulse_grid(early + late)
    got = ok("startup", startup_case(f"startup_{order}", t, triangles(t, out), triangles(t, g2)))
    # 5 mV + 100 mV peak falls to 20 mV at 85/100 of its falling half
    # 5 mV - 100 mV peak rises to -20 mV at 75/100 of its rising back half
    first = 4e-6 + 0.85e-6 - 1e-6
    second = 13e-6 + 0.75e-6 - 1e-6
    expected = (second, first) if order == "output_late" else (first, second)
    assert got["settle_us"] == pytest.approx(expected[0] * 1e6, rel=1e-3)
    assert got["settle_g2_us"] == pytest.approx(expected[1] * 1e6, rel=1e-3)


def test_startup_gain2_never_settles():
    t = np.linspace(0, 40e-6, 2001)
    g2 = 0.05 + 0 * t
    message = fails("startup", startup_case("startup_g2_unsettled", t, 0 * t, g2), "not settled")
    assert "vg2" in message


def test_startup_missing_gain2_column():
    t = np.linspace(0, 40e-6, 101)
    folder = write_table("startup_no_g2", "startup.txt", {"time": t, "vdiff": 0 * t}).parent
    fails("startup", folder, "missing column 'vg2'")


def test_startup_garbled_gain2():
    t = np.linspace(0, 40e-6, 101)
    folder = startup_case("startup_g2_garbled", t, 0 * t)
    lines = (folder / "startup.txt").read_text().splitlines()
    fields = lines[40].split()
    lines[40] = " " + " ".join(fields[:2] + ["1.0e-0x3"])
    write_text("startup_g2_garbled", "startup.txt", "\n".join(lines) + "\n")
    fails("startup", folder, "not a number")


# pwl

def load_module():
    spec = importlib.util.spec_from_file_location("measure", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def parse_time(token):
    scale = {"p": 1e-12, "n": 1e-9}
    if token[-1] in scale:
        return float(token[:-1]) * scale[token[-1]]
    return float(token)


def parse_pwl(text):
    lines = text.splitlines()
    assert lines[0] == "* generated by benches/measure.py pwl, do not edit"
    assert lines[1].startswith("vpattern pattern 0 pwl(")
    assert all(line.startswith("+ ") for line in lines[2:])
    assert lines[-1].endswith(")")
    body = " ".join([lines[1][len("vpattern pattern 0 pwl("):]] + [line[2:] for line in lines[2:]])
    tokens = body.rstrip(")").split()
    for line in lines[1:]:
        assert len(line.split()) <= 24
    assert len(tokens) % 2 == 0
    t = np.array([parse_time(x) for x in tokens[0::2]])
    v = np.array([float(x) for x in tokens[1::2]])
    return t, v


def test_prbs_reference_sequence():
    assert "".join(map(str, BITS[:21])) == "111111100000010000011"
    assert (BITS[:127] == BITS[127:]).all()
    assert BITS[:127].sum() == 64
    words = {tuple(np.roll(BITS[:127], -k)[:7]) for k in range(127)}
    assert len(words) == 127
    assert (load_module().prbs7(254) == BITS).all()


def test_pwl_pattern():
    proc, _ = run("pwl")
    assert proc.returncode == 0, proc.stderr
    t, v = parse_pwl(proc.stdout)
    assert (t[0], v[0]) == (0.0, 0.0)
    assert np.all(np.diff(t) > 0)
    assert set(v[1:]) <= {-1.0, 0.0, 1.0}
    assert np.interp(T0 - 20e-12, t, v) == 0
    centres = T0 + (np.arange(254) + 0.5) * BIT
    decoded = np.interp(centres, t, v)
    assert (decoded == 2 * BITS - 1).all()

    # edges: 50 ps from -1 to +1, centred on the boundaries, no points in flat runs
    edges = T0 + np.arange(1, 254)[np.diff(BITS) != 0] * BIT
    assert len(t) == 3 + 2 * len(edges)
    assert np.allclose(t[3::2], edges - 25e-12, rtol=0, atol=1e-16)
    assert np.allclose(t[4::2], edges + 25e-12, rtol=0, atol=1e-16)
    assert np.allclose(t[1:3], [T0 - 12.5e-12, T0 + 12.5e-12], rtol=0, atol=1e-16)
    assert v[2] == 2 * BITS[0] - 1
