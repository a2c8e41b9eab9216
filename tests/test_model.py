"""The model's equations against known answers: a matched attenuator cascade, noise factors of noiseless,
lossless and lossy networks, the noise correlation read from ngspice, the NCAP's lift, the detector table,
and block results that are missing or garbled."""

import math

import numpy as np
import pytest

from model import blocks, interwinding, trim, ulu_model
from model.ulu_model import INN, INP, OUTN, OUTP, PP, RFIN
from rfsim import spice
from rfsim.rf_figures import BAND_HZ, K_BOLTZMANN, T0

F = np.array([4e9, 6e9, 10e9])
N = len(blocks.GRID_HZ)


def pi_pad(loss_db, z0=50.0):
    """Y[f, 2, 2] of a matched resistive pi attenuator."""
    k = 10 ** (loss_db / 20)
    shunt, series = z0 * (k + 1) / (k - 1), z0 * (k * k - 1) / (2 * k)
    y = np.array([[1 / shunt + 1 / series, -1 / series], [-1 / series, 1 / shunt + 1 / series]])
    return np.broadcast_to(y, (len(F), 2, 2)).astype(complex)


def l_pad():
    """Y[f, 3, 3] at (in, OUTP, OUTN) of the minimum-loss pad from 50 ohm single-ended to 100 ohm
    differential: 70.71 ohm across the input, 70.71 ohm in series to OUTP. Loss (sqrt 2 + 1)^2."""
    r = math.sqrt(5000.0)
    y = np.zeros((len(F), 3, 3), complex)
    y[:, 0, 0] += 1 / r
    ulu_model.stamp_branch(y, 0, 1, np.full(len(F), 1 / r, complex))
    return y


def pad_network(first_loss_db):
    """The nodal matrix of source, pi pad (RFIN to PP), L pad (PP to OUTP, OUTN), 100 ohm load."""
    y = np.zeros((len(F), 6, 6), complex)
    y[:, RFIN, RFIN] += 1 / 50
    ulu_model.stamp(y, [RFIN, PP], pi_pad(first_loss_db))
    ulu_model.stamp(y, [PP, OUTP, OUTN], l_pad())
    y[:, OUTN, OUTN] += 1e9                        # OUTN grounded
    for node in (INP, INN):
        y[:, node, node] += 1.0                    # unused nodes
    ulu_model.stamp_branch(y, OUTP, OUTN, np.full(len(F), 1 / 100, complex))
    return y


L_PAD_DB = 20 * math.log10((math.sqrt(2) + 1) ** 2) / 2


# CASCADE

@pytest.mark.parametrize("first", [3.0, 6.0])
def test_matched_attenuators_give_their_loss(first):
    z = np.linalg.inv(pad_network(first))
    s21_db = 20 * np.log10(np.abs(ulu_model.s21(z)))
    assert np.allclose(s21_db, -(first + L_PAD_DB), atol=1e-6)
    assert np.all(np.abs(ulu_model.s11(z)) < 1e-6)


def test_l_pad_loss_is_the_textbook_one():
    assert L_PAD_DB == pytest.approx(7.656, abs=1e-3)


# NOISE FACTOR

def test_lossy_pads_at_t0_have_f_equal_to_their_loss():
    y_pi, y_l = pi_pad(3.0), l_pad()
    z = np.linalg.inv(pad_network(3.0))
    contributions = [([RFIN, PP], ulu_model.thermal(y_pi, T0)), ([PP, OUTP, OUTN], ulu_model.thermal(y_l, T0))]
    f = ulu_model.noise_factor(z, contributions)
    assert np.allclose(10 * np.log10(f), 3.0 + L_PAD_DB, atol=1e-6)


def test_a_noiseless_block_gives_f_of_one():
    z = np.linalg.inv(pad_network(3.0))
    silent = np.zeros((len(F), 2, 2), complex)
    assert np.allclose(ulu_model.noise_factor(z, [([RFIN, PP], silent)]), 1.0)
    lossless = np.broadcast_to(1j * np.array([[2e-3, -1e-3], [-1e-3, 3e-3]]), (len(F), 2, 2))
    assert np.allclose(ulu_model.thermal(lossless, 300.0), 0.0)


