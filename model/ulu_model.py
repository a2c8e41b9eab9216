"""ulu-span as equations: the blocks' own Y-parameters, noise and detector law, cascaded by nodal analysis.

Nodes of the whole amplifier, as the architecture wires them:

    RFIN --L_in, C_in-- P+ ==balun== S+ (INP), S- (INN) == stage == OUTP, OUTN -- 100 ohm
                        P+ --NCAP-- S+
                        P+ --damper-- ground

The source is its Norton form (EMF Vs = 1 behind 50 ohm), so with Z = Y^-1

    V = Z[:, RFIN] / 50
    S21 = 2 (V_OUTP - V_OUTN) sqrt(50/100)      S11 = 2 V_RFIN - 1

A noise current I at node n reaches the output as t_n I, t_n = Z[OUTP, n] - Z[OUTN, n]. A block whose
short-circuit noise currents have the correlation C (at its nodes n) gives t^T C t* at the output; a passive
block at temperature T has C = 2 k T (Y + Y^H). The noise factor is

    F = 1 + sum over blocks of t^T C t*  /  (|t_RFIN|^2 4 k T0 / 50).

The balun is the lumped model of blocks/transformer.sp (model/interwinding.py, scikit-rf) at the corner's
cap_cpara and temperature; the input coil with C_in, the input damper, the NCAP cell and the stage come from their block runs
(model/blocks.py).

The NCAP's lift is S21 at a code less S21 with the cell in another state: REMOVED (its block, coils and all,
not stamped) or TAIL_OFF (in place, its tail carrying no current).
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from model import interwinding, linearity, trim
from model.blocks import GRID_HZ
from rfsim import rf_figures
from rfsim.rf_figures import BAND_HZ, K_BOLTZMANN, T0, Z_LOAD, Z_SOURCE

RFIN, PP, INP, INN, OUTP, OUTN = range(6)
NODES = 6
C_LOAD_BLOCK = 10e-9          # the load's DC block, as in the benches' load
TONE_EMF = 0.02               # V peak: -30 dBm available at RFIN, the trim's test level
TONE_HZ = {"4g": 4e9, "10g": 10e9}
STAGE_NODES = (INP, INN, OUTP, OUTN)
NCAP_NODES = (PP, INP)
BLOCK_PORTS = {"stage": dict(zip(("inp", "inn", "outp", "outn"), STAGE_NODES)),
               "ncap": dict(zip(("x", "y"), NCAP_NODES))}
THIRD_ORDER_ITERATIONS = 3
ON, TAIL_OFF, REMOVED = "on", "tail off", "removed"     # the NCAP cell's states


class ModelError(ValueError):
    """A block result that is missing, of the wrong shape, not finite, or outside the model's tables."""


@dataclass
class Blocks:
    """Every block result the model needs, at one corner."""
    c_in: np.ndarray                 # Y[f, 2, 2] (RFIN, P+) over GRID_HZ
    cap_cpara: float
    temp_c: float
    transformer: interwinding.TransformerValues
    ncap: dict                       # code -> Y[f, 2, 2] (P+, S+) over GRID_HZ
    stage: dict                      # test -> Y[f, 4, 4] (INP, INN, OUTP, OUTN) over GRID_HZ
    wires: dict                      # top-level wire load name -> F
    damper: np.ndarray               # Y[f, 1, 1] (P+ to ground) over GRID_HZ
    ncap_tail_off: np.ndarray        # Y[f, 2, 2] (P+, S+) over GRID_HZ, no tail current
    ncap_noise: dict = field(default_factory=dict)   # code -> C[f, 2, 2] over BAND_HZ
    stage_noise: np.ndarray | None = None            # C[f, 4, 4] over BAND_HZ, service state
    detector: dict = field(default_factory=dict)     # "off" or (tone, amplitude) -> volts

    def __post_init__(self):
        check(self.c_in, "C_in", (len(GRID_HZ), 2, 2))
        check(self.damper, "input damper", (len(GRID_HZ), 1, 1))
        check(self.ncap_tail_off, "NCAP with its tail off", (len(GRID_HZ), 2, 2))
        check(self.stage.get(0), "stage, service state", (len(GRID_HZ), 4, 4))
        check(self.stage.get(1), "stage, trim state", (len(GRID_HZ), 4, 4))
        for code in trim.CODES:
            check(self.ncap.get(code), f"NCAP at code {code}", (len(GRID_HZ), 2, 2))
        for name in ("cwrf", "cwpp", "cwip", "cwin", "cwop", "cwon"):
            if not (name in self.wires and math.isfinite(self.wires[name]) and self.wires[name] >= 0):
                raise ModelError(f"wire load {name}: missing or not a capacitance")
        if not (math.isfinite(self.cap_cpara) and 0.5 < self.cap_cpara < 1.5):
            raise ModelError(f"cap_cpara {self.cap_cpara!r}: not the kit's")
        if not (math.isfinite(self.temp_c) and -60 < self.temp_c < 150):
            raise ModelError(f"temperature {self.temp_c!r} C: not a corner's")


