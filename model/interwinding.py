"""Interwinding curve of the input balun and the sizing sweep of the NCAP's capacitance.

The balun (blocks/transformer.sp) is read as a three-port: port 1 at P+ (pp), port 2 at S+ (sp), port 3 at
S- (sm); P- (pm) and the substrate grounded. With every other port shorted, the P+/S+ pair has

    Y12 = -j w Cc/2 - j w (M/D) / (p - w^2 + j w q),   D = L1 L2 - M^2,
          p = R1 R2 / D,  q = (R1 L2 + R2 L1) / D,

so the interwinding curve  F(w) = -Im[Y12]/w  is  Cc/2 - M/(w^2 D)  when the series R is negligible:
negative below its zero, zero at w^2 = (M/D)/(Cc/2), Cc/2 far above it. Two fits read Cc/2 and M/D back:
  line   the straight line w^2 F = (Cc/2) w^2 - M/D (exact only for lossless windings);
  lossy  the whole Y12 above (complex, four parameters), which holds with the series R.
The windings' series R (the first cut's 9.5 ohm, Q = 12 at 6 GHz) is not small against the leakage
reactance w (L - M) (3.4 ohm at 1 GHz, 19 ohm at 10 GHz), so the line fit is biased on the real model:
both are printed with their residuals.

The NCAP is sized by sweeping an ideal capacitance C across P+/S+ in the cascade
    source EMF Vs, 50 ohm -> C_in -> P+ | three-port | S+, S- -> stage (4-port: inp inn outp outn)
    -> 100 ohm across outp/outn,
printing S21(4 GHz), S21(10 GHz), their difference and the largest S11 over the band for each C, with
S21 = 2 V(outp, outn)/Vs * sqrt(50/100) and S11 = 2 V(P+ side of the source)/Vs - 1 (mixed mode). The
ideal -C exists in this script only; the circuit's NCAP is the transistor cell. With the NCAP's passive
loading (NcapLoading: C_ac from P+ and S+ to the collectors, each collector's choke, R_par, damper and
capacitance) the -C sits between the collectors instead.

Command line (python -m model.interwinding -h): runs benches/xfmr_3port.sp in ngspice at the named corners
(on blocks/transformer.sp or --transformer, or reads a given .s3p), prints the curve at whole GHz, both fits
and the curve's zero crossings, and with --stage the sizing table (--loading: with the NCAP's loading).
The stage's 4-port comes from benches/stage_4port.sp (doc/benches.md says how it is run).
"""

from __future__ import annotations

import argparse
import dataclasses
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf as rf

from rfsim import spice, touchstone
from rfsim.touchstone import TouchstoneError

REPO = Path(__file__).resolve().parents[1]
BENCH = REPO / "benches" / "xfmr_3port.sp"
TRANSFORMER = REPO / "blocks" / "transformer.sp"

# corner name: (cap section, temperature in C); the lock gives fast_cold the cap wcs section.
CORNERS = {
    "tt": ("cap_typ", 27.0),
    "slow_cold": ("cap_wcs", -20.0),
    "slow_hot": ("cap_wcs", 85.0),
    "fast_cold": ("cap_wcs", -20.0),
}
CAP_CPARA = {"cap_typ": 1.0, "cap_wcs": 1.1, "cap_bcs": 0.9}  # the kit's cornerCAP.lib
TNOM = 27.0  # ngspice's default nominal temperature, where the model's R holds its stated value

BAND = np.linspace(4e9, 10e9, 61)  # the specification's band grid, 0.1 GHz steps, ends included
Z_SOURCE = 50.0
Z_LOAD = 100.0  # differential load across outp/outn


class BenchError(Exception):
    """An ngspice run that could not be made or did not finish."""


# ----------------------------------------------------------------------------------------------------
# The lumped model's values, read from the block so the two cannot drift apart.

# element: (nodes, what it is); the Python model below assumes exactly this wiring
_TOPOLOGY = {
    "lp": ("pp", "np"), "rp": ("np", "pm"), "ls": ("sp", "ns"), "rs": ("ns", "sm"),
    "ccp": ("pp", "sp"), "ccm": ("pm", "sm"),
    "cop1": ("pp", "sub"), "cop2": ("pm", "sub"), "cos1": ("sp", "sub"), "cos2": ("sm", "sub"),
}


