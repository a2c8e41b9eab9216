"""The detector's fixed law D = 10 log10(V_on - V_off) on blocks/detector.sp, read through benches/detector_law.sp."""

import math

import pytest

from rfsim import spice
from model.interwinding import REPO, parse_figures
from model.trim import law_db

DECK = REPO / "benches" / "detector_law.sp"
TOL_DB = 0.05


@pytest.fixture(scope="module")
def figs(tmp_path_factory):
    out = spice.run_deck(DECK, tmp_path_factory.mktemp("detector_law"), minutes=10)
    f = parse_figures(out)
    need = ["read_off_mv", "read_4g_a_mv", "read_10g_b_mv", "read_4g_b_mv", "read_10g_a_mv", "pin_10g_4g_db",
            "law_err_ab_db", "law_err_ba_db", "amp_a_mv", "amp_b_mv"]
    missing = [n for n in need if n not in f]
    assert not missing, f"benches/detector_law.sp printed no {missing}"
    return f


def d(f, name):
    """The law value of one reading; the deck prints readings less tone-off, so tone-on = off + that."""
    off = f["read_off_mv"] * 1e-3
    return law_db(off + f[name] * 1e-3, off)


def test_the_pair_is_four_point_four_db_apart(figs):
    assert 20 * math.log10(figs["amp_a_mv"] / figs["amp_b_mv"]) == pytest.approx(4.4, abs=1e-3)


def test_pin_transfer_is_flat(figs):
    # the tap loads the 50 ohm source with a few fF: 4 and 10 GHz pins within 0.1 dB of each other
    assert abs(figs["pin_10g_4g_db"]) < 0.1


@pytest.mark.parametrize("big_at, small_at", [("4g", "10g"), ("10g", "4g")])
def test_law_both_orders(figs, big_at, small_at):
    # amp_a at big_at against amp_b at small_at; expected D(big) - D(small) in dB, pins included
    a_db = 20 * math.log10(figs["amp_a_mv"] / figs["amp_b_mv"])
    pin = {"4g": 0.0, "10g": figs["pin_10g_4g_db"]}
    expected = a_db + pin[big_at] - pin[small_at]
    got = d(figs, f"read_{big_at}_a_mv") - d(figs, f"read_{small_at}_b_mv")
    assert got == pytest.approx(expected, abs=TOL_DB), f"law difference {got:.4f} dB, amplitudes {expected:.4f} dB"


@pytest.mark.parametrize("tone", ["4g", "10g"])
def test_law_at_one_tone(figs, tone):
    # the same tone at the two amplitudes: the law alone, no frequency response in it
    got = d(figs, f"read_{tone}_a_mv") - d(figs, f"read_{tone}_b_mv")
    assert got == pytest.approx(20 * math.log10(figs["amp_a_mv"] / figs["amp_b_mv"]), abs=TOL_DB)


def test_deck_and_python_law_agree(figs):
    # the deck's own law errors are those the Python law gives from its printed readings
    a_db = 20 * math.log10(figs["amp_a_mv"] / figs["amp_b_mv"])
    p = figs["pin_10g_4g_db"]
    ab = abs((d(figs, "read_4g_a_mv") - d(figs, "read_10g_b_mv")) - (a_db - p))
    ba = abs((d(figs, "read_4g_b_mv") - d(figs, "read_10g_a_mv")) - (-a_db - p))
    assert figs["law_err_ab_db"] == pytest.approx(ab, abs=2e-3)
    assert figs["law_err_ba_db"] == pytest.approx(ba, abs=2e-3)
    assert max(figs["law_err_ab_db"], figs["law_err_ba_db"]) < TOL_DB


@pytest.mark.parametrize("amp", ["a", "b"])
def test_reading_flat_from_4_to_10_ghz(figs, amp):
    # one amplitude at both tones: D(10 GHz) - D(4 GHz) is the pins' own ratio within 0.05 dB. At reltol
    # 1e-4 the deck read +0.22 dB here, a simulator bias, so the bench's settings are checked too.
    got = d(figs, f"read_10g_{amp}_mv") - d(figs, f"read_4g_{amp}_mv")
    assert got == pytest.approx(figs["pin_10g_4g_db"], abs=TOL_DB)
