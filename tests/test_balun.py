"""model/balun.py: the balun's lumped values from its geometry, the flattest -C, the budget check and the noise
bench."""

import dataclasses
import math

import numpy as np
import pytest
import skrf as rf

from model import balun
from model import interwinding as iw

FIRST_CUT = balun.Geometry.um(3, 6, 2, 180)  # n, w, s, dout of the first cut's balun


def stage_of_conductances(f, g=0.02):
    """A flat stand-in for the stage: inp-outp and inn-outn each a conductance g, 1 uS to ground."""
    y4 = np.zeros((f.size, 4, 4), complex)
    for a, b in ((0, 2), (1, 3)):
        y4[:, a, a] += g
        y4[:, b, b] += g
        y4[:, a, b] -= g
        y4[:, b, a] -= g
    y4 += 1e-6 * np.eye(4)
    return rf.Network(frequency=rf.Frequency.from_f(f, unit="Hz"), s=rf.network.y2s(y4, z0=50), z0=50)


# ---------------------------------------------------------------------------------------------------------
# Geometry and self-inductance

def test_first_cut_geometry_and_inductance():
    # din = 180 - 2*3*6 - 2*2*2 = 136 um, davg 158 um, rho 44/316; the first cut's block states 3.02 nH
    g = FIRST_CUT
    assert (g.inner, g.average, g.length) == pytest.approx((136e-6, 158e-6, 1896e-6), rel=1e-12)
    assert g.fill == pytest.approx(44 / 316, rel=1e-12)
    assert balun.inductance(g) == pytest.approx(3.02e-9, rel=0.01)


def test_interwinding_capacitance_known_answer():
    # overlap 4.1 eps0 / 2.8 um = 12.965 aF/um^2 over 6 um x 1896 um = 147.49 fF; Palmer's fringe
    # (4.1 eps0 / pi)(1 + ln(2 pi 6 / 2.8)) = 41.60 aF/um over 1896 um = 78.87 fF
    assert balun.interwinding_capacitance(FIRST_CUT) == pytest.approx(226.36e-15, rel=0.002)


def test_substrate_capacitance_known_answer():
    # secondary: 4.1 eps0 / 6.43 um = 5.646 aF/um^2 over 11376 um^2 (64.23 fF) plus 37.383 aF/um over the
    # ring's 1264 um of edge (47.25 fF); primary: 31.175 aF/um over the same edge (39.41 fF)
    primary, secondary = balun.substrate_capacitance(FIRST_CUT)
    assert secondary == pytest.approx(111.48e-15, rel=0.002)
    assert primary == pytest.approx(39.41e-15, rel=0.002)


@pytest.mark.parametrize("slip", [
    balun.Geometry.um(3, 12, 2, 180), balun.Geometry.um(3, 3, 2, 180),     # width doubled, halved
    balun.Geometry.um(6, 6, 2, 180), balun.Geometry.um(1.5, 6, 2, 180),    # turns doubled, halved
])
def test_factor_two_slip_is_caught(slip):
    # the first cut's L and C_c within 1 % (above); a slip moves one of them by more than 20 %
    l_ratio = balun.inductance(slip) / balun.inductance(FIRST_CUT)
    c_ratio = balun.interwinding_capacitance(slip) / balun.interwinding_capacitance(FIRST_CUT)
    assert max(abs(l_ratio - 1), abs(c_ratio - 1)) > 0.2


@pytest.mark.parametrize("args, message", [
    ((3, -6, 2, 180), "width -6 um is not positive"),
    ((3, 0, 2, 180), "width 0 um is not positive"),
    ((3, 6, 2, -180), "outer -180 um is not positive"),
    ((3, 6, 0, 180), "space 0 um is not positive"),
    ((3, None, 2, 180), "width is missing"),
    ((None, 6, 2, 180), "turns is missing"),
    ((0.5, 6, 2, 180), "at least 1"),
    ((6, 14, 2, 180), "do not fit"),          # din = 180 - 168 - 20 = -8 um
    ((5, 16, 2, 176), "do not fit"),          # din = 0 exactly
    ((3, float("nan"), 2, 180), "not a number"),
])
def test_impossible_geometry_fails(args, message):
    with pytest.raises(balun.GeometryError, match=message):
        balun.Geometry.um(*args)


# ---------------------------------------------------------------------------------------------------------
# Coupling, resistance

def test_coupling_stacked():
    assert balun.coupling(FIRST_CUT) == pytest.approx(0.9, abs=1e-12)
    shifted = balun.Geometry.um(3, 6, 2, 180, shift=15.8)  # d_norm = 0.1
    assert balun.coupling(shifted) == pytest.approx(0.8, abs=1e-12)
    with pytest.raises(balun.GeometryError, match="shift"):
        balun.Geometry.um(3, 6, 2, 180, shift=120)  # d_norm 0.76, past the expression's 0.7


