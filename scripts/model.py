#!/usr/bin/env python3
# model.py: the model bench (transistor loop gains and large step, fits, the model simulated)

import itertools
import math
import os
import re
import shlex
import subprocess
import sys
import tempfile
from pathlib import Path

# One thread for NumPy's linear algebra, as for every simulation on the machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOADS = ("400p", "2.2n", "12n")
MODEL_LOAD = "12n"
DEFAULT_VIN = 0.9
MODEL_SOURCES = "model/refbuf.sv model/tb_gbw.sv"
BIGSTEP_SOURCES = "model/refbuf.sv model/tb_bigstep.sv"

# Fit band and acceptance
BAND_PHASE_DEG = -230.0
BAND_DEPTH_DB = -40.0
FIT_RMS_MAX = 0.1
FIT_ITERATIONS = 300
MIN_ROWS = 20
SIGN_TOL_DEG = 5.0
SPAN_MIN = 10.0

# Large step, judged as scripts/ripple.tcl judges bigstep
REST_S = 5e-6
GUARD_S = 0.1e-6
BAND_V = 1e-3
SLEW_FROM = 0.2
SLEW_TO = 0.8
MIN_WAVE_ROWS = 100
PEAK_RATE_WINDOW_S = 0.1e-6

# Mf's square law, fitted on the rising edge up to SOURCE_FIT_TO of the step
SOURCE_FIT_TO = 0.5
SOURCE_FIT_POINTS = 200
OVERDRIVE_MIN_V = 0.02
SOURCE_RMS_MAX = 0.02

FAILURE_RE = re.compile(
    r"(?im)^\s*(error|fatal)\b|error:|no convergence|singular matrix|timestep too small"
    r"|simulation\(s\) aborted|iteration limit reached|unable to open|undefined parameter"
)
FIGURE_RE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


class BenchError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?\w*\s*",
                         str(text), re.I)
    if not match:
        raise BenchError(f"not a number: {text!r}")
    scale = SUFFIXES[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def load_label(cload):
    return cload.replace(".", "n", 1)[:-1] if "." in cload else cload


def finite_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: not a finite number: {text!r}")
    return value


# ---- Simulation data -----------------------------------------------------------------------

def read_wrdata(path):
    """The header (lower case) and the rows of a wrdata file (wr_singlescale, wr_vecnames), each
    row as its line number and its numbers."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no file {path}")
    lines = [(n, line.split()) for n, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(n, fields) for n, fields in lines if fields]
    if not lines:
        raise BenchError(f"{path}: empty file")
    header = [name.lower() for name in lines[0][1]]
    rows = []
    for lineno, fields in lines[1:]:
        if len(fields) != len(header):
            raise BenchError(f"{path}:{lineno}: {len(fields)} fields, the header names {len(header)}")
        rows.append((lineno, [finite_number(x, f"{path}:{lineno}") for x in fields]))
    return header, rows


def read_loop(path, vector="t"):
    """Frequencies and complex values of one vector of a wrdata file."""
    header, rows = read_wrdata(path)
    if "frequency" not in header:
        raise BenchError(f"{path}: no column frequency in the header")
    columns = [i for i, name in enumerate(header) if name == vector]
    if len(columns) != 2 or columns[1] != columns[0] + 1:
        raise BenchError(f"{path}: {vector} is not one complex vector (two neighbouring columns)")
    fcol = header.index("frequency")

    freq, values = [], []
    for lineno, numbers in rows:
        if numbers[fcol] <= 0 or (freq and numbers[fcol] <= freq[-1]):
            raise BenchError(f"{path}:{lineno}: frequency {numbers[fcol]:g} is not positive and rising")
        freq.append(numbers[fcol])
        values.append(complex(numbers[columns[0]], numbers[columns[1]]))
    if len(freq) < MIN_ROWS:
        raise BenchError(f"{path}: {len(freq)} rows, fewer than {MIN_ROWS}")
    t = np.array(values)
    if np.any(t == 0):
        raise BenchError(f"{path}: {vector} is zero at a frequency")
    return np.array(freq), t


def log_response(t):
    """ln|t| + j phase, the phase unwrapped from the first point."""
    return np.log(np.abs(t)) + 1j * np.unwrap(np.angle(t))


def unity_crossing(freq, t):
    """The last downward crossing of |t| = 1 (Hz), linear in log f on dB, as the loop bench reads it."""
    db = 20.0 * np.log10(np.abs(t))
    steps = np.nonzero((db[:-1] > 0) & (db[1:] <= 0))[0]
    if not len(steps):
        raise BenchError("the loop gain never crosses unity")
    i = steps[-1]
    u = db[i] / (db[i] - db[i + 1])
    fc = math.exp(math.log(freq[i]) + u * (math.log(freq[i + 1]) - math.log(freq[i])))
    if freq[-1] < SPAN_MIN * fc:
        raise BenchError(f"cut short: the sweep ends at {freq[-1]:.4g} Hz, below {SPAN_MIN:g} times "
                         f"the unity crossing at {fc:.4g} Hz")
    return fc


def check_sweep(freq, t):
    phase0 = math.degrees(np.angle(t[0]))
    if abs(phase0) > SIGN_TOL_DEG:
        raise BenchError(f"the phase at {freq[0]:.3g} Hz is {phase0:.1f} deg, not within "
                         f"{SIGN_TOL_DEG:g} deg of 0 (wrong sign, or a sweep that starts too high)")
    return unity_crossing(freq, t)


# ---- Large step ----------------------------------------------------------------------------

def read_wave(path):
    """Time, v(inp) and v(out) of a transient written by wrdata; time must rise."""
    header, rows = read_wrdata(path)
    for name in ("time", "v(inp)", "v(out)"):
        if name not in header:
            raise BenchError(f"{path}: no column {name} in the header")
    columns = [header.index(name) for name in ("time", "v(inp)", "v(out)")]
    wave = []
    for lineno, numbers in rows:
        if wave and numbers[columns[0]] <= wave[-1][0]:
            raise BenchError(f"{path}:{lineno}: time {numbers[columns[0]]} does not increase")
        wave.append([numbers[i] for i in columns])
    if len(wave) < MIN_WAVE_ROWS:
        raise BenchError(f"{path}: {len(wave)} rows, fewer than {MIN_WAVE_ROWS}")
    return np.array(wave).T


def input_edges(path, t, vin):
    """The input's rising and then falling edge, each where it crosses the midpoint between its
    first level and the level farthest from it."""
    far = vin[np.argmax(np.abs(vin - vin[0]))]
    if far <= vin[0]:
        raise BenchError(f"{path}: the input does not step up from its first level")
    mid = 0.5 * (vin[0] + far)
    above = vin > mid
    edges = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        edges.append(t[i] + (mid - vin[i]) / (vin[i + 1] - vin[i]) * (t[i + 1] - t[i]))
    if len(edges) != 2:
        raise BenchError(f"{path}: {len(edges)} input edges, not one rise and one fall")
    return edges


def clip(t, v, ta, tb):
    """The samples of v within ta..tb, with the window's ends interpolated."""
    inside = (t > ta) & (t < tb)
    times = np.concatenate([[ta], t[inside], [tb]])
    return times, np.interp(times, t, v)


def mean(times, values):
    """Time average, trapezoidal."""
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (times[-1] - times[0]))


