"""The model's equations against known answers: a matched attenuator cascade, noise factors of noiseless,
lossless and lossy networks, the noise correlation read from ngspice, the detector table, and block results
that are missing or garbled."""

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
    y2 = np.broadcast_to(np.eye(2) * 1e-3, (n, 2, 2)).astype(complex)
    y4 = np.broadcast_to(np.eye(4) * 1e-3, (n, 4, 4)).astype(complex)
    values = dict(c_in=y2, cap_cpara=1.0, temp_c=27.0, transformer=interwinding.transformer_values(),
                  ncap={code: y2 for code in trim.CODES}, stage={0: y4, 1: y4},
                  wires={name: 1e-14 for name in ("cwrf", "cwpp", "cwip", "cwin", "cwop", "cwon")})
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
    assert top.c_in.startswith("xcin a b cap_cmim")
    assert len(top.coils) == 4 and all(" coil " in f" {line} " for line in top.coils)


def test_garbled_wire_value_fails(tmp_path):
    path = tmp_path / "top.sp"
    path.write_text(blocks.TOP.read_text().replace("cwpp pp gnd 15f", "cwpp pp gnd fifteen"))
    with pytest.raises(blocks.BlockError, match="cwpp"):
        blocks.top_values(path)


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