@dataclass(frozen=True)
class TransformerValues:
    """Element values of blocks/transformer.sp; capacitances at cap_cpara = 1, resistances at TNOM."""
    lp: float
    ls: float
    k: float
    rp: float
    rs: float
    tc1_p: float
    tc1_s: float
    ccp: float
    ccm: float
    cop1: float
    cop2: float
    cos1: float
    cos2: float

    @property
    def m(self) -> float:
        return self.k * math.sqrt(self.lp * self.ls)

    @property
    def delta(self) -> float:
        return self.lp * self.ls - self.m ** 2

    def r_at(self, temp: float) -> tuple[float, float]:
        return (self.rp * (1 + self.tc1_p * (temp - TNOM)), self.rs * (1 + self.tc1_s * (temp - TNOM)))


def transformer_values(path=TRANSFORMER) -> TransformerValues:
    """Parse the transformer subcircuit; fail if its wiring is not the one the Python model assumes."""
    p = Path(path)
    if not p.is_file():
        raise ValueError(f"{p}: no such file")
    inside, found, tc1 = False, {}, {}
    for raw in p.read_text().splitlines():
        line = raw.split(";")[0].strip()
        low = line.lower()
        if not line or line.startswith("*"):
            continue
        if low.startswith(".subckt transformer"):
            inside = True
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        f = line.split()
        name = f[0].lower()
        if name.startswith("k"):
            found["k"] = spice.spice_number(f[3], f"{p}: {f[0]}")
            continue
        if name not in _TOPOLOGY:
            raise ValueError(f"{p}: element {f[0]} is not in the Python model of the transformer")
        if tuple(x.lower() for x in f[1:3]) != _TOPOLOGY[name]:
            raise ValueError(f"{p}: {f[0]} joins {f[1]} {f[2]}, the Python model has {_TOPOLOGY[name]}")
        found[name] = spice.spice_number(f[3], f"{p}: {f[0]}")
        for extra in f[4:]:
            if extra.lower().startswith("tc1="):
                tc1[name] = float(extra.split("=", 1)[1])
    missing = sorted((set(_TOPOLOGY) | {"k"}) - set(found))
    if missing:
        raise ValueError(f"{p}: the transformer subcircuit lacks {', '.join(missing)}")
    return TransformerValues(lp=found["lp"], ls=found["ls"], k=found["k"], rp=found["rp"],
                             rs=found["rs"], tc1_p=tc1.get("rp", 0.0), tc1_s=tc1.get("rs", 0.0),
                             ccp=found["ccp"], ccm=found["ccm"], cop1=found["cop1"],
                             cop2=found["cop2"], cos1=found["cos1"], cos2=found["cos2"])


def lumped_y(f_hz, tv: TransformerValues, cap_cpara: float = 1.0, temp: float = TNOM,
             lossless: bool = False) -> np.ndarray:
    """Y[f, 3, 3] of the lumped model at ports (pp, sp, sm), pm and sub grounded (nodal analysis)."""
    w = 2 * np.pi * np.asarray(f_hz, dtype=float)
    rp, rs = (0.0, 0.0) if lossless else tv.r_at(temp)
    zb = np.zeros((w.size, 2, 2), dtype=complex)  # branch 1: pp -> pm (gnd); branch 2: sp -> sm
    zb[:, 0, 0] = rp + 1j * w * tv.lp
    zb[:, 1, 1] = rs + 1j * w * tv.ls
    zb[:, 0, 1] = zb[:, 1, 0] = 1j * w * tv.m
    a = np.array([[1, 0], [0, 1], [0, -1]], dtype=float)  # node-branch incidence, rows pp sp sm
    y = a @ np.linalg.inv(zb) @ a.T
    jw = 1j * w * cap_cpara
    cc = tv.ccp
    y[:, 0, 0] += jw * (cc + tv.cop1)          # Ccp, Cop1 (pp to sub)
    y[:, 1, 1] += jw * (cc + tv.cos1)          # Ccp, Cos1 (sp to sub)
    y[:, 0, 1] -= jw * cc
    y[:, 1, 0] -= jw * cc
    y[:, 2, 2] += jw * (tv.ccm + tv.cos2)      # Ccm (to pm, grounded), Cos2 (sm to sub)
    return y                                   # Cop2 sits between two grounded nodes


