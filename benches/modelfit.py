import math

import numpy as np

from measure import Failure, crossing, read_table

F_REF = 100e6

# the model's time step, 1/32 of a bit at 2.5 Gb/s
STEP = 400e-12 / 32

# frequency scale of the rational fits, for conditioning
SCALE_HF = 2 * math.pi * 1e9
SCALE_LF = 2 * math.pi * 1e5

# fit bands and tolerances
HF_LOW = 20e6
HF_DEPTH_DB = 20.0
HF_CHECK_DB = 10.0
HF_TOLERANCE_DB = 0.5
LF_HIGH = 20e6
LF_TOLERANCE_DB = 0.5
LEAK_BAND = (1e6, 2e9)
LEAK_CHECK = (1e6, 1e9)
LEAK_TOLERANCE_DB = 1.5
LEAK_ORDERS = [(4, 5), (6, 7)]
NOISE_TOLERANCE_DB = 1.5
NOISE_TOLERANCE_PCT = 5.0
DELAY_STEPS = 24


class FitFailure(Failure):
    pass


def read_complex(path, real_name, imag_name):
    table = read_table(path, ["frequency", real_name, imag_name])
    f = table["frequency"]
    if f[0] <= 0:
        raise Failure(f"{path}: frequency must be positive, first is {f[0]:g}")
    return f, table[real_name] + 1j * table[imag_name]


def db_error(model, data):
    return np.abs(20 * np.log10(np.abs(model / data)))


def rational_fit(f, h, zeros, poles, delay, scale, iterations=20):
    # Sanathanan-Koerner iteration on h(s) e^(s delay) = N(s) / (1 + a1 s + ...), relative weights
    s = 1j * 2 * np.pi * f / scale
    g = h * np.exp(1j * 2 * np.pi * f * delay)
    den = np.ones_like(s)
    for _ in range(iterations):
        weight = 1 / (np.abs(den) * np.abs(g))
        columns = [g * s**k for k in range(1, poles + 1)] + [-s**k for k in range(zeros + 1)]
        a = np.column_stack(columns) * weight[:, None]
        b = -g * weight
        x, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.r_[b.real, b.imag], rcond=None)
        den_coeffs = np.r_[1.0, x[:poles]]
        num_coeffs = x[poles:]
        den = np.polyval(den_coeffs[::-1], s)
    model = np.polyval(num_coeffs[::-1], s) / den * np.exp(-1j * 2 * np.pi * f * delay)
    return num_coeffs, den_coeffs, model


def best_rational(f, h, zeros, poles, scale, check):
    # scan the delay over whole model steps and keep the stable fit of least error
    best = None
    for steps in range(DELAY_STEPS + 1):
        num, den, model = rational_fit(f, h, zeros, poles, steps * STEP, scale)
        roots = np.roots(den[::-1])
        if np.any(roots.real >= 0) or not np.all(np.isfinite(model)):
            continue
        error = float(db_error(model[check], h[check]).max())
        if best is None or error < best[0]:
            best = (error, steps, num, den)
    if best is None:
        raise FitFailure("no stable fit at any delay")
    return best


def factors(roots, scale):
    # second-order factors 1 + c1 s + c2 s^2 (s in rad/s), complex pairs first,
    # then real roots two by two from the lowest; a last real root stands alone
    roots = np.asarray(roots) * scale
    pairs = sorted((r for r in roots if r.imag > 1e-9 * abs(r)), key=abs)
    reals = sorted((r.real for r in roots if abs(r.imag) <= 1e-9 * abs(r)), key=abs)
    out = [(-2 * r.real / abs(r) ** 2, 1 / abs(r) ** 2) for r in pairs]
    while len(reals) >= 2:
        p, q = reals.pop(0), reals.pop(0)
        out.append((-(1 / p + 1 / q), 1 / (p * q)))
    single = reals[0] if reals else None
    return out, single


def pole_pair(c1, c2):
    w = 1 / math.sqrt(c2)
    return w / (2 * math.pi), 1 / (w * c1)


