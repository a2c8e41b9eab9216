"""Lumped values of the stacked 1:1 input balun from its geometry, and the sweep that sizes it."""

from __future__ import annotations

import argparse
import dataclasses
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import interwinding as iw
from rfsim import rf_figures, spice, touchstone
from rfsim.touchstone import TouchstoneError

REPO = Path(__file__).resolve().parents[1]
NOISE_BENCH = REPO / "benches" / "balun_noise.sp"
STAGE_BENCH = REPO / "benches" / "stage_4port.sp"
BUILD = REPO / "build" / "balun"

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12

# MODIFIED WHEELER, SQUARE SPIRAL
K1, K2 = 2.34, 2.75

# CURRENT-SHEET k, STACKED WINDINGS
K_ALIGNED = 0.9        # windings exactly above each other
D_NORM_MAX = 0.7       # the expression's range of lateral shift over average diameter

# METAL STACK
# Sheet resistance, line width delta and TC1: SG13G2 Process Specification Rev. 1.2, section 2.13.
# Thickness: the same, section 2.16.


@dataclass(frozen=True)
class Metal:
    name: str
    sheet: float        # ohm/sq
    thickness: float    # m
    width_delta: float  # m, real less drawn
    tc1: float          # 1/K, of the sheet resistance

    @property
    def resistivity(self) -> float:
        return self.sheet * self.thickness


TOP_METAL2 = Metal("TopMetal2", 0.011, 3.0e-6, -0.14e-6, 3.8e-3)  # RSTM2, TTM2, DWTM2, TC1RSTM2
TOP_METAL1 = Metal("TopMetal1", 0.018, 2.0e-6, -0.10e-6, 3.7e-3)  # RSTM1, TTM1, DWTM1, TC1RSTM1

# DIELECTRICS
EPS_R = 4.1                  # oxide, kit ITF (libs.tech/parasitics/itf/sg13g2_typ.itf)
GAP_TM1_TM2 = 2.8e-6         # TILTM2, process specification section 2.16 (CATOPMET2 13 aF/um^2 agrees)
# STI, every metal and isolator below TopMetal1 (TSTI ... TILDTM1), process specification section 2.16
HEIGHT_TM1 = (0.40 + 0.64 + 0.42 + 4 * 0.54 + 4 * 0.49 + 0.85) * 1e-6
# fringe to the substrate a metre of free edge, typical, libs.tech/magic/ihp-sg13g2-extract.tech
# (defaultperimeter metal6, metal7: 37.383 and 31.175 aF/um)
FRINGE_TM1_SUB = 37.383e-12
FRINGE_TM2_SUB = 31.175e-12

F_Q = 6e9  # where the windings' R is taken and Q is stated


class GeometryError(ValueError):
    """A balun geometry that is missing, impossible, or outside the expressions' range."""


@dataclass(frozen=True)
class Geometry:
    """Square spiral, both windings alike and stacked; lengths in metres."""
    turns: float
    width: float
    space: float
    outer: float
    shift: float = 0.0  # lateral offset of one winding against the other

    def __post_init__(self):
        for name in ("turns", "width", "space", "outer", "shift"):
            value = getattr(self, name)
            if value is None:
                raise GeometryError(f"balun geometry: {name} is missing")
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise GeometryError(f"balun geometry: {name} is not a number ({value!r})")
        if self.turns < 1:
            raise GeometryError(f"balun geometry: {self.turns:g} turns, at least 1 is needed")
        for name in ("width", "space", "outer"):
            if getattr(self, name) <= 0:
                raise GeometryError(f"balun geometry: {name} {getattr(self, name) * 1e6:g} um is not positive")
        if self.inner <= 1e-9:  # below the layout grid
            raise GeometryError(
                f"balun geometry: {self.turns:g} turns of {self.width * 1e6:g} um at {self.space * 1e6:g} um "
                f"space do not fit in {self.outer * 1e6:g} um (inner diameter {self.inner * 1e6:.1f} um)")
        if self.shift < 0 or self.shift / self.average > D_NORM_MAX:
            raise GeometryError(f"balun geometry: shift {self.shift * 1e6:g} um is outside 0 to "
                                f"{D_NORM_MAX:g} of the average diameter")

    @classmethod
    def um(cls, turns, width, space, outer, shift=0.0) -> Geometry:
        def metres(value):
            return None if value is None else value * 1e-6
        return cls(turns, metres(width), metres(space), metres(outer), metres(shift))

    @property
    def inner(self) -> float:
        return self.outer - 2 * self.turns * self.width - 2 * (self.turns - 1) * self.space

    @property
    def average(self) -> float:
        return (self.outer + self.inner) / 2

    @property
    def fill(self) -> float:
        return (self.outer - self.inner) / (self.outer + self.inner)

    @property
    def length(self) -> float:
        return 4 * self.turns * self.average

    def label(self) -> str:
        return f"n{self.turns:g}_w{self.width * 1e6:g}_d{self.outer * 1e6:g}"


