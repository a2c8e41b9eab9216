"""Touchstone files and ngspice S-parameter tables.

read() loads a Touchstone file through scikit-rf and turns every way it can fail (no file, garbled text,
wrong port count, non-finite data) into one TouchstoneError with a one-line message. write() writes
Touchstone v1 (S, real/imaginary, Hz) with the port order stated in its header. read_wrdata() reads the
table that ngspice's `wrdata` writes after an `sp` analysis (with wr_singlescale and wr_vecnames set).
python -m rfsim.touchstone TABLE NPORTS OUT.sNp [Z0] turns such a table into a Touchstone file.
"""

from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import skrf as rf


class TouchstoneError(Exception):
    """A Touchstone file or an ngspice table that cannot be used."""


def read(path, nports: int | None = None) -> rf.Network:
    """Read a Touchstone file; check its port count when nports is given."""
    p = Path(path)
    if not p.is_file():
        raise TouchstoneError(f"{p}: no such file")
    m = re.search(r"\.s(\d+)p$", p.name, re.IGNORECASE)
    if not m:
        raise TouchstoneError(f"{p}: not a Touchstone name (expected .sNp)")
    try:
        net = rf.Network(str(p))
    except Exception as exc:  # scikit-rf raises many kinds on bad text
        first = str(exc).strip().splitlines()[0] if str(exc).strip() else type(exc).__name__
        raise TouchstoneError(f"{p}: garbled Touchstone file ({first})") from None
    if net.frequency.npoints == 0:
        raise TouchstoneError(f"{p}: garbled Touchstone file (no data)")
    if net.nports != int(m.group(1)):
        raise TouchstoneError(f"{p}: holds {net.nports} ports but is named .s{m.group(1)}p")
    if nports is not None and net.nports != nports:
        raise TouchstoneError(f"{p}: {net.nports} ports where {nports} are needed")
    if not np.all(np.isfinite(net.s)) or not np.all(np.isfinite(net.f)):
        raise TouchstoneError(f"{p}: garbled Touchstone file (non-finite values)")
    if np.any(np.diff(net.f) <= 0):
        raise TouchstoneError(f"{p}: garbled Touchstone file (frequencies not increasing)")
    return net


def write(path, f_hz, s, z0: float = 50.0, comments: list[str] | tuple = ()) -> Path:
    """Write S-parameters s[f, i, j] (port i, port j, 1-based in the file) as Touchstone v1.

    Two-ports use the format's own order S11 S21 S12 S22; larger ones are written a matrix row a line
    (S11 S12 ... S1N, then S21 ...), four pairs at most a line.
    """
    f_hz = np.asarray(f_hz, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1] != s.shape[2] or s.shape[0] != f_hz.size:
        raise TouchstoneError(f"{path}: S array of shape {s.shape} does not match {f_hz.size} frequencies")
    n = s.shape[1]
    p = Path(path)
    if p.suffix.lower() != f".s{n}p":
        raise TouchstoneError(f"{p}: a {n}-port is written to a .s{n}p file")
    fmt = "{:.10e} {:.10e}".format
    lines = [f"! {c}" for c in comments]
    lines.append(f"# Hz S RI R {z0:g}")
    for k, fk in enumerate(f_hz):
        if n == 2:
            m = s[k]
            pairs = [fmt(v.real, v.imag) for v in (m[0, 0], m[1, 0], m[0, 1], m[1, 1])]
            lines.append(f"{fk:.10e} " + " ".join(pairs))
            continue
        first = True
        for i in range(n):
            pairs = [fmt(v.real, v.imag) for v in s[k, i, :]]
            for c0 in range(0, n, 4):
                chunk = " ".join(pairs[c0:c0 + 4])
                lines.append((f"{fk:.10e} " if first else "  ") + chunk)
                first = False
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text("\n".join(lines) + "\n")
    return p


def read_wrdata(path, nports: int):
    """Read ngspice `wrdata` output of S_i_j (i, j = 1..nports, row-major) into (f_hz, s[f, i, j])."""
    p = Path(path)
    if not p.is_file():
        raise TouchstoneError(f"{p}: no such file (did the ngspice run write it?)")
    text = p.read_text().split("\n")
    rows = [ln.split() for ln in text if ln.strip()]
    if not rows:
        raise TouchstoneError(f"{p}: empty ngspice table")
    head = rows[0]
    want = ["frequency"] + [f"S_{i}_{j}" for i in range(1, nports + 1) for j in range(1, nports + 1)
                            for _ in (0, 1)]
    if [h.lower() for h in head] != [w.lower() for w in want]:
        raise TouchstoneError(f"{p}: header {' '.join(head[:4])}... is not frequency then S_1_1 .. "
                              f"S_{nports}_{nports} as real/imaginary pairs")
    try:
        data = np.array([[float(x) for x in r] for r in rows[1:]], dtype=float)
    except ValueError:
        raise TouchstoneError(f"{p}: garbled ngspice table (a value is not a number)") from None
    if data.ndim != 2 or data.shape[0] == 0 or data.shape[1] != len(want):
        raise TouchstoneError(f"{p}: garbled ngspice table (rows of unequal or wrong length)")
    if not np.all(np.isfinite(data)):
        raise TouchstoneError(f"{p}: ngspice table holds non-finite values")
    f = data[:, 0]
    z = data[:, 1::2] + 1j * data[:, 2::2]
    return f, z.reshape(len(f), nports, nports)


def main(argv=None) -> int:
    """python -m rfsim.touchstone TABLE NPORTS OUT.sNp [Z0]: an ngspice wrdata S table to Touchstone."""
    import argparse
    import sys

    ap = argparse.ArgumentParser(prog="python -m rfsim.touchstone", description=main.__doc__.split(": ", 1)[1])
    ap.add_argument("table", type=Path, help="wrdata output: frequency, then re/im of S_1_1 .. S_N_N")
    ap.add_argument("nports", type=int)
    ap.add_argument("out", type=Path, help="the .sNp file to write")
    ap.add_argument("z0", type=float, nargs="?", default=50.0, help="reference impedance (default 50)")
    a = ap.parse_args(argv)
    try:
        f, s = read_wrdata(a.table, a.nports)
        write(a.out, f, s, a.z0, comments=[f"converted by rfsim/touchstone.py from {a.table.name}"])
    except TouchstoneError as exc:
        print(f"touchstone: error: {exc}", file=sys.stderr)
        return 2
    print(f"{a.out}: {a.nports} ports, {len(f)} frequencies, {f[0] / 1e9:g} to {f[-1] / 1e9:g} GHz")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