def check(array, name, shape):
    if array is None:
        raise ModelError(f"{name}: missing")
    array = np.asarray(array)
    if array.shape != shape:
        raise ModelError(f"{name}: shape {array.shape}, not {shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name}: holds a non-finite value")
    return array


def stamp(y, nodes, block):
    """Add a block's Y[f, n, n] at the given nodes of the nodal matrix."""
    index = np.array(nodes)
    y[:, index[:, None], index[None, :]] += block


def stamp_branch(y, a, b, admittance):
    stamp(y, [a, b], admittance[:, None, None] * np.array([[1, -1], [-1, 1]]))


def at(f_hz, grid=GRID_HZ):
    """Indices of f_hz on a grid (each within 1 Hz of a grid point)."""
    f_hz = np.atleast_1d(np.asarray(f_hz, float))
    index = np.abs(grid[None, :] - f_hz[:, None]).argmin(axis=1)
    if np.any(np.abs(grid[index] - f_hz) > 1.0):
        raise ModelError("a frequency off the model's grid")
    return index


class Model:
    def __init__(self, blocks: Blocks):
        self.blocks = blocks
        self.temp_k = blocks.temp_c + 273.15
        self.balun = interwinding.lumped_y(GRID_HZ, blocks.transformer, blocks.cap_cpara, blocks.temp_c)

    # LINEAR CASCADE

    def nodal(self, code, test=0, cell=ON):
        """Y[f, 6, 6] of the whole amplifier over GRID_HZ, the source's 50 ohm included, with the NCAP
        cell ON at code, with its TAIL_OFF, or REMOVED."""
        b = self.blocks
        w = 2 * np.pi * GRID_HZ
        y = np.zeros((len(GRID_HZ), NODES, NODES), complex)
        y[:, RFIN, RFIN] += 1 / Z_SOURCE
        stamp(y, [RFIN, PP], b.c_in)
        stamp(y, [PP], b.damper)
        stamp(y, [PP, INP, INN], self.balun)
        if cell == ON:
            stamp(y, list(NCAP_NODES), b.ncap[code])
        elif cell == TAIL_OFF:
            stamp(y, list(NCAP_NODES), b.ncap_tail_off)
        elif cell != REMOVED:
            raise ModelError(f"NCAP state {cell!r}: not {ON!r}, {TAIL_OFF!r} or {REMOVED!r}")
        stamp(y, [INP, INN, OUTP, OUTN], b.stage[test])
        for node, name in ((RFIN, "cwrf"), (PP, "cwpp"), (INP, "cwip"), (INN, "cwin"), (OUTP, "cwop"),
                           (OUTN, "cwon")):
            y[:, node, node] += 1j * w * b.wires[name]
        stamp_branch(y, OUTP, OUTN, 1 / (Z_LOAD + 1 / (1j * w * C_LOAD_BLOCK)))
        return y

    def impedance(self, code, test=0, cell=ON):
        return np.linalg.inv(self.nodal(code, test, cell))

    def s21(self, code, test=0, cell=ON):
        """Mixed-mode S21 over GRID_HZ."""
        return s21(self.impedance(code, test, cell))

    def s11(self, code, test=0):
        return s11(self.impedance(code, test))

    def s21_db(self, code, f_hz, test=0, cell=ON):
        return 20 * np.log10(np.abs(self.s21(code, test, cell)[at(f_hz)]))

    def ncap_lift_db(self, code, f_hz, against=REMOVED):
        """S21 with the NCAP at code less S21 with the cell REMOVED or its TAIL_OFF, service state, dB."""
        if against not in (REMOVED, TAIL_OFF):
            raise ModelError(f"a lift against {against!r}: only against {REMOVED!r} or {TAIL_OFF!r}")
        return self.s21_db(code, f_hz) - self.s21_db(code, f_hz, cell=against)

    # NOISE

    def noise_factor(self, code):
        """F over BAND_HZ in the service state."""
        b = self.blocks
        if b.stage_noise is None or code not in b.ncap_noise:
            raise ModelError(f"no noise of the stage or of the NCAP at code {code}")
        band = at(BAND_HZ)
        passive = [([RFIN, PP], thermal(b.c_in[band], self.temp_k)),
                   ([PP], thermal(b.damper[band], self.temp_k)),
                   ([PP, INP, INN], thermal(self.balun[band], self.temp_k))]
        active = [([PP, INP], check(b.ncap_noise[code], "NCAP noise", (len(BAND_HZ), 2, 2))),
                  ([INP, INN, OUTP, OUTN], check(b.stage_noise, "stage noise", (len(BAND_HZ), 4, 4)))]
        return noise_factor(self.impedance(code)[band], passive + active)

    def nf_avg_db(self, code):
        return float(10 * np.log10(np.mean(self.noise_factor(code))))

    # THIRD ORDER
    # The stage and the NCAP are the nonlinear blocks. Each is run alone with its port voltages imposed
    # (model.blocks.third_order_runner); what it draws beyond its own Y V is its nonlinear current I_nl,
    # which the network sees as -I_nl at those nodes. The node voltages at every mixing frequency are then
    #     V = Z (J_source - I_nl(V)),
    # solved by repeating the block runs from the linear solution, so that the second-order voltages
    # (at f2 - f1, 2 f1, f1 + f2, 2 f2) mix back into the third-order products as they do in the circuit.
    # The drives hold each port's DC, so a one-tone compression is not modelled (doc/model.md).

    def mixing_frequencies(self, f1, f2):
        low, high = sorted((f1, f2))
        lower, upper = linearity.third_order_products(low, high)
        return sorted({low, high, high - low, 2 * low, low + high, 2 * high, lower, upper})

    def large_signal(self, code, tones, freqs, watch, run_blocks, tag="", iterations=THIRD_ORDER_ITERATIONS):
        """Node voltages {f: V[6]} at freqs for source tones {f: EMF volts peak}, and |V(OUTP,OUTN)| at
        the frequency watch after each pass. run_blocks(drive, fit_hz, tag) -> {block: {port: {f: I}}}."""
        freqs = sorted(freqs)
        index = at(freqs)
        z = self.impedance(code)[index]
        y_block = {"stage": self.blocks.stage[0][index], "ncap": self.blocks.ncap[code][index]}
        source = np.zeros((len(freqs), NODES), complex)
        for f, emf in tones.items():
            source[freqs.index(f), RFIN] = emf / Z_SOURCE
        nonlinear = np.zeros_like(source)
        watched = freqs.index(watch)
        passes = []
        for number in range(iterations + 1):
            v = np.einsum("fij,fj->fi", z, source - nonlinear)
            passes.append(abs(v[watched, OUTP] - v[watched, OUTN]))
            if number == iterations:
                return {f: v[k] for k, f in enumerate(freqs)}, passes
            drive = {block: {port: {f: complex(v[k, node]) for k, f in enumerate(freqs)}
                             for port, node in BLOCK_PORTS[block].items()} for block in y_block}
            currents = run_blocks(drive, freqs, f"{tag}{number}")
            nonlinear = np.zeros_like(source)
            for block, ports in BLOCK_PORTS.items():
                nodes = list(ports.values())
                for k, f in enumerate(freqs):
                    measured = np.array([currents[block][port][f] for port in ports])
                    nonlinear[k, nodes] += measured - y_block[block][k] @ v[k, nodes]

    def third_order(self, code, f1, f2, power_dbm, run_blocks, tag="", iterations=THIRD_ORDER_ITERATIONS):
        """large_signal for two tones of power_dbm each (available at RFIN), watching the lower product."""
        emf = linearity.emf_amplitude(power_dbm)
        lower, _ = linearity.third_order_products(f1, f2)
        return self.large_signal(code, {f1: emf, f2: emf}, self.mixing_frequencies(f1, f2), lower, run_blocks,
                                 tag, iterations)

    def iip3_dbm(self, code, voltages, f1, f2, power_dbm):
        """Input IP3 (dBm available at RFIN, each tone) from third_order's node voltages: the worse of the
        lower and the upper product."""
        emf = linearity.emf_amplitude(power_dbm)
        low, high = sorted((f1, f2))
        lower, upper = linearity.third_order_products(low, high)
        out = {f: abs(v[OUTP] - v[OUTN]) for f, v in voltages.items()}
        return linearity.available_power_dbm(min(linearity.intercept_from_products(emf, out[low], out[lower]),
                                                 linearity.intercept_from_products(emf, out[high], out[upper])))

    def output_amplitude(self, code, tone):
        """Peak differential output at the trim's test level, trim state."""
        return TONE_EMF * abs(self.s21(code, test=1)[at(TONE_HZ[tone])][0]) / (2 * math.sqrt(Z_SOURCE / Z_LOAD))

    def detector_shapes(self, code=8):
        """{tone: (u_p, u_n)}: V(OUTP) and V(OUTN) in the trim state for 1 V of V(OUTP,OUTN) at zero phase,
        the drive of the detector's block run."""
        shapes = {}
        for tone, f_hz in TONE_HZ.items():
            v = self.impedance(code, test=1)[at(f_hz)[0], :, RFIN]
            difference = v[OUTP] - v[OUTN]
            shapes[tone] = (complex(v[OUTP] / difference), complex(v[OUTN] / difference))
        return shapes

    def reading(self, code, tone):
        """The detector's reading V(DETP,DETN) at the model's output, from the detector's block run."""
        table = self.blocks.detector
        if "off" not in table:
            raise ModelError("no tone-off reading of the detector")
        if tone == "off":
            return table["off"]
        return detector_reading(table, tone, self.output_amplitude(code, tone))

    def trim(self):
        """The production trim with the model as its reader -> (code, {code: D10 - D4})."""
        return trim.trim(self.reading)

    def detector_error_db(self, code):
        """|(D10 - D4) - (S21(10 GHz) - S21(4 GHz))| at this code, trim state."""
        readings = {tone: self.reading(code, tone) for tone in trim.TONES}
        s21 = self.s21_db(code, [4e9, 10e9], test=1)
        return abs(trim.difference_db(readings) - (s21[1] - s21[0]))


