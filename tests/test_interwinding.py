"""model/interwinding.py and rfsim/touchstone.py: the interwinding curve -Im[Y12]/w, its fits, the lumped
balun model against blocks/transformer.sp in ngspice, and Touchstone files that cannot be used."""

import dataclasses
import math

import numpy as np
import pytest
import skrf as rf

from model import interwinding as iw
from rfsim import spice, touchstone
from rfsim.touchstone import TouchstoneError

C_SERIES = 30e-15
F_CHECK = np.array([4e9, 6e9, 10e9, 30e9])
FIRST_CUT = iw.REPO / "tests" / "cases" / "transformer_first_cut.sp"  # the first cut's blocks/transformer.sp


def series_cap_s(f, c, z0=50.0):
    """S of a lone series capacitor between port 1 and port 2, by formula: Y = j w C [[1, -1], [-1, 1]]."""
    w = 2 * np.pi * f
    y = np.zeros((f.size, 2, 2), complex)
    y[:, 0, 0] = y[:, 1, 1] = 1j * w * c
    y[:, 0, 1] = y[:, 1, 0] = -1j * w * c
    return rf.network.y2s(y, z0=z0)


@pytest.fixture(scope="module")
def tv():
    return iw.transformer_values(FIRST_CUT)


# ---------------------------------------------------------------------------------------------------------
# A lone capacitor: the curve is C, exactly

def test_series_capacitor_file_gives_c(tmp_path):
    f = np.linspace(1e9, 30e9, 30)
    p = touchstone.write(tmp_path / "cap.s2p", f, series_cap_s(f, C_SERIES))
    fr, c = iw.curve(touchstone.read(p, nports=2))
    np.testing.assert_allclose(fr, f)
    # sign slip gives -30 fF, a factor 2 gives 60 or 15 fF
    np.testing.assert_allclose(c, C_SERIES, rtol=1e-8)


def test_series_capacitor_from_scikit_rf_gives_c():
    freq = rf.Frequency(1, 30, 30, unit="GHz")
    net = rf.media.DefinedGammaZ0(frequency=freq, z0=50).capacitor(C_SERIES)
    _, c = iw.curve(net)
    np.testing.assert_allclose(c, C_SERIES, rtol=1e-9)


def test_port_order_is_kept_in_a_three_port_file(tmp_path):
    # series C between ports 1 and 3 of a three-port (port 2 open): the curve of ports 1, 2 is zero,
    # so a writer that swapped ports 2 and 3 would show 30 fF
    f = np.linspace(1e9, 10e9, 10)
    w = 2 * np.pi * f
    y = np.zeros((f.size, 3, 3), complex)
    y[:, 0, 0] = y[:, 2, 2] = 1j * w * C_SERIES
    y[:, 0, 2] = y[:, 2, 0] = -1j * w * C_SERIES
    y[:, 1, 1] = 1e-3  # port 2: 1 kohm to ground, so the matrix is not singular
    p = touchstone.write(tmp_path / "c13.s3p", f, rf.network.y2s(y, z0=50.0))
    net = touchstone.read(p, nports=3)
    np.testing.assert_allclose(-net.y[:, 0, 2].imag / w, C_SERIES, rtol=1e-8)
    assert np.max(np.abs(net.y[:, 0, 1])) < 1e-12


# ---------------------------------------------------------------------------------------------------------
# The lumped balun: Cc/2 - M/(w^2 D)

def test_values_read_from_a_block(tv):
    # the first cut's blocks/transformer.sp: L = 3.02 nH each, k = 0.9, Ccp = 95 fF (Cc/2), R = 9.5 ohm, tc1 = 3.5e-3
    assert (tv.lp, tv.ls, tv.k, tv.ccp) == pytest.approx((3.02e-9, 3.02e-9, 0.9, 95e-15), rel=1e-12)
    assert (tv.rp, tv.rs, tv.tc1_p, tv.tc1_s) == pytest.approx((9.5, 9.5, 3.5e-3, 3.5e-3), rel=1e-12)
    assert tv.m == pytest.approx(2.718e-9, rel=1e-12)
    assert tv.delta == pytest.approx(3.02e-9 ** 2 * (1 - 0.81), rel=1e-12)
    assert tv.r_at(85.0) == pytest.approx((9.5 * (1 + 3.5e-3 * 58),) * 2, rel=1e-12)