def test_source_alone_at_the_output_is_one_unit_of_noise():
    z = np.linalg.inv(pad_network(6.0))
    one_side = ulu_model.noise_factor(z, [([RFIN], np.full((len(F), 1, 1), 4 * K_BOLTZMANN * T0 / 50))])
    assert np.allclose(one_side, 2.0)


# NOISE CORRELATION FROM SPECTRA

def test_correlation_is_read_back_with_its_sign():
    f = BAND_HZ[:3]
    a = 1 / (2 * np.pi * f * blocks.C_QUADRATURE)
    i1 = np.array([1.0 + 0.5j, 0.3 - 1.0j, -0.7 + 0.2j])   # one noise source seen at two ports
    i2 = np.array([0.4 - 0.9j, 1.1 + 0.1j, 0.2 + 0.8j])
    spectra = {("self", 0, 0): abs(i1) ** 2, ("self", 1, 1): abs(i2) ** 2,
               ("sum", 0, 1): abs(i1 + i2) ** 2, ("quad", 0, 1): abs(i1 - 1j * a * i2) ** 2}
    c = blocks.correlation_from_spectra(f, spectra, 2)
    assert np.allclose(c[:, 0, 1], i1 * np.conj(i2))
    assert np.allclose(c[:, 1, 0], np.conj(i1 * np.conj(i2)))


def test_ngspice_reads_a_known_correlation(tmp_path):
    """A 100 ohm resistor at node n reaches port x through 1 pF and port y through a noiseless 200 ohm:
    with both ports shorted, C_xy = j w C1 / R2 |Z_n|^2 4 k T / R."""
    probe_lines, outputs = blocks.noise_probes(["x", "y"])
    body = "\n".join(["cx x n 1p", "r2 y n 200 noisy=0", "rn n 0 100", *probe_lines,
                      ".options sparse", ".control", "set num_threads=1",
                      *blocks.noise_commands(outputs, "known"), ".endc"])
    spice.run("known_noise", body, tmp_path, whole=False)
    f, c = blocks.noise_correlation(outputs, tmp_path, "known", 2)
    w = 2 * np.pi * f
    z_n = 1 / (1 / 100 + 1j * w * 1e-12 + 1 / 200)
    density = 4 * K_BOLTZMANN * 300.15 / 100
    expected = 1j * w * 1e-12 / 200 * np.abs(z_n) ** 2 * density
    assert np.allclose(c[:, 0, 1], expected, rtol=1e-2, atol=1e-3 * np.max(np.abs(expected)))
    assert np.allclose(c[:, 1, 1], np.abs(z_n / 200) ** 2 * density, rtol=1e-2)


# DETECTOR TABLE

def square_law(off=0.01, gain=10.0):
    table = {"off": off}
    for tone in ("4g", "10g"):
        for amplitude in (0.02, 0.05, 0.1):
            table[(tone, amplitude)] = off + gain * amplitude ** 2
    return table


def test_detector_reading_between_table_points():
    assert ulu_model.detector_reading(square_law(), "4g", 0.07) == pytest.approx(0.01 + 10 * 0.07 ** 2, rel=1e-9)


def test_detector_reading_outside_the_table_fails():
    with pytest.raises(ulu_model.ModelError, match="outside"):
        ulu_model.detector_reading(square_law(), "10g", 0.2)


def test_detector_table_that_does_not_rise_fails():
    table = square_law()
    table[("4g", 0.1)] = table[("4g", 0.05)]
    with pytest.raises(ulu_model.ModelError, match="do not rise"):
        ulu_model.detector_reading(table, "4g", 0.07)


# MISSING OR GARBLED BLOCK RESULTS

def good_blocks(**changes):
    n = len(blocks.GRID_HZ)
    y1 = np.full((n, 1, 1), 1e-3, complex)
    y2 = np.broadcast_to(np.eye(2) * 1e-3, (n, 2, 2)).astype(complex)
    y4 = np.broadcast_to(np.eye(4) * 1e-3, (n, 4, 4)).astype(complex)
    values = dict(c_in=y2, cap_cpara=1.0, temp_c=27.0, transformer=interwinding.transformer_values(),
                  ncap={code: y2 for code in trim.CODES}, stage={0: y4, 1: y4},
                  wires={name: 1e-14 for name in ("cwrf", "cwpp", "cwip", "cwin", "cwop", "cwon")},
                  damper=y1, ncap_tail_off=y2)
    values.update(changes)
    return ulu_model.Blocks(**values)


