"""Two-port figures of merit from S-parameters: Rollett's K (scikit-rf's), mu, and the local minima of a curve.

Each takes S11, S12, S21, S22 as numbers or equal-length arrays over frequency. Data that would make a
figure meaningless (a non-finite value, no reverse or forward transmission for K) raises ValueError rather
than giving NaN or inf, which a later `k < 1` test would silently pass.
"""

import numpy as np
import skrf


def _s_params(s11, s12, s21, s22):
    try:
        s = np.broadcast_arrays(*(np.asarray(x, dtype=complex) for x in (s11, s12, s21, s22)))
    except (TypeError, ValueError) as exc:
        raise ValueError(f"S-parameters that are not numbers or not of one length: {exc}") from None
    if s[0].size == 0:
        raise ValueError("no S-parameters given")
    if not all(np.all(np.isfinite(x)) for x in s):
        raise ValueError("an S-parameter is not finite (NaN or inf)")
    return s


def rollett_k(s11, s12, s21, s22):
    """K = (1 - |S11|^2 - |S22|^2 + |S11 S22 - S12 S21|^2) / (2 |S12 S21|), as scikit-rf's Network.stability."""
    s11, s12, s21, s22 = _s_params(s11, s12, s21, s22)
    if np.any(s12 * s21 == 0):
        raise ValueError("S12 S21 = 0 at some point: Rollett's K is undefined (a unilateral two-port)")
    s = np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2).reshape(-1, 2, 2)
    frequency = skrf.Frequency.from_f(np.arange(1, len(s) + 1, dtype=float), unit="Hz")  # K needs no frequency
    k = skrf.Network(frequency=frequency, s=s).stability
    return k.reshape(s11.shape) if s11.ndim else float(k[0])


def mu(s11, s12, s21, s22):
    """Edwards and Sinsky's mu (source side): > 1 alone proves unconditional stability.

    mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|),  Delta = S11 S22 - S12 S21.
    """
    s11, s12, s21, s22 = _s_params(s11, s12, s21, s22)
    delta = s11 * s22 - s12 * s21
    den = abs(s22 - delta * np.conj(s11)) + abs(s12 * s21)
    if np.any(den == 0):
        raise ValueError("|S22 - Delta conj(S11)| + |S12 S21| = 0 at some point: mu is undefined")
    return (1 - abs(s11) ** 2) / den


def local_minima(values):
    """Indices of the local minima of a sampled curve, its ends included where they are lowest."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("local_minima needs a finite curve of two or more points")
    left = np.r_[np.inf, values[:-1]]
    right = np.r_[values[1:], np.inf]
    return [int(i) for i in np.flatnonzero((values <= left) & (values <= right))]
