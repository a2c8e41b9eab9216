"""Block simulations behind the model: each block of ulu-span run alone at the run's corner.

Every run goes through rfsim.spice with whole=False, so it loads the sign-off tool's corner header and cell
netlist (the NCAP cell as extracted) or, by hand, the kit's typical models and the schematic blocks. The
blocks are placed here by the model's own wiring, never by blocks/ulu_span.sp's: only element values
(the input coil and C_in, the input damper, the NCAP's and the stage's coils, the wire loads) are read from the
top level, by instance name.

Y-parameters come from ngspice's .sp (its Y_i_j vectors). Noise comes as the correlation matrix of the
short-circuit noise currents at the ports, C_ij = <I_i I_j*> (one-sided, A^2/Hz), read from .noise with
each port shorted by a 0 V source and a current-controlled output for each combination:

    <|I_i|^2>,  <|I_i + I_j|^2> = S_i + S_j + 2 Re C_ij,
    <|I_i + a(-j) I_j|^2> = S_i + a^2 S_j - 2 a Im C_ij,   a = 1/(w C_q),

the quadrature term from I_j driven into a capacitor C_q (its voltage is -j I_j/(w C_q)).
"""

from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import linearity, trim
from rfsim import spice

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "blocks" / "ulu_span.sp"
CODES = range(16)

# 0.1 to 20.2 GHz in 0.1 GHz steps: the band grid, and the second- and third-order products of two tones
# 0.1 GHz apart anywhere in the band
GRID_CARD = "lin 202 0.1g 20.2g"
GRID_HZ = np.linspace(0.1e9, 20.2e9, 202)
BAND_CARD = "lin 61 4g 10g"
C_QUADRATURE = 26.5e-12      # 1/(w C_q) = 1 ohm at 6 GHz
C_BLOCK = "10n"              # DC block of a port whose node is biased inside the block
KIT_RESISTORS = ("rsil", "rppd", "rhigh")
DETECTOR_AMPLITUDES = (0.025, 0.04, 0.06, 0.09, 0.135)   # V peak, differential at OUTP/OUTN
DETECTOR_TONES = {"4g": 4e9, "10g": 10e9}

CONTROL = ["set num_threads=1", "set numdgt=12"]
TWO_TONE_WINDOW_S = 10e-9    # one common period of tones 0.1 GHz apart
LEVELS_DBM = (-25.0, -19.0)  # each tone, available at RFIN: third order, above the simulator's floor
CONVERGED_DB = 0.5           # the product's change in the last pass

# the stage with its coils, its bias block and the detector on its outputs; the DAC output into a stand-in
# diode
STAGE_TEXT = """.param test=0
vdd vdd 0 {vdd}
vtest testpin 0 {test*vdd}
rtest testpin test 100
xs inp inn outp outn vdd 0 i_lna sfp sfqp sfn sfqn slp sln lna_stage
xb vdd 0 i_lna i_dac i_det test vdd bias
xd outp outn detp detn test vdd 0 i_det detector
rdetp detp 0 1meg
rdetn detn 0 1meg
xqdac i_dac i_dac 0 0 npn13G2 Nx=1
"""


NCAP_COILS = ("xlc1", "xlc2", "xle1", "xle2")
STAGE_COILS = {"xslfp": ("sfp", "sfqp"), "xslfn": ("sfn", "sfqn"), "xsllp": ("slp", "outp"),
               "xslln": ("sln", "outn")}


class BlockError(RuntimeError):
    """A block run that failed, or a top level that lacks an element the model needs."""


# ------------------------------------------------------------------------------------------------
# TOP-LEVEL VALUES

@dataclass(frozen=True)
class TopValues:
    c_in: str                 # the input coil and C_in in series, nodes a (RFIN) and b (P+)
    damper: tuple[str, str]   # the input damper's R and C, P+ as node a, ground as 0
    coils: tuple[str, ...]    # the NCAP's four coils, nodes as in the top level
    stage_coils: tuple[str, ...]  # the stage's feedback and load coils, nodes as in the top level
    wires: dict               # wire load name -> farads


