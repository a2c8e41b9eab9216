import math
import numbers
import re
from pathlib import Path

import numpy as np

from rfsim import spice
from rfsim.waveform import tones_fit

R_SOURCE = 50.0

# block run
# Each ideal drive reaches its port through a DC block, so the block keeps its own bias. At 6 GHz the
# 10 nF is 2.7 mohm, which holds the port voltage to the drive's within about 1e-4 at the stage's currents.
DC_BLOCK = "10n"
PORT_ANCHOR = "1g"        # DC path for a port that the block reaches through capacitors alone
MAX_STEP = "1.5p"
# The HBTs' self-heating (about 6 ns for an Nx=10 device in the kit's model) and the NCAP cell's slow
# start set the settling. After 5 ns the stage's third-order currents were 0.8 % high and the NCAP cell's
# did not yet grow as the cube. After 15 ns the stage agrees with a 45 ns run and the cell with a 30 ns
# run within 0.2 %.
SETTLE_S = 15e-9
# ngspice takes a sin source's value at t = 0 for the operating point, which the DC block would then keep
# as an offset at the port. A third source cancels it at t = 0 and ramps to zero. Keep the ramp short,
# because a 1 ns ramp heated the two sides of the stage unequally and left them 3 % apart after 5 ns.
START_RAMP_S = 20e-12
SAVE_MARGIN_S = 20e-12
SLOPE_TOLERANCE = 0.5     # a third-order product must grow by 3 +- this dB per dB of drive
NAME = re.compile(r"^[A-Za-z0-9_]+$")


class LinearityError(ValueError):
    """Input that cannot give a third-order figure, or a block whose products do not grow as the cube."""


# CUBIC

def intercept_amplitude(a1, a3):
    """Peak amplitude of each tone at the input third-order intercept of y = a1 x + a3 x^3."""
    if not (np.isfinite(a1) and np.isfinite(a3)) or a1 == 0 or a3 == 0:
        raise LinearityError(f"a cubic with a1 = {a1} and a3 = {a3} has no finite intercept")

    # intercept of a cubic
    return math.sqrt(4 / 3 * abs(a1 / a3))


def third_order_products(f1, f2):
    """(lower, upper) third-order product frequencies of two tones, given in either order."""
    for f in (f1, f2):
        if not (isinstance(f, numbers.Real) and math.isfinite(f) and f > 0):
            raise LinearityError(f"a tone frequency must be a positive number, not {f!r}")
    if f1 == f2:
        raise LinearityError(f"the two tones are at the same frequency ({f1} Hz)")
    low, high = sorted((float(f1), float(f2)))
    if 2 * low - high <= 0:
        raise LinearityError(f"tones at {low:.4g} and {high:.4g} Hz put the lower product at or below DC")

    # two-tone products
    return 2 * low - high, 2 * high - low


def intercept_from_products(amplitude, fundamental, product):
    """Per-tone input amplitude (units of amplitude) at which the product, extrapolated at 3 dB/dB, equals the
    fundamental; fundamental and product are read at the same output for the input amplitude given."""
    if not all(np.isfinite(x) for x in (amplitude, fundamental, product)):
        raise LinearityError("amplitude, fundamental and product must be finite")
    if amplitude <= 0 or fundamental == 0 or product == 0:
        raise LinearityError(f"no intercept from amplitude {amplitude}, fundamental {fundamental}, "
                             f"product {product}")

    # one-point intercept
    return amplitude * math.sqrt(abs(fundamental) / abs(product))


def available_power_dbm(emf_peak, r_source=R_SOURCE):
    """Available power of a source of peak EMF emf_peak (V) behind r_source, in dBm."""
    if not (np.isfinite(emf_peak) and emf_peak > 0 and r_source > 0):
        raise LinearityError(f"no available power for a {emf_peak} V EMF behind {r_source} ohm")

    # available power
    watts = emf_peak ** 2 / (8 * r_source)
    return 10 * math.log10(watts / 1e-3)


def emf_amplitude(power_dbm, r_source=R_SOURCE):
    """Peak EMF (V) of a source behind r_source with power_dbm available."""
    if not (np.isfinite(power_dbm) and r_source > 0):
        raise LinearityError(f"no EMF for {power_dbm} dBm behind {r_source} ohm")
    return math.sqrt(8 * r_source * 1e-3 * 10 ** (power_dbm / 10))


# BLOCK RUNS

def fitted_frequencies(f1, f2):
    """The four frequencies that are read, then the other strong ones that are fitted with them."""
    lower, upper = third_order_products(f1, f2)
    read = [float(f1), float(f2), lower, upper]
    others = {abs(m * f1 + n * f2) for m in range(-3, 4) for n in range(-3, 4) if 0 < abs(m) + abs(n) <= 3}
    others |= {3 * f1 - 2 * f2, 3 * f2 - 2 * f1}
    spacing = abs(f2 - f1) / 2
    return read, sorted(f for f in others if f > 0 and min(abs(f - r) for r in read) > spacing)


def sine_source(name, plus, minus, phasor, f):
    # ngspice's sin is VA sin(w t + phase), phase in degrees, so Re(P exp(j w t)) takes arg(P) + 90
    phase = math.degrees(np.angle(phasor)) + 90
    return f"{name} {plus} {minus} dc 0 sin(0 {abs(phasor):.12g} {f:.12g} 0 0 {phase:.12g})"