def first_crossing(t, v, ta, level, upward):
    """The first time after ta at which v reaches level, linear between samples; None if never."""
    start = np.searchsorted(t, ta)
    beyond = v[start:] >= level if upward else v[start:] <= level
    hits = np.nonzero(beyond)[0]
    if not len(hits):
        return None
    j = start + hits[0]
    if j == 0:
        return t[0]
    return t[j - 1] + (level - v[j - 1]) / (v[j] - v[j - 1]) * (t[j] - t[j - 1])


def settle_time(times, values, final):
    """Time from the window's start to the last exit from the band round final; None if out is
    still outside the band at the window's end."""
    outside = np.nonzero(np.abs(values - final) > BAND_V)[0]
    if not len(outside):
        return 0.0
    j = outside[-1]
    if j == len(values) - 1:
        return None
    e, ek = values[j] - final, values[j + 1] - final
    edge = BAND_V if e > 0 else -BAND_V
    return times[j] + (edge - e) / (ek - e) * (times[j + 1] - times[j]) - times[0]


def large_step(path, fit_source=False):
    """Slew rates (V/us, SLEW_FROM to SLEW_TO of each edge) and settling times (us, to BAND_V) of
    the step up and back in a bigstep file, with the input's levels and edge times. The rising
    edge also gives its peak rate over PEAK_RATE_WINDOW_S, its overshoot and the time of its
    peak, and with fit_source the terms of Mf's law (source_fit)."""
    t, vin, vout = read_wave(path)
    t_rise, t_fall = input_edges(path, t, vin)
    windows = {"rise": (t_rise, t_fall - GUARD_S), "fall": (t_fall, t[-1])}
    first_window = t_fall - GUARD_S - t_rise
    if first_window < 2 * REST_S:
        raise BenchError(f"{path}: the edges are {(t_fall - t_rise) * 1e6:.3f} us apart, too close "
                         f"to judge a level at rest")
    # A last window shorter than the first means the file was cut short.
    if t[-1] - t_fall < first_window:
        raise BenchError(f"{path}: truncated: it ends {(t[-1] - t_fall) * 1e6:.3f} us after the "
                         f"last edge, {(t_fall - t_rise) * 1e6:.3f} us after the first")
    if abs(np.interp(t_rise, t, vout) - vout[0]) > BAND_V:
        raise BenchError(f"{path}: out is not at rest before the first edge")

    # The input pin kicks on each edge, so its high level is read at rest.
    low = vin[0]
    high = mean(*clip(t, vin, t_fall - GUARD_S - REST_S, t_fall - GUARD_S))
    figures = {"low": low, "high": high, "t_rise": t_rise, "t_fall": t_fall, "t_stop": t[-1]}
    for edge, (ta, tb) in windows.items():
        start = np.interp(ta, t, vout)
        final = mean(*clip(t, vout, tb - REST_S, tb))
        swing = final - start
        if abs(swing) < 0.5 * (high - low) or (swing > 0) != (edge == "rise"):
            raise BenchError(f"{path}: out moves {swing * 1e3:.1f} mV on the {edge} edge of a "
                             f"{(high - low) * 1e3:.0f} mV step")
        crossings = [first_crossing(t, vout, ta, start + share * swing, swing > 0)
                     for share in (SLEW_FROM, SLEW_TO)]
        if None in crossings or crossings[1] > tb:
            raise BenchError(f"{path}: out does not pass {SLEW_TO:.0%} of the {edge} edge")
        rate = (SLEW_TO - SLEW_FROM) * abs(swing) / (crossings[1] - crossings[0])
        figures[f"sr_{edge}_vus"] = rate * 1e-6
        # An edge still outside the band in its last REST_S has not settled: its time is the
        # window's length, which fails the row rather than voiding the bench's other figures.
        ts = settle_time(*clip(t, vout, ta, tb), final)
        if ts is None or ta + ts > tb - REST_S:
            print(f"note: {path}: the {edge} edge does not settle within {BAND_V * 1e3:g} mV "
                  f"before its last {REST_S * 1e6:g} us; its time is the window's", file=sys.stderr)
            ts = tb - ta
        figures[f"ts_{edge}_us"] = ts * 1e6
        if edge == "rise":
            figures.update(rising_edge(t, vout, ta, tb, start, final))
            if fit_source:
                figures.update(source_fit(path, t, vout, ta, start, swing))
    figures["ts_big_us"] = max(figures["ts_rise_us"], figures["ts_fall_us"])
    return figures


