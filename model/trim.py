"""Production trim of ulu-span: the tester's procedure, the same for the tester, the model and the transistors.

At each code 0 to 15, in the trim state (TEST high), the detector is read with no tone, with a 4 GHz tone and
with a 10 GHz tone; each tone's reading less the tone-off reading at that code is turned into dB by the
detector's fixed law

    D = 10 log10(V_on - V_off)          (square law: V_on - V_off is proportional to the output power)

and the code with the smallest |D(10 GHz) - D(4 GHz)| wins; a tie takes the lower code. The law has no
constant that depends on corner, sample or code.

A reader is any callable reader(code, tone) -> volts, tone one of TONES ("off", "4g", "10g"); it may be a
tester, the model or a transistor simulation (benches/trimmed.py).
"""

from __future__ import annotations

import math

CODES = range(16)
TONES = ("off", "4g", "10g")


class TrimError(ValueError):
    """A reading is missing, not a number, or gives no law value (tone-on at or below tone-off)."""


def law_db(v_on, v_off):
    """The detector's fixed law: 10 log10 of the tone-on reading less the tone-off reading (volts)."""
    for name, value in (("tone-on", v_on), ("tone-off", v_off)):
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TrimError(f"the {name} reading is missing or not a number: {value!r}")
        if not math.isfinite(value):
            raise TrimError(f"the {name} reading is not finite: {value!r}")
    rise = v_on - v_off
    if rise <= 0:
        raise TrimError(f"the tone moves the reading by {rise:.3g} V: no law value (tone-on {v_on:.6g} V, "
                        f"tone-off {v_off:.6g} V)")
    return 10 * math.log10(rise)


def difference_db(readings):
    """{tone: volts} of one code -> D(10 GHz) - D(4 GHz) in dB."""
    for tone in TONES:
        if tone not in readings:
            raise TrimError(f"no {tone} reading")
    off = readings["off"]
    return law_db(readings["10g"], off) - law_db(readings["4g"], off)


def choose(table):
    """{code: {tone: volts}} for every code 0 to 15 -> (code, {code: D10 - D4 in dB})."""
    missing = [code for code in CODES if code not in table]
    if missing:
        raise TrimError(f"no readings at code(s) {missing}")
    extra = sorted(set(table) - set(CODES))
    if extra:
        raise TrimError(f"readings at unknown code(s) {extra}")
    diffs = {}
    for code in CODES:
        try:
            diffs[code] = difference_db(table[code])
        except TrimError as error:
            raise TrimError(f"code {code}: {error}") from None
    best = min(CODES, key=lambda code: (abs(diffs[code]), code))  # equal |D10 - D4|: the lower code
    return best, diffs


def trim(reader):
    """Run the production trim with reader(code, tone) -> volts; returns (code, {code: D10 - D4 in dB})."""
    return choose({code: {tone: reader(code, tone) for tone in TONES} for code in CODES})


# The tone transients of every simulated reader: 1.5 ps keeps trap's frequency warping within
# tests/test_timestep.py's 0.02 dB and takes two thirds of a 1 ps run's time.
TONE_TRANSIENT = "tran 1p 10n 0 1.5p"


def reading_commands(tag):
    """ngspice control lines that print the mean of V(DETP,DETN) from 7 to 10 ns of the last transient as
    reading_<tag>: the reading window of every simulated reader."""
    return ["let vdet = v(detp)-v(detn)", f"meas tran m_{tag} avg vdet from=7n to=10n",
            f"let reading_{tag} = m_{tag}", f"print reading_{tag}", "destroy all"]
