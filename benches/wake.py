"""wake: the time from EN rising to the output's tone within 0.5 dB of its final level, three EN cycles.

A 6 GHz tone at -30 dBm available drives RFIN throughout; TEST is high and the code is 15, the trim's
state. EN rises with a 100 ps edge through the fixture's 100 ohm three times in one transient, each
from another state that EN low leaves:
  cycle 1: from the power-down operating point (a long sleep);
  cycle 2: after 20 ns low, when the mirror's gate line and the stage's bases have not yet discharged
           and the start-up's sense node, without its clear, would still read 'running';
  cycle 3: after 60 ns low, part-way discharged.
Each cycle's wake time runs from EN's 50 % point at the pin until the envelope (the tone's amplitude
fitted over each period of v(outp, outn)) stays within 0.5 dB of the final level. The final level is
the median of the three cycles' levels over the last 10 ns of their windows, so a cycle that never
wakes cannot set its own reference; such a cycle prints its window's length as its time and counts in
wake_unsettled. A cycle whose end level is less than 20 dB over the asleep level (the tone through the
amplifier with EN low, 1 to 5 ns) has not woken, whatever its envelope does, so three cycles that all
fail cannot pass on each other's level.

Printed: wake_ns (the worst cycle), wake1_ns to wake3_ns, wake_sleep_spread_ns (the slower of the
short-sleep cycles less the long-sleep one: a start-up that waits on the state EN low left shows here),
wake_unsettled, wake_on_off_db (the final
level over the asleep level), wake_end_spread_db (how far
the cycles' end levels lie from the final level), wake_overshoot_db (the envelope's peak over the
final level after EN rises: the NCAP's tail and the stage ramp together, and any ringing shows here).
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rfsim import spice  # noqa: E402
from rfsim import waveform  # noqa: E402

TONE_HZ = 6e9
TONE_AMP = "20m"  # source EMF, V peak: -30 dBm available into 50 ohm
TOL_DB = 0.5
# EN rises at RISES and falls at the next edge; each window runs to the next fall (or the end).
# Each window (120 ns) is longer than the wake row's 100 ns, so a cycle that misses it prints a failing time.
RISES = (5e-9, 145e-9, 325e-9)
FALLS = (125e-9, 265e-9)
STOP = 445e-9
MAX_STEP = "8p"  # 21 points a period at 6 GHz
END_SPAN = 10e-9  # the end of a window over which its level is read
ASLEEP_SPAN = (1e-9, RISES[0])  # EN low from the operating point: the tone through the sleeping amplifier
AWAKE_DB = 20.0  # least end level over the asleep level for a cycle that has woken


def deck():
    edges = [RISES[0], FALLS[0], RISES[1], FALLS[1], RISES[2]]
    params = " ".join(f"en_t{k + 1}={t * 1e9:g}n" for k, t in enumerate(edges))
    return "\n".join([
        f".param code=15 test=1 en=0 {params}",
        f"vs src 0 dc 0 sin(0 {TONE_AMP} {TONE_HZ:g})",
        "rs src rfin 50",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "alterparam code=15", "alterparam test=1", "alterparam en=0",
        *(f"alterparam en_t{k + 1}={t * 1e9:g}n" for k, t in enumerate(edges)),
        "reset",
        "save outp outn en vdd",
        f"tran 1p {STOP * 1e9:g}n 0 {MAX_STEP}",
        "let vd = v(outp)-v(outn)",
        "wrdata wake.txt vd v(en) v(vdd)",
        ".endc"])


def rising_crossings(t, v, level):
    """Times where v rises through level, linearly interpolated."""
    below = v < level
    idx = np.nonzero(below[:-1] & ~below[1:])[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def figures(t, vd, ven, vdd):
    """The wake figures from the transient's samples (see the module's text)."""
    crossings = rising_crossings(t, ven, vdd / 2)
    if crossings.size != len(RISES):
        raise waveform.WaveformError(f"EN rises through vdd/2 {crossings.size} times, not {len(RISES)}")
    ends = list(FALLS) + [t[-1]]
    times, amps = waveform.envelope(t, vd, TONE_HZ, start=ASLEEP_SPAN[0], stop=ASLEEP_SPAN[1])
    asleep = float(np.mean(amps))
    envelopes, levels = [], []
    for start, end in zip(crossings, ends):
        times, amps = waveform.envelope(t, vd, TONE_HZ, start=start, stop=end)
        envelopes.append((times, amps))
        tail = amps[times > end - END_SPAN]
        if tail.size < 10:
            raise waveform.WaveformError(f"{tail.size} periods in the last {END_SPAN * 1e9:g} ns of a window")
        levels.append(float(np.mean(tail)))
    final = float(np.median(levels))
    if not final > 0:
        raise waveform.WaveformError("no tone at the output at the end of any window")
    out = {}
    unsettled = 0
    for k, ((times, amps), start, end) in enumerate(zip(envelopes, crossings, ends), 1):
        wake = waveform.settle_time(times, amps, start, final, TOL_DB)
        if math.isinf(wake) or levels[k - 1] < asleep * 10 ** (AWAKE_DB / 20):
            unsettled += 1
            wake = end - start  # never within 0.5 dB in its window: printed as the window's length
        out[f"wake{k}_ns"] = wake * 1e9
    out["wake_ns"] = max(out[f"wake{k}_ns"] for k in range(1, len(RISES) + 1))
    out["wake_sleep_spread_ns"] = max(out[f"wake{k}_ns"] for k in range(2, len(RISES) + 1)) - out["wake1_ns"]
    out["wake_unsettled"] = unsettled
    out["wake_on_off_db"] = 20 * math.log10(final / max(asleep, 1e-30))
    out["wake_end_spread_db"] = max(abs(20 * math.log10(level / final)) for level in levels)
    peak = max(float(np.max(amps)) for _, amps in envelopes)
    out["wake_overshoot_db"] = 20 * math.log10(peak / final)
    return out


def main():
    folder = spice.workdir()
    spice.run("wake", deck(), folder, minutes=50)
    data = spice.read_wrdata(folder / "wake.txt", ["vd", "ven", "vdd"])
    t = data["scale"].real
    if t[-1] < STOP * (1 - 1e-6):
        raise spice.SimulationError(f"the transient stopped at {t[-1]:.4g} s")
    vdd = float(np.median(data["vdd"].real))
    out = figures(t, data["vd"].real, data["ven"].real, vdd)
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError, OSError, ValueError) as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)