# ----------------------------------------------------------------------------------------------------
# LUMPED VALUES

def inductance(g: Geometry) -> float:
    """Modified Wheeler: L = K1 mu0 n^2 d_avg / (1 + K2 rho)."""
    return K1 * MU0 * g.turns ** 2 * g.average / (1 + K2 * g.fill)


def coupling(g: Geometry) -> float:
    """Current-sheet k of stacked windings: k = 0.9 - d_s / d_avg."""
    return K_ALIGNED - g.shift / g.average


def skin_depth(metal: Metal, f_hz: float) -> float:
    return math.sqrt(metal.resistivity / (math.pi * f_hz * MU0))


def resistance(g: Geometry, metal: Metal, f_hz: float | None = F_Q, resistivity: float | None = None) -> float:
    """Series R of one winding: rho l / (w t_eff), t_eff = delta (1 - exp(-t/delta)); DC when f_hz is None."""
    rho = metal.resistivity if resistivity is None else resistivity
    width = g.width + metal.width_delta
    if f_hz is None:
        t_eff = metal.thickness
    else:
        delta = math.sqrt(rho / (math.pi * f_hz * MU0))
        t_eff = delta * (1 - math.exp(-metal.thickness / delta))
    return rho * g.length / (width * t_eff)


def resistance_tc1(g: Geometry, metal: Metal, f_hz: float | None = F_Q) -> float:
    """TC1 of the winding's R: the sheet's TC1 times d ln R / d ln rho (skin effect makes it less than 1)."""
    rho = metal.resistivity
    step = 1e-4
    slope = (math.log(resistance(g, metal, f_hz, rho * (1 + step)))
             - math.log(resistance(g, metal, f_hz, rho * (1 - step)))) / (math.log1p(step) - math.log1p(-step))
    return metal.tc1 * slope


def interwinding_capacitance(g: Geometry) -> float:
    """C_c: TopMetal2 over TopMetal1 overlap plus Palmer's fringe of two equal strips,
    eps w / d + (eps / pi) (1 + ln(2 pi w / d)) a metre of winding."""
    eps = EPS0 * EPS_R
    overlap = eps * g.width / GAP_TM1_TM2
    fringe = eps / math.pi * (1 + math.log(2 * math.pi * g.width / GAP_TM1_TM2))
    return (overlap + fringe) * g.length


def substrate_capacitance(g: Geometry) -> tuple[float, float]:
    """(primary, secondary) oxide C to the substrate.

    The secondary (TopMetal1) has its area over the substrate and the fringe of the ring's outer and inner
    edges; the inner edges of the turns face their neighbours 2 um away and add none. The primary
    (TopMetal2) sits right above it, so only its ring edges count, at the free-edge value: an upper bound.
    """
    ring_edges = 4 * (g.outer + g.inner)
    secondary = EPS0 * EPS_R / HEIGHT_TM1 * g.width * g.length + FRINGE_TM1_SUB * ring_edges
    primary = FRINGE_TM2_SUB * ring_edges
    return primary, secondary


@dataclass(frozen=True)
class Lumped:
    geometry: Geometry
    inductance: float
    coupling: float
    r_primary: float
    r_secondary: float
    tc1_primary: float
    tc1_secondary: float
    c_interwinding: float
    c_primary_sub: float
    c_secondary_sub: float
    f_q: float = F_Q

    @property
    def q_primary(self) -> float:
        return 2 * math.pi * self.f_q * self.inductance / self.r_primary

    @property
    def q_secondary(self) -> float:
        return 2 * math.pi * self.f_q * self.inductance / self.r_secondary

    @property
    def q(self) -> float:
        return min(self.q_primary, self.q_secondary)

    def transformer(self) -> iw.TransformerValues:
        """The values of blocks/transformer.sp's elements (capacitances split to each end)."""
        return iw.TransformerValues(
            lp=self.inductance, ls=self.inductance, k=self.coupling,
            rp=self.r_primary, rs=self.r_secondary, tc1_p=self.tc1_primary, tc1_s=self.tc1_secondary,
            ccp=self.c_interwinding / 2, ccm=self.c_interwinding / 2,
            cop1=self.c_primary_sub / 2, cop2=self.c_primary_sub / 2,
            cos1=self.c_secondary_sub / 2, cos2=self.c_secondary_sub / 2)