def lumped_network(f_hz, tv: TransformerValues, cap_cpara: float = 1.0, temp: float = TNOM,
                   lossless: bool = False, z0: float = 50.0) -> rf.Network:
    y = lumped_y(f_hz, tv, cap_cpara, temp, lossless)
    return rf.Network(frequency=rf.Frequency.from_f(np.asarray(f_hz, float), unit="Hz"),
                      s=rf.network.y2s(y, z0=z0), z0=z0)


# ----------------------------------------------------------------------------------------------------
# ngspice

def parse_figures(out: str) -> dict[str, float]:
    """The `name = number` lines of an ngspice run."""
    figs = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)\s*$", out,
                         re.MULTILINE):
        figs[m.group(1)] = float(m.group(2))
    return figs


def corner_deck(cap: str, temp: float, bench: Path = BENCH, transformer: Path | None = None) -> str:
    """The bench's text at a corner: its cap section swapped, .temp added, .include made absolute, and the
    transformer subcircuit taken from `transformer` where given."""
    if cap not in CAP_CPARA:
        raise BenchError(f"unknown cap section '{cap}' (one of {', '.join(CAP_CPARA)})")
    text = Path(bench).read_text()
    text, n = re.subn(r"(?im)^\.lib\s+cornerCAP\.lib\s+\w+\s*$", f".lib cornerCAP.lib {cap}", text)
    if n != 1:
        raise BenchError(f"{bench}: expected one '.lib cornerCAP.lib' line, found {n}")
    if transformer is not None:
        if not Path(transformer).is_file():
            raise BenchError(f"{transformer}: no such file")
        text, n = re.subn(r"(?im)^\.include\s+\S*transformer\.sp\s*$",
                          f".include {Path(transformer).resolve()}", text)
        if n != 1:
            raise BenchError(f"{bench}: expected one .include of transformer.sp, found {n}")

    def absolute(m):
        return f".include {(Path(bench).parent / m.group(1)).resolve()}"
    text = re.sub(r"(?im)^\.include\s+(?!/)(\S+)\s*$", absolute, text)
    text = re.sub(r"(?im)^\.end\s*$", f".temp {temp:g}\n.end", text)
    return text


def run_bench(cap: str, temp: float, build: Path, transformer: Path | None = None) -> tuple[Path, dict[str, float]]:
    """Run benches/xfmr_3port.sp at (cap section, temperature), on blocks/transformer.sp or the given
    subcircuit; write its .s3p; return it and figures."""
    run = Path(build) / f"xfmr_3port_{cap}_{temp:g}C"
    run.mkdir(parents=True, exist_ok=True)
    deck = run / "xfmr_3port.sp"
    deck.write_text(corner_deck(cap, temp, transformer=transformer))
    table = run / "xfmr_3port_s.txt"
    if table.exists():
        table.unlink()
    out = spice.run_deck(deck, run, minutes=5)
    f, s = touchstone.read_wrdata(table, 3)
    s3p = touchstone.write(run / "xfmr_3port.s3p", f, s, 50.0, comments=[
        "blocks/transformer.sp as a three-port: 1 = pp (P+), 2 = sp (S+), 3 = sm (S-); pm, sub grounded",
        f"written by model/interwinding.py from benches/xfmr_3port.sp, {cap}, {temp:g} C"])
    return s3p, parse_figures(out)


# ----------------------------------------------------------------------------------------------------
# The interwinding curve and its fits

def three_port(path) -> rf.Network:
    return touchstone.read(path, nports=3)


def curve(net: rf.Network) -> tuple[np.ndarray, np.ndarray]:
    """(f in Hz, -Im[Y12]/w in F) of ports 1 and 2, every other port shorted."""
    f = net.f
    return f, -net.y[:, 0, 1].imag / (2 * np.pi * f)