def s21(z):
    """Mixed-mode S21 from Z[f, 6, 6] of the nodal matrix whose source is the Norton form of Vs = 1."""
    return rf_figures.s21((z[:, OUTP, RFIN] - z[:, OUTN, RFIN]) / Z_SOURCE)


def s11(z):
    return rf_figures.s11(z[:, RFIN, RFIN] / Z_SOURCE)


def noise_factor(z, contributions, source=RFIN, outputs=(OUTP, OUTN)):
    """F = 1 + (sum of t^T C t*) / (|t_source|^2 4 k T0 / 50), t_n = Z[OUTP, n] - Z[OUTN, n] (or Z[out, n]
    for a single output); contributions: [(nodes, C[f, n, n])], the short-circuit noise currents' correlation."""
    t = z[:, outputs[0], :] - (z[:, outputs[1], :] if len(outputs) > 1 else 0)
    source_noise = np.abs(t[:, source]) ** 2 * 4 * K_BOLTZMANN * T0 / Z_SOURCE
    total = np.zeros(len(z))
    for nodes, c in contributions:
        tn = t[:, list(nodes)]
        total += np.real(np.einsum("fi,fij,fj->f", tn, c, np.conj(tn)))
    return 1 + total / source_noise


def thermal(y, temp_k):
    """C = 2 k T (Y + Y^H): the short-circuit noise currents of a passive block at temp_k."""
    return 2 * K_BOLTZMANN * temp_k * (y + np.conj(np.swapaxes(y, -1, -2)))


