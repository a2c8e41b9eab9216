import math
import numbers
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import reduce
from pathlib import Path

import numpy as np

from rfsim import spice
from rfsim.waveform import tones_fit

R_SOURCE = 50.0
ONE_DB = 10 ** (-1 / 20)

# block run
# Each ideal drive reaches its port through a DC block, so the block keeps its own bias. At 6 GHz the
# 10 nF is 2.7 mohm, which holds the port voltage to the drive's within about 1e-4 at the stage's currents.
DC_BLOCK = "10n"
PORT_ANCHOR = "1g"        # DC path for a port that the block reaches through capacitors alone
MAX_STEP = "1p"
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
LONGEST_WINDOW_S = 100e-9
DRIVE_TOLERANCE = 0.01    # port voltage read back against the phasor asked, relative to the largest drive
SLOPE_TOLERANCE = 0.5     # a third-order product must grow by 3 +- this dB per dB of drive
SLOPE_CHECK_SHARE = 0.1   # products below this share of the block's largest are too weak to judge
NAME = re.compile(r"^[A-Za-z0-9_]+$")


class LinearityError(ValueError):
    """Input that cannot give a third-order figure, or a block whose products do not grow as the cube."""


class NoCompression(LinearityError):
    """The cubic's gain never falls by 1 dB (it expands, or its phase turns faster than it compresses)."""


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


def p1db_amplitude(ratio):
    """Single-tone input amplitude at which the gain of y = a1 (x + ratio x^3) is 1 dB down; ratio = a3/a1,
    complex. Raises NoCompression when no amplitude gets there."""
    ratio = complex(ratio)
    if not (math.isfinite(ratio.real) and math.isfinite(ratio.imag)):
        raise LinearityError(f"the ratio a3/a1 must be finite, not {ratio}")

    # gain of a cubic
    # |1 + c x| = g with c = (3/4) ratio and x = A^2, so |c|^2 x^2 + 2 Re(c) x + 1 - g^2 = 0
    c = 0.75 * ratio
    if c.real >= 0:
        raise NoCompression(f"a3/a1 = {ratio:.4g}: the gain never falls, so there is no 1 dB compression")
    discriminant = c.real ** 2 - abs(c) ** 2 * (1 - ONE_DB ** 2)
    if discriminant < 0:
        least_db = 10 * math.log10(1 - c.real ** 2 / abs(c) ** 2)
        raise NoCompression(f"a3/a1 = {ratio:.4g}: the gain falls by {-least_db:.3f} dB at most, so there is "
                            f"no 1 dB compression")

    # smaller root, in the form that does not cancel
    return math.sqrt((1 - ONE_DB ** 2) / (-c.real + math.sqrt(discriminant)))


# BLOCK RUN

@dataclass(frozen=True)
class BlockProducts:
    """A block's response to a two-tone drive at its ports, at the drive as given.

    currents and voltages: {port: {frequency: complex}} at f1, f2, lower and upper, with the phasor
    convention x(t) = Re(X exp(j 2 pi f t)) and t = 0 at the start of the transient. A current is the one
    flowing from the drive into the block. slopes: {(port, frequency): dB per dB} of each third-order
    current between the two levels; slope: that of the block's largest third-order current."""
    f1: float
    f2: float
    lower: float
    upper: float
    currents: dict
    voltages: dict
    slopes: dict
    slope: float
    seconds: float


def common_period(freqs_hz):
    """Shortest time (s) that holds a whole number of periods of every frequency (whole Hz)."""
    whole = [round(f) for f in freqs_hz]
    if any(w <= 0 or abs(w - f) > 1e-9 * f for w, f in zip(whole, freqs_hz)):
        raise LinearityError(f"tone frequencies must be whole hertz, not {list(freqs_hz)}")
    return 1 / reduce(math.gcd, whole)


def fitted_frequencies(f1, f2):
    """The four frequencies that are read, then the other strong ones that are fitted with them."""
    lower, upper = third_order_products(f1, f2)
    read = [float(f1), float(f2), lower, upper]
    others = {abs(m * f1 + n * f2) for m in range(-3, 4) for n in range(-3, 4) if 0 < abs(m) + abs(n) <= 3}
    others |= {3 * f1 - 2 * f2, 3 * f2 - 2 * f1}
    spacing = abs(f2 - f1) / 2
    return read, sorted(f for f in others if f > 0 and min(abs(f - r) for r in read) > spacing)