def zero_crossings(f, c) -> list[float]:
    """Frequencies where c changes sign, linear between points."""
    out = []
    for i in range(1, len(f)):
        if c[i - 1] == 0:
            out.append(float(f[i - 1]))
        elif c[i - 1] * c[i] < 0:
            out.append(float(f[i - 1] - c[i - 1] * (f[i] - f[i - 1]) / (c[i] - c[i - 1])))
    return out


@dataclass(frozen=True)
class Fit:
    cc_half: float        # F
    m_over_delta: float   # 1/H
    rms_rel: float        # rms residual over rms data, of what was fitted
    p: float = 0.0        # R1 R2 / D (rad/s)^2, lossy fit only
    q: float = 0.0        # (R1 L2 + R2 L1) / D, rad/s, lossy fit only

    @property
    def zero_hz(self) -> float:
        """Where Cc/2 - M/(w^2 D) crosses zero (NaN if it cannot)."""
        r = self.m_over_delta / self.cc_half if self.cc_half else -1.0
        return math.sqrt(r) / (2 * math.pi) if r > 0 else float("nan")


def _window(f, fmin, fmax):
    sel = np.ones(len(f), bool)
    if fmin is not None:
        sel &= f >= fmin * (1 - 1e-9)
    if fmax is not None:
        sel &= f <= fmax * (1 + 1e-9)
    if sel.sum() < 4:
        raise ValueError("fewer than four points in the fit window")
    return sel


def line_fit(f, c, fmin=None, fmax=None) -> Fit:
    """Least-squares line w^2 F = (Cc/2) w^2 - M/D over [fmin, fmax]."""
    f, c = np.asarray(f, float), np.asarray(c, float)
    sel = _window(f, fmin, fmax)
    x = (2 * np.pi * f[sel]) ** 2
    y = x * c[sel]
    xs = x / x.max()  # scaled so the two columns are of one size
    a = np.vstack([xs, np.ones_like(xs)]).T
    (slope_s, icpt), *_ = np.linalg.lstsq(a, y, rcond=None)
    res = y - a @ np.array([slope_s, icpt])
    return Fit(cc_half=float(slope_s / x.max()), m_over_delta=float(-icpt),
               rms_rel=float(np.sqrt(np.mean(res ** 2) / np.mean(y ** 2))))


def _lossy_y12(params, w):
    ch, k, p, q = params
    return -1j * w * ch - 1j * w * k / (p - w ** 2 + 1j * w * q)


def lossy_fit(f, y12, fmin=None, fmax=None) -> Fit:
    """Fit Y12 = -j w Cc/2 - j w (M/D)/(p - w^2 + j w q) to complex Y12 over [fmin, fmax].

    A linear solve (the equation multiplied through by its denominator) starts a weighted nonlinear
    least-squares polish; residuals are relative to |Y12| at each point.
    """
    from scipy.optimize import least_squares

    f, y12 = np.asarray(f, float), np.asarray(y12, complex)
    sel = _window(f, fmin, fmax)
    wn = 2 * np.pi * f[sel] * 1e-9          # rad/ns: every unknown near 1 in these units
    u = y12[sel]
    # (u + j w Ch)(p - w^2 + j w q) = -j w K is linear in p, q, Ch, E = Ch p + K and B = Ch q:
    # u p + j w u q + j w E - w^2 B - j w^3 Ch = u w^2   (w in rad/ns, Ch in nF, K in 1/nH)
    cols = np.vstack([u, 1j * wn * u, 1j * wn, -wn ** 2, -1j * wn ** 3]).T
    rhs = u * wn ** 2
    wt = 1 / np.abs(u)
    a = np.vstack([(cols * wt[:, None]).real, (cols * wt[:, None]).imag])
    b = np.concatenate([(rhs * wt).real, (rhs * wt).imag])
    scale = np.linalg.norm(a, axis=0)
    p0, q0, e0, _, ch0 = np.linalg.lstsq(a / scale, b, rcond=None)[0] / scale
    x0 = np.array([ch0 * 1e6, e0 - ch0 * p0, p0, q0])  # Ch in fF, K in 1/nH, p, q

    def resid(x):
        model = _lossy_y12((x[0] * 1e-6, x[1], x[2], x[3]), wn)
        d = (model - u) / np.abs(u)
        return np.concatenate([d.real, d.imag])

    r = least_squares(resid, x0, x_scale="jac", xtol=1e-14, ftol=1e-14, gtol=1e-14)
    x = r.x
    rms = float(np.sqrt(np.mean(resid(x) ** 2)))
    return Fit(cc_half=float(x[0]) * 1e-15, m_over_delta=float(x[1]) * 1e9, rms_rel=rms,
               p=float(x[2]) * 1e18, q=float(x[3]) * 1e9)