def rising_edge(t, vout, ta, tb, start, final):
    """Peak rate (V/us), overshoot past the final level (mV) and time of the peak after the
    edge (us)."""
    per_window = 10
    grid = np.arange(ta, tb, PEAK_RATE_WINDOW_S / per_window)
    v = np.interp(grid, t, vout)
    rates = (v[per_window:] - v[:-per_window]) / PEAK_RATE_WINDOW_S
    inside = (t > ta) & (t < tb)
    peak = int(np.argmax(vout[inside]))
    return {"sr_peak_vus": float(np.max(rates)) * 1e-6,
            "overshoot_mv": max(0.0, float(vout[inside][peak] - final)) * 1e3,
            "t_peak_us": float(t[inside][peak] - ta) * 1e6}


# ---- Mf's law ------------------------------------------------------------------------------
# While stage 1 is saturated, the model's dominant section winds at W above out and Mf's
# current follows the excursion w as R (1 + w/V)^2, in V/s at CL. With w = 0 at the edge,
# dw/dt = W - R (1 + w/V)^2 gives
#   out - start = W t - V (u - 1),  u = a tanh(a R t / V + atanh(1/a)),  a = sqrt(W / R)
# which we fit to the first SOURCE_FIT_TO of the transistors' rising edge. The parameters are
# ln W, ln V and ln(a - 1), so a stays above 1. An edge that starts at full speed fits equally
# well with V and R both near zero, so V is held at OVERDRIVE_MIN_V or more.

def source_edge(p, times):
    wind, overdrive, a = math.exp(p[0]), math.exp(p[1]), 1.0 + math.exp(p[2])
    rest = wind / (a * a)
    u = a * np.tanh(a * rest * times / overdrive + math.atanh(1.0 / a))
    return wind * times - overdrive * (u - 1.0)


def source_fit(path, t, vout, ta, start, swing):
    """Wind rate (V/us), rest rate (V/us) and overdrive (mV) of Mf's law, and the rms of the
    fit (mV)."""
    end = first_crossing(t, vout, ta, start + SOURCE_FIT_TO * swing, True)
    times = np.linspace(0.0, end - ta, SOURCE_FIT_POINTS)
    target = np.interp(ta + times, t, vout) - start
    lower = np.log([1e3, OVERDRIVE_MIN_V, 1e-5])
    upper = np.log([1e9, 10.0, 3e3])

    def cost_of(q):
        r = source_edge(q, times) - target
        return float(r @ r), r

    best = None
    slope = SOURCE_FIT_TO * swing / (end - ta)
    for wind, overdrive, a in itertools.product((1, 2, 4), (0.05, 0.2), (2, 10)):
        p = np.clip(np.log([wind * slope, overdrive, a - 1.0]), lower, upper)
        cost, r = cost_of(p)
        damping = 1e-3
        for _ in range(FIT_ITERATIONS):
            jac = np.empty((len(times), 3))
            for k in range(3):
                dp = np.zeros(3)
                dp[k] = 1e-6
                jac[:, k] = (source_edge(p + dp, times) - source_edge(p, times)) / 1e-6
            normal = jac.T @ jac
            grad = jac.T @ r
            settled = False
            while damping <= 1e10:
                step = np.linalg.lstsq(normal + damping * np.diag(np.diag(normal) + 1e-12), -grad,
                                       rcond=None)[0]
                trial = np.clip(p + step, lower, upper)
                trial_cost, trial_r = cost_of(trial)
                if np.isfinite(trial_cost) and trial_cost < cost:
                    settled = cost - trial_cost <= 1e-12 * cost
                    p, cost, r = trial, trial_cost, trial_r
                    damping = max(damping / 3.0, 1e-12)
                    break
                damping *= 4.0
            if damping > 1e10 or settled:
                break
        if best is None or cost < best[1]:
            best = (p, cost)
    p, cost = best
    wind, overdrive, a = math.exp(p[0]), math.exp(p[1]), 1.0 + math.exp(p[2])
    rms = math.sqrt(cost / len(times))
    if not rms <= SOURCE_RMS_MAX * abs(swing):
        raise BenchError(f"{path}: Mf's law misses the rising edge by {rms * 1e3:.3g} mV rms")
    return {"wind_vus": wind * 1e-6, "rest_vus": wind / (a * a) * 1e-6,
            "overdrive_mv": overdrive * 1e3, "source_fit_mv": rms * 1e3}