def _check_drive(ports, phasors, level_ratio):
    if isinstance(ports, str) or not ports:
        raise LinearityError("ports must be a list of node names")
    ports = list(ports)
    for port in ports:
        if not (isinstance(port, str) and NAME.match(port)):
            raise LinearityError(f"port {port!r} is not a plain node name")
    if len(set(ports)) != len(ports):
        raise LinearityError(f"a port is listed twice in {ports}")
    missing = [port for port in ports if port not in phasors]
    extra = [port for port in phasors if port not in ports]
    if missing or extra:
        raise LinearityError(f"phasors missing for {missing}, given for ports not listed {extra}")
    drive = {}
    for port in ports:
        try:
            pair = tuple(complex(p) for p in phasors[port])
        except (TypeError, ValueError):
            raise LinearityError(f"port {port}: the phasors must be a pair of numbers, "
                                 f"not {phasors[port]!r}") from None
        if len(pair) != 2 or not all(math.isfinite(p.real) and math.isfinite(p.imag) for p in pair):
            raise LinearityError(f"port {port}: the phasors must be two finite numbers, not {phasors[port]!r}")
        drive[port] = pair
    if not any(abs(p) > 0 for pair in drive.values() for p in pair):
        raise LinearityError("every drive phasor is zero")
    if not (isinstance(level_ratio, numbers.Real) and math.isfinite(level_ratio) and level_ratio > 1):
        raise LinearityError(f"level_ratio must be a number above 1, not {level_ratio!r}")
    return ports, drive


def _sine(name, plus, minus, phasor, f):
    # ngspice's sin is VA sin(w t + phase), phase in degrees, so Re(P exp(j w t)) takes arg(P) + 90
    phase = math.degrees(np.angle(phasor)) + 90
    return f"{name} {plus} {minus} dc 0 sin(0 {abs(phasor):.12g} {f:.12g} 0 0 {phase:.12g})"


def _deck(tag, body, ports, drive, scale, f1, f2, settle_s, window_s):
    lines = [body, "", "* TWO-TONE DRIVES",
             "* Each port is driven through a DC block and held by 1 Gohm, so the block keeps its own bias."]
    for k, port in enumerate(ports, 1):
        p1, p2 = (scale * p for p in drive[port])
        lines += [_sine(f"vim3a_{k}", f"im3a_{k}", "0", p1, f1),
                  _sine(f"vim3b_{k}", f"im3b_{k}", f"im3a_{k}", p2, f2),
                  f"vim3c_{k} im3c_{k} im3b_{k} dc 0 pwl(0 {-(p1 + p2).real:.12g} {START_RAMP_S:.12g} 0)",
                  f"cim3_{k} im3c_{k} {port} {DC_BLOCK}",
                  f"rim3_{k} {port} 0 {PORT_ANCHOR}"]
    saved = " ".join(f"{port} vim3c_{k}#branch" for k, port in enumerate(ports, 1))
    written = " ".join(f"v({port}) i(vim3c_{k})" for k, port in enumerate(ports, 1))
    return "\n".join(lines + [
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        # saved from a little before the window, so that the record holds the whole window
        f"tran {MAX_STEP} {settle_s + window_s:.12g} {settle_s - SAVE_MARGIN_S:.12g} {MAX_STEP}",
        f"wrdata {tag}.txt {written}",
        ".endc"])


def _read(path, ports, freqs, window_s):
    columns = [f"{kind}_{port}" for port in ports for kind in ("v", "i")]
    data = spice.read_wrdata(path, columns)
    t = data["scale"]
    voltages = {port: tones_fit(t, data[f"v_{port}"], freqs, window_s) for port in ports}
    # i(vim3c) is the current into the source's + terminal, which faces the block, so the block draws -i
    currents = {port: {f: -x for f, x in tones_fit(t, data[f"i_{port}"], freqs, window_s).items()}
                for port in ports}
    return voltages, currents