def formula(tv, f, cap_cpara=1.0):
    w = 2 * np.pi * f
    return tv.ccp * cap_cpara - tv.m / (w ** 2 * tv.delta)


@pytest.mark.parametrize("cap_cpara", [1.0, 1.1])
def test_lossless_lumped_model_is_the_formula(tv, cap_cpara):
    # Lossless windings make the formula exact. Compared at 4, 6, 10 and 30 GHz, away from its zero
    # (20.45 GHz): a relative error is taken against the curve's own value, which passes through zero there.
    f, c = iw.curve(iw.lumped_network(F_CHECK, tv, cap_cpara=cap_cpara, lossless=True))
    np.testing.assert_allclose(c, formula(tv, F_CHECK, cap_cpara), rtol=0.01)
    np.testing.assert_allclose(c, formula(tv, F_CHECK, cap_cpara), rtol=1e-9)  # in fact exact


def test_low_loss_lumped_model_within_one_percent(tv):
    # windings at 1/1000 of the block's R (Q 12000 at 6 GHz): the formula holds within 1 % at 4 to 30 GHz;
    # the block's own R (Q 12) does not (next test)
    low = dataclasses.replace(tv, rp=tv.rp * 1e-3, rs=tv.rs * 1e-3)
    _, c = iw.curve(iw.lumped_network(F_CHECK, low))
    np.testing.assert_allclose(c, formula(tv, F_CHECK), rtol=0.01)


def test_block_loss_bends_the_curve(tv):
    # with Q = 12 the series R is not small against w (L - M): at 4 GHz the curve is well off the formula
    _, c = iw.curve(iw.lumped_network(np.array([4e9]), tv))
    assert abs(c[0] / formula(tv, np.array([4e9]))[0] - 1) > 0.05


def test_fits_read_back_the_values(tv):
    f = np.linspace(4e9, 30e9, 27)
    # lossless: the line fit returns Cc/2 and M/D; its zero is sqrt((M/D)/(Cc/2))/(2 pi) = 20.45 GHz
    _, c = iw.curve(iw.lumped_network(f, tv, lossless=True))
    lf = iw.line_fit(f, c)
    assert lf.cc_half == pytest.approx(95e-15, rel=1e-6)
    assert lf.m_over_delta == pytest.approx(tv.m / tv.delta, rel=1e-6)
    assert lf.zero_hz == pytest.approx(math.sqrt(tv.m / tv.delta / 95e-15) / (2 * math.pi), rel=1e-6)
    zs = iw.zero_crossings(f, c)
    assert len(zs) == 1 and zs[0] == pytest.approx(lf.zero_hz, rel=2e-3)
    # lossy (the block's R at 27 C): the complex fit returns Cc/2, M/D, p = R1 R2/D, q = (R1 L2 + R2 L1)/D
    net = iw.lumped_network(f, tv)
    xf = iw.lossy_fit(f, net.y[:, 0, 1])
    assert xf.cc_half == pytest.approx(95e-15, rel=1e-4)
    assert xf.m_over_delta == pytest.approx(tv.m / tv.delta, rel=1e-4)
    assert xf.p == pytest.approx(9.5 * 9.5 / tv.delta, rel=1e-3)
    assert xf.q == pytest.approx(2 * 9.5 * 3.02e-9 / tv.delta, rel=1e-3)


def test_zero_crossings_both_directions():
    f = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    assert iw.zero_crossings(f, np.array([-1.0, 1.0, 3.0, 1.0, -3.0])) == pytest.approx([1.5, 4.25])
    assert iw.zero_crossings(f, np.array([1.0, -1.0, -3.0, -1.0, 3.0])) == pytest.approx([1.5, 4.25])


def test_transformer_with_other_wiring_fails(tmp_path):
    text = iw.TRANSFORMER.read_text().replace("Ccp pp sp", "Ccp pp sm")
    p = tmp_path / "transformer.sp"
    p.write_text(text)
    with pytest.raises(ValueError, match="Ccp"):
        iw.transformer_values(p)
    with pytest.raises(ValueError, match="no such file"):
        iw.transformer_values(tmp_path / "none.sp")


