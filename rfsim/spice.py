"""Runs ngspice for the project's command benches and the model's block simulations.

A command bench is run by the sign-off tool once for each corner and sample with SIGNOFF_HEADER (the
corner's models, temperature, seed and vdd) and SIGNOFF_NETLIST (the cells, schematic or extracted) set;
its decks include both, then the top level and the fixture. Run by hand (neither set), a deck takes the
kit's typical models (benches/hand_tt.sp) and the schematic blocks (benches/blocks.sp), at 27 C.
"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT_INIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
# Lines of an ngspice log that make its results worthless. A "singular matrix" warning on the way to an
# operating point that gmin stepping then reaches is not one of them (a mismatch sample of the stability
# bench met it at the NCAP's cross-coupling node); an operating point that is never reached ends in an
# iteration limit, a failed-solution line or an abort, which are.
FATAL = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"could not find|unable to open|undefined parameter|iteration limit|"
                   r"(op|dc solution|operating point) failed|no convergence", re.I | re.M)


class SimulationError(RuntimeError):
    """ngspice failed, or printed something that voids its results."""


def preamble(load=True, header=None, whole=True):
    """The lines that load models and cells (the sign-off tool's at a corner, else typical ones), the top
    level and the fixture; with load, the 100 ohm output load too. header replaces the sign-off tool's
    header file (the same corner at another temperature or supply). whole=False loads the models and the
    leaf cells alone, for a block run that places its own instances."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if bool(os.environ.get("SIGNOFF_HEADER")) != bool(netlist):
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set together")
    if header and not netlist:
        raise SimulationError("a header of another corner needs the sign-off tool's netlist")
    header = header or os.environ.get("SIGNOFF_HEADER")
    if header:
        lines = [f'.include "{header}"', f'.include "{netlist}"']
    else:
        # the sign-off configuration's [spice] options, so a hand run reads as the sign-off run does
        lines = [f'.include "{ROOT}/benches/hand_tt.sp"', ".param vdd=1.2", ".options reltol=1e-4"]
        lines += [line.replace("../blocks/", f"{ROOT}/blocks/") for line in
                  (ROOT / "benches/blocks.sp").read_text().splitlines() if line.startswith(".include") and "ulu_span" not in line]
    if not whole:
        return "\n".join(lines)
    lines += [f'.include "{ROOT}/blocks/ulu_span.sp"', f'.include "{ROOT}/benches/fixture.sp"']
    return "\n".join(lines + [f'.include "{ROOT}/benches/load.sp"'] * load)


def workdir():
    """The run folder: the sign-off tool's, else build/bench (one run at a time by hand)."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/bench")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(name, body, folder=None, minutes=30, load=True, header=None, whole=True):
    """Run one deck (a title, the preamble, then body), return the log's text. Any failure raises."""
    folder = Path(folder or workdir())
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{preamble(load and whole, header, whole)}\n{body}\n.end\n")
    return run_deck(deck, folder, minutes)


def run_deck(deck, folder, minutes=30, kit=True):
    """Run `ngspice -b deck` in folder, one thread, and return its log (also written to folder/STEM.log).
    kit: the kit's start-up file (models, OSDI) is loaded, unless the sign-off tool has set its own;
    without it a plain deck loads none. Any failure raises SimulationError."""
    deck, folder = Path(deck).resolve(), Path(folder).resolve()  # ngspice runs in folder
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    if not kit:
        env.pop("SPICE_USERINIT_DIR", None)
    elif not os.environ.get("SPICE_USERINIT_DIR"):
        if not (KIT_INIT / ".spiceinit").is_file():
            raise SimulationError(f"{KIT_INIT / '.spiceinit'}: no such file (is PDK_ROOT the kit's parent folder?)")
        env.update(SPICE_USERINIT_DIR=str(KIT_INIT), PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=minutes * 60)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice timed out after {minutes} min on {deck}") from None
    log = done.stdout + done.stderr
    (folder / f"{deck.stem}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if FATAL.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log


def read_wrdata(path, columns):
    """A file that ngspice's wrdata wrote for `columns` vectors: {name: values}, complex where it gave pairs."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"ngspice wrote no {path.name}")
    rows = np.loadtxt(path, ndmin=2)
    if rows.size == 0 or not np.all(np.isfinite(rows)):
        raise SimulationError(f"{path.name} is empty or holds a non-number")
    width = rows.shape[1] // len(columns)
    if width not in (2, 3) or width * len(columns) != rows.shape[1]:
        raise SimulationError(f"{path.name} has {rows.shape[1]} columns, not 2 or 3 for each of {len(columns)} vectors")
    found = {"scale": rows[:, 0]}
    for n, name in enumerate(columns):
        block = rows[:, n * width:(n + 1) * width]
        found[name] = block[:, 1] + 1j * block[:, 2] if width == 3 else block[:, 1]
    return found


def values(log):
    """{name: number} of the 'name = number' lines that meas and print wrote."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", log):
        found[name.lower()] = float(number)
    return found


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text, where):
    """A SPICE value ('15f', '2.5meg', '{26f*cap_cpara}') as a float; where names it in the error."""
    t = text.strip().strip("{}").lower()
    t = re.sub(r"\*\s*cap_cpara$", "", t)  # capacitances are stored at cap_cpara = 1
    m = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", t)
    if not m:
        raise ValueError(f"{where}: cannot read the value '{text}'")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)