def block_im3(name, body, ports, phasors, f1, f2, folder, header=None, level_ratio=2.0, settle_s=SETTLE_S):
    """BlockProducts of a block driven at its ports by ideal two-tone voltages.

    body: the block's instance lines with its supplies; the deck loads the models and leaf cells for them.
    phasors: {port: (V at f1, V at f2)}, complex volts, V(t) = Re(P exp(j 2 pi f t)). Each port is driven
    through a DC block and held to ground by 1 Gohm, so the block keeps its own bias. The drive is run
    as given and scaled by level_ratio, as two ngspice runs at once (one thread each), and every
    third-order current of at least SLOPE_CHECK_SHARE of the block's largest must grow at 3 dB/dB between
    them, or LinearityError is raised. The currents are fitted over one common period of the tones
    (10 ns for 6.0 and 6.1 GHz) after settle_s.
    """
    if not (isinstance(name, str) and NAME.match(name)):
        raise LinearityError(f"the run name {name!r} must be a plain word")
    ports, drive = _check_drive(ports, phasors, level_ratio)
    read, others = fitted_frequencies(f1, f2)
    lower, upper = read[2], read[3]
    window_s = common_period([f1, f2])
    if window_s > LONGEST_WINDOW_S:
        raise LinearityError(f"tones at {f1:.6g} and {f2:.6g} Hz repeat only every {window_s:.3g} s, longer "
                             f"than {LONGEST_WINDOW_S:.3g} s")
    if not (isinstance(settle_s, numbers.Real) and math.isfinite(settle_s) and settle_s >= START_RAMP_S):
        raise LinearityError(f"settle_s must be at least the start ramp ({START_RAMP_S} s), not {settle_s!r}")
    body = body if isinstance(body, str) else "\n".join(body)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # two levels
    began = time.monotonic()
    levels = {"low": 1.0, "high": float(level_ratio)}

    def simulate(level):
        tag = f"{name}_{level}"
        deck = _deck(tag, body, ports, drive, levels[level], f1, f2, settle_s, window_s)
        spice.run(tag, deck, folder, load=False, header=header, whole=False)
        return _read(folder / f"{tag}.txt", ports, read + others, window_s)

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(levels, pool.map(simulate, levels)))
    seconds = time.monotonic() - began

    # drive read back
    largest = max(abs(p) for pair in drive.values() for p in pair)
    for level, scale in levels.items():
        voltages = runs[level][0]
        for port in ports:
            for f, asked in zip((f1, f2), drive[port]):
                got = voltages[port][float(f)]
                if abs(got - scale * asked) > DRIVE_TOLERANCE * scale * largest:
                    raise LinearityError(f"{name}, {level} level: port {port} reads {got:.4g} V at {f:.4g} Hz, "
                                         f"not the {scale * asked:.4g} V driven")

    # third-order slope
    low, high = runs["low"][1], runs["high"][1]
    strongest = max(abs(low[port][f]) for port in ports for f in (lower, upper))
    if strongest == 0:
        raise LinearityError(f"{name}: the block draws no third-order current")
    slopes = {}
    for port in ports:
        for f in (lower, upper):
            if low[port][f] == 0 or high[port][f] == 0:
                slopes[port, f] = float("nan")
            else:
                slopes[port, f] = math.log10(abs(high[port][f]) / abs(low[port][f])) / math.log10(level_ratio)
    judged = {key: s for key, s in slopes.items() if abs(low[key[0]][key[1]]) >= SLOPE_CHECK_SHARE * strongest}
    for (port, f), s in judged.items():
        if not abs(s - 3) <= SLOPE_TOLERANCE:
            raise LinearityError(f"{name}: the current at {f:.4g} Hz into {port} grows at {s:.2f} dB/dB between the "
                                 f"two levels, not 3 +- {SLOPE_TOLERANCE}, so it is not a third-order product "
                                 f"(drive too strong for a weakly nonlinear model, or too weak for the "
                                 f"simulator's accuracy)")
    top = max(judged, key=lambda key: abs(low[key[0]][key[1]]))

    keep = (float(f1), float(f2), lower, upper)
    return BlockProducts(
        f1=float(f1), f2=float(f2), lower=lower, upper=upper,
        currents={port: {f: low[port][f] for f in keep} for port in ports},
        voltages={port: {f: runs["low"][0][port][f] for f in keep} for port in ports},
        slopes=slopes, slope=judged[top], seconds=seconds)


# ONE TONE

ONE_TONE_WINDOW_S = 2e-9   # whole periods of every tone on a 0.5 GHz grid


def block_one_tone(name, body, ports, phasors, f_hz, folder, scales, header=None, settle_s=SETTLE_S,
                   map_function=map):
    """{scale: {port: complex current at f_hz}} of a block whose ports are driven by scale * phasors at
    f_hz alone (one run per scale, through map_function). The current flows from the drive into the block,
    the drive and its DC block are those of block_im3."""
    if not (isinstance(name, str) and NAME.match(name)):
        raise LinearityError(f"the run name {name!r} must be a plain word")
    ports, drive = _check_drive(ports, {port: (phasors[port], 0) for port in phasors}, 2.0)
    if not (isinstance(f_hz, (int, float)) and math.isfinite(f_hz) and f_hz > 0):
        raise LinearityError(f"the tone frequency must be a positive number, not {f_hz!r}")
    periods = f_hz * ONE_TONE_WINDOW_S
    if abs(periods - round(periods)) > 1e-6:
        raise LinearityError(f"{f_hz:.6g} Hz does not fit whole periods into {ONE_TONE_WINDOW_S} s")
    scales = [float(scale) for scale in scales]
    if not scales or not all(math.isfinite(scale) and scale > 0 for scale in scales):
        raise LinearityError(f"the drive scales must be positive numbers, not {scales!r}")
    body = body if isinstance(body, str) else "\n".join(body)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def simulate(index):
        tag = f"{name}_{index}"
        deck = _deck(tag, body, ports, drive, scales[index], f_hz, 2 * f_hz, settle_s, ONE_TONE_WINDOW_S)
        spice.run(tag, deck, folder, load=False, header=header, whole=False)
        _, currents = _read(folder / f"{tag}.txt", ports, [f_hz, 2 * f_hz, 3 * f_hz], ONE_TONE_WINDOW_S)
        return {port: currents[port][float(f_hz)] for port in ports}

    return dict(zip(scales, map_function(simulate, range(len(scales)))))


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