# ---- H(s) fit ------------------------------------------------------------------------------
# The form is Eq. 3.5 of Fordjour's four-stage thesis ("A Four-Stage Power and Area Efficient
# OTA with 30x (400pF - 12nF) Capacitive Load Drive Range", Section 3.2) with the o3 pole as its
# own term, because with that pole just above fo the plain form forces a high Q:
#   ln H = ln A - ln(1 + s/w3) - ln(1 + s/(wo Q) + s^2/wo^2) + ln(1 + s/wz1) - ln(1 + s/wp3)
# We fit the complex log of T, so every point of the sweep (20 a decade) weighs the same and one
# neper of magnitude (8.7 dB) counts as much as one radian (57 deg) of phase. The parameters
# are the logs of A, w3, wo, Q, wz1 and wp3, which keeps every term positive.

TERMS = ("adc", "w3", "wo", "q", "wz1", "wp3")
EVERY_TERM = np.ones(6, bool)


def hs_log(p, s, active=EVERY_TERM):
    a, w3, wo, q, wz, wp = np.exp(p)
    value = np.log(a) - np.log(1 + s / w3) - np.log(1 + s / (wo * q) + (s / wo) ** 2)
    if active[4]:
        value = value + np.log(1 + s / wz)
    if active[5]:
        value = value - np.log(1 + s / wp)
    return value


def hs_jacobian(p, s, active=EVERY_TERM):
    a, w3, wo, q, wz, wp = np.exp(p)
    quad = 1 + s / (wo * q) + (s / wo) ** 2
    jac = np.zeros((len(s), 6), complex)
    jac[:, 0] = 1.0
    jac[:, 1] = (s / w3) / (1 + s / w3)
    jac[:, 2] = (s / (wo * q) + 2 * (s / wo) ** 2) / quad
    jac[:, 3] = (s / (wo * q)) / quad
    if active[4]:
        jac[:, 4] = -(s / wz) / (1 + s / wz)
    if active[5]:
        jac[:, 5] = (s / wp) / (1 + s / wp)
    return jac


def fit_band(freq, t):
    """The number of rows fitted: from the first up to where the phase passes BAND_PHASE_DEG or
    |t| falls below BAND_DEPTH_DB, whichever comes first. Above that the chain's parasitic poles
    and the right-half-plane zero take over, and the form carries neither."""
    phase = np.degrees(np.unwrap(np.angle(t)))
    db = 20.0 * np.log10(np.abs(t))
    past = np.nonzero((phase < BAND_PHASE_DEG) | (db < BAND_DEPTH_DB))[0]
    if not len(past):
        raise BenchError(f"cut short: the sweep ends at {freq[-1]:.4g} Hz before the phase reaches "
                         f"{BAND_PHASE_DEG:g} deg or |t| {BAND_DEPTH_DB:g} dB")
    return past[0] + 1


def levenberg_marquardt(p, s, target, lower, upper, active=EVERY_TERM):
    """Bounded Levenberg-Marquardt on the log residual; returns (p, cost, converged)."""
    def cost_of(q):
        r = hs_log(q, s, active) - target
        return float(np.sum(r.real ** 2 + r.imag ** 2)), r

    cost, r = cost_of(p)
    damping = 1e-3
    for _ in range(FIT_ITERATIONS):
        jac = hs_jacobian(p, s, active)
        jr = np.vstack([jac.real, jac.imag])
        rr = np.concatenate([r.real, r.imag])
        grad = jr.T @ rr
        # Terms held at a bound that the gradient pushes further out stay frozen this step.
        free = active & ~(((p <= lower) & (grad > 0)) | ((p >= upper) & (grad < 0)))
        while True:
            step = np.zeros(6)
            if free.any():
                normal = jr[:, free].T @ jr[:, free]
                normal += damping * np.diag(np.diag(normal) + 1e-12)
                step[free] = np.linalg.lstsq(normal, -grad[free], rcond=None)[0]
            trial = np.clip(p + step, lower, upper)
            trial_cost, trial_r = cost_of(trial)
            if np.isfinite(trial_cost) and trial_cost < cost:
                settled = cost - trial_cost <= 1e-12 * cost or np.max(np.abs(trial - p)) < 1e-10
                p, cost, r = trial, trial_cost, trial_r
                damping = max(damping / 3.0, 1e-12)
                if settled:
                    return p, cost, True
                break
            damping *= 4.0
            if damping > 1e10:
                # No step lowers the cost: a minimum on or inside the bounds.
                return p, cost, bool(np.isfinite(cost))
    return p, cost, False