def lossy_formula(f, cc_half, m_over_delta, p=0.0, q=0.0) -> np.ndarray:
    """-Im[Y12]/w of the model above (p = q = 0: Cc/2 - M/(w^2 D))."""
    w = 2 * np.pi * np.asarray(f, float)
    y = _lossy_y12((cc_half, m_over_delta, p, q), w)
    return -y.imag / w


# ----------------------------------------------------------------------------------------------------
# NCAP sizing: the cascade with an ideal capacitance across P+/S+

def stage_network(path) -> rf.Network:
    """The stage as a 4-port (inp, inn, outp, outn) from a Touchstone .s4p."""
    return touchstone.read(path, nports=4)


def y_on(net: rf.Network, f_hz) -> np.ndarray:
    """net's Y matrix at f_hz (linear between its points); fails outside the file's range."""
    f_hz = np.asarray(f_hz, float)
    lo, hi = net.f[0], net.f[-1]
    if f_hz.min() < lo * (1 - 1e-9) or f_hz.max() > hi * (1 + 1e-9):
        raise TouchstoneError(f"{net.name or 'network'}: covers {lo/1e9:g} to {hi/1e9:g} GHz, "
                              f"needs {f_hz.min()/1e9:g} to {f_hz.max()/1e9:g} GHz")
    y = net.y
    out = np.empty((f_hz.size,) + y.shape[1:], complex)
    for i in range(y.shape[1]):
        for j in range(y.shape[2]):
            out[:, i, j] = (np.interp(f_hz, net.f, y[:, i, j].real)
                            + 1j * np.interp(f_hz, net.f, y[:, i, j].imag))
    return out


@dataclass(frozen=True)
class NcapLoading:
    """The NCAP's passive loading, alike on both sides: C_ac from P+ (S+) to a collector node, and at each
    collector to AC ground the choke (as blocks/coil.sp models a coil), R_par, the series R-C damper and
    the collector capacitance. The NCAP's -C sits between the two collectors. The defaults are the first
    cut's, for the NCAP's designer to change."""
    c_ac: float = 1.0e-12
    choke: float = 15e-9          # H; math.inf leaves the choke out
    choke_q: float = 10.0
    choke_fq: float = 6e9
    choke_srf: float = 12e9       # Hz; math.inf: no self-capacitance
    choke_rdc: float = 5.0
    r_par: float = 2e3            # math.inf leaves it out
    damper_r: float = 75.0
    damper_c: float = 120e-15     # 0 leaves the damper out
    c_collector: float = 40e-15

    def choke_y(self, f_hz) -> np.ndarray:
        """Admittance of the choke: L with its loss resistor across it, rdc in series, self-C across all."""
        w = 2 * np.pi * np.asarray(f_hz, float)
        if math.isinf(self.choke):
            return np.zeros(w.size, complex)
        xq = 2 * np.pi * self.choke_fq * self.choke
        if not xq / self.choke_q > self.choke_rdc:
            raise ValueError(f"choke: rdc {self.choke_rdc:g} ohm leaves no loss for Q {self.choke_q:g} "
                             f"at {self.choke_fq / 1e9:g} GHz")
        r_loss = xq ** 2 / (xq / self.choke_q - self.choke_rdc)
        z_l = 1j * w * self.choke * r_loss / (r_loss + 1j * w * self.choke)
        c_self = 1 / ((2 * np.pi * self.choke_srf) ** 2 * self.choke)
        return 1 / (z_l + self.choke_rdc) + 1j * w * c_self

    def collector_y(self, f_hz) -> np.ndarray:
        """Admittance from a collector node to AC ground."""
        w = 2 * np.pi * np.asarray(f_hz, float)
        jwc = 1j * w * self.damper_c
        damper = jwc / (1 + jwc * self.damper_r)
        return self.choke_y(f_hz) + 1 / self.r_par + damper + 1j * w * self.c_collector