def test_resistance_dc_and_skin():
    g = FIRST_CUT
    # DC: 11 mohm/sq x 1896 um / 5.86 um (TopMetal2), 18 mohm/sq x 1896 / 5.9 um (TopMetal1)
    assert balun.resistance(g, balun.TOP_METAL2, None) == pytest.approx(3.5590, rel=1e-4)
    assert balun.resistance(g, balun.TOP_METAL1, None) == pytest.approx(5.7844, rel=1e-4)
    # 6 GHz, TopMetal2: delta = 1.1803 um, t_eff = delta (1 - exp(-3/1.1803)) = 1.0874 um -> 9.819 ohm
    assert balun.skin_depth(balun.TOP_METAL2, 6e9) == pytest.approx(1.1803e-6, rel=1e-4)
    assert balun.resistance(g, balun.TOP_METAL2, 6e9) == pytest.approx(9.819, rel=1e-3)
    # TC1: the sheet's own at DC, less with skin effect (R goes as rho^0.5 for a thick strip)
    assert balun.resistance_tc1(g, balun.TOP_METAL2, None) == pytest.approx(3.8e-3, rel=1e-6)
    assert 0.5 * 3.8e-3 < balun.resistance_tc1(g, balun.TOP_METAL2, 6e9) < 0.8 * 3.8e-3


def test_lumped_q_uses_the_worse_winding():
    lv = balun.lumped(FIRST_CUT)
    w_l = 2 * math.pi * 6e9 * lv.inductance
    assert lv.q_primary == pytest.approx(w_l / lv.r_primary, rel=1e-12)
    assert lv.q_secondary == pytest.approx(w_l / lv.r_secondary, rel=1e-12)
    assert lv.q == lv.q_secondary < lv.q_primary  # TopMetal1 is the thinner metal


def test_subcircuit_reads_back(tmp_path):
    tv = balun.lumped(FIRST_CUT).transformer()
    p = tmp_path / "transformer.sp"
    p.write_text(balun.subcircuit(tv))
    back = iw.transformer_values(p)
    for field in dataclasses.fields(tv):
        assert getattr(back, field.name) == pytest.approx(getattr(tv, field.name), rel=2e-4), field.name


def test_curve_zeros_of_the_first_cut_block():
    # the first cut's block: lossy curve zero 19.79 GHz, lossless sqrt((M/D)/(Cc/2))/(2 pi) = 20.45 GHz
    tv = iw.transformer_values(iw.REPO / "tests" / "cases" / "transformer_first_cut.sp")
    lossy, lossless = balun.curve_zeros(tv)
    assert lossy == pytest.approx(19.79e9, rel=2e-3)
    assert lossless == pytest.approx(20.45e9, rel=2e-3)


# ---------------------------------------------------------------------------------------------------------
# Flattest -C and the budget

def test_flattest_is_the_first_flat_point_and_its_lift():
    f = iw.BAND
    y3 = iw.lumped_y(f, balun.lumped(balun.Geometry.um(3, 10, 2, 230)).transformer())
    y4 = iw.y_on(stage_of_conductances(f), f)
    best = balun.flattest(f, y3, y4, 1.2e-12)
    tilts = []
    for c in balun.C_GRID:
        s21, _ = iw.cascade(f, y3, y4, float(c), 1.2e-12)
        tilts.append(iw.db(s21)[-1] - iw.db(s21)[0])
    i = int(np.argmin(abs(balun.C_GRID - best.c)))
    # the tilt rises up to the chosen point and not past it (the first flat point on the way from zero)
    assert all(b > a for a, b in zip(tilts[:i], tilts[1:i + 1]))
    assert tilts[i] >= 0 or tilts[i + 1] >= 0 or tilts[i + 1] < tilts[i]
    assert best.tilt == pytest.approx(tilts[i], abs=1e-9)
    s21_0, _ = iw.cascade(f, y3, y4, 0.0, 1.2e-12)
    s21_c, _ = iw.cascade(f, y3, y4, best.c, 1.2e-12)
    assert best.lift == pytest.approx(iw.db(s21_c)[-1] - iw.db(s21_0)[-1], abs=1e-9)
    assert best.c < 0 and best.lift > 0


def test_flattest_grid_must_start_at_zero_and_fall():
    f = iw.BAND
    y3 = iw.lumped_y(f, balun.lumped(FIRST_CUT).transformer())
    y4 = iw.y_on(stage_of_conductances(f), f)
    with pytest.raises(ValueError, match="start at 0 and fall"):
        balun.flattest(f, y3, y4, 1e-12, c_grid=balun.C_GRID[::-1])


def test_c_in_choice_does_not_depend_on_order():
    f = iw.BAND
    stage = stage_of_conductances(f)
    g = balun.Geometry.um(3, 10, 2, 230)
    up = balun.size_geometry(g, stage, (0.6, 1.0, 1.5, 2.0))
    down = balun.size_geometry(g, stage, (2.0, 1.5, 1.0, 0.6))
    assert up.c_in == down.c_in
    others = [balun.size_geometry(g, stage, (c,)).bare.s11_max for c in (0.6, 1.0, 1.5, 2.0)]
    assert up.bare.s11_max == pytest.approx(min(others), abs=1e-12)
    assert len({round(x, 3) for x in others}) == 4