# ---------------------------------------------------------------------------------------------------------
# Touchstone files that cannot be used

def test_missing_file_fails(tmp_path):
    with pytest.raises(TouchstoneError, match="no such file"):
        touchstone.read(tmp_path / "absent.s3p")
    with pytest.raises(TouchstoneError, match="no such file"):
        iw.three_port(tmp_path / "absent.s3p")


@pytest.mark.parametrize("text", [
    "this is not a touchstone file\n",
    "# Hz S RI R 50\n1e9 0.1 0.2 abc 0.4 0.5 0.6 0.7 0.8\n",
    "# Hz S RI R 50\n",
    "# Hz S RI R 50\n1e9 0.1 0.2 0.3\n",
])
def test_garbled_file_fails(tmp_path, text):
    p = tmp_path / "garbled.s2p"
    p.write_text(text)
    with pytest.raises(TouchstoneError, match="garbled"):
        touchstone.read(p)


def test_non_finite_values_fail(tmp_path):
    p = tmp_path / "nan.s2p"
    p.write_text("# Hz S RI R 50\n1e9 nan 0 0 0 0 0 0 0\n2e9 0 0 0 0 0 0 0 0\n")
    with pytest.raises(TouchstoneError, match="garbled|non-finite"):
        touchstone.read(p)


def test_wrong_port_count_fails(tmp_path):
    f = np.linspace(1e9, 2e9, 3)
    p = touchstone.write(tmp_path / "cap.s2p", f, series_cap_s(f, C_SERIES))
    with pytest.raises(TouchstoneError, match="3 are needed"):
        touchstone.read(p, nports=3)
    q = tmp_path / "cap.txt"
    q.write_text(p.read_text())
    with pytest.raises(TouchstoneError, match="not a Touchstone name"):
        touchstone.read(q)


def test_wrdata_table_garbled_fails(tmp_path):
    p = tmp_path / "s.txt"
    p.write_text("frequency S_1_1 S_1_1\n1e9 0.1 abc\n")
    with pytest.raises(TouchstoneError, match="garbled"):
        touchstone.read_wrdata(p, 1)
    p.write_text("frequency S_2_2 S_2_2\n1e9 0.1 0.2\n")
    with pytest.raises(TouchstoneError, match="header"):
        touchstone.read_wrdata(p, 1)
    with pytest.raises(TouchstoneError, match="no such file"):
        touchstone.read_wrdata(tmp_path / "none.txt", 1)


# ---------------------------------------------------------------------------------------------------------
# ngspice: benches/xfmr_3port.sp against the Python model (no skip: a missing ngspice or kit fails)

@pytest.mark.parametrize("cap, temp", [("cap_typ", 27.0), ("cap_wcs", 85.0)])
def test_bench_matches_lumped_model(tmp_path, tv, cap, temp):
    s3p, figs = iw.run_bench(cap, temp, tmp_path, FIRST_CUT)
    net = iw.three_port(s3p)
    assert net.f[0] == pytest.approx(1e9) and net.f[-1] == pytest.approx(30e9) and len(net.f) == 291
    f, c = iw.curve(net)
    model = iw.lumped_network(f, tv, cap_cpara=iw.CAP_CPARA[cap], temp=temp)
    _, cm = iw.curve(model)
    # 4, 6, 10 and 30 GHz: away from the lossy curve's zeros (1.2 and 19.8 GHz at tt), where a relative
    # comparison has no meaning
    idx = [int(np.argmin(abs(f - x))) for x in F_CHECK]
    np.testing.assert_allclose(c[idx], cm[idx], rtol=0.01)
    # the whole S matrix, and the deck's own printed curve at 4 and 10 GHz
    np.testing.assert_allclose(net.s, model.s, atol=1e-3)
    assert figs["cint_4g_ff"] == pytest.approx(cm[idx[0]] * 1e15, rel=0.01)
    assert figs["cint_10g_ff"] == pytest.approx(cm[idx[2]] * 1e15, rel=0.01)


# ---------------------------------------------------------------------------------------------------------
# The sizing cascade: source -> C_in -> P+ | three-port | S+, S- -> stage -> 100 ohm

G_BIG = 1e3  # S: a "wire" in a Y matrix