def top_values(path=TOP) -> TopValues:
    """C_in, the input damper, the NCAP's and the stage's coils and the wire loads, by instance name, from the
    top level."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such file")
    lines = {}
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if words and not words[0].startswith("*"):
            lines[words[0].lower()] = words
    wire_names = ["cwrf", "cwpp", "cwip", "cwin", "cwop", "cwon"]
    need = ["xlin", "xcin", "xrdp", "xcdp", *NCAP_COILS, *STAGE_COILS, *wire_names]
    missing = [name for name in need if name not in lines]
    if missing:
        raise BlockError(f"{path}: no {', '.join(missing)} in the top level")
    coils = tuple(" ".join(lines[name]) for name in NCAP_COILS)
    stage_coils = tuple(coil_line(lines[name], STAGE_COILS[name], path) for name in STAGE_COILS)
    wires = {name: wire_value(lines[name][3], name) for name in wire_names}
    return TopValues(input_lines(lines["xlin"], lines["xcin"], path), damper_lines(lines["xrdp"], lines["xcdp"], path),
                     coils, stage_coils, wires)


def coil_line(words, nodes, where):
    """A stage coil's instance line, checked to be a coil between the nodes that STAGE_TEXT gives it."""
    if len(words) < 4 or words[3].lower() != "coil":
        raise BlockError(f"{where}: {words[0]} is not a coil")
    if {node.lower() for node in words[1:3]} != set(nodes):
        raise BlockError(f"{where}: {words[0]} is not between {' and '.join(nodes)}")
    return " ".join(words)


def input_lines(coil, capacitor, where):
    """The input coil (xlin, rfin to a middle node) and C_in (xcin, that node to pp) as one block, nodes a
    and b."""
    if len(coil) < 4 or coil[3].lower() != "coil":
        raise BlockError(f"{where}: xlin is not a coil")
    if len(capacitor) < 4 or capacitor[3].lower() != "cap_cmim":
        raise BlockError(f"{where}: xcin is not a cap_cmim")
    if coil[1].lower() != "rfin" or capacitor[2].lower() != "pp" or coil[2].lower() != capacitor[1].lower():
        raise BlockError(f"{where}: xlin and xcin are not in series from rfin to pp")
    return "\n".join([" ".join(["xlin", "a", "m", *coil[3:]]), " ".join(["xcin", "m", "b", *capacitor[3:]])])


def wire_value(text, where):
    try:
        return spice.spice_number(text, where)
    except ValueError as error:
        raise BlockError(str(error)) from None


def damper_lines(resistor, capacitor, where):
    """The input damper's two instance lines as a block of its own: a kit resistor (xrdp) and a cap_cmim
    (xcdp) in series from pp to gnd, renamed to a and 0."""
    if len(resistor) < 5 or resistor[4].lower() not in KIT_RESISTORS:
        raise BlockError(f"{where}: xrdp is not a kit resistor ({', '.join(KIT_RESISTORS)})")
    if len(capacitor) < 4 or capacitor[3].lower() != "cap_cmim":
        raise BlockError(f"{where}: xcdp is not a cap_cmim")
    r_ends = {node.lower() for node in resistor[1:3]}
    c_ends = {node.lower() for node in capacitor[1:3]}
    middle = r_ends & c_ends
    if len(r_ends) != 2 or len(c_ends) != 2 or len(middle) != 1 or (r_ends | c_ends) - middle != {"pp", "gnd"}:
        raise BlockError(f"{where}: xrdp and xcdp are not a series R-C from pp to gnd")
    if resistor[3].lower() != "gnd":
        raise BlockError(f"{where}: the body of xrdp is not on gnd")
    names = {"pp": "a", "gnd": "0", middle.pop(): "m"}
    resistor_nodes = [names[node.lower()] for node in resistor[1:4]]
    capacitor_nodes = [names[node.lower()] for node in capacitor[1:3]]
    return (" ".join([resistor[0], *resistor_nodes, *resistor[4:]]),
            " ".join([capacitor[0], *capacitor_nodes, *capacitor[3:]]))


# ------------------------------------------------------------------------------------------------
# READERS

def y_matrix(path, nports, scale=None):
    """(f, Y[f, n, n]) from a wrdata file of Y_1_1 .. Y_n_n, row-major."""
    names = [f"y{i}{j}" for i in range(nports) for j in range(nports)]
    data = spice.read_wrdata(path, names)
    f = data["scale"].real
    y = np.stack([data[name] for name in names], axis=-1).reshape(len(f), nports, nports)
    if scale is not None and (len(f) != len(scale) or np.max(np.abs(f - scale)) > 1.0):
        raise BlockError(f"{Path(path).name}: not the model's frequency grid")
    return f, y


