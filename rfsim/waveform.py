"""Amplitude of a sampled sine of known frequency, read over whole periods.

A transient's samples v(t) (times increasing, steps need not be equal) hold a tone of known frequency f.
Over the last n whole periods, v = c + a cos(w t) + b sin(w t) is fitted by least squares and the
amplitude sqrt(a^2 + b^2) returned (peak, the units of v). Whole periods keep the fit unbiased by a
part-period; the offset column absorbs a DC level. The fit uses the simulator's own points: no
resampling, so what is read is what the integrator computed.
"""

from __future__ import annotations

import math

import numpy as np


class WaveformError(ValueError):
    """Samples that cannot give an amplitude: not finite, too few, not increasing or too short."""


def _fit_sine(ts, vs, w: float):
    """(c, a, b) of the least-squares fit vs = c + a cos(w ts) + b sin(w ts)."""
    m = np.vstack([np.ones_like(ts), np.cos(w * ts), np.sin(w * ts)]).T
    (c, a, b), *_ = np.linalg.lstsq(m, vs, rcond=None)
    return float(c), float(a), float(b)


def sine_fit(t, v, f_hz: float, periods: int | None = None):
    """(amplitude, phase in rad, offset) of v = offset + amplitude cos(w t + phase) over whole periods.

    periods: how many whole periods at the end of the record to fit (default: as many as it holds).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveformError(f"time and value arrays differ in shape: {t.shape} and {v.shape}")
    if not (isinstance(f_hz, (int, float)) and math.isfinite(f_hz) and f_hz > 0):
        raise WaveformError(f"the tone frequency must be a positive number, not {f_hz!r}")
    if t.size < 8:
        raise WaveformError(f"{t.size} samples: too few for a sine fit")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("the samples hold a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("sample times do not increase")
    period = 1.0 / f_hz
    held = int(math.floor((t[-1] - t[0]) / period * (1 + 1e-12)))
    if held < 1:
        raise WaveformError(f"the record ({t[-1] - t[0]:.3g} s) is shorter than one period ({period:.3g} s)")
    n = held if periods is None else int(periods)
    if n < 1 or n > held:
        raise WaveformError(f"{periods} whole periods asked, the record holds {held}")
    start = t[-1] - n * period * (1 + 1e-12)  # tolerance: a record of exactly n periods keeps its first point
    sel = t >= start
    if sel.sum() < 8:
        raise WaveformError(f"{sel.sum()} samples in the last {n} period(s): too few for a sine fit")
    w = 2 * math.pi * f_hz
    ts = t[sel]
    c, ca, sb = _fit_sine(ts, v[sel], w)
    # ca cos + sb sin = A cos(w t + phase) with A cos(phase) = ca, -A sin(phase) = sb
    return float(math.hypot(ca, sb)), float(math.atan2(-sb, ca)), float(c)


def amplitude(t, v, f_hz: float, periods: int | None = None) -> float:
    """Peak amplitude of the tone at f_hz in the samples (t, v), fitted over the last whole periods."""
    return sine_fit(t, v, f_hz, periods)[0]


def tones_fit(t, v, freqs_hz, window_s: float) -> dict:
    """{frequency: complex phasor P} of v = offset + sum over the tones of Re(P exp(j 2 pi f t)), fitted by
    least squares over the last window_s of the record (t = 0 is the record's own time origin).

    Every tone in the samples that is left out of freqs_hz leaks into the fit unless window_s holds a
    whole number of its periods, so the caller passes whole common periods and fits the strong tones."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveformError(f"time and value arrays differ in shape: {t.shape} and {v.shape}")
    freqs = [float(f) for f in freqs_hz]
    if not freqs:
        raise WaveformError("no tone frequencies given")
    if not all(math.isfinite(f) and f > 0 for f in freqs):
        raise WaveformError(f"tone frequencies must be positive numbers, not {freqs}")
    ordered = sorted(freqs)
    if any(b - a <= 1e-9 * b for a, b in zip(ordered, ordered[1:])):
        raise WaveformError(f"duplicate tone frequencies in {freqs}")
    if not (isinstance(window_s, (int, float)) and math.isfinite(window_s) and window_s > 0):
        raise WaveformError(f"the window must be a positive time, not {window_s!r}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("the samples hold a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("sample times do not increase")
    if t.size < 2 or window_s > (t[-1] - t[0]) * (1 + 1e-9):
        raise WaveformError(f"the window ({window_s:.4g} s) is longer than the record")

    # whole-window selection
    # The tolerance keeps the first point of a record that is exactly one window long.
    sel = t >= t[-1] - window_s * (1 + 1e-12)
    ts, vs = t[sel], v[sel]
    unknowns = 1 + 2 * len(freqs)
    if ts.size < 2 * unknowns or ts.size < 4 * window_s * ordered[-1]:
        raise WaveformError(f"{ts.size} samples in the window: too few for {len(freqs)} tones up to "
                            f"{ordered[-1]:.4g} Hz")

    # least squares
    columns = [np.ones_like(ts)]
    for f in freqs:
        columns += [np.cos(2 * math.pi * f * ts), np.sin(2 * math.pi * f * ts)]
    matrix = np.vstack(columns).T
    solution, _, rank, _ = np.linalg.lstsq(matrix, vs, rcond=None)
    if rank < unknowns:
        raise WaveformError(f"the window cannot separate the tones {freqs} (rank {rank} of {unknowns})")

    # a cos + b sin = Re((a - j b) exp(j w t))
    return {f: complex(solution[1 + 2 * k], -solution[2 + 2 * k]) for k, f in enumerate(freqs)}


def _windows(t, v, length: float, start, stop, what: str):
    """Consecutive whole windows of `length` from start (default the record's first time) to stop (its
    last): yields (window end, times, values) of each, after checking the record. A window with fewer
    than 8 samples fails, so a coarse record cannot pass for a smooth one."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 8:
        raise WaveformError("time and value arrays must match and hold 8 samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("the samples hold a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("sample times do not increase")
    t0 = t[0] if start is None else float(start)
    t1 = t[-1] if stop is None else float(stop)
    if not (t[0] <= t0 < t1 <= t[-1] * (1 + 1e-12)):
        raise WaveformError(f"the span {t0:.4g} to {t1:.4g} s lies outside the record")
    count = int(math.floor((t1 - t0) / length * (1 + 1e-12)))
    if count < 1:
        raise WaveformError(f"the span is shorter than one {what}")
    for k in range(count):
        a, b = t0 + k * length, t0 + (k + 1) * length
        lo, hi = np.searchsorted(t, a), np.searchsorted(t, b, side="right")
        if hi - lo < 8:
            raise WaveformError(f"{hi - lo} samples in the {what} ending {b:.4g} s: too few")
        yield b, t[lo:hi], v[lo:hi]


def envelope(t, v, f_hz: float, start: float | None = None, stop: float | None = None):
    """(times, amplitudes): the tone's peak amplitude fitted over each whole period from start to stop,
    stamped at the period's end."""
    if not (isinstance(f_hz, (int, float)) and math.isfinite(f_hz) and f_hz > 0):
        raise WaveformError(f"the tone frequency must be a positive number, not {f_hz!r}")
    w = 2 * math.pi * f_hz
    stamps, amps = [], []
    for b, ts, vs in _windows(t, v, 1.0 / f_hz, start, stop, "period"):
        _, ca, sb = _fit_sine(ts, vs, w)
        stamps.append(b)
        amps.append(math.hypot(ca, sb))
    return np.array(stamps), np.array(amps)


def rms_envelope(t, v, window: float, start: float | None = None, stop: float | None = None):
    """(times, amplitudes): sqrt(2) times the RMS of v over each whole window from start to stop (a tone
    of any frequency well inside a window reads its peak), stamped at the window's end. The mean over
    each window is removed first, so a DC level reads zero. Trapezoidal over the simulator's own points."""
    if not (isinstance(window, (int, float)) and math.isfinite(window) and window > 0):
        raise WaveformError(f"the window must be a positive time, not {window!r}")
    stamps, amps = [], []
    for b, ts, vs in _windows(t, v, window, start, stop, "window"):
        span = ts[-1] - ts[0]
        mean = np.trapezoid(vs, ts) / span
        stamps.append(b)
        amps.append(math.sqrt(2 * np.trapezoid((vs - mean) ** 2, ts) / span))
    return np.array(stamps), np.array(amps)


def _after(times, amps, start: float, level: float, what: str):
    """The envelope's points after start, checked; level must be a positive number."""
    times = np.asarray(times, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if times.ndim != 1 or times.shape != amps.shape or times.size < 2:
        raise WaveformError("the envelope needs matching time and amplitude arrays of two points or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(amps))):
        raise WaveformError("the envelope holds a non-finite value")
    if not (math.isfinite(level) and level > 0):
        raise WaveformError(f"the {what} must be positive, not {level!r}")
    sel = times > start
    if sel.sum() < 2:
        raise WaveformError(f"fewer than two envelope points after {start:.4g} s")
    return times[sel], amps[sel]


def _last_outside(ts, outside, start: float):
    """Time from start to the point after the last one outside; inf if the last point is outside."""
    idx = np.nonzero(outside)[0]
    if idx.size == 0:
        return float(ts[0] - start)
    if idx[-1] == ts.size - 1:
        return math.inf
    return float(ts[idx[-1] + 1] - start)


def settle_time(times, amps, start: float, reference: float, tol_db: float = 0.5):
    """Time from start until the envelope (times, amps) stays within tol_db of reference for the rest of
    the record; inf if its last point is still outside. Points before start are not read."""
    ts, a = _after(times, amps, start, reference, "reference amplitude")
    if not (math.isfinite(tol_db) and tol_db > 0):
        raise WaveformError(f"the tolerance must be a positive number of dB, not {tol_db!r}")
    with np.errstate(divide="ignore"):
        err = np.abs(20 * np.log10(np.maximum(a, 0) / reference))
    return _last_outside(ts, err > tol_db, start)


def decay_time(times, amps, start: float, level: float):
    """Time from start until the envelope falls below level and stays there; inf if its last point is
    still at or above level."""
    ts, a = _after(times, amps, start, level, "level")
    return _last_outside(ts, a >= level, start)