def wire_networks(n, p_to_s: bool):
    """Three-port Y: S- to ground, P+ to S+ by a wire if p_to_s; stage Y: inp-outp and inn-outn wires."""
    y3 = np.zeros((n, 3, 3), complex)
    y3[:, 2, 2] = G_BIG
    if p_to_s:
        y3[:, 0, 0] = y3[:, 1, 1] = G_BIG
        y3[:, 0, 1] = y3[:, 1, 0] = -G_BIG
    y4 = np.zeros((n, 4, 4), complex)
    for a, b in ((0, 2), (1, 3)):
        y4[:, a, a] += G_BIG
        y4[:, b, b] += G_BIG
        y4[:, a, b] -= G_BIG
        y4[:, b, a] -= G_BIG
    return y3, y4


def test_cascade_of_wires_is_a_50_to_100_ohm_step():
    # 50 ohm source straight into the 100 ohm load: |S21|^2 = 1 - |S11|^2 = 8/9, S11 = (100 - 50)/150 = 1/3
    f = np.array([4e9, 10e9])
    y3, y4 = wire_networks(f.size, p_to_s=True)
    s21, s11 = iw.cascade(f, y3, y4, c_ncap=0.0, c_in=1e-6)
    np.testing.assert_allclose(s21, math.sqrt(8 / 9), rtol=1e-4)
    np.testing.assert_allclose(s11, 1 / 3, rtol=1e-4, atol=1e-5)


@pytest.mark.parametrize("c", [200e-15, -200e-15])
def test_cascade_ncap_sign(c):
    # only the C across P+/S+ joins source and load: S11 = (100 + 1/(j w C) - 50)/(150 + 1/(j w C)), complex,
    # so a -C read as +C (equal |S21|) shows in S11's phase
    f = np.array([4e9, 10e9])
    y3, y4 = wire_networks(f.size, p_to_s=False)
    s21, s11 = iw.cascade(f, y3, y4, c_ncap=c, c_in=1e-6)
    zc = 1 / (1j * 2 * np.pi * f * c)
    np.testing.assert_allclose(s11, (100 + zc - 50) / (150 + zc), rtol=1e-4)
    np.testing.assert_allclose(s21, 2 * 100 / (150 + zc) * math.sqrt(0.5), rtol=1e-4)


@pytest.mark.parametrize("tilts, index", [
    ([-1.0, -0.5, -0.1, 0.3, 0.5], 2),      # crosses zero between -0.1 and 0.3: the nearer
    ([-1.0, -0.5, 0.1, 0.3], 2),            # crosses zero between -0.5 and 0.1: the nearer
    ([-1.0, -0.5, -0.3, -0.4, 0.2], 2),     # stops rising at -0.3, before a later crossing
    ([0.2, 0.5, 0.1], 0),                   # flat or rising already with no -C
    ([-1.0, -0.8, -0.6], 2),                # still rising at the grid's end
])
def test_first_flat_known_answers(tilts, index):
    assert iw.first_flat(tilts) == index


def test_first_flat_of_nothing_fails():
    with pytest.raises(ValueError, match="no tilt"):
        iw.first_flat([])


def test_sizing_rows_order_and_band_grid(tv):
    # C across P+/S+ in both orders of the sweep gives the same rows, reversed; a grid without 4 GHz fails
    f = iw.BAND
    xfmr = iw.lumped_network(f, tv)
    y4 = np.zeros((f.size, 4, 4), complex)
    for a, b in ((0, 2), (1, 3)):
        y4[:, a, a] += 0.02
        y4[:, b, b] += 0.02
        y4[:, a, b] -= 0.02
        y4[:, b, a] -= 0.02
    stage = rf.Network(frequency=rf.Frequency.from_f(f, unit="Hz"), s=rf.network.y2s(y4 + 1e-6 * np.eye(4), z0=50),
                       z0=50)
    up = iw.sizing(xfmr, stage, [0.0, -100e-15, -200e-15])
    down = iw.sizing(xfmr, stage, [-200e-15, -100e-15, 0.0])
    assert [r.tilt for r in up] == pytest.approx([r.tilt for r in down][::-1], abs=1e-12)
    assert len({round(r.tilt, 6) for r in up}) == 3
    with pytest.raises(ValueError, match="4 and 10 GHz"):
        iw.sizing(xfmr, stage, [0.0], f_band=np.linspace(4.05e9, 9.95e9, 5))