def y_vectors(nports):
    return " ".join(f"Y_{i}_{j}" for i in range(1, nports + 1) for j in range(1, nports + 1))


def sp_ports(ports, z0=50, dc_block=False):
    """Lines that put an .sp port on each node (DC-blocked where the node is biased inside the block)."""
    lines = []
    for n, node in enumerate(ports, 1):
        if dc_block:
            lines += [f"vsp{n} sp{n} 0 dc 0 ac 1 portnum {n} z0={z0}", f"cspb{n} sp{n} {node} {C_BLOCK}"]
        else:
            lines += [f"vsp{n} {node} 0 dc 0 ac 1 portnum {n} z0={z0}"]
    return lines


# ------------------------------------------------------------------------------------------------
# NOISE CORRELATION

def noise_probes(ports, dc_block=False):
    """Sense sources, one per port, and the outputs whose noise gives the correlation matrix."""
    lines = ["vdn dn 0 dc 0 ac 1", "rdn dn 0 1k noisy=0"]
    outputs = []
    for i, node in enumerate(ports):
        if dc_block:
            lines += [f"vns{i} ns{i} 0 dc 0", f"cnb{i} {node} ns{i} {C_BLOCK}"]
        else:
            lines += [f"vns{i} {node} 0 dc 0"]
        lines += [f"hno{i} no{i} 0 vns{i} 1"]
        outputs.append(("self", i, i, f"no{i}"))
    for j in range(1, len(ports)):
        lines += [f"fnq{j} 0 nq{j} vns{j} 1", f"cnq{j} nq{j} 0 {C_QUADRATURE:.6g}", f"rnq{j} nq{j} 0 1e12 noisy=0"]
    for i in range(len(ports)):
        for j in range(i + 1, len(ports)):
            lines += [f"bns{i}_{j} ns{i}_{j} 0 v=i(vns{i})+i(vns{j})",
                      f"bnr{i}_{j} nr{i}_{j} 0 v=i(vns{i})+v(nq{j})"]
            outputs += [("sum", i, j, f"ns{i}_{j}"), ("quad", i, j, f"nr{i}_{j}")]
    return lines, outputs


def noise_commands(outputs, tag):
    lines = []
    for kind, i, j, node in outputs:
        lines += [f"noise v({node}) vdn {BAND_CARD}", "setplot previous",
                  f"wrdata {tag}_{node}.txt onoise_spectrum", "destroy all"]
    return lines


def noise_correlation(outputs, folder, tag, nports):
    """(f, C[f, n, n]) from the noise spectra that noise_commands wrote (V/sqrt(Hz) of 1 ohm outputs)."""
    spectra = {}
    f = None
    for kind, i, j, node in outputs:
        data = spice.read_wrdata(Path(folder) / f"{tag}_{node}.txt", ["onoise"])
        f = data["scale"].real
        spectra[(kind, i, j)] = np.abs(data["onoise"]) ** 2
    return f, correlation_from_spectra(f, spectra, nports)


def correlation_from_spectra(f, spectra, nports, c_q=C_QUADRATURE):
    """C[f, n, n] from {("self", i, i): S_i, ("sum", i, j): |I_i + I_j|^2, ("quad", i, j): |I_i - j a I_j|^2}."""
    a = 1 / (2 * np.pi * np.asarray(f, float) * c_q)
    c = np.zeros((len(f), nports, nports), complex)
    for i in range(nports):
        c[:, i, i] = spectra[("self", i, i)]
    for i in range(nports):
        for j in range(i + 1, nports):
            s_i, s_j = spectra[("self", i, i)], spectra[("self", j, j)]
            real = (spectra[("sum", i, j)] - s_i - s_j) / 2
            imag = (s_i + a ** 2 * s_j - spectra[("quad", i, j)]) / (2 * a)
            c[:, i, j] = real + 1j * imag
            c[:, j, i] = real - 1j * imag
    return c


# ------------------------------------------------------------------------------------------------
# BLOCK RUNS