def make_row(q=20.0, zero_ghz=13.0, lift=2.0, s11=-15.0):
    lv = balun.lumped(FIRST_CUT)
    w_l = 2 * math.pi * 6e9 * lv.inductance
    lv = dataclasses.replace(lv, r_primary=w_l / (q + 1), r_secondary=w_l / q)
    point = balun.Flattest(c=-300e-15, tilt=0.0, lift=lift, s11_max=s11, s21_min=13.0, ripple=0.5)
    return balun.Row(lv, zero_ghz * 1e9, zero_ghz * 1e9, 1.2e-12, point, point)


def test_budget_misses_known_answers():
    assert balun.misses(make_row()) == {}
    assert balun.misses(make_row(q=14.0)) == pytest.approx({"q": 1.0})
    assert balun.misses(make_row(zero_ghz=11.5)) == pytest.approx({"zero_ghz": 0.5})
    assert balun.misses(make_row(zero_ghz=15.25)) == pytest.approx({"zero_ghz": 0.25})
    assert balun.misses(make_row(lift=1.2)) == pytest.approx({"lift_db": 0.3})
    assert balun.misses(make_row(s11=-9.0)) == pytest.approx({"s11_db": 1.0})
    assert balun.misses(make_row(zero_ghz=float("nan")))["zero_ghz"] == math.inf


# ---------------------------------------------------------------------------------------------------------
# Noise bench

def test_cmim_side_known_answer():
    # 26 um square: 1.5 fF/um^2 x 676 um^2 + 40 aF/um x 104 um = 1.0182 pF
    assert balun.cmim_side(1.0182e-12) == pytest.approx(26e-6, rel=1e-3)
    with pytest.raises(ValueError, match="not positive"):
        balun.cmim_side(0.0)


def test_noise_deck_takes_the_given_transformer_and_c_in(tmp_path):
    p = tmp_path / "transformer.sp"
    p.write_text(balun.subcircuit(balun.lumped(FIRST_CUT).transformer()))
    text = balun.noise_deck(p, 1.0182e-12)
    assert f".include {p.resolve()}" in text
    assert "blocks/transformer.sp" not in text
    assert ".param cin_side=26.00" in text
    bad = tmp_path / "bench.sp"
    bad.write_text(balun.NOISE_BENCH.read_text().replace(".param cin_side=26u\n", ""))
    with pytest.raises(balun.spice.SimulationError, match="cin_side"):
        balun.noise_deck(p, 1e-12, bench=bad)


def test_noise_figure_runs_and_sees_the_winding_loss(tmp_path):
    tv = balun.lumped(FIRST_CUT).transformer()
    nf, f, factor = balun.noise_figure(tv, 1e-12, tmp_path / "block")
    assert f.size == 61 and np.all(factor > 1)
    assert 2.0 < nf < 6.0
    # lossless windings: lower NF by the windings' share (near 2 dB for this geometry)
    nf0, _, _ = balun.noise_figure(dataclasses.replace(tv, rp=1e-3, rs=1e-3), 1e-12, tmp_path / "lossless")
    assert 1.0 < nf - nf0 < 3.0


def test_noise_figure_fails_without_ngspice_output(tmp_path, monkeypatch):
    tv = balun.lumped(FIRST_CUT).transformer()
    monkeypatch.setattr(balun.spice, "run_deck", lambda *a, **k: "")
    with pytest.raises(balun.spice.SimulationError, match="wrote no"):
        balun.noise_figure(tv, 1e-12, tmp_path)


# ---------------------------------------------------------------------------------------------------------
# Command line

def test_command_line_values(capsys):
    assert balun.main(["values", "--turns", "3", "--width-um", "6", "--outer-um", "180"]) == 0
    figs = iw.parse_figures(capsys.readouterr().out)
    assert figs["l_nh"] == pytest.approx(3.02, rel=0.01)
    assert figs["cc_half_ff"] == pytest.approx(113.18, rel=0.002)
    assert figs["k"] == pytest.approx(0.9)


def test_command_line_fails_clearly(capsys, tmp_path):
    assert balun.main(["values", "--turns", "3", "--outer-um", "180"]) == 2
    assert "width is missing" in capsys.readouterr().err
    assert balun.main(["values", "--turns", "8", "--width-um", "10", "--outer-um", "180"]) == 2
    assert "do not fit" in capsys.readouterr().err
    assert balun.main(["sweep", "--no-noise", "--stage", str(tmp_path / "none.s4p"), "--turns", "3",
                       "--widths-um", "6", "--outers-um", "180"]) == 2
    assert "no such file" in capsys.readouterr().err