def loop_shape(f, p):
    s = 1j * 2 * np.pi * f
    w, q = 2 * np.pi * p["LOOP_HZ"], p["LOOP_Q"]
    wz, wp = 2 * np.pi * p["SHELF_ZERO_HZ"], 2 * np.pi * p["SHELF_POLE_HZ"]
    return s**2 / (s**2 + s * w / q + w**2) * (s + wz) / (s + wp)


def band_shape(f, p):
    s = 1j * 2 * np.pi * f
    pairs = 1.0
    for k in (1, 2):
        w, q = 2 * np.pi * p[f"POLE{k}_HZ"], p[f"POLE{k}_Q"]
        pairs = pairs / (1 + s / (q * w) + (s / w) ** 2)
    return p["ZT_OHM"] * (1 + s * p["ZERO_S"]) * pairs * np.exp(-s * p["DELAY_STEPS"] * STEP)


def fit_band(f, h):
    # two pole pairs, one zero and a delay, from 20 MHz to 20 dB below the 100 MHz value
    mag = np.abs(h)
    ref = float(np.interp(math.log10(F_REF), np.log10(f), mag))
    above = np.flatnonzero((f > F_REF) & (mag < ref * 10 ** (-HF_DEPTH_DB / 20)))
    if above.size == 0:
        raise FitFailure(f"transimpedance never falls {HF_DEPTH_DB:g} dB below its 100 MHz value, no band to fit")
    top = f[above[0]]
    band = (f >= HF_LOW) & (f <= top)
    if np.count_nonzero(band) < 20:
        raise FitFailure(f"only {np.count_nonzero(band)} points from {HF_LOW / 1e6:g} MHz to {top / 1e9:.3g} GHz")
    check = mag[band] >= ref * 10 ** (-HF_CHECK_DB / 20)
    error, steps, num, den = best_rational(f[band], h[band], 1, 4, SCALE_HF, check)
    if error > HF_TOLERANCE_DB:
        raise FitFailure(f"transimpedance fit off by {error:.3g} dB within {HF_CHECK_DB:g} dB of the band (at most {HF_TOLERANCE_DB:g})")
    quadratics, single = factors(np.roots(den[::-1]), SCALE_HF)
    if single is not None or len(quadratics) != 2:
        raise FitFailure("transimpedance denominator does not split into two pole pairs")
    if num[0] <= 0:
        raise FitFailure(f"transimpedance at DC of the band fit is {num[0]:g} Ohm, not positive")
    (f1, q1), (f2, q2) = sorted(pole_pair(*c) for c in quadratics)
    params = {
        "ZT_OHM": float(num[0]),
        "POLE1_HZ": float(f1),
        "POLE1_Q": float(q1),
        "POLE2_HZ": float(f2),
        "POLE2_Q": float(q2),
        "ZERO_S": float(num[1] / num[0] / SCALE_HF),
        "DELAY_STEPS": steps,
    }
    return params, error


def fit_loop(f, h, zt_ohm):
    # g (s^3 + a2 s^2 + a1 s + a0) = s^2 (s + c): a second-order high-pass and a shelf
    band = f <= LF_HIGH
    if np.count_nonzero(band) < 20 or f[0] > 1e4:
        raise FitFailure("the sweep must start at 10 kHz or lower for the offset loop fit")
    s = 1j * 2 * np.pi * f[band] / SCALE_LF
    g = h[band] / zt_ohm
    den = np.ones_like(s)
    for _ in range(30):
        weight = 1 / np.abs(den)
        a = np.column_stack([g * s**2, g * s, g, -s**2]) * weight[:, None]
        b = s**3 * (1 - g) * weight
        x, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.r_[b.real, b.imag], rcond=None)
        a2, a1, a0, c = x
        den = s**3 + a2 * s**2 + a1 * s + a0
    model = s**2 * (s + c) / den
    error = float(db_error(model, g).max())
    if not np.all(np.isfinite(model)) or error > LF_TOLERANCE_DB:
        raise FitFailure(f"offset loop fit off by {error:.3g} dB below {LF_HIGH / 1e6:g} MHz (at most {LF_TOLERANCE_DB:g})")
    roots = np.roots([1.0, a2, a1, a0]) * SCALE_LF
    if np.any(roots.real >= 0):
        raise FitFailure("offset loop fit has a pole in the right half-plane")
    pairs = [r for r in roots if abs(r.imag) > 1e-9 * abs(r)]
    if pairs:
        shelf = next(r.real for r in roots if abs(r.imag) <= 1e-9 * abs(r))
        pair = pairs
    else:
        ordered = sorted(roots.real, key=abs)
        shelf, pair = ordered[-1], ordered[:2]
    w2 = float(np.real(pair[0] * pair[1]))
    w = math.sqrt(w2)
    params = {
        "LOOP_HZ": w / (2 * math.pi),
        "LOOP_Q": w / float(-np.real(pair[0] + pair[1])),
        "SHELF_ZERO_HZ": float(c * SCALE_LF / (2 * math.pi)),
        "SHELF_POLE_HZ": float(-shelf / (2 * math.pi)),
    }
    return params, error


