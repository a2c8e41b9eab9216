"""model/trim.py: the production trim's law, its choice of code, its tie rule and its refusals."""

import math

import pytest

from model.trim import CODES, TONES, TrimError, choose, difference_db, law_db, trim

V_OFF = 0.0123  # a tone-off reading (V); a code's readings are built on it


def readings(d10_minus_d4_db, rise_4g=0.02, v_off=V_OFF):
    """One code's {tone: volts} whose law difference D(10 GHz) - D(4 GHz) is the given dB."""
    return {"off": v_off, "4g": v_off + rise_4g, "10g": v_off + rise_4g * 10 ** (d10_minus_d4_db / 10)}


def table_from(diffs_db):
    return {code: readings(d) for code, d in zip(CODES, diffs_db)}


# D10 - D4 rising 0.2 dB a code from -1.45 dB at code 0: code 7 is at -0.05 dB, code 8 at +0.15 dB, so 7 wins.
RISING = [-1.45 + 0.2 * c for c in CODES]


def test_law_known_answer():
    # 1 mV of rise is 10 log10(1e-3) = -30 dB; 10 mV is -20 dB. A factor 2 in the law (20 log10) would
    # give -60 dB, a swapped subtraction no value at all.
    assert law_db(0.501, 0.500) == pytest.approx(-30.0, abs=1e-9)
    assert law_db(0.010, 0.0) == pytest.approx(-20.0, abs=1e-9)
    assert law_db(1, 0) == 0.0  # ints are readings too


def test_law_is_power_law_of_rise():
    # twice the rise is +3.0103 dB (power), not +6.02 dB (amplitude)
    assert law_db(0.3 + 2e-3, 0.3) - law_db(0.3 + 1e-3, 0.3) == pytest.approx(10 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("v_on, v_off", [(0.5, 0.5), (0.499, 0.5), (-1e-3, 0.0)])
def test_law_refuses_no_rise(v_on, v_off):
    with pytest.raises(TrimError):
        law_db(v_on, v_off)


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), -float("inf"), "0.5", True])
def test_law_refuses_garbled_reading(bad):
    with pytest.raises(TrimError):
        law_db(bad, 0.1)
    with pytest.raises(TrimError):
        law_db(0.5, bad)


def test_difference_known_answer():
    # 4 GHz rise 20 mV (-16.99 dB), 10 GHz rise 10 mV (-20 dB): D10 - D4 = -3.0103 dB; swapped tones +3.01
    r = {"off": 0.1, "4g": 0.12, "10g": 0.11}
    assert difference_db(r) == pytest.approx(-10 * math.log10(2), abs=1e-9)


def test_known_readings_give_known_code():
    code, diffs = choose(table_from(RISING))
    assert code == 7
    assert diffs[7] == pytest.approx(-0.05, abs=1e-9)
    assert diffs[0] == pytest.approx(-1.45, abs=1e-9)
    assert diffs[15] == pytest.approx(1.55, abs=1e-9)


def test_best_at_low_code_and_its_mirror_at_high_code():
    # Best at code 2 (+0.03 dB); the mirror has the same values over the codes in reverse: best at 13.
    low_best = [abs(c - 2) * 0.3 + 0.03 for c in CODES]
    high_best = low_best[::-1]
    assert choose(table_from(low_best))[0] == 2
    assert choose(table_from(high_best))[0] == 13
    # the same with the sign of D10 - D4 flipped: |D10 - D4| is what is minimised
    assert choose(table_from([-d for d in low_best]))[0] == 2
    assert choose(table_from([-d for d in high_best]))[0] == 13


def test_two_unequal_candidates_both_orders():
    # Two near-zero codes, 4 (+0.10 dB) and 11 (-0.05 dB): 11 wins; swapped, 4 wins.
    base = [2.0] * 16
    a = list(base)
    a[4], a[11] = 0.10, -0.05
    b = list(base)
    b[4], b[11] = -0.05, 0.10
    assert choose(table_from(a))[0] == 11
    assert choose(table_from(b))[0] == 4


@pytest.mark.parametrize("first, second", [(0.2, -0.2), (-0.2, 0.2)])
def test_tie_takes_lower_code(first, second):
    # equal |D10 - D4| at codes 5 and 9 (first at 5, second at 9), every other code 1 dB: code 5 wins.
    # The 4 and 10 GHz readings of one code are the other's swapped, so |D10 - D4| is equal in floating point.
    t = table_from([1.0] * 16)
    lo, hi = 0.01, 0.01 * 10 ** (0.2 / 10)
    t[5] = {"off": 0.0, "4g": lo, "10g": hi} if first > 0 else {"off": 0.0, "4g": hi, "10g": lo}
    t[9] = {"off": 0.0, "4g": hi, "10g": lo} if second < 0 else {"off": 0.0, "4g": lo, "10g": hi}
    assert difference_db(t[5]) == pytest.approx(first, abs=1e-9)
    assert difference_db(t[9]) == pytest.approx(second, abs=1e-9)
    assert abs(difference_db(t[5])) == abs(difference_db(t[9]))
    assert choose(t)[0] == 5


def test_trim_runs_reader_over_every_code_and_tone():
    seen = []

    def reader(code, tone):
        seen.append((code, tone))
        return readings(RISING[code])[tone]

    code, diffs = trim(reader)
    assert code == 7
    assert sorted(seen) == sorted((c, t) for c in CODES for t in TONES)


def test_missing_code_fails():
    t = table_from(RISING)
    del t[12]
    with pytest.raises(TrimError, match="12"):
        choose(t)


def test_unknown_code_fails():
    t = table_from(RISING)
    t[16] = readings(0.0)
    with pytest.raises(TrimError, match="16"):
        choose(t)


@pytest.mark.parametrize("tone", TONES)
def test_missing_tone_fails(tone):
    t = table_from(RISING)
    del t[3][tone]
    with pytest.raises(TrimError, match="code 3"):
        choose(t)


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf")])
@pytest.mark.parametrize("tone", TONES)
def test_garbled_reading_fails(bad, tone):
    t = table_from(RISING)
    t[6][tone] = bad
    with pytest.raises(TrimError, match="code 6"):
        choose(t)


@pytest.mark.parametrize("tone", ["4g", "10g"])
@pytest.mark.parametrize("offset", [0.0, -1e-3])
def test_tone_on_not_above_off_fails(tone, offset):
    t = table_from(RISING)
    t[9][tone] = t[9]["off"] + offset
    with pytest.raises(TrimError, match="code 9"):
        choose(t)


def test_reader_returning_none_fails():
    with pytest.raises(TrimError):
        trim(lambda code, tone: None if (code, tone) == (15, "10g") else readings(RISING[code])[tone])