def lumped(g: Geometry, f_q: float = F_Q) -> Lumped:
    """Primary on TopMetal2, secondary on TopMetal1."""
    c_p, c_s = substrate_capacitance(g)
    return Lumped(geometry=g, inductance=inductance(g), coupling=coupling(g),
                  r_primary=resistance(g, TOP_METAL2, f_q), r_secondary=resistance(g, TOP_METAL1, f_q),
                  tc1_primary=resistance_tc1(g, TOP_METAL2, f_q),
                  tc1_secondary=resistance_tc1(g, TOP_METAL1, f_q),
                  c_interwinding=interwinding_capacitance(g), c_primary_sub=c_p, c_secondary_sub=c_s, f_q=f_q)


def subcircuit(tv: iw.TransformerValues) -> str:
    """blocks/transformer.sp's subcircuit with these values (element names, nodes and topology kept)."""
    def cap(value):
        return f"{{{value * 1e15:.4g}f*cap_cpara}}"
    return "\n".join([
        ".subckt transformer pp pm sp sm sub",
        f"Lp pp np {tv.lp * 1e9:.5g}n",
        f"Rp np pm {tv.rp:.5g} tc1={tv.tc1_p:.4g}",
        f"Ls sp ns {tv.ls * 1e9:.5g}n",
        f"Rs ns sm {tv.rs:.5g} tc1={tv.tc1_s:.4g}",
        f"Kps Lp Ls {tv.k:.4g}",
        f"Ccp pp sp {cap(tv.ccp)}",
        f"Ccm pm sm {cap(tv.ccm)}",
        f"Cop1 pp sub {cap(tv.cop1)}",
        f"Cop2 pm sub {cap(tv.cop2)}",
        f"Cos1 sp sub {cap(tv.cos1)}",
        f"Cos2 sm sub {cap(tv.cos2)}",
        ".ends transformer", ""])


# ----------------------------------------------------------------------------------------------------
# INTERWINDING CURVE AND SIZING

F_CURVE = np.linspace(1e9, 30e9, 291)
C_GRID = np.arange(0.0, -1000e-15 - 1e-18, -5e-15)  # ideal C, 0 to -1 pF in 5 fF steps
C_IN_PF = (0.6, 0.8, 1.0, 1.2, 1.5, 2.0)


def curve_zeros(tv: iw.TransformerValues) -> tuple[float, float]:
    """(zero of the lossy curve above 4 GHz, zero of the lossless formula), Hz; NaN where none."""
    f, c = iw.curve(iw.lumped_network(F_CURVE, tv))
    high = [z for z in iw.zero_crossings(f, c) if z > 4e9]
    lossless = math.sqrt(tv.m / tv.delta / tv.ccp) / (2 * math.pi) if tv.ccp > 0 else float("nan")
    return (high[-1] if high else float("nan")), lossless


@dataclass(frozen=True)
class Flattest:
    c: float          # F, the -C at the flattest point
    tilt: float       # dB, S21(10 GHz) - S21(4 GHz) there
    lift: float       # dB, S21(10 GHz) there less S21(10 GHz) with no -C
    s11_max: float    # dB, over the band, there
    s21_min: float    # dB, over the band, there
    ripple: float     # dB, over the band, there