# ---------------------------------------------------------------------------------------------------------
# The NCAP's passive loading: C_ac from P+ and S+ to the collectors, choke, R_par, damper, collector C

NO_SHUNT = iw.NcapLoading(c_ac=1e-12, choke=math.inf, choke_srf=math.inf, r_par=math.inf, damper_c=0.0,
                          c_collector=0.0)


@pytest.mark.parametrize("c", [0.0, -200e-15, 150e-15])
def test_loading_without_shunts_is_the_old_cascade(tv, c):
    # no choke, R_par, damper or collector C: C_ac, the -C between the collectors and C_ac are one series C
    # across P+/S+, 1/(1/C_ac + 1/C + 1/C_ac), which the old cascade takes directly
    f = iw.BAND
    y3 = iw.lumped_y(f, tv)
    _, y4 = wire_networks(f.size, p_to_s=False)
    y4 = y4 * 0.02 / G_BIG + 1e-6 * np.eye(4)
    chain = 0.0 if c == 0 else 1 / (2 / NO_SHUNT.c_ac + 1 / c)
    old = iw.cascade(f, y3, y4, chain, c_in=1e-12)
    new = iw.cascade(f, y3, y4, c, c_in=1e-12, loading=NO_SHUNT)
    np.testing.assert_allclose(new[0], old[0], rtol=1e-9)
    np.testing.assert_allclose(new[1], old[1], rtol=1e-9)


def loading_branch_y(ld, f):
    """By hand: C_ac in series with the collector's shunt; the choke as blocks/coil.sp (L parallel to its
    loss resistor, then rdc, the self-C across both)."""
    w = 2 * np.pi * f
    xq = 2 * np.pi * ld.choke_fq * ld.choke
    r_loss = xq ** 2 / (xq / ld.choke_q - ld.choke_rdc)
    z_choke = 1 / (1 / (1j * w * ld.choke) + 1 / r_loss) + ld.choke_rdc
    y_choke = 1 / z_choke + 1j * w / ((2 * np.pi * ld.choke_srf) ** 2 * ld.choke)
    y_col = (y_choke + 1 / ld.r_par + 1 / (ld.damper_r + 1 / (1j * w * ld.damper_c))
             + 1j * w * ld.c_collector)
    return 1 / (1 / (1j * w * ld.c_ac) + 1 / y_col)


def test_loading_alone_is_a_hand_nodal_solve():
    # P+ reaches nothing but its loading branch (no balun, S- grounded, the NCAP's C zero): S11 is that of the
    # branch to ground, S21 zero
    f = np.array([4e9, 6e9, 10e9])
    ld = iw.NcapLoading()
    y3, y4 = wire_networks(f.size, p_to_s=False)
    s21, s11 = iw.cascade(f, y3, y4, 0.0, c_in=1e-12, loading=ld)
    z = 1 / (1j * 2 * np.pi * f * 1e-12) + 1 / loading_branch_y(ld, f)
    np.testing.assert_allclose(s11, (z - 50) / (z + 50), rtol=1e-9)
    assert np.max(np.abs(s21)) < 1e-12


def test_loading_matches_ngspice_with_the_coil_block(tmp_path):
    # the loading branch from P+ in ngspice, with blocks/coil.sp as the choke: admittance at 4, 6, 10 GHz
    ld = iw.NcapLoading()
    deck = tmp_path / "loading.sp"
    deck.write_text(f"""* loading branch
.include {iw.REPO / 'blocks' / 'coil.sp'}
v1 pp 0 dc 0 ac 1
cac pp c {ld.c_ac}
xl c 0 coil l={ld.choke} q={ld.choke_q} fq={ld.choke_fq} srf={ld.choke_srf} rdc={ld.choke_rdc}
rpar c 0 {ld.r_par}
rd c d {ld.damper_r}
cd d 0 {ld.damper_c}
ccol c 0 {ld.c_collector}
.control
set num_threads=1
ac lin 7 4g 10g
wrdata loading.txt i(v1)
.endc
.end
""")
    spice.run_deck(deck, tmp_path, minutes=2, kit=False)
    data = spice.read_wrdata(tmp_path / "loading.txt", ["i"])
    y_spice = -data["i"]  # the source's current flows into its + node
    f = data["scale"].real
    branch = 1 / (1 / (1j * 2 * np.pi * f * ld.c_ac) + 1 / ld.collector_y(f))
    np.testing.assert_allclose(branch, y_spice, rtol=1e-4)
    np.testing.assert_allclose(branch, loading_branch_y(ld, f), rtol=1e-9)