def fit_hs(freq, t):
    """Fits the H(s) terms to the sweep; a dict of the terms (Hz, dB), the band and the fit's rms."""
    check_sweep(freq, t)
    stop = fit_band(freq, t)
    f = freq[:stop]
    s = 2j * math.pi * f
    target = log_response(t[:stop])

    a0 = abs(t[0])
    db = 20.0 * np.log10(np.abs(t[:stop]))
    below = np.nonzero(db < db[0] - 3.0)[0]
    f3 = f[below[0]] if len(below) else f[-1]
    phase = np.degrees(np.unwrap(np.angle(t[:stop])))
    turn = np.nonzero(phase < -180.0)[0]
    f180 = f[turn[0]] if len(turn) else f[-1]

    # Bounds keep the dominant pole a decade below every other term, to stop two terms trading
    # roles.
    w = 2 * math.pi
    split = w * f3 * 10
    lower = np.log([a0 / 2, w * f[0], split, 0.05, split, split])
    upper = np.log([a0 * 2, split, w * f[-1] * 10, 50.0, w * f[-1] * 10, w * f[-1] * 10])
    # A zero or o3 pole that rides its upper bound lies above the band, where the sweep cannot
    # place it, so it is dropped and the rest refitted rather than reported at the bound.
    active = EVERY_TERM.copy()
    while True:
        p, cost = best_fit(s, target, lower, upper, active, (a0, w * f3, w * f180))
        beyond = [i for i in (4, 5) if active[i] and p[i] >= upper[i]]
        if not beyond:
            break
        active[beyond[0]] = False

    rms = math.sqrt(cost / len(f))
    if rms > FIT_RMS_MAX:
        raise BenchError(f"the H(s) fit misses the sweep: rms {rms:.3g} (ln|t| and rad) over "
                         f"{f[0]:.3g} to {f[-1]:.3g} Hz, more than {FIT_RMS_MAX:g}")
    a, w3, wo, q, wz, wp = np.exp(p)
    on_bound = [name for name, x, lo, hi, used in zip(TERMS, p, lower, upper, active)
                if used and (x <= lo or x >= hi)]
    return {
        "adc_db": 20.0 * math.log10(a), "f3db_hz": w3 / w, "fo_hz": wo / w, "q": q,
        "fz1_hz": wz / w if active[4] else 0.0, "fp3_hz": wp / w if active[5] else 0.0,
        "rms": rms, "band_hz": (f[0], f[-1]), "points": len(f), "on_bound": on_bound,
    }


def best_fit(s, target, lower, upper, active, scales):
    """The least cost over starts spread about the point where the phase passes -180 deg."""
    a0, w3, w180 = scales
    best = None
    starts = itertools.product((0.5, 1, 2), (0.5, 1, 2), (0.5, 2, 8) if active[4] else (1,),
                               (1.5, 5, 20) if active[5] else (1,))
    for fo, q, fz, fp in starts:
        start = np.log([a0, w3, fo * w180, q, fz * w180, fp * w180])
        p, cost, converged = levenberg_marquardt(np.clip(start, lower, upper), s, target, lower, upper,
                                                 active)
        if converged and (best is None or cost < best[1]):
            best = (p, cost)
    if best is None:
        raise BenchError("the H(s) fit did not converge from any start")
    return best


# ---- w_o against C_L -----------------------------------------------------------------------

def fo_law(points):
    """fo = K C_L^-exp over (C_L, fo) pairs, least squares on the logs; returns exp.
    Eq. 4.15 of the thesis (Section 4.4) gives both a square root and K/C_L, so we fit it."""
    if len(points) < 2 or len({c for c, _ in points}) < 2:
        raise BenchError("the law of fo against C_L needs two loads or more")
    if any(c <= 0 or fo <= 0 for c, fo in points):
        raise BenchError("the law of fo against C_L needs positive loads and frequencies")
    x = np.log([c for c, _ in points])
    y = np.log([fo for _, fo in points])
    slope = np.polyfit(x, y, 1)[0]
    return -float(slope)


# ---- Model against transistors -------------------------------------------------------------

def error_pct(model, transistors, what):
    if not transistors > 0 or not math.isfinite(transistors):
        raise BenchError(f"the transistors' {what} {transistors!r} is not positive")
    if not model > 0 or not math.isfinite(model):
        raise BenchError(f"the model's {what} {model!r} is not positive")
    return 100.0 * abs(model - transistors) / transistors