def flattest(f_band, y3, y4, c_in: float, loading: iw.NcapLoading | None = None,
             c_grid=C_GRID) -> Flattest:
    """The flattest point met as -C grows from zero along c_grid: where the tilt first reaches zero (the
    nearer grid point), else where it first stops rising. With loading the -C sits between the collectors,
    and the grid ends before -C_ac/2, where the chain C_ac, -C, C_ac would change sign."""
    f_band = np.asarray(f_band, float)
    i4 = int(np.argmin(abs(f_band - 4e9)))
    i10 = int(np.argmin(abs(f_band - 10e9)))
    if abs(f_band[i4] - 4e9) > 1 or abs(f_band[i10] - 10e9) > 1:
        raise ValueError("the band grid must hold 4 and 10 GHz")
    grid = np.asarray(c_grid, float)
    if grid.size < 2 or grid[0] != 0.0 or np.any(np.diff(grid) >= 0):
        raise ValueError("the -C grid must start at 0 and fall")
    if loading is not None:
        grid = grid[grid > -loading.c_ac / 2]
    rows = []
    for c in grid:
        s21, s11 = iw.cascade(f_band, y3, y4, float(c), c_in, loading=loading)
        g = iw.db(s21)
        rows.append(Flattest(c=float(c), tilt=float(g[i10] - g[i4]), lift=float(g[i10]),
                             s11_max=float(iw.db(s11).max()), s21_min=float(g.min()),
                             ripple=float(g.max() - g.min())))
    best = rows[iw.first_flat([r.tilt for r in rows])]
    return dataclasses.replace(best, lift=best.lift - rows[0].lift)


@dataclass(frozen=True)
class Row:
    lumped: Lumped
    zero_lossy: float
    zero_lossless: float
    c_in: float
    bare: Flattest
    loaded: Flattest
    nf_db: float = float("nan")


def size_geometry(g: Geometry, stage, c_in_values=C_IN_PF, loading: iw.NcapLoading | None = None,
                  f_band=iw.BAND) -> Row:
    """C_in (from c_in_values, pF) that gives the least S11 max at the flattest ideal -C across P+/S+, and
    the flattest point with the NCAP's passive loading at that C_in."""
    f_band = np.asarray(f_band, float)
    lv = lumped(g)
    tv = lv.transformer()
    zero_lossy, zero_lossless = curve_zeros(tv)
    y3 = iw.lumped_y(f_band, tv)
    y4 = iw.y_on(stage, f_band)
    options = [(c * 1e-12, flattest(f_band, y3, y4, c * 1e-12)) for c in c_in_values]
    c_in, bare = min(options, key=lambda o: o[1].s11_max)
    loaded = flattest(f_band, y3, y4, c_in, loading=loading or iw.NcapLoading())
    return Row(lv, zero_lossy, zero_lossless, c_in, bare, loaded)


# ----------------------------------------------------------------------------------------------------
# NOISE: C_in, the balun and the stage, ngspice .noise

def cmim_side(c: float) -> float:
    """Side of a square cap_cmim of capacitance c, m (CMIMA 1.5 fF/um^2, CMIMP 40 aF/um: process
    specification section 2.12)."""
    area, edge = 1.5e-3, 40e-12  # F/m^2, F/m
    if not c > 0:
        raise ValueError(f"C_in {c!r} F is not positive")
    return (-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * c)) / (2 * area)


def noise_deck(transformer: Path, c_in: float, bench: Path = NOISE_BENCH) -> str:
    """The noise bench's text with the given transformer subcircuit and C_in, includes made absolute."""
    text = Path(bench).read_text()
    text, n = re.subn(r"(?im)^\.include\s+\S*transformer\.sp\s*$", f".include {Path(transformer).resolve()}", text)
    if n != 1:
        raise spice.SimulationError(f"{bench}: expected one .include of transformer.sp, found {n}")
    text, n = re.subn(r"(?im)^(\.param\s+cin_side\s*=\s*)\S+\s*$", rf"\g<1>{cmim_side(c_in) * 1e6:.3f}u", text)
    if n != 1:
        raise spice.SimulationError(f"{bench}: expected one '.param cin_side' line, found {n}")

    def absolute(m):
        return f".include {(Path(bench).parent / m.group(1)).resolve()}"
    return re.sub(r"(?im)^\.include\s+(?!/)(\S+)\s*$", absolute, text)