def test_loading_with_no_loss_left_fails():
    with pytest.raises(ValueError, match="no loss"):
        iw.NcapLoading(choke_rdc=100.0).choke_y(np.array([6e9]))


def test_loading_settings_from_the_command_line(capsys):
    assert iw.ncap_loading(["choke=10e-9", "r_par=1500"]) == iw.NcapLoading(choke=10e-9, r_par=1500.0)
    with pytest.raises(ValueError, match="no value named 'chokes'"):
        iw.ncap_loading(["chokes=1e-9"])
    with pytest.raises(ValueError, match="NAME=NUMBER"):
        iw.ncap_loading(["choke=ten"])


# ---------------------------------------------------------------------------------------------------------
# benches/stage_4port.sp and the wrdata -> Touchstone converter

def test_stage_4port_bench(tmp_path):
    spice.run_deck(iw.REPO / "benches" / "stage_4port.sp", tmp_path, minutes=5)
    assert touchstone.main([str(tmp_path / "stage_4port_s.txt"), "4", str(tmp_path / "stage.s4p")]) == 0
    net = iw.stage_network(tmp_path / "stage.s4p")
    i = int(np.argmin(abs(net.f - 6e9)))
    s = net.s[i]
    # port order inp inn outp outn: forward gain 3 <- 1 and 4 <- 2 large, reverse small, sides alike
    assert abs(s[2, 0]) > 2 and abs(s[3, 1]) > 2
    assert abs(s[0, 2]) < 0.5 and abs(s[2, 1]) < 0.1
    assert s[2, 0] == pytest.approx(s[3, 1], rel=1e-3)
    # mixed-mode differential gain at 50 ohm a side (100 ohm differential): about 14 dB at 6 GHz
    sdd21 = 0.5 * (s[2, 0] - s[2, 1] - s[3, 0] + s[3, 1])
    assert 10 < 20 * math.log10(abs(sdd21)) < 18


def test_converter_fails_on_missing_table(tmp_path, capsys):
    assert touchstone.main([str(tmp_path / "none.txt"), "4", str(tmp_path / "x.s4p")]) == 2
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("temp", [27.0, 85.0])
def test_block_bench_matches_its_lumped_model(tmp_path, temp):
    # blocks/transformer.sp as it stands, whatever its values
    block = iw.transformer_values()
    s3p, _ = iw.run_bench("cap_wcs", temp, tmp_path)
    net = iw.three_port(s3p)
    np.testing.assert_allclose(net.s, iw.lumped_network(net.f, block, cap_cpara=1.1, temp=temp).s, atol=1e-3)


def test_bench_on_a_missing_transformer_fails(tmp_path):
    with pytest.raises(iw.BenchError, match="no such file"):
        iw.run_bench("cap_typ", 27.0, tmp_path, tmp_path / "none.sp")


def test_command_line_runs_and_prints_curve_and_fits(tmp_path, capsys):
    assert iw.main(["--corner", "tt", "--build", str(tmp_path), "--transformer", str(FIRST_CUT)]) == 0
    figs = iw.parse_figures(capsys.readouterr().out)
    assert figs["tt_lossy_cc_half_ff"] == pytest.approx(95.0, abs=0.01)
    assert figs["tt_lossy_m_over_delta_per_nh"] == pytest.approx(1.5685, abs=1e-3)
    assert figs["tt_cint_4g_ff"] < figs["tt_cint_10g_ff"] < 0


def test_command_line_fails_clearly_on_missing_file(tmp_path, capsys):
    assert iw.main(["--s3p", str(tmp_path / "absent.s3p")]) == 2
    assert "no such file" in capsys.readouterr().err
    assert iw.main(["--cap", "cap_typ"]) == 2
    assert "go together" in capsys.readouterr().err