def _read(path, ports, freqs, window_s):
    columns = [f"{kind}_{port}" for port in ports for kind in ("v", "i")]
    data = spice.read_wrdata(path, columns)
    t = data["scale"]
    voltages = {port: tones_fit(t, data[f"v_{port}"], freqs, window_s) for port in ports}
    # i(vmtc) is the current into the source's + terminal, which faces the block, so the block draws -i
    currents = {port: {f: -x for f, x in tones_fit(t, data[f"i_{port}"], freqs, window_s).items()}
                for port in ports}
    return voltages, currents


def block_spectrum(name, body, ports, drive, fit_hz, window_s, folder, header=None, settle_s=SETTLE_S):
    """({port: {f: V}}, {port: {f: I}}) of a block whose ports are driven by ideal sums of tones.

    drive: {port: {f: phasor}} (volts, V(t) = Re(P exp(j 2 pi f t))); fit_hz: every frequency read, the
    drive's and the products' (window_s must hold whole periods of each). A current flows from the drive
    into the block. Note that the DC block holds each port's DC for microseconds, so a DC shift that the
    signal would cause at a port is held off in the run."""
    if not (isinstance(name, str) and NAME.match(name)):
        raise LinearityError(f"the run name {name!r} must be a plain word")
    ports = list(ports)
    if set(ports) != set(drive):
        raise LinearityError(f"drive given for {sorted(drive)}, ports are {sorted(ports)}")
    for port in ports:
        if not (isinstance(port, str) and NAME.match(port)):
            raise LinearityError(f"port {port!r} is not a plain node name")
        for f, phasor in drive[port].items():
            if not (math.isfinite(f) and f > 0 and math.isfinite(abs(complex(phasor)))):
                raise LinearityError(f"port {port}: a drive of {phasor!r} at {f!r} Hz")
    fit_hz = sorted({float(f) for f in fit_hz} | {float(f) for port in ports for f in drive[port]})
    for f in fit_hz:
        periods = f * window_s
        if abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
            raise LinearityError(f"{f:.6g} Hz does not fit whole periods into {window_s:.4g} s")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # drives
    lines = [body if isinstance(body, str) else "\n".join(body), "", "* MANY-TONE DRIVES"]
    for k, port in enumerate(ports, 1):
        node = "0"
        start = 0.0
        for n, (f, phasor) in enumerate(sorted(drive[port].items())):
            lines.append(sine_source(f"vmt{k}_{n}", f"mt{k}_{n}", node, complex(phasor), f))
            node = f"mt{k}_{n}"
            start += complex(phasor).real
        lines += [f"vmtc_{k} mtc_{k} {node} dc 0 pwl(0 {-start:.12g} {START_RAMP_S:.12g} 0)",
                  f"cmt_{k} mtc_{k} {port} {DC_BLOCK}", f"rmt_{k} {port} 0 {PORT_ANCHOR}"]
    saved = " ".join(f"{port} vmtc_{k}#branch" for k, port in enumerate(ports, 1))
    written = " ".join(f"v({port}) i(vmtc_{k})" for k, port in enumerate(ports, 1))
    lines += ["", ".options method=trap", ".control", "set num_threads=1", f"save {saved}",
              f"tran {MAX_STEP} {settle_s + window_s:.12g} {settle_s - SAVE_MARGIN_S:.12g} {MAX_STEP}",
              f"wrdata {name}.txt {written}", ".endc"]
    spice.run(name, "\n".join(lines), folder, load=False, header=header, whole=False)
    return _read(folder / f"{name}.txt", ports, fit_hz, window_s)


def third_order_slope(low, high, levels_dbm):
    """dB per dB of a third-order product between two drive levels (low and high: its magnitudes). A product
    that does not grow at 3 +- SLOPE_TOLERANCE is not third order and raises."""
    if not (low > 0 and high > 0 and math.isfinite(low) and math.isfinite(high)):
        raise LinearityError(f"third-order products of {low!r} and {high!r}: no slope")
    step = levels_dbm[1] - levels_dbm[0]
    if not (math.isfinite(step) and step > 0):
        raise LinearityError(f"drive levels {levels_dbm!r} do not rise")
    slope = 20 * math.log10(high / low) / step
    if abs(slope - 3) > SLOPE_TOLERANCE:
        raise LinearityError(f"the third-order product grows at {slope:.2f} dB/dB between {levels_dbm[0]:g} and "
                             f"{levels_dbm[1]:g} dBm, not 3 +- {SLOPE_TOLERANCE}: the drive is too strong for a "
                             f"weakly nonlinear solution, or too weak for the simulator's accuracy")
    return slope


# COMPRESSION

def p1db_from_sweep(gains):
    """The input level at which the gain is 1 dB under its value at the weakest level (linear between
    levels); None if the sweep never compresses by 1 dB. gains: {level in dBm: gain in dB}, any order."""
    if len(gains) < 2 or not all(math.isfinite(p) and math.isfinite(g) for p, g in gains.items()):
        raise LinearityError(f"a compression sweep needs two or more finite levels, not {gains!r}")
    levels = sorted(gains)
    drop = [gains[levels[0]] - gains[p] for p in levels]

    # first 1 dB crossing
    for (p0, d0), (p1, d1) in zip(zip(levels, drop), zip(levels[1:], drop[1:])):
        if d0 < 1.0 <= d1:
            return p0 + (1.0 - d0) * (p1 - p0) / (d1 - d0)
    return None