def run_input(folder, top: TopValues):
    """The input coil and C_in as a two-port over the grid, with the corner's cap_cpara, temperature (C) and
    supply."""
    folder = Path(folder)
    body = "\n".join([
        top.c_in, *sp_ports(["a", "b"]),
        "vcp cp 0 {cap_cpara}", "rcp cp 0 1k",
        "btemp tc 0 v=temper", "rtc tc 0 1k",
        "vsupply vs 0 {vdd}", "rvs vs 0 1k",
        ".control", *CONTROL, "op",
        "let cap_cpara_value = v(cp)", "let temp_value = v(tc)", "let vdd_value = v(vs)",
        "print cap_cpara_value temp_value vdd_value", "destroy all",
        f"sp {GRID_CARD}", f"wrdata cin.txt {y_vectors(2)}", ".endc"])
    log = spice.run("model_input", body, folder, whole=False)
    found = spice.values(log)
    for name in ("cap_cpara_value", "temp_value", "vdd_value"):
        if name not in found:
            raise BlockError(f"model_input: no {name} in {folder}/model_input.log")
    _, y = y_matrix(folder / "cin.txt", 2, GRID_HZ)
    return y, found["cap_cpara_value"], found["temp_value"], found["vdd_value"]


def run_damper(folder, top: TopValues):
    """The input damper as a one-port from P+ to ground over the grid: Y[f, 1, 1].

    ngspice's .sp wants two ports, so the second sits on a spare resistor of its own and is dropped."""
    folder = Path(folder)
    body = "\n".join([*top.damper, "rspare spare 0 50", *sp_ports(["a", "spare"]), ".control", *CONTROL,
                      f"sp {GRID_CARD}", f"wrdata damper.txt {y_vectors(2)}", ".endc"])
    spice.run("model_damper", body, folder, whole=False)
    return y_matrix(folder / "damper.txt", 2, GRID_HZ)[1][:, :1, :1]


def ncap_text(top: TopValues, code=0):
    """The NCAP cell with its coils and the bias block for its DAC reference, ports x (P+) and y (S+)."""
    return "\n".join([
        f".param code={code}",
        ".param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}",
        ".param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}",
        "vdd vdd 0 {vdd}",
        *[f"vd{n} d{n}s 0 {{bit{n}*vdd}}\nrd{n} d{n}s d{n} 100" for n in range(4)],
        "xn x y nc1 nc2 ne1 ne2 nt vdd 0 i_dac d0 d1 d2 d3 ncap_core",
        *top.coils,
        "xb vdd 0 i_lna i_dac i_det 0 vdd bias",
        *[f"xqlna{n} i_lna i_lna 0 0 npn13G2 Nx=1" for n in range(1, 8)],   # the stage's replica, 7 units
        "rdet i_det 0 1meg"])


def run_ncap(folder, top: TopValues):
    """{code: Y[f, 2, 2]} over the grid and {code: C[f, 2, 2]} over the band, ports x and y."""
    folder = Path(folder)
    probe_lines, outputs = noise_probes(["x", "y"])
    sp_lines = sp_ports(["x", "y"])
    control = [".control", *CONTROL]
    for code in CODES:
        control += [f"alterparam code={code}", "reset", f"sp {GRID_CARD}",
                    f"wrdata ncap_y{code}.txt {y_vectors(2)}", "destroy all"]
    body_sp = "\n".join([ncap_text(top), *sp_lines, *control, ".endc"])
    spice.run("model_ncap_sp", body_sp, folder, whole=False)
    ys = {code: y_matrix(folder / f"ncap_y{code}.txt", 2, GRID_HZ)[1] for code in CODES}
    control = [".options sparse", ".control", *CONTROL]
    for code in CODES:
        control += [f"alterparam code={code}", "reset", *noise_commands(outputs, f"ncap_n{code}")]
    body_noise = "\n".join([ncap_text(top), *probe_lines, *control, ".endc"])
    spice.run("model_ncap_noise", body_noise, folder, whole=False)
    cs = {code: noise_correlation(outputs, folder, f"ncap_n{code}", 2)[1] for code in CODES}
    return ys, cs


# The tail is switched off at its reference: the cell's ibias pin is held at ground, so the mirror, the
# offset device and every bit device have no gate drive and the pair carries no current. The bias block
# has nothing left to feed and is left out, and the bits are at code 0.
NCAP_TAIL_OFF_TEXT = """vdd vdd 0 {vdd}
xn x y nc1 nc2 ne1 ne2 nt vdd 0 0 0 0 0 0 ncap_core
"""