def fit_transimpedance(f, h):
    # the band fit first, then the loop on what it leaves, then the band again without the loop
    band, _ = fit_band(f, h)
    loop, loop_error = fit_loop(f, h / (band_shape(f, band) / band["ZT_OHM"]), band["ZT_OHM"])
    band, band_error = fit_band(f, h / loop_shape(f, loop))
    loop, loop_error = fit_loop(f, h / (band_shape(f, band) / band["ZT_OHM"]), band["ZT_OHM"])
    return {**band, **loop}, {"zt_fit_error_db": band_error, "loop_fit_error_db": loop_error}


def fit_leak(f, h, loop):
    # a gain, up to three second-order sections, one pole and a delay, ahead of the loop;
    # the lower order is kept where it meets the tolerance
    band = (f >= LEAK_BAND[0]) & (f <= LEAK_BAND[1])
    if np.count_nonzero(band) < 20:
        raise FitFailure(f"supply sweep has {np.count_nonzero(band)} points from 1 MHz to 2 GHz")
    g = h[band] / loop_shape(f[band], loop)
    fb = f[band]
    check = (fb >= LEAK_CHECK[0]) & (fb <= LEAK_CHECK[1])
    for zeros, poles in LEAK_ORDERS:
        error, steps, num, den = best_rational(fb, g, zeros, poles, SCALE_HF, check)
        if error <= LEAK_TOLERANCE_DB:
            break
    else:
        raise FitFailure(f"supply leak fit off by {error:.3g} dB from 1 MHz to 1 GHz (at most {LEAK_TOLERANCE_DB:g})")
    if abs(num[0]) == 0:
        raise FitFailure("supply leak fit has no gain at DC of its band")
    numerators, lone_zero = factors(np.roots(num[::-1]), SCALE_HF)
    denominators, lone_pole = factors(np.roots(den[::-1]), SCALE_HF)
    if lone_zero is not None:
        numerators.append((-1 / lone_zero, 0.0))
    if len(numerators) > 3 or len(denominators) > 3 or lone_pole is None:
        raise FitFailure("supply leak does not split into three second-order sections and a pole")
    numerators += [(0.0, 0.0)] * (3 - len(numerators))
    denominators += [(0.0, 0.0)] * (3 - len(denominators))
    params = {"LEAK_GAIN": float(num[0])}
    for name, (n1, n2), (d1, d2) in zip("ABC", numerators, denominators):
        params.update({f"LEAK_{name}_N1": float(n1), f"LEAK_{name}_N2": float(n2), f"LEAK_{name}_D1": float(d1), f"LEAK_{name}_D2": float(d2)})
    params["LEAK_POLE_HZ"] = float(-lone_pole / (2 * math.pi))
    params["LEAK_DELAY_STEPS"] = steps
    return params, error


