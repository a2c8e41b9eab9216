"""Known answers for rfsim/rf_figures.py (the trimmed bench's arithmetic) and for its noise source card."""

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rfsim import rf_figures as rf  # noqa: E402

K = 1.380649e-23


def db(x):
    return 20 * math.log10(abs(x))


# ---- S21 and S11 from node voltages ------------------------------------------------------------------------

def test_s21_known_answers():
    # V(OUTP,OUTN) = Vs: S21 = 2 * sqrt(50/100) = sqrt(2), +3.01 dB (a missing factor 2 gives -3.01 dB,
    # a missing sqrt(1/2) gives +6.02 dB)
    assert rf.db20(rf.s21([1.0]))[0] == pytest.approx(10 * math.log10(2), abs=1e-9)
    # V(OUTP,OUTN) = Vs / sqrt(2): 0 dB
    assert rf.db20(rf.s21([1 / math.sqrt(2)]))[0] == pytest.approx(0.0, abs=1e-9)
    # the source EMF divides: half the EMF, twice the S21
    assert rf.s21([0.5], v_source=0.5)[0] == pytest.approx(math.sqrt(2))
    # the sign (polarity) is kept
    assert rf.s21([-1.0])[0] == pytest.approx(-math.sqrt(2))


def test_s11_known_answers():
    # 50 ohm at RFIN: V(RFIN) = Vs/2, S11 = 0 (minus infinity in dB)
    assert rf.s11([0.5])[0] == pytest.approx(0.0, abs=1e-15)
    assert rf.db20(rf.s11([0.5]))[0] == -np.inf
    # open: V(RFIN) = Vs, S11 = +1 (0 dB); short: S11 = -1 (0 dB, opposite sign)
    assert rf.s11([1.0])[0] == pytest.approx(1.0)
    assert rf.s11([0.0])[0] == pytest.approx(-1.0)
    assert rf.db20(rf.s11([1.0]))[0] == pytest.approx(0.0, abs=1e-12)
    # 100 ohm: V = 2/3, S11 = +1/3 (-9.54 dB); 25 ohm: V = 1/3, S11 = -1/3
    assert rf.s11([2 / 3])[0] == pytest.approx(1 / 3)
    assert rf.s11([1 / 3])[0] == pytest.approx(-1 / 3)
    assert rf.db20(rf.s11([2 / 3]))[0] == pytest.approx(-9.5424, abs=1e-4)


def test_zero_source_refused():
    with pytest.raises(rf.FigureError):
        rf.s21([1.0], v_source=0)
    with pytest.raises(rf.FigureError):
        rf.s11([1.0], v_source=float("nan"))


# ---- ripple and the band grid ------------------------------------------------------------------------------

def test_ripple_picks_greatest_and_least_in_either_order():
    curve = np.full(61, 12.0)
    curve[5], curve[50] = 12.7, 11.4
    assert rf.ripple_db(curve) == pytest.approx(1.3)
    assert rf.ripple_db(curve[::-1]) == pytest.approx(1.3)
    assert rf.ripple_db(np.full(61, 11.0)) == 0.0


def test_band_grid():
    freq = np.linspace(4e9, 10e9, 61)
    assert np.array_equal(rf.check_band(freq), freq)
    with pytest.raises(rf.FigureError):
        rf.check_band(freq[:-1])  # 60 points
    with pytest.raises(rf.FigureError):
        rf.check_band(freq + 50e6)  # off the grid
    with pytest.raises(rf.FigureError):
        rf.check_band(np.linspace(4e9, 10e9, 601))  # a finer grid is not the figure's grid


def test_value_at_a_grid_point():
    freq = np.linspace(4e9, 10e9, 61)
    values = np.arange(61.0)
    assert rf.at_hz(freq, values, 4e9) == 0.0
    assert rf.at_hz(freq, values, 6e9) == 20.0
    assert rf.at_hz(freq, values, 10e9) == 60.0
    with pytest.raises(rf.FigureError):
        rf.at_hz(freq, values, 6.05e9)
    with pytest.raises(rf.FigureError):
        rf.at_hz(freq, values[:-1], 6e9)


# ---- noise factor ------------------------------------------------------------------------------------------

def test_noise_factor_known_answers():
    # noiseless amplifier: only the source, F = 1
    assert rf.noise_factor([0.0])[0] == 1.0
    # a matched 50 ohm termination at T0 behind the (noiseless-simulated) source: its density referred to the
    # source EMF equals the source's own, 4 k T0 50 ohm, so F = 2 (3.01 dB)
    e_n = math.sqrt(4 * K * 290 * 50)
    assert rf.noise_factor([e_n])[0] == pytest.approx(2.0, rel=1e-9)
    assert 10 * math.log10(rf.noise_factor([e_n])[0]) == pytest.approx(3.0103, abs=1e-4)


def test_nf_average_is_of_the_factor_not_of_the_db():
    f = np.r_[2.0, np.full(30, 1.5), np.full(30, 2.5)]
    assert rf.nf_avg_db(f) == pytest.approx(10 * math.log10(2.0), abs=1e-12)
    assert rf.nf_avg_db(f[::-1]) == pytest.approx(10 * math.log10(2.0), abs=1e-12)
    # the mean of the dB values would be lower: the figure must not be that
    assert rf.nf_avg_db(f) > np.mean(10 * np.log10(f)) + 0.05


@pytest.mark.parametrize("bad", [None, "abc", [], [[1.0, 2.0]], [1.0, float("nan")], [float("inf")]])
def test_garbled_input_refused(bad):
    for function in (rf.ripple_db, rf.nf_avg_db, rf.noise_factor, rf.s21, rf.s11, rf.check_band):
        with pytest.raises(rf.FigureError):
            function(bad)


def test_wrong_length_and_impossible_values_refused():
    with pytest.raises(rf.FigureError):
        rf.ripple_db(np.zeros(60))
    with pytest.raises(rf.FigureError):
        rf.nf_avg_db(np.full(62, 2.0))
    with pytest.raises(rf.FigureError):
        rf.nf_avg_db(np.full(61, 0.9))  # F below 1
    with pytest.raises(rf.FigureError):
        rf.noise_factor([-1e-9])  # a negative density


# ---- the bench's source card in ngspice: the noiseless source, the noisy termination -----------------------

def test_source_card_noise_in_ngspice(tmp_path):
    """The bench's RF source into a 50 ohm noisy termination at 85 C: F = 1 + 358.15 K / 290 K exactly when the
    source resistor is silent (a noisy one at 85 C would give 2 x 358.15 / 290 = 2.47)."""
    spec = importlib.util.spec_from_file_location("trimmed_bench", ROOT / "benches/trimmed.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    deck = tmp_path / "source_noise.sp"
    deck.write_text("* the trimmed bench's source into 50 ohm\n.temp 85\n" + bench.SOURCE + "\nrterm rfin 0 50\n"
                    ".options sparse\n.control\nset num_threads=1\n"
                    f"noise v(rfin) vs {bench.BAND_CARD}\nsetplot previous\nwrdata noise.txt inoise_spectrum\n"
                    ".endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = np.loadtxt(tmp_path / "noise.txt", ndmin=2)
    rf.check_band(rows[:, 0])
    f = rf.noise_factor(rows[:, 1])
    assert np.allclose(f, 1 + (85 + 273.15) / 290, rtol=1e-4)
    assert rf.nf_avg_db(f) == pytest.approx(10 * math.log10(1 + 358.15 / 290), abs=1e-4)