def gbw_error_pct(model_hz, transistors_hz):
    return error_pct(model_hz, transistors_hz, "gain-bandwidth")


def model_parameters(terms, fo_exp, cload):
    return {
        "ADC_DB": terms["adc_db"], "F3DB_HZ": terms["f3db_hz"], "FO_HZ": terms["fo_hz"],
        "Q": terms["q"], "FZ1_HZ": terms["fz1_hz"], "FP3_HZ": terms["fp3_hz"],
        "CL": cload, "CL_FIT": cload, "FO_EXP": fo_exp,
    }


def icarus(top, sources, parameters, folder):
    """Compiles and runs the testbench top with the parameters in folder; returns vvp's log."""
    folder = Path(folder)
    paths = [Path(src) if Path(src).is_absolute() else ROOT / src for src in shlex.split(sources)]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"no model source {path}")
    # Every value goes in exponent form, so Icarus takes it as a real literal.
    overrides = [f"-P{top}.{name}={value:.10e}" for name, value in parameters.items()]
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", *overrides, "-o", str(image), *map(str, paths)]
    log = run_logged(command, folder, folder / "iverilog.log", "iverilog")
    if not image.is_file():
        raise BenchError(f"iverilog wrote no {image.name}: {log[-300:]}")
    log = run_logged(["vvp", "-n", str(image)], folder, folder / "vvp.log", "vvp")
    if re.search(r"(?im)^\s*(error|fatal)\b", log):
        raise BenchError(f"the model's testbench reports an error: {log[-300:]}")
    return log


def simulate_model(parameters, folder):
    """Runs model/tb_gbw.sv in Icarus with the parameters; returns the gbw_hz and pm_deg that
    it prints."""
    log = icarus("tb_gbw", os.environ.get("MODEL_SOURCES", MODEL_SOURCES), parameters, folder)
    values = FIGURE_RE.findall(log)
    found = [value for name, value in values if name == "gbw_hz"]
    if len(found) != 1:
        raise BenchError(f"the model's testbench printed {len(found)} lines 'gbw_hz = number'")
    gbw = finite_number(found[0], "gbw_hz")
    if gbw <= 0:
        raise BenchError(f"the model's gain-bandwidth {gbw} is not positive")
    found = [value for name, value in values if name == "pm_deg"]
    if len(found) != 1:
        raise BenchError(f"the model's testbench printed {len(found)} lines 'pm_deg = number'")
    return gbw, finite_number(found[0], "pm_deg")


def simulate_bigstep(parameters, folder):
    """Runs model/tb_bigstep.sv in Icarus with the parameters; returns the bigstep_model.dat
    that it writes."""
    wave = Path(folder) / "bigstep_model.dat"
    if wave.exists():
        wave.unlink()
    icarus("tb_bigstep", os.environ.get("MODEL_BIGSTEP_SOURCES", BIGSTEP_SOURCES), parameters,
           folder)
    if not wave.exists():
        raise BenchError(f"the model's large-step testbench wrote no {wave}")
    return wave


# ---- Simulations ---------------------------------------------------------------------------