def run_ncap_tail_off(folder, top: TopValues):
    """Y[f, 2, 2] over the grid of the NCAP cell with its coils and its tail off, ports x and y."""
    folder = Path(folder)
    control = [".control", *CONTROL, f"sp {GRID_CARD}", f"wrdata ncap_y_tail_off.txt {y_vectors(2)}", ".endc"]
    body = "\n".join([NCAP_TAIL_OFF_TEXT, *top.coils, *sp_ports(["x", "y"]), *control])
    spice.run("model_ncap_tail_off", body, folder, whole=False)
    return y_matrix(folder / "ncap_y_tail_off.txt", 2, GRID_HZ)[1]


def stage_text(top: TopValues):
    """The stage with its four coils, its bias block and the detector."""
    return "\n".join([STAGE_TEXT, *top.stage_coils])


def run_stage(folder, top: TopValues):
    """Service and trim states' Y[f, 4, 4] over the grid, and the service state's C[f, 4, 4] over the band;
    ports inp, inn, outp, outn."""
    folder = Path(folder)
    text = stage_text(top)
    ports = ["inp", "inn", "outp", "outn"]
    control = [".control", *CONTROL]
    for test in (0, 1):
        control += [f"alterparam test={test}", "reset", f"sp {GRID_CARD}",
                    f"wrdata stage_y{test}.txt {y_vectors(4)}", "destroy all"]
    spice.run("model_stage_sp", "\n".join([text, *sp_ports(ports, dc_block=True), *control, ".endc"]),
              folder, whole=False)
    ys = {test: y_matrix(folder / f"stage_y{test}.txt", 4, GRID_HZ)[1] for test in (0, 1)}
    probe_lines, outputs = noise_probes(ports, dc_block=True)
    control = [".options sparse", ".control", *CONTROL, "alterparam test=0", "reset",
               *noise_commands(outputs, "stage_n")]
    spice.run("model_stage_noise", "\n".join([text, *probe_lines, *control, ".endc"]), folder, whole=False)
    return ys, noise_correlation(outputs, folder, "stage_n", 4)[1]


DETECTOR_TEXT = """vdd vdd 0 {vdd}
vtest test 0 {vdd}
xb vdd 0 i_lna i_dac i_det test vdd bias
xqlna1 i_lna i_lna 0 0 npn13G2 Nx=1
xqlna2 i_lna i_lna 0 0 npn13G2 Nx=1
xqlna3 i_lna i_lna 0 0 npn13G2 Nx=1
xqlna4 i_lna i_lna 0 0 npn13G2 Nx=1
xqlna5 i_lna i_lna 0 0 npn13G2 Nx=1
xqlna6 i_lna i_lna 0 0 npn13G2 Nx=1
xqlna7 i_lna i_lna 0 0 npn13G2 Nx=1
xqdac i_dac i_dac 0 0 npn13G2 Nx=1
xd outp outn detp detn test vdd 0 i_det detector
rdetp detp 0 1meg
rdetn detn 0 1meg

* Driven alone, the detector's readings at reltol 1e-4 carry a bias that grows with the tone's frequency
* (0.07 dB in D10 - D4 at tt), so these transients run at 1e-5.
.options reltol=1e-5 vntol=1e-8 abstol=1e-13
"""


def run_detector(folder, shapes, amplitudes=DETECTOR_AMPLITUDES, map_function=map):
    """The detector's readings V(DETP,DETN) in the trim state: tone off, and at each peak differential
    amplitude at 4 and 10 GHz -> {"off": volts, (tone, amplitude): volts}. shapes: {tone: (u_p, u_n)}, the
    phasors of OUTP and OUTN for a differential amplitude of 1 V, common mode and all, since the detector
    reads a little of the common mode. Each reading is a deck of its own, run through map_function.

    The outputs are driven by ideal sources because the detector's tap is capacitive and its loading is
    held in the stage's run; the readings follow the production trim's window (mean over 7 to 10 ns).
    """
    folder = Path(folder)
    for tone in DETECTOR_TONES:
        u_p, u_n = shapes[tone]
        if abs(abs(u_p - u_n) - 1) > 1e-6:
            raise BlockError(f"the {tone} output shape is not of unit differential amplitude")
    points = [("off", "off", 0.0, 4e9, (1, -1))]
    for tone, f_hz in DETECTOR_TONES.items():
        points += [(f"{tone}_{n}", (tone, amplitude), amplitude, f_hz, shapes[tone])
                   for n, amplitude in enumerate(amplitudes)]
    readings = list(map_function(lambda point: detector_point(folder, *point), points))
    return {key: value for (_, key, _, _, _), value in zip(points, readings)}