def test_complete_blocks_are_accepted():
    good_blocks()


@pytest.mark.parametrize("change, message", [
    ({"ncap": {code: np.zeros((N, 2, 2)) for code in range(15)}}, "code 15: missing"),
    ({"stage": {0: np.zeros((N, 4, 4))}}, "trim state: missing"),
    ({"c_in": np.full((N, 2, 2), np.nan)}, "non-finite"),
    ({"c_in": np.zeros((N - 1, 2, 2))}, "shape"),
    ({"wires": {"cwrf": 1e-14}}, "cwpp"),
    ({"temp_c": float("nan")}, "temperature"),
    ({"ncap_tail_off": None}, "tail off: missing"),
    ({"ncap_tail_off": np.zeros((N, 2))}, "tail off: shape"),
    ({"damper": None}, "damper: missing"),
    ({"damper": np.zeros((N, 2, 2))}, "damper: shape"),
])
def test_missing_or_garbled_block_result_fails(change, message):
    with pytest.raises(ulu_model.ModelError, match=message):
        good_blocks(**change)


def test_model_without_noise_runs_refuses_a_noise_figure():
    with pytest.raises(ulu_model.ModelError, match="noise"):
        ulu_model.Model(good_blocks()).noise_factor(8)


def test_garbled_y_table_fails(tmp_path):
    path = tmp_path / "y.txt"
    path.write_text("4e9 1 2 3\n5e9 1 nan 3\n")
    with pytest.raises(spice.SimulationError):
        blocks.y_matrix(path, 2)


def test_missing_y_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no"):
        blocks.y_matrix(tmp_path / "absent.txt", 2)


def test_top_level_without_c_in_fails(tmp_path):
    text = blocks.TOP.read_text().replace("xcin ", "xcinput ")
    path = tmp_path / "top.sp"
    path.write_text(text)
    with pytest.raises(blocks.BlockError, match="xcin"):
        blocks.top_values(path)


def test_top_level_values_are_read():
    top = blocks.top_values()
    assert top.wires["cwpp"] == pytest.approx(15e-15)
    assert top.c_in.splitlines()[0].startswith("xlin a m coil ")
    assert top.c_in.splitlines()[1].startswith("xcin m b cap_cmim")
    assert len(top.coils) == 4 and all(" coil " in f" {line} " for line in top.coils)
    assert [line.split()[:3] for line in top.stage_coils] == [["xslfp", "sfp", "sfqp"], ["xslfn", "sfn", "sfqn"],
                                                              ["xsllp", "slp", "outp"], ["xslln", "sln", "outn"]]
    assert "l=3.25n" in top.stage_coils[0] and "l=5n" in top.stage_coils[2]


def test_garbled_wire_value_fails(tmp_path):
    path = tmp_path / "top.sp"
    path.write_text(blocks.TOP.read_text().replace("cwpp pp gnd 15f", "cwpp pp gnd fifteen"))
    with pytest.raises(blocks.BlockError, match="cwpp"):
        blocks.top_values(path)


def test_top_level_damper_is_read_as_a_block_of_its_own():
    assert blocks.top_values().damper == ("xrdp a m 0 rsil w=1u l=13.2u", "xcdp m 0 cap_cmim w=7.3u l=7.3u")


@pytest.mark.parametrize("old, new, message", [
    ("xlin rfin rfc coil", "xlinput rfin rfc coil", "no xlin"),
    ("xlin rfin rfc coil", "xlin rfin rfc cap_cmim", "xlin is not a coil"),
    ("xcin rfc pp cap_cmim", "xcin rfc pp coil", "xcin is not a cap_cmim"),
    ("xcin rfc pp cap_cmim", "xcin rfin pp cap_cmim", "not in series"),
    ("xlin rfin rfc coil", "xlin pp rfc coil", "not in series"),
    ("xrdp pp dpp gnd rsil", "xrdamp pp dpp gnd rsil", "no xrdp"),
    ("xcdp dpp gnd cap_cmim", "ccdp dpp gnd 120f", "no xcdp"),
    ("xrdp pp dpp gnd rsil w=1u l=13.2u", "xrdp pp dpp gnd rdamper", "not a kit resistor"),
    ("xcdp dpp gnd cap_cmim", "xcdp dpp gnd rsil", "not a cap_cmim"),
    ("xcdp dpp gnd cap_cmim", "xcdp dpp inp cap_cmim", "series R-C"),
    ("xsllp slp outp coil", "xsload slp outp coil", "no xsllp"),
    ("xslfn sfn sfqn coil", "xslfn sfn sfqn cap_cmim", "xslfn is not a coil"),
    ("xslln sln outn coil", "xslln sln outp coil", "xslln is not between sln and outn"),
    ("xrdp pp dpp gnd rsil", "xrdp pp gnd gnd rsil", "series R-C"),
    ("xrdp pp dpp gnd rsil", "xrdp pp dpp vdd rsil", "body"),
])
def test_top_level_input_network_that_is_missing_or_miswired_fails(tmp_path, old, new, message):
    text = blocks.TOP.read_text()
    assert old in text
    path = tmp_path / "top.sp"
    path.write_text(text.replace(old, new))
    with pytest.raises(blocks.BlockError, match=message):
        blocks.top_values(path)