def noise_figure(tv: iw.TransformerValues, c_in: float, folder: Path) -> tuple[float, np.ndarray, np.ndarray]:
    """(NF band mean in dB, f, F) of C_in, the balun with tv's values and the stage, tt."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    xfmr = folder / "transformer.sp"
    xfmr.write_text(subcircuit(tv))
    deck = folder / "balun_noise.sp"
    deck.write_text(noise_deck(xfmr, c_in))
    table = folder / "balun_noise.txt"
    if table.exists():
        table.unlink()
    spice.run_deck(deck, folder, minutes=10)
    data = spice.read_wrdata(table, ["inoise"])
    f = rf_figures.check_band(data["scale"].real)
    factor = rf_figures.noise_factor(np.abs(data["inoise"]))
    return rf_figures.nf_avg_db(factor), f, factor


def stage_4port(folder: Path) -> Path:
    """Run benches/stage_4port.sp in folder; return the .s4p."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "stage_4port_s.txt"
    if table.exists():
        table.unlink()
    spice.run_deck(STAGE_BENCH, folder, minutes=10)
    f, s = touchstone.read_wrdata(table, 4)
    return touchstone.write(folder / "stage_4port.s4p", f, s, 50.0, comments=[
        "blocks/lna_stage.sp as a 4-port: 1 = inp, 2 = inn, 3 = outp, 4 = outn",
        "written by model/balun.py from benches/stage_4port.sp, tt"])


# ----------------------------------------------------------------------------------------------------
# SWEEP

def geometries(turns, widths_um, outers_um, space_um):
    """Every geometry of the grid that fits, and the labels of those that do not."""
    fits, misses = [], []
    for n in turns:
        for w in widths_um:
            for d in outers_um:
                try:
                    fits.append(Geometry.um(n, w, space_um, d))
                except GeometryError:
                    misses.append(f"n{n:g}_w{w:g}_d{d:g}")
    return fits, misses


def sweep(grid, stage, c_in_values=C_IN_PF, loading=None, noise_folder: Path | None = None,
          workers: int = 2) -> list[Row]:
    rows = [size_geometry(g, stage, c_in_values, loading) for g in grid]
    if noise_folder is None:
        return rows

    def one(row):
        nf, _, _ = noise_figure(row.lumped.transformer(), row.c_in,
                                Path(noise_folder) / row.lumped.geometry.label())
        return dataclasses.replace(row, nf_db=nf)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, rows))


HEADER = (f"{'n':>2} {'w_um':>5} {'dout':>5} {'din':>5} {'L_nH':>6} {'Rp':>5} {'Rs':>5} {'Q6G':>5} "
          f"{'Cc/2':>6} {'zero':>6} {'Cin':>5} {'-C_fF':>6} {'lift':>5} {'tilt':>5} {'S11':>6} "
          f"{'-C_L':>6} {'lift_L':>6} {'tilt_L':>6} {'S11_L':>6} {'NF':>5}")


def format_row(r: Row) -> str:
    g, lv = r.lumped.geometry, r.lumped
    return (f"{g.turns:2g} {g.width * 1e6:5g} {g.outer * 1e6:5g} {g.inner * 1e6:5.0f} {lv.inductance * 1e9:6.3f} "
            f"{lv.r_primary:5.2f} {lv.r_secondary:5.2f} {lv.q:5.1f} {lv.c_interwinding / 2 * 1e15:6.1f} "
            f"{r.zero_lossy / 1e9:6.2f} {r.c_in * 1e12:5.2f} {r.bare.c * 1e15:6.0f} {r.bare.lift:5.2f} "
            f"{r.bare.tilt:5.2f} {r.bare.s11_max:6.1f} {r.loaded.c * 1e15:6.0f} {r.loaded.lift:6.2f} "
            f"{r.loaded.tilt:6.2f} {r.loaded.s11_max:6.1f} {r.nf_db:5.2f}")


@dataclass(frozen=True)
class Budget:
    q_min: float = 15.0
    zero_ghz: tuple[float, float] = (12.0, 15.0)
    lift_min: float = 1.5
    s11_max: float = -10.0


def misses(r: Row, budget: Budget = Budget()) -> dict[str, float]:
    """Each budget item the row misses, by how much (in the item's unit); empty when it meets them all."""
    out = {}
    if r.lumped.q < budget.q_min:
        out["q"] = budget.q_min - r.lumped.q
    z = r.zero_lossy / 1e9
    if not budget.zero_ghz[0] <= z <= budget.zero_ghz[1]:
        out["zero_ghz"] = (budget.zero_ghz[0] - z) if z < budget.zero_ghz[0] else (z - budget.zero_ghz[1])
        if math.isnan(z):
            out["zero_ghz"] = math.inf
    if r.bare.lift < budget.lift_min:
        out["lift_db"] = budget.lift_min - r.bare.lift
    if r.bare.s11_max > budget.s11_max:
        out["s11_db"] = r.bare.s11_max - budget.s11_max
    return out