def cascade(f_hz, y3, y4, c_ncap: float, c_in: float = 1e-12,
            zs: float = Z_SOURCE, zl: float = Z_LOAD,
            loading: NcapLoading | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Mixed-mode (S21, S11) of source -> C_in -> three-port (+ C across P+/S+) -> stage -> load.

    Nodes: 0 source side of C_in, 1 P+, 2 S+ (inp), 3 S- (inn), 4 outp, 5 outn. The source is its
    Norton form (Vs/zs into node 0, 1/zs to ground); Vs = 1. With loading, the NCAP's collectors are
    nodes 6 (C_ac to P+) and 7 (C_ac to S+), and c_ncap sits between them instead of across P+/S+.
    """
    w = 2 * np.pi * np.asarray(f_hz, float)
    n = w.size
    size = 6 if loading is None else 8
    y = np.zeros((n, size, size), complex)
    y[:, 0, 0] += 1 / zs
    branches = [(0, 1, 1j * w * c_in)]
    if loading is None:
        branches.append((1, 2, 1j * w * c_ncap))
    else:
        y_col = loading.collector_y(w / (2 * np.pi))
        y[:, 6, 6] += y_col
        y[:, 7, 7] += y_col
        branches += [(1, 6, 1j * w * loading.c_ac), (2, 7, 1j * w * loading.c_ac), (6, 7, 1j * w * c_ncap)]
    for a, b, yy in branches:
        y[:, a, a] += yy
        y[:, b, b] += yy
        y[:, a, b] -= yy
        y[:, b, a] -= yy
    y[:, 4, 4] += 1 / zl
    y[:, 5, 5] += 1 / zl
    y[:, 4, 5] -= 1 / zl
    y[:, 5, 4] -= 1 / zl
    i3 = np.array([1, 2, 3])
    i4 = np.array([2, 3, 4, 5])
    y[:, i3[:, None], i3[None, :]] += y3
    y[:, i4[:, None], i4[None, :]] += y4
    rhs = np.zeros((n, size), complex)
    rhs[:, 0] = 1 / zs
    v = np.linalg.solve(y, rhs[..., None])[..., 0]
    s21 = 2 * (v[:, 4] - v[:, 5]) * math.sqrt(zs / zl)
    s11 = 2 * v[:, 0] - 1
    return s21, s11


def db(x) -> np.ndarray:
    return 20 * np.log10(np.abs(x))


@dataclass(frozen=True)
class SizingRow:
    c: float          # F, across P+/S+
    s21_4g: float     # dB
    s21_10g: float    # dB
    s11_max: float    # dB, over the band grid

    @property
    def tilt(self) -> float:
        return self.s21_10g - self.s21_4g


def first_flat(tilts) -> int:
    """Index of the flattest point met as -C grows from zero, tilts in that order: where the tilt first
    reaches zero (the nearer of the two points around it), else where it first stops rising."""
    tilts = [float(x) for x in tilts]
    if not tilts:
        raise ValueError("no tilt to search")
    for i in range(1, len(tilts)):
        if tilts[i - 1] >= 0:
            return i - 1
        if tilts[i] >= 0:
            return i if abs(tilts[i]) < abs(tilts[i - 1]) else i - 1
        if tilts[i] < tilts[i - 1]:
            return i - 1
    return len(tilts) - 1


def sizing(xfmr: rf.Network, stage: rf.Network, c_values, c_in: float = 1e-12,
           f_band=BAND, loading: NcapLoading | None = None) -> list[SizingRow]:
    f_band = np.asarray(f_band, float)
    y3, y4 = y_on(xfmr, f_band), y_on(stage, f_band)
    i4 = int(np.argmin(abs(f_band - 4e9)))
    i10 = int(np.argmin(abs(f_band - 10e9)))
    if abs(f_band[i4] - 4e9) > 1 or abs(f_band[i10] - 10e9) > 1:
        raise ValueError("the band grid must hold 4 and 10 GHz")
    rows = []
    for c in c_values:
        s21, s11 = cascade(f_band, y3, y4, float(c), c_in, loading=loading)
        rows.append(SizingRow(float(c), float(db(s21[i4])), float(db(s21[i10])), float(db(s11).max())))
    return rows


# ----------------------------------------------------------------------------------------------------
# Command line

def _report_curve(name: str, net: rf.Network, fit_from, fit_to) -> dict:
    f, c = curve(net)
    print(f"# {name}: -Im[Y12]/w of P+/S+ (fF), S- port shorted")
    for g in range(int(math.ceil(f[0] / 1e9 - 1e-9)), int(math.floor(f[-1] / 1e9 + 1e-9)) + 1):
        print(f"{name}_cint_{g}g_ff = {np.interp(g * 1e9, f, c) * 1e15:.2f}")
    lf = line_fit(f, c, fit_from, fit_to)
    xf = lossy_fit(f, net.y[:, 0, 1], fit_from, fit_to)
    zs = zero_crossings(f, c)
    print(f"{name}_line_cc_half_ff = {lf.cc_half * 1e15:.2f}")
    print(f"{name}_line_m_over_delta_per_nh = {lf.m_over_delta * 1e-9:.4f}")
    print(f"{name}_line_zero_ghz = {lf.zero_hz / 1e9:.3f}")
    print(f"{name}_line_rms_rel = {lf.rms_rel:.2e}")
    print(f"{name}_lossy_cc_half_ff = {xf.cc_half * 1e15:.2f}")
    print(f"{name}_lossy_m_over_delta_per_nh = {xf.m_over_delta * 1e-9:.4f}")
    print(f"{name}_lossy_zero_ghz = {xf.zero_hz / 1e9:.3f}")
    print(f"{name}_lossy_rms_rel = {xf.rms_rel:.2e}")
    print(f"{name}_curve_zeros = {len(zs)}")
    for i, z in enumerate(zs, 1):
        print(f"{name}_curve_zero{i}_ghz = {z / 1e9:.3f}")
    return {"f": f, "c": c, "line": lf, "lossy": xf}


def ncap_loading(settings) -> NcapLoading:
    """NcapLoading with the NAME=VALUE settings applied to its first-cut defaults."""
    names = {f.name for f in dataclasses.fields(NcapLoading)}
    changes = {}
    for item in settings:
        name, _, value = item.partition("=")
        if name not in names:
            raise ValueError(f"loading: no value named '{name}' (one of {', '.join(sorted(names))})")
        try:
            changes[name] = float(value)
        except ValueError:
            raise ValueError(f"loading: '{item}' is not NAME=NUMBER") from None
    return NcapLoading(**changes)


def _report_sizing(name: str, rows: list[SizingRow], loading: NcapLoading | None = None):
    where = "across P+/S+" if loading is None else f"between the NCAP's collectors ({loading})"
    print(f"# {name}: ideal C {where} in the cascade; S21 mixed mode, dB")
    print(f"{'C_fF':>8} {'S21_4G':>8} {'S21_10G':>8} {'10G-4G':>8} {'S11max':>8}")
    for r in rows:
        print(f"{r.c * 1e15:8.1f} {r.s21_4g:8.3f} {r.s21_10g:8.3f} {r.tilt:8.3f} {r.s11_max:8.3f}")
    c = [r.c for r in rows]
    if c[0] == 0 and all(b < a for a, b in zip(c, c[1:])):
        best = rows[first_flat([r.tilt for r in rows])]
    else:
        best = min(rows, key=lambda r: (abs(r.tilt), -r.c))
    print(f"{name}_flattest_c_ff = {best.c * 1e15:.1f}")
    print(f"{name}_flattest_tilt_db = {best.tilt:.3f}")


def _plot(path: Path, curves: dict):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, d in curves.items():
        ax.plot(d["f"] / 1e9, d["c"] * 1e15, label=name)
    d0 = next(iter(curves.values()))
    lf = d0["lossy"]
    ax.plot(d0["f"] / 1e9, lossy_formula(d0["f"], lf.cc_half, lf.m_over_delta) * 1e15, "k:",
            label="Cc/2 - M/(w^2 D), lossy fit's values")
    ax.axhline(0, color="grey", lw=0.5)
    ax.axvspan(4, 10, color="0.9")
    ax.set_ylim(-1500, 300)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("-Im[Y12]/w (fF)")
    ax.set_title("balun P+/S+ interwinding curve")
    ax.legend(fontsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m model.interwinding", description=__doc__.split("\n")[0])
    ap.add_argument("--corner", action="append", choices=sorted(CORNERS) + ["all"],
                    help="corner to run the bench at (repeatable; default tt)")
    ap.add_argument("--cap", choices=sorted(CAP_CPARA), help="cap section (with --temp, instead of --corner)")
    ap.add_argument("--temp", type=float, help="temperature in C (with --cap)")
    ap.add_argument("--s3p", type=Path, help="use this three-port (P+, S+, S-) instead of running ngspice")
    ap.add_argument("--stage", type=Path, help="stage 4-port .s4p (inp, inn, outp, outn): print the sizing")
    ap.add_argument("--cin-pf", type=float, default=1.0, help="series input capacitor, pF (default 1)")
    ap.add_argument("--c-from-ff", type=float, default=0.0)
    ap.add_argument("--c-to-ff", type=float, default=-400.0)
    ap.add_argument("--c-step-ff", type=float, default=25.0)
    ap.add_argument("--fit-from-ghz", type=float, default=None)
    ap.add_argument("--fit-to-ghz", type=float, default=None)
    ap.add_argument("--build", type=Path, default=REPO / "build" / "interwinding")
    ap.add_argument("--plot", type=Path, help="write the curves to this PNG")
    ap.add_argument("--transformer", type=Path, help="run the bench on this subcircuit, not blocks/transformer.sp")
    ap.add_argument("--loading", action="store_true",
                    help="hold the NCAP's passive loading in the sizing (-C between the collectors)")
    ap.add_argument("--loading-set", action="append", default=[], metavar="NAME=VALUE",
                    help="change one NcapLoading value, SI units (repeatable; implies --loading)")
    a = ap.parse_args(argv)
    try:
        if (a.cap is None) != (a.temp is None):
            raise ValueError("--cap and --temp go together")
        loading = ncap_loading(a.loading_set) if (a.loading or a.loading_set) else None
        jobs = []
        if a.s3p is not None:
            jobs.append((a.s3p.stem, None))
        elif a.cap is not None:
            jobs.append((f"{a.cap}_{a.temp:g}C", (a.cap, a.temp)))
        else:
            names = a.corner or ["tt"]
            if "all" in names:
                names = list(CORNERS)
            jobs += [(n, CORNERS[n]) for n in names]
        stage = stage_network(a.stage) if a.stage else None
        step = abs(a.c_step_ff)
        if step == 0:
            raise ValueError("--c-step-ff must not be zero")
        n = int(round(abs(a.c_to_ff - a.c_from_ff) / step)) + 1
        c_values = np.linspace(a.c_from_ff, a.c_to_ff, n) * 1e-15
        fit_from = a.fit_from_ghz * 1e9 if a.fit_from_ghz is not None else None
        fit_to = a.fit_to_ghz * 1e9 if a.fit_to_ghz is not None else None
        curves = {}
        for name, corner in jobs:
            if corner is None:
                net = three_port(a.s3p)
            else:
                s3p, _ = run_bench(corner[0], corner[1], a.build, a.transformer)
                net = three_port(s3p)
                print(f"# {name}: {corner[0]}, {corner[1]:g} C -> {s3p}")
            curves[name] = _report_curve(name, net, fit_from, fit_to)
            if stage is not None:
                _report_sizing(name, sizing(net, stage, c_values, a.cin_pf * 1e-12, loading=loading), loading)
        if a.plot:
            _plot(a.plot, curves)
    except (TouchstoneError, BenchError, spice.SimulationError, ValueError, OSError) as exc:
        print(f"interwinding: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
