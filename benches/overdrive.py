"""overdrive: recovery from a 0 dBm burst at 5.5 GHz, and the ringing after it, at code 15.

Service state (TEST low, EN high, code 15). A 5.5 GHz tone at -30 dBm available drives RFIN; from
20 to 70 ns it is 0 dBm, then -30 dBm again. The burst starts and ends at zero crossings of the tone
(110 and 385 whole periods), so the source steps no voltage.
  recovery: the time from the burst's end until the envelope (the tone's amplitude fitted over each
            period of v(outp, outn)) stays within 0.5 dB of its level before the burst (12 to 20 ns).
  ringing:  a second run stops the tone at the burst's end; the output's amplitude at any frequency
            (sqrt(2) times its RMS over 2 ns windows) must fall below 1 % (-40 dB) of the small-signal
            output level and stay there, so the NCAP is not left in a sustained oscillation.
A figure that never settles prints its window's length (60 ns after the burst) and counts in
overdrive_unsettled.
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rfsim import spice  # noqa: E402
from rfsim import waveform  # noqa: E402

TONE_HZ = 5.5e9
SMALL = 0.02  # source EMF, V peak: -30 dBm available into 50 ohm
BURST = 0.632  # 0 dBm available
BURST_ON, BURST_OFF = 20e-9, 70e-9
STOP = 130e-9  # 60 ns after the burst: longer than either row's limit, so a miss prints a failing time
REF_SPAN = (12e-9, 20e-9)  # the small-signal level before the burst
TOL_DB = 0.5
RING_WINDOW = 2e-9
RING_LEVEL = 0.01  # of the small-signal output amplitude
MAX_STEP = "4p"


def deck(after):
    """The run: the burst, then the tone at `after` volts EMF (SMALL for recovery, 0 for ringing)."""
    gate = f"((time>={BURST_ON * 1e9:g}n)*(time<{BURST_OFF * 1e9:g}n))"
    before = f"(time<{BURST_ON * 1e9:g}n)"
    late = f"(time>={BURST_OFF * 1e9:g}n)"
    amp = f"({SMALL:g}*{before} + {BURST:g}*{gate} + {after:g}*{late})"
    return "\n".join([
        ".param code=15 test=0 en=1",
        f"bs src 0 v = {amp}*sin(2*pi*{TONE_HZ:g}*time)",
        "rs src rfin 50",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "alterparam code=15", "alterparam test=0", "alterparam en=1", "reset",
        "save outp outn",
        f"tran 1p {STOP * 1e9:g}n 0 {MAX_STEP}",
        "let vd = v(outp)-v(outn)",
        "wrdata overdrive.txt vd",
        ".endc"])


def recovery(t, vd):
    """(small-signal output amplitude, recovery time in s or inf)."""
    times, amps = waveform.envelope(t, vd, TONE_HZ, start=0.0, stop=t[-1])
    ref = amps[(times > REF_SPAN[0]) & (times <= REF_SPAN[1])]
    if ref.size < 10:
        raise waveform.WaveformError(f"{ref.size} periods in the small-signal span")
    level = float(np.mean(ref))
    if not level > 0:
        raise waveform.WaveformError("no tone at the output before the burst")
    return level, waveform.settle_time(times, amps, BURST_OFF, level, TOL_DB)


def ringing(t, vd, level):
    """(decay time in s or inf, the last window's amplitude over the small-signal level in dB)."""
    times, amps = waveform.rms_envelope(t, vd, RING_WINDOW, start=BURST_OFF, stop=t[-1])
    decay = waveform.decay_time(times, amps, BURST_OFF, RING_LEVEL * level)
    return decay, 20 * math.log10(max(amps[-1], 1e-30) / level)


def run(name, after, folder):
    sub = folder / name
    spice.run(name, deck(after), sub, minutes=50)
    data = spice.read_wrdata(sub / "overdrive.txt", ["vd"])
    t = data["scale"].real
    if t[-1] < STOP * (1 - 1e-6):
        raise spice.SimulationError(f"{name}: the transient stopped at {t[-1]:.4g} s")
    return t, data["vd"].real


def main():
    folder = spice.workdir()
    window = STOP - BURST_OFF
    unsettled = 0
    # the two runs at once, one ngspice thread each
    with ThreadPoolExecutor(2) as pool:
        runs = pool.map(lambda job: run(*job, folder), [("overdrive_recovery", SMALL), ("overdrive_ringing", 0.0)])
        (t_rec, vd_rec), (t, vd) = list(runs)
    level, rec = recovery(t_rec, vd_rec)
    if math.isinf(rec):
        unsettled, rec = unsettled + 1, window
    ring, residual_db = ringing(t, vd, level)
    if math.isinf(ring):
        unsettled, ring = unsettled + 1, window
    print(f"small_signal_mv = {level * 1e3:.6g}")
    print(f"recovery_ns = {rec * 1e9:.6g}")
    print(f"ringing_decay_ns = {ring * 1e9:.6g}")
    print(f"ringing_end_db = {residual_db:.6g}")
    print(f"overdrive_unsettled = {unsettled}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError, OSError, ValueError) as error:
        print(f"overdrive: {error}", file=sys.stderr)
        sys.exit(1)