def test_damper_block_run_gives_its_one_port(tmp_path):
    """An ideal 80 ohm and 120 fF in place of the kit's devices: Y = 1 / (R + 1/(j w C)) from P+ to ground."""
    top = blocks.TopValues(c_in="", damper=("rdp a m 80", "cdp m 0 120f"), coils=(), stage_coils=(), wires={})
    y = blocks.run_damper(tmp_path, top)
    w = 2 * np.pi * blocks.GRID_HZ
    assert y.shape == (N, 1, 1)
    assert np.allclose(y[:, 0, 0], 1 / (80 + 1 / (1j * w * 120e-15)), rtol=1e-6)


# NCAP LIFT
# A network whose S21 is a closed form: RFIN to P+ through 20 ohm, the damper's 80 ohm and 120 fF from P+
# to ground, 200 ohm from P+ to S+ (the balun's coupling), 50 ohm from S+ and from S- to ground, and a
# stage that is a transconductance from S+ into OUTP and OUTN, loaded by 1 kohm a side. The NCAP is a
# floating capacitor across P+ and S+.

G_IN, G_COUPLING, G_SECONDARY, GM, G_OUT = 1 / 20, 1 / 200, 1 / 50, 0.1, 1e-3
C_ON, C_TAIL_OFF = 200e-15, 50e-15


def floating(admittance):
    return admittance[:, None, None] * np.array([[1, -1], [-1, 1]])


def lift_network():
    w = 2 * np.pi * blocks.GRID_HZ
    stage = np.zeros((N, 4, 4), complex)
    stage[:, 2, 0], stage[:, 3, 0] = GM, -GM
    stage[:, 2, 2] = stage[:, 3, 3] = G_OUT
    model = ulu_model.Model(good_blocks(
        c_in=floating(np.full(N, G_IN, complex)),
        damper=(1j * w * 120e-15 / (1 + 1j * w * 120e-15 * 80))[:, None, None],
        ncap={code: floating(1j * w * C_ON) for code in trim.CODES},
        ncap_tail_off=floating(1j * w * C_TAIL_OFF),
        stage={0: stage, 1: stage},
        wires={name: 0.0 for name in ("cwrf", "cwpp", "cwip", "cwin", "cwop", "cwon")}))
    balun = np.zeros((N, 3, 3), complex)
    balun[:, :2, :2] = floating(np.full(N, G_COUPLING, complex))
    balun[:, 1, 1] += G_SECONDARY
    balun[:, 2, 2] += G_SECONDARY
    model.balun = balun
    return model


def closed_form_s21(f_hz, c_ncap):
    """S21 by Thevenin at P+, the divider to S+ and the stage's differential output."""
    w = 2 * np.pi * f_hz
    y_left = 1 / (50 + 1 / G_IN)
    y_damper = 1j * w * 120e-15 / (1 + 1j * w * 120e-15 * 80)
    v_thevenin, z_thevenin = y_left / (y_left + y_damper), 1 / (y_left + y_damper)
    z_across = 1 / (G_COUPLING + 1j * w * c_ncap)
    v_splus = v_thevenin * (1 / G_SECONDARY) / (z_thevenin + z_across + 1 / G_SECONDARY)
    y_load = 1 / (100 + 1 / (1j * w * ulu_model.C_LOAD_BLOCK))
    v_out = -2 * GM * v_splus / (G_OUT + 2 * y_load)
    return 2 * v_out * math.sqrt(50 / 100)