def detector_reading(table, tone, amplitude):
    """The reading at a peak differential amplitude, between the table's amplitudes: log(V - V_off) is
    interpolated linearly in log(amplitude), which holds the square law (slope 2) exactly."""
    points = sorted((key[1], value) for key, value in table.items() if key != "off" and key[0] == tone)
    if len(points) < 2:
        raise ModelError(f"fewer than two detector readings at {tone}")
    amplitudes = np.array([p[0] for p in points])
    rises = np.array([p[1] for p in points]) - table["off"]
    if np.any(rises <= 0) or np.any(np.diff(rises) <= 0):
        raise ModelError(f"the detector's {tone} readings do not rise with the amplitude")
    if not amplitudes[0] <= amplitude <= amplitudes[-1]:
        raise ModelError(f"{amplitude * 1e3:.1f} mV at {tone} lies outside the detector's table "
                         f"({amplitudes[0] * 1e3:.0f} to {amplitudes[-1] * 1e3:.0f} mV)")
    rise = np.exp(np.interp(np.log(amplitude), np.log(amplitudes), np.log(rises)))
    return float(table["off"] + rise)


def detector_shapes(runs):
    """The detector's drive shapes from the other blocks' runs (for model.blocks.run_all)."""
    return Model(blocks_from_runs({**runs, "detector": {}})).detector_shapes()


def blocks_from_runs(runs, transformer=None):
    """Blocks from model.blocks.run_all's results."""
    missing = [name for name in ("top", "input", "damper", "ncap", "ncap_tail_off", "stage") if name not in runs]
    if missing:
        raise ModelError(f"no block run of {', '.join(missing)}")
    c_in, cap_cpara, temp_c, _ = runs["input"]
    (ncap, ncap_noise), (stage, stage_noise) = runs["ncap"], runs["stage"]
    return Blocks(c_in=c_in, cap_cpara=cap_cpara, temp_c=temp_c,
                  transformer=transformer or interwinding.transformer_values(),
                  ncap=ncap, stage=stage, wires=runs["top"].wires, damper=runs["damper"],
                  ncap_tail_off=runs["ncap_tail_off"], ncap_noise=ncap_noise or {},
                  stage_noise=stage_noise, detector=runs.get("detector") or {})