def leak_shape(f, p):
    s = 1j * 2 * np.pi * f
    h = p["LEAK_GAIN"] * np.ones_like(s)
    for name in "ABC":
        h *= (1 + p[f"LEAK_{name}_N1"] * s + p[f"LEAK_{name}_N2"] * s**2)
        h /= (1 + p[f"LEAK_{name}_D1"] * s + p[f"LEAK_{name}_D2"] * s**2)
    h /= 1 + s / (2 * np.pi * p["LEAK_POLE_HZ"])
    return h * np.exp(-s * p["LEAK_DELAY_STEPS"] * STEP) * loop_shape(f, p)


def fit_noise(f, density):
    # i^2 = white + rise f^2 + flicker / f, least squares on relative error, no term negative
    if np.any(density <= 0):
        raise FitFailure("input noise density must be positive")
    power = density**2
    scale = 1e9
    fn = f / scale
    terms = [np.ones_like(f), fn**2, 1 / fn]
    keep = [0, 1, 2]
    while True:
        a = np.column_stack([terms[k] / power for k in keep])
        x, *_ = np.linalg.lstsq(a, np.ones_like(f), rcond=None)
        if np.all(x >= 0) or len(keep) == 1:
            break
        keep = [k for k, v in zip(keep, x) if v >= 0] if np.any(x >= 0) else [0]
    coeffs = dict.fromkeys(range(3), 0.0)
    coeffs.update(zip(keep, x))
    white, rise, flicker = coeffs[0], coeffs[1] / scale**2, coeffs[2] * scale
    if white <= 0:
        raise FitFailure("input noise fit has no white floor")
    model = white + rise * f**2 + flicker / f
    error_db = float(np.abs(10 * np.log10(model / power)).max())
    total = math.sqrt(float(np.trapezoid(power, f)))
    fitted = math.sqrt(float(np.trapezoid(model, f)))
    error_pct = 100 * abs(fitted - total) / total
    if error_db > NOISE_TOLERANCE_DB or error_pct > NOISE_TOLERANCE_PCT:
        raise FitFailure(
            f"input noise fit off by {error_db:.3g} dB and {error_pct:.3g} % in total "
            f"(at most {NOISE_TOLERANCE_DB:g} dB and {NOISE_TOLERANCE_PCT:g} %)"
        )
    params = {
        "NOISE_WHITE": math.sqrt(float(white)),
        "NOISE_CORNER_HZ": math.sqrt(float(white / rise)) if rise > 0 else 1e15,
        "NOISE_FLICKER": float(flicker),
    }
    return params, {"noise_fit_error_db": error_db, "irn_uarms": total * 1e6, "model_irn_uarms": fitted * 1e6}


def fit_swing(t, vdiff, vcm, start):
    after = t >= start
    if np.count_nonzero(after) < 10:
        raise FitFailure(f"swing run has fewer than 10 points after {start * 1e9:g} ns")
    high, low = float(vdiff[after].max()), float(vdiff[after].min())
    if high < 0.05 or low > -0.05:
        raise FitFailure(f"swing run reaches only {low:.3g} V to {high:.3g} V, not a limit")
    return {"SWING_HIGH": high, "SWING_LOW": low, "OUTPUT_CM": float(vcm[after].mean())}


def bandwidth(f, zt):
    # first frequency above 100 MHz at 3 dB below the 100 MHz value, as the ac testbench measures it
    if not f[0] <= F_REF <= f[-1]:
        raise Failure(f"sweep {f[0]:g} Hz to {f[-1]:g} Hz does not contain 100 MHz")
    lf, db = np.log10(f), 20 * np.log10(zt)
    lref = math.log10(F_REF)
    ref = float(np.interp(lref, lf, db))
    up = f > F_REF
    hi = crossing(np.r_[lref, lf[up]], np.r_[ref, db[up]], ref - 3.0)
    if hi is None:
        raise Failure(f"response never falls 3 dB below its 100 MHz value up to {f[-1] / 1e9:g} GHz")
    return ref, 10**hi


def parameter_list(params, source):
    names = sorted(params)
    lines = [f"// generated by {source}"]
    for k, name in enumerate(names):
        value = params[name]
        text = str(value) if isinstance(value, int) else f"{value:.12e}"
        lines.append(f"{',' if k else ' '} .{name}({text})")
    return "\n".join(lines) + "\n"
