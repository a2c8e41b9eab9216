"""Two-port figures of merit from S-parameters: Rollett's K, mu, and the local minima of a curve."""

import numpy as np


def rollett_k(s11, s12, s21, s22):
    """K = (1 - |S11|^2 - |S22|^2 + |S11 S22 - S12 S21|^2) / (2 |S12 S21|)."""
    s11, s12, s21, s22 = map(np.asarray, (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def mu(s11, s12, s21, s22):
    """Edwards and Sinsky's mu (source side): > 1 alone proves unconditional stability."""
    s11, s12, s21, s22 = map(np.asarray, (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def local_minima(values):
    """Indices of the local minima of a sampled curve, its ends included where they are lowest."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("local_minima needs a finite curve of two or more points")
    left = np.r_[np.inf, values[:-1]]
    right = np.r_[values[1:], np.inf]
    return [int(i) for i in np.flatnonzero((values <= left) & (values <= right))]