# ----------------------------------------------------------------------------------------------------
# COMMAND LINE

def _print_values(lv: Lumped):
    g, tv = lv.geometry, lv.transformer()
    zero_lossy, zero_lossless = curve_zeros(tv)
    figures = {
        "turns": g.turns, "width_um": g.width * 1e6, "space_um": g.space * 1e6, "outer_um": g.outer * 1e6,
        "inner_um": g.inner * 1e6, "average_um": g.average * 1e6, "fill": g.fill, "length_um": g.length * 1e6,
        "l_nh": lv.inductance * 1e9, "k": lv.coupling, "m_nh": tv.m * 1e9,
        "r_primary_dc_ohm": resistance(g, TOP_METAL2, None), "r_secondary_dc_ohm": resistance(g, TOP_METAL1, None),
        "r_primary_ohm": lv.r_primary, "r_secondary_ohm": lv.r_secondary,
        "tc1_primary": lv.tc1_primary, "tc1_secondary": lv.tc1_secondary,
        "q_primary": lv.q_primary, "q_secondary": lv.q_secondary,
        "cc_ff": lv.c_interwinding * 1e15, "cc_half_ff": lv.c_interwinding / 2 * 1e15,
        "c_primary_sub_ff": lv.c_primary_sub * 1e15, "c_secondary_sub_ff": lv.c_secondary_sub * 1e15,
        "zero_lossy_ghz": zero_lossy / 1e9, "zero_lossless_ghz": zero_lossless / 1e9,
    }
    print(f"# balun {g.label()}: R and Q at {lv.f_q / 1e9:g} GHz, 27 C; capacitances at cap_cpara = 1")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m model.balun", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="command", required=True)
    one = sub.add_parser("values", help="lumped values of one geometry")
    one.add_argument("--turns", type=float)
    one.add_argument("--width-um", type=float)
    one.add_argument("--space-um", type=float, default=2.0)
    one.add_argument("--outer-um", type=float)
    one.add_argument("--spice", action="store_true", help="also print the subcircuit")
    sw = sub.add_parser("sweep", help="the sizing sweep at tt")
    sw.add_argument("--turns", type=float, nargs="+", default=[2, 3, 4])
    sw.add_argument("--widths-um", type=float, nargs="+", default=[6, 8, 10, 12, 14])
    sw.add_argument("--outers-um", type=float, nargs="+", default=[140, 160, 180, 200, 220, 240])
    sw.add_argument("--space-um", type=float, default=2.0)
    sw.add_argument("--cin-pf", type=float, nargs="+", default=list(C_IN_PF))
    sw.add_argument("--stage", type=Path, help="the stage's .s4p (default: run benches/stage_4port.sp)")
    sw.add_argument("--no-noise", action="store_true", help="leave out the NF runs")
    sw.add_argument("--build", type=Path, default=BUILD)
    a = ap.parse_args(argv)
    try:
        if a.command == "values":
            lv = lumped(Geometry.um(a.turns, a.width_um, a.space_um, a.outer_um))
            _print_values(lv)
            if a.spice:
                print(subcircuit(lv.transformer()), end="")
            return 0
        grid, skipped = geometries(a.turns, a.widths_um, a.outers_um, a.space_um)
        if not grid:
            raise GeometryError("no geometry of the grid fits")
        stage_file = a.stage or stage_4port(a.build / "stage")
        stage = iw.stage_network(stage_file)
        rows = sweep(grid, stage, a.cin_pf, noise_folder=None if a.no_noise else a.build / "noise")
        print(f"# stage: {stage_file}; tt; R at {F_Q / 1e9:g} GHz; -C, lift, tilt and S11 max at the flattest "
              "ideal -C across P+/S+, C_in chosen for S11; _L: the same with the NCAP's passive loading "
              f"({iw.NcapLoading()}), -C between the collectors; NF: C_in, balun and stage, no -C")
        if skipped:
            print(f"# do not fit: {' '.join(skipped)}")
        print(HEADER)
        for r in rows:
            miss = misses(r)
            print(format_row(r) + ("  meets" if not miss else "  misses " + ",".join(sorted(miss))))
    except (GeometryError, TouchstoneError, spice.SimulationError, rf_figures.FigureError, ValueError,
            OSError) as exc:
        print(f"balun: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