def run_logged(command, folder, log_path, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{what} could not run: {error}") from None
    log = done.stdout + done.stderr
    Path(log_path).write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{what} exited with {done.returncode}; see {log_path}: {log[-300:]}")
    return log


def ngspice(deck, folder):
    """Runs a deck of benches/ as it is, in the run folder, where it finds model_run.sp."""
    deck = ROOT / "benches" / deck
    log_path = Path(folder) / deck.with_suffix(".log").name
    command = shlex.split(os.environ.get("MODEL_NGSPICE", "ngspice")) + ["-b", str(deck)]
    log = run_logged(command, folder, log_path, "ngspice")
    failure = FAILURE_RE.search(log)
    if failure:
        line = log[failure.start():].split("\n", 1)[0].strip()
        raise BenchError(f"ngspice reports \"{line}\" in {log_path}")
    return log


def write_run_include(folder, includes, parameters=()):
    """model_run.sp: what a deck takes from this run, the corner header first."""
    lines = ["* model_run.sp, written by scripts/model.py for one run of a model deck"]
    lines += [f".include {path}" for path in includes]
    lines += [f".param {name}={value}" for name, value in parameters]
    (Path(folder) / "model_run.sp").write_text("\n".join(lines) + "\n")


def read_rc(log):
    values = dict(FIGURE_RE.findall(log))
    rz = finite_number(values.get("rz_ohm", "missing"), "rz_ohm")
    cz = finite_number(values.get("cz_f", "missing"), "cz_f")
    if rz <= 0 or cz <= 0:
        raise BenchError(f"Rz {rz} or Cz {cz} is not positive")
    return rz, cz


# ---- The bench -----------------------------------------------------------------------------

def bench():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    # The row gives no input level, so the mid-range one is set unless the header has one.
    input_level = [] if re.search(r"(?im)^\.param\s+vin\s*=", header.read_text()) else [("vin", DEFAULT_VIN)]
    report = []

    # Rz and Cz at the corner
    rc_folder = folder / "rzcz"
    rc_folder.mkdir(exist_ok=True)
    write_run_include(rc_folder, [header])
    rz, cz = read_rc(ngspice("model_rzcz.sp", rc_folder))
    fz1_rc = 1.0 / (2 * math.pi * rz * cz)
    report.append(f"Rz {rz:.6g} Ohm, Cz {cz:.6g} F, 1/(2 pi Rz Cz) {fz1_rc:.6g} Hz")

    # Loop gain and fit at each load
    fits, gbw_tr = {}, None
    for cload in LOADS:
        run = folder / f"cload_{cload}"
        run.mkdir(exist_ok=True)
        data = run / "loop.dat"
        if data.exists():
            data.unlink()
        write_run_include(run, [header, netlist], [("cload", cload), *input_level])
        ngspice("model_loop.sp", run)
        freq, t = read_loop(data)
        terms = fit_hs(freq, t)
        fits[cload] = terms
        if cload == MODEL_LOAD:
            gbw_tr = unity_crossing(freq, t)
        report.append(describe(cload, terms))
        if terms["on_bound"]:
            report.append(f"  {cload}: on a bound of the fit: {', '.join(terms['on_bound'])}")

    # The law of fo against the load, and the model at 12 nF
    fo_exp = fo_law([(spice_number(c), fits[c]["fo_hz"]) for c in LOADS])
    terms = fits[MODEL_LOAD]
    if terms["on_bound"]:
        raise BenchError(f"the fit at {MODEL_LOAD} leaves {', '.join(terms['on_bound'])} on a bound")
    parameters = model_parameters(terms, fo_exp, spice_number(MODEL_LOAD))
    gbw_model, pm_model = simulate_model(parameters, folder)
    error = gbw_error_pct(gbw_model, gbw_tr)
    report.append("model parameters: " + " ".join(f"{k}={v:.6g}" for k, v in parameters.items()))

    # Large step at 12 nF: the output stage and Mf's law come from the transistors' edges
    # (output_stage), and the model takes the transistors' input levels and edge times.
    run = folder / "bigstep"
    run.mkdir(exist_ok=True)
    data = run / "bigstep.dat"
    if data.exists():
        data.unlink()
    write_run_include(run, [header, netlist], [("cload", MODEL_LOAD)])
    ngspice("model_bigstep.sp", run)
    step_tr = large_step(data, fit_source=True)
    currents = output_stage(step_tr, spice_number(MODEL_LOAD))
    schedule = {"V_LOW": step_tr["low"], "V_HIGH": step_tr["high"], "T_RISE": step_tr["t_rise"],
                "T_FALL": step_tr["t_fall"], "T_STOP": step_tr["t_stop"]}
    wave = simulate_bigstep({**parameters, **currents, **schedule}, run)
    report.append("output stage: " + " ".join(f"{k}={v:.6g}" for k, v in currents.items())
                  + f"; Mf's law off the rising edge by {step_tr['source_fit_mv']:.3g} mV rms")
    # A model whose own step cannot be judged (never at rest, say) prints no large-step
    # figures of its own, so that row has no value, while the small-signal rows stand.
    try:
        step_model = large_step(wave)
    except BenchError as problem:
        print(f"note: the model's large step is not judged: {problem}", file=sys.stderr)
        step_model = None
    for label, step in (("transistors", step_tr), ("model", step_model)):
        if step is None:
            continue
        report.append(f"bigstep, {label}: rise {step['sr_rise_vus']:.4g} V/us (peak "
                      f"{step['sr_peak_vus']:.4g}), {step['overshoot_mv']:.4g} mV over at "
                      f"{step['t_peak_us']:.4g} us, settled in {step['ts_rise_us']:.4g} us; fall "
                      f"{step['sr_fall_vus']:.4g} V/us, settled in {step['ts_fall_us']:.4g} us")
    (folder / "model.txt").write_text("\n".join(report) + "\n")

    figures = {
        "gbw_err_pct": error, "adc_db": terms["adc_db"], "f3db_hz": terms["f3db_hz"],
        "fo_khz": terms["fo_hz"] / 1e3, "q": terms["q"], "fz1_fit_khz": terms["fz1_hz"] / 1e3,
        "fz1_khz": fz1_rc / 1e3, "fp3_khz": terms["fp3_hz"] / 1e3, "fo_exp": fo_exp,
        "gbw_tr_mhz": gbw_tr / 1e6, "gbw_model_mhz": gbw_model / 1e6, "pm_model_deg": pm_model,
    }
    for cload in LOADS:
        if cload != MODEL_LOAD:
            figures[f"fo_{load_label(cload)}_khz"] = fits[cload]["fo_hz"] / 1e3
    figures.update({
        "sr_rise_vus": step_tr["sr_rise_vus"], "sr_fall_vus": step_tr["sr_fall_vus"],
        "ts_big_us": step_tr["ts_big_us"], "overshoot_mv": step_tr["overshoot_mv"],
        "t_peak_us": step_tr["t_peak_us"], "wind_vus": step_tr["wind_vus"],
        "source_rest_ma": currents["SOURCE_REST_MA"], "overdrive_mv": step_tr["overdrive_mv"],
    })
    if step_model is not None:
        figures.update({
            "sr_rise_model_vus": step_model["sr_rise_vus"],
            "sr_fall_model_vus": step_model["sr_fall_vus"],
            "ts_big_model_us": step_model["ts_big_us"],
            "ts_big_err_pct": error_pct(step_model["ts_big_us"], step_tr["ts_big_us"],
                                        "settling time"),
            "overshoot_model_mv": step_model["overshoot_mv"],
            "t_peak_model_us": step_model["t_peak_us"],
        })
    return figures


def output_stage(step, cl):
    """The model's output-stage terms from the transistors' large step at the load cl (F). The
    full source current is CL times the rising edge's peak rate, the sink's CL times the
    falling edge's slew rate, and Mf's rest current at most the full one."""
    full = 1e9 * cl * step["sr_peak_vus"]
    return {"I_SOURCE_MA": full, "I_SINK_MA": 1e9 * cl * step["sr_fall_vus"],
            "SOURCE_REST_MA": min(full, 1e9 * cl * step["rest_vus"]),
            "SOURCE_OVERDRIVE_MV": step["overdrive_mv"], "WIND_VUS": step["wind_vus"]}


def describe(cload, terms):
    lo, hi = terms["band_hz"]
    zero = f"{terms['fz1_hz']:.5g} Hz" if terms["fz1_hz"] else "above the band"
    pole = f"{terms['fp3_hz']:.5g} Hz" if terms["fp3_hz"] else "above the band"
    return (f"{cload}: adc {terms['adc_db']:.3f} dB, f3db {terms['f3db_hz']:.5g} Hz, "
            f"fo {terms['fo_hz']:.5g} Hz, Q {terms['q']:.4g}, fz1 {zero}, fp3 {pole}; "
            f"rms {terms['rms']:.3g} over {terms['points']} points, {lo:.3g} to {hi:.3g} Hz")


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a finite number")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# ---- Command line --------------------------------------------------------------------------

USAGE = """usage: python3 scripts/model.py [bench]
       python3 scripts/model.py fit FILE
       python3 scripts/model.py step FILE
       python3 scripts/model.py law CLOAD=FO_HZ CLOAD=FO_HZ ...
       python3 scripts/model.py compare MODEL_HZ TRANSISTORS_HZ
       python3 scripts/model.py simulate NAME=VALUE ..."""


def main(argv):
    command = argv[0] if argv else "bench"
    args = argv[1:]
    if command == "bench" and not args:
        print_figures(bench())
    elif command == "fit" and len(args) == 1:
        freq, t = read_loop(args[0])
        terms = fit_hs(freq, t)
        print(describe(Path(args[0]).name, terms), file=sys.stderr)
        print_figures({
            "adc_db": terms["adc_db"], "f3db_hz": terms["f3db_hz"], "fo_khz": terms["fo_hz"] / 1e3,
            "q": terms["q"], "fz1_fit_khz": terms["fz1_hz"] / 1e3, "fp3_khz": terms["fp3_hz"] / 1e3,
            "fit_rms": terms["rms"], "gbw_tr_mhz": unity_crossing(freq, t) / 1e6,
        })
    elif command == "step" and len(args) == 1:
        step = large_step(args[0], fit_source=True)
        print_figures({name: step[name] for name in (
            "sr_rise_vus", "sr_fall_vus", "ts_rise_us", "ts_fall_us", "ts_big_us", "sr_peak_vus",
            "overshoot_mv", "t_peak_us", "wind_vus", "rest_vus", "overdrive_mv", "source_fit_mv")})
    elif command == "law" and len(args) >= 2:
        pairs = [arg.split("=", 1) for arg in args]
        if any(len(pair) != 2 for pair in pairs):
            raise BenchError(USAGE)
        print_figures({"fo_exp": fo_law([(spice_number(c), spice_number(fo)) for c, fo in pairs])})
    elif command == "compare" and len(args) == 2:
        model, transistors = (finite_number(x, "compare") for x in args)
        print_figures({"gbw_err_pct": gbw_error_pct(model, transistors)})
    elif command == "simulate" and args:
        pairs = [arg.split("=", 1) for arg in args]
        if any(len(pair) != 2 for pair in pairs):
            raise BenchError(USAGE)
        parameters = {name: spice_number(value) for name, value in pairs}
        if os.environ.get("SIGNOFF_DIR"):
            gbw, pm = simulate_model(parameters, os.environ["SIGNOFF_DIR"])
        else:
            with tempfile.TemporaryDirectory() as folder:
                gbw, pm = simulate_model(parameters, folder)
        print_figures({"gbw_model_mhz": gbw / 1e6, "pm_model_deg": pm})
    else:
        raise BenchError(USAGE)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
