"""The specification's band figures from simulated node voltages and noise densities (ulu-span).

Ports as the specification's "Figures" define them: RFIN driven by a source of EMF Vs through 50 ohm, the
output one 100 ohm port across OUTP/OUTN. With Vs the source EMF:

    S21 = 2 V(OUTP,OUTN) / Vs * sqrt(50 / 100)      (mixed mode, differential out over single-ended in)
    S11 = 2 V(RFIN) / Vs - 1                          (V(RFIN) = Vs/2 when RFIN looks like 50 ohm)
    F   = 1 + e_n^2 / (4 k T0 50 ohm)                 (e_n: every noise but the source's own, referred to Vs)
    NF_avg = 10 log10(mean F over the band grid)

F is the specification's (input-referred density at the source)^2 / (4 k T0 50 ohm) with the source
resistor at T0 = 290 K: its own density 4 k T0 50 ohm is added here, the simulated source resistor being
noiseless, so that no simulator setting can put it at another temperature.

Every function refuses a missing, garbled or non-finite input (FigureError) rather than return a figure.
"""

from __future__ import annotations

import numpy as np

K_BOLTZMANN = 1.380649e-23  # J/K
T0 = 290.0  # K, the noise factor's reference temperature
Z_SOURCE = 50.0  # ohm, RFIN's port
Z_LOAD = 100.0  # ohm, the differential output port
BAND_HZ = np.linspace(4.0e9, 10.0e9, 61)  # the band grid: 4.0 to 10.0 GHz in 0.1 GHz steps, ends included


class FigureError(ValueError):
    """An input is missing, of the wrong length, not finite, or outside what the figure can mean."""


def _array(values, name, length=None, complex_ok=False):
    """values as a 1-D finite numpy array (of `length` where given), else FigureError."""
    if values is None:
        raise FigureError(f"{name}: missing")
    try:
        array = np.asarray(values, dtype=complex if complex_ok else float)
    except (TypeError, ValueError):
        raise FigureError(f"{name}: not numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise FigureError(f"{name}: not a non-empty 1-D array (shape {array.shape})")
    if length is not None and array.size != length:
        raise FigureError(f"{name}: {array.size} points, not {length}")
    if not np.all(np.isfinite(array)):
        raise FigureError(f"{name}: holds a non-finite value")
    return array


def check_band(freq_hz):
    """freq_hz must be the band grid (61 points, 4.0 to 10.0 GHz in 0.1 GHz steps); returns it."""
    freq = _array(freq_hz, "frequency", len(BAND_HZ))
    if np.max(np.abs(freq - BAND_HZ)) > 1.0:  # 1 Hz: ngspice prints the grid to 1e-6 relative or better
        raise FigureError("frequency: not the band grid 4.0 to 10.0 GHz in 0.1 GHz steps")
    return freq


def s21(v_diff, v_source=1.0):
    """Complex mixed-mode S21 from the differential output voltage V(OUTP,OUTN) and the source EMF."""
    v_diff = _array(v_diff, "V(OUTP,OUTN)", complex_ok=True)
    v_source = complex(v_source)
    if not np.isfinite(v_source) or v_source == 0:
        raise FigureError("source EMF: zero or not finite")
    return 2 * v_diff / v_source * np.sqrt(Z_SOURCE / Z_LOAD)


def s11(v_in, v_source=1.0):
    """Complex S11 at RFIN from V(RFIN) behind the 50 ohm source of EMF v_source."""
    v_in = _array(v_in, "V(RFIN)", complex_ok=True)
    v_source = complex(v_source)
    if not np.isfinite(v_source) or v_source == 0:
        raise FigureError("source EMF: zero or not finite")
    return 2 * v_in / v_source - 1


def db20(ratio):
    """20 log10 |ratio|; a zero gives -inf (a perfect match), which the bench then refuses as a figure."""
    ratio = _array(ratio, "ratio", complex_ok=True)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(ratio))


def ripple_db(s21_db):
    """Greatest less least of S21 in dB over the band grid."""
    s21_db = _array(s21_db, "S21 (dB)", len(BAND_HZ))
    return float(np.max(s21_db) - np.min(s21_db))


def at_hz(freq_hz, values, f_hz):
    """The value at the grid point f_hz (no interpolation: the point must be on the grid)."""
    freq = check_band(freq_hz)
    values = _array(values, "values", len(freq), complex_ok=True)
    hit = np.flatnonzero(np.abs(freq - f_hz) <= 1.0)
    if hit.size != 1:
        raise FigureError(f"{f_hz / 1e9:g} GHz is not a point of the band grid")
    value = values[hit[0]]
    return float(value.real) if value.imag == 0 else complex(value)


def noise_factor(e_n, r_source=Z_SOURCE, t0=T0):
    """F = 1 + e_n^2 / (4 k T0 R) at each point; e_n in V/sqrt(Hz), referred to the source EMF, every noise
    but the source resistor's own (which is 4 k T0 R by definition)."""
    e_n = _array(e_n, "input-referred noise")
    if np.any(e_n < 0):
        raise FigureError("input-referred noise: a negative density")
    return 1 + e_n ** 2 / (4 * K_BOLTZMANN * t0 * r_source)


def nf_avg_db(f_factor):
    """10 log10 of the mean noise factor over the band grid."""
    f_factor = _array(f_factor, "noise factor", len(BAND_HZ))
    if np.any(f_factor < 1):
        raise FigureError("noise factor: below 1")
    return float(10 * np.log10(np.mean(f_factor)))