def detector_point(folder, tag, key, amplitude, f_hz, shape):
    step = "tran 10p 10n 0 10p" if key == "off" else trim.TONE_TRANSIENT
    drives = [linearity.sine_source(f"v{side}", f"out{side}", "0", amplitude * u, f_hz)
              for side, u in zip("pn", shape)]
    control = [".options method=trap", ".control", *CONTROL, "save detp detn", step, *trim.reading_commands(tag),
               ".endc"]
    log = spice.run(f"model_detector_{tag}", "\n".join([DETECTOR_TEXT, *drives, *control]), folder, whole=False)
    found = spice.values(log)
    if f"reading_{tag}" not in found:
        raise BlockError(f"model_detector: no reading_{tag} in {folder}/model_detector_{tag}.log")
    return found[f"reading_{tag}"]


def run_all(folder, workers=4, shapes=None):
    """Every block run of the model, `workers` ngspice runs at once, each block in its own sub-folder ->
    {"top", "input", "damper", "ncap", "ncap_tail_off", "stage", "detector"}. shapes(runs) -> the detector's output shapes, from the
    model of the other blocks' results (see run_detector)."""
    folder = Path(folder)
    top = top_values()
    for name in ("input", "ncap", "stage", "detector"):
        (folder / name).mkdir(parents=True, exist_ok=True)
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        jobs = {"input": pool.submit(run_input, folder / "input", top),
                "damper": pool.submit(run_damper, folder / "input", top),
                "ncap": pool.submit(run_ncap, folder / "ncap", top),
                "ncap_tail_off": pool.submit(run_ncap_tail_off, folder / "ncap", top),
                "stage": pool.submit(run_stage, folder / "stage", top)}
        runs = {"top": top, **{name: job.result() for name, job in jobs.items()}}
        runs["detector"] = run_detector(folder / "detector", shapes(runs), map_function=pool.map)
        return runs
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def third_order_runner(top: TopValues, code, folder, window_s, map_function=map):
    """A callable for ulu_model.Model.third_order: runs the stage (service state) and the NCAP at code,
    each driven at its ports by the given tones, and returns each block's currents {block: {port: {f: I}}}.
    Each call's runs go to folder under its tag."""
    texts = {"stage": stage_text(top), "ncap": ncap_text(top, code)}

    def run(drive, fit_hz, tag):
        def one(block):
            _, currents = linearity.block_spectrum(f"{block}_{tag}", texts[block], list(drive[block]),
                                                   drive[block], fit_hz, window_s, Path(folder))
            return block, currents
        return dict(map_function(one, list(drive)))
    return run


def iip3(model, code, folder, f1, f2):
    """The model's IIP3 with tones at f1 and f2, from its large-signal solution at the two LEVELS_DBM, run
    at once: (IIP3 in dBm at the lower level, third-order slope between the levels in dB/dB, the last
    pass's change of the product in dB). A slope off 3 or a solution still moving raises."""
    top = top_values()

    def solve(power_dbm):
        tag = f"{f1 / 1e9:g}g_{abs(power_dbm):g}dbm_".replace(".", "p")
        with ThreadPoolExecutor(max_workers=2) as pool:  # the stage and the NCAP at once
            run = third_order_runner(top, code, folder / "im3", TWO_TONE_WINDOW_S, map_function=pool.map)
            return model.third_order(code, f1, f2, power_dbm, run, tag=tag)

    with ThreadPoolExecutor(max_workers=2) as pool:
        (low, low_passes), (_, high_passes) = pool.map(solve, LEVELS_DBM)
    slope = linearity.third_order_slope(low_passes[-1], high_passes[-1], LEVELS_DBM)
    change = abs(20 * np.log10(low_passes[-1] / low_passes[-2]))
    if change > CONVERGED_DB:
        raise linearity.LinearityError(f"the model's third-order product still moved {change:.2f} dB in its "
                                       f"last pass")
    return model.iip3_dbm(code, low, f1, f2, LEVELS_DBM[0]), slope, change
