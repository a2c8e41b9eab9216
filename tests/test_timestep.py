"""Time-step error of ngspice's trapezoidal transient on a known RLC (design review R6).

The network: 50 ohm source, series L = 2 nH, shunt C = 0.26 pF with a 200 ohm load: resonant near 7 GHz
(1/(2 pi sqrt(LC)) = 6.98 GHz), |H| falls 3.6 dB from 4 to 10 GHz and ~1.7 dB/GHz at 10 GHz. The
transient output amplitude ratio A(10 GHz)/A(4 GHz) is compared with |H(10)|/|H(4)| from .ac.
Trap reads a tone at w as the continuous network at (2/h) tan(w h/2): a 0.033 % shift at 10 GHz for a
1 ps step (~0.006 dB here), 0.53 % for 4 ps (~0.09 dB). The poles decay at 2.2e10/s (45 ps): 3 ns
is steady, and the last 1 ns (4 and 10 whole periods) is fitted.
"""

import math

import numpy as np
import pytest

from rfsim import spice
from rfsim.waveform import amplitude

DECK = """* known RLC for the time-step test
.param f=4g
V1 in 0 dc 0 ac 1 sin(0 1 {{f}})
Rs in a 50
L1 a out 2n
C1 out 0 0.26p
RL out 0 200
.options method=trap
.control
set num_threads=1
ac lin 7 4g 10g
wrdata ac.txt v(out)
alterparam f=4g
reset
tran {step} 3n 0 {step}
wrdata tran4.txt v(out)
alterparam f=10g
reset
tran {step} 3n 0 {step}
wrdata tran10.txt v(out)
.endc
.end
"""


def h_formula(f_hz):
    w = 2 * math.pi * np.asarray(f_hz, float)
    zp = 1 / (1 / 200 + 1j * w * 0.26e-12)
    return zp / (50 + 1j * w * 2e-9 + zp)


def trap_warped(f_hz, h):
    """The frequency at which trap with step h shows the continuous network's response to a tone at f_hz."""
    return math.tan(math.pi * f_hz * h) / (math.pi * h)


def run(tmp_path, step):
    folder = tmp_path / step
    folder.mkdir()
    deck = folder / "rlc.sp"
    deck.write_text(DECK.format(step=step))
    spice.run_deck(deck, folder, minutes=2, kit=False)
    ac = np.loadtxt(folder / "ac.txt", ndmin=2)
    h = ac[:, 1] + 1j * ac[:, 2]
    f = ac[:, 0]
    assert f[0] == pytest.approx(4e9) and f[-1] == pytest.approx(10e9)
    ac_db = 20 * math.log10(abs(h[-1]) / abs(h[0]))
    amps, steps = {}, {}
    for tone, fz in ((4, 4e9), (10, 10e9)):
        t, v = np.loadtxt(folder / f"tran{tone}.txt", ndmin=2).T
        amps[tone] = amplitude(t[t >= 2e-9], v[t >= 2e-9], fz)
        steps[tone] = float(np.median(np.diff(t[t >= 2e-9])))
    tran_db = 20 * math.log10(amps[10] / amps[4])
    return ac_db, tran_db, steps


def test_network_is_the_known_one(tmp_path):
    # the formula's |H(10)|/|H(4)|; a wrong deck (or .ac read) would not give -3.635 dB
    ac_db, _, _ = run(tmp_path, "1p")
    h = h_formula([4e9, 10e9])
    assert ac_db == pytest.approx(20 * math.log10(abs(h[1]) / abs(h[0])), abs=1e-4)
    assert ac_db == pytest.approx(-3.635, abs=0.01)


def test_one_ps_step_matches_ac(tmp_path):
    ac_db, tran_db, steps = run(tmp_path, "1p")
    assert steps[10] <= 1.0001e-12
    assert abs(tran_db - ac_db) < 0.02, f"transient {tran_db:.4f} dB against .ac {ac_db:.4f} dB"


def test_benches_step_matches_ac(tmp_path):
    # 1.5 ps, the tone transients' step in the trimmed and detector benches and the model's runs
    ac_db, tran_db, steps = run(tmp_path, "1.5p")
    assert steps[10] <= 1.5001e-12
    assert abs(tran_db - ac_db) < 0.02, f"transient {tran_db:.4f} dB against .ac {ac_db:.4f} dB"


def test_four_ps_step_misses(tmp_path):
    ac_db, tran_db, steps = run(tmp_path, "4p")
    assert abs(tran_db - ac_db) > 0.02, (f"4 ps: transient {tran_db:.4f} dB against .ac {ac_db:.4f} dB "
                                         f"(median steps {steps})")
    # and by the amount trap's frequency warping predicts (0.092 dB), within a fifth
    h = h_formula([trap_warped(4e9, 4e-12), trap_warped(10e9, 4e-12)])
    predicted = 20 * math.log10(abs(h[1]) / abs(h[0])) - ac_db
    assert tran_db - ac_db == pytest.approx(predicted, rel=0.2)