def test_closed_form_network_with_the_cell_on():
    s21 = lift_network().s21(8)[ulu_model.at(10e9)[0]]
    assert s21 == pytest.approx(closed_form_s21(10e9, C_ON), rel=1e-9)


@pytest.mark.parametrize("f_hz", [4e9, 10e9])
def test_lift_against_the_cell_removed_is_the_floating_capacitor(f_hz):
    model = lift_network()
    no_cell = 20 * math.log10(abs(closed_form_s21(f_hz, 0.0)))
    lift = 20 * math.log10(abs(closed_form_s21(f_hz, C_ON))) - no_cell
    assert lift > 1.0
    assert model.s21_db(8, f_hz, cell=ulu_model.REMOVED)[0] == pytest.approx(no_cell, abs=1e-9)
    assert model.ncap_lift_db(8, f_hz)[0] == pytest.approx(lift, abs=1e-9)


def test_lift_against_the_tail_off_is_the_difference_of_the_capacitors():
    model = lift_network()
    lift = 20 * math.log10(abs(closed_form_s21(10e9, C_ON) / closed_form_s21(10e9, C_TAIL_OFF)))
    assert 0.3 < lift < model.ncap_lift_db(8, 10e9)[0]
    assert model.ncap_lift_db(8, 10e9, ulu_model.TAIL_OFF)[0] == pytest.approx(lift, abs=1e-9)


def test_an_unknown_cell_state_fails():
    model = ulu_model.Model(good_blocks())
    with pytest.raises(ulu_model.ModelError, match="NCAP state"):
        model.s21(8, cell="off")
    with pytest.raises(ulu_model.ModelError, match="lift"):
        model.ncap_lift_db(8, 10e9, against=ulu_model.ON)


def test_runs_without_the_tail_off_block_fail():
    runs = {"top": blocks.top_values(), "input": (None, 1.0, 27.0, 1.2), "damper": None,
            "ncap": ({}, {}), "stage": ({}, None)}
    with pytest.raises(ulu_model.ModelError, match="no block run of ncap_tail_off"):
        ulu_model.blocks_from_runs(runs)


# LARGE-SIGNAL SOLUTION

def linear_blocks(model, code, extra=None):
    """run_blocks for Model.large_signal whose blocks draw Y V, plus extra {(block, port, f): I}."""
    ports = ulu_model.BLOCK_PORTS

    def run(drive, fit_hz, tag):
        index = ulu_model.at(fit_hz)
        y = {"stage": model.blocks.stage[0][index], "ncap": model.blocks.ncap[code][index]}
        found = {}
        for block, names in ports.items():
            found[block] = {port: {} for port in names}
            for k, f in enumerate(fit_hz):
                v = np.array([drive[block][port][f] for port in names])
                for port, current in zip(names, y[block][k] @ v):
                    found[block][port][f] = current + (extra or {}).get((block, port, f), 0)
        return found
    return run


def test_linear_blocks_leave_the_linear_solution():
    model = ulu_model.Model(good_blocks())
    voltages, passes = model.third_order(8, 6.0e9, 6.1e9, -25.0, linear_blocks(model, 8), iterations=2)
    assert passes == pytest.approx([0.0, 0.0, 0.0], abs=1e-15)
    linear = model.impedance(8)[ulu_model.at(6.0e9)[0], :, RFIN] * 0.02 * 10 ** (5 / 20) / 50
    assert np.allclose(voltages[6.0e9], linear)


def test_a_drawn_product_current_reaches_the_output_with_its_sign():
    model = ulu_model.Model(good_blocks())
    current = 1e-6 + 2e-6j
    run = linear_blocks(model, 8, {("stage", "outp", 5.9e9): current})
    voltages, passes = model.third_order(8, 6.0e9, 6.1e9, -25.0, run, iterations=2)
    z = model.impedance(8)[ulu_model.at(5.9e9)[0]]
    expected = -(z[OUTP, OUTP] - z[OUTN, OUTP]) * current   # drawn into the block: -I at the node
    assert voltages[5.9e9][OUTP] - voltages[5.9e9][OUTN] == pytest.approx(expected, rel=1e-9)
    assert passes[-1] == pytest.approx(abs(expected), rel=1e-9)
