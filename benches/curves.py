import os
import re
import sys
from pathlib import Path

import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rfsim import rf_figures as rf  # noqa: E402
from rfsim import spice, touchstone  # noqa: E402
from model import trim  # noqa: E402
import stability  # noqa: E402
import trimmed  # noqa: E402

WORKERS = 2  # trim runs at once, one ngspice thread each
SP_BAND_CARD = "sp lin 61 4g 10g"
SP_S21_TOLERANCE_DB = 0.01  # .sp against .ac at the trimmed code, same circuit and grid
Z_REFERENCE = (50.0, 100.0)  # ohm, port 1 single-ended, port 2 differential

# DATA FILE
BAND_CURVES = ("s21_code0_db", "s21_trimmed_db", "s21_code15_db", "s11_db", "nf_db")
WIDE_CURVES = ("k_code15_service", "k_code15_trim", "mu_code15_service", "mu_code15_trim", "k_trimmed",
               "mu_trimmed")
LABELS = ("corner", "cells", "models")


class CurvesError(ValueError):
    """A data file of the curves bench that is missing, garbled or lacks a curve."""


def check_data(data, source="curves"):
    """data as the data file holds it (labels, code, band_hz, sp_hz and every curve); else CurvesError."""
    missing = [key for key in (*LABELS, "code", "band_hz", "sp_hz", *BAND_CURVES, *WIDE_CURVES) if key not in data]
    if missing:
        raise CurvesError(f"{source}: no {', '.join(missing)}")
    checked = {key: str(np.asarray(data[key])) for key in LABELS}
    if not all(checked[key] for key in LABELS):
        raise CurvesError(f"{source}: an empty label")
    try:
        code = np.asarray(data["code"])
        if code.shape != () or float(code) != int(code) or not 0 <= int(code) <= 15:
            raise ValueError
    except (TypeError, ValueError):
        raise CurvesError(f"{source}: code is not one integer from 0 to 15") from None
    checked["code"] = int(code)
    for grid, curves in (("band_hz", BAND_CURVES), ("sp_hz", WIDE_CURVES)):
        try:
            freq = np.asarray(data[grid], dtype=float)
        except (TypeError, ValueError):
            raise CurvesError(f"{source}: {grid} is not numbers") from None
        if freq.ndim != 1 or freq.size < 2 or not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
            raise CurvesError(f"{source}: {grid} is not an increasing grid of two or more frequencies")
        checked[grid] = freq
        for name in curves:
            try:
                values = np.asarray(data[name], dtype=float)
            except (TypeError, ValueError):
                raise CurvesError(f"{source}: {name} is not numbers") from None
            if values.shape != freq.shape or not np.all(np.isfinite(values)):
                raise CurvesError(f"{source}: {name} is not {freq.size} finite values on {grid}")
            checked[name] = values
    return checked


def save_data(path, data):
    checked = check_data(data, path)
    np.savez(path, **{key: np.asarray(value) for key, value in checked.items()})
    return Path(path)


def load_data(path):
    path = Path(path)
    if not path.is_file():
        raise CurvesError(f"{path}: no such file")
    try:
        with np.load(path, allow_pickle=False) as stored:
            data = {key: stored[key] for key in stored.files}
    except Exception as error:  # numpy raises several kinds on a damaged archive
        raise CurvesError(f"{path}: garbled data file ({type(error).__name__}: {error})") from None
    return check_data(data, path)


# TOUCHSTONE
def write_touchstone(path, freq, s, corner, code, cells, models):
    """The two-port as Touchstone 2.0, which carries both reference impedances in its [Reference] line."""
    freq = np.asarray(freq, dtype=float)
    comments = [f"ulu-span whole amplifier, {cells}",
                f"corner {corner} ({models})",
                f"code {code} (trimmed at this corner), service state (TEST low)",
                "port 1: RFIN, single-ended, 50 ohm reference",
                "port 2: OUTP to OUTN, differential, 100 ohm reference (mixed-mode S-parameters)"]
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s,
                           z0=np.tile(Z_REFERENCE, (freq.size, 1)), comments="\n".join(comments),
                           name=Path(path).stem)
    path = Path(path)
    path.write_text(network.write_touchstone(return_string=True, version="2.0", skrf_comment=False))
    touchstone.read(path, 2)
    return path


def touchstone_label(path):
    """(corner, code) from a Touchstone file's header comments."""
    network = touchstone.read(path, 2)
    corner = re.search(r"(?m)^\s*corner (\S+)", network.comments or "")
    code = re.search(r"(?m)^\s*code (\d+)\b", network.comments or "")
    if not corner or not code:
        raise touchstone.TouchstoneError(f"{path}: no corner or code in the header comments")
    if not np.allclose(network.z0, Z_REFERENCE):
        raise touchstone.TouchstoneError(f"{path}: reference impedances are not 50 and 100 ohm")
    return corner.group(1), int(code.group(1))


# RUN LABELS
def cells_label():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        return "schematic cells"
    text = Path(netlist).read_text()
    ncap, stage = (re.search(rf"(?m)^\*\s*{cell}, extracted", text) for cell in ("ncap_core", "lna_stage"))
    if ncap and stage:
        return "extracted NCAP cell and gain stage, other blocks schematic"
    if ncap:
        return "extracted NCAP cell, other blocks schematic"
    return "schematic cells"


def models_label():
    if not os.environ.get("SIGNOFF_HEADER"):
        return "typical models, 1.2 V, 27 C"
    process = [os.environ.get("SIGNOFF_PROCESS", "?")]
    process += [f"{part.lower()} {os.environ[f'SIGNOFF_{part}']}" for part in ("HBT", "RES", "CAP")
                if os.environ.get(f"SIGNOFF_{part}")]
    return f"{', '.join(process)}, {os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C"


# STABILITY
def least(curves):
    """(least value, its frequency) over [(freq, values)]."""
    if not curves:
        raise ValueError("no curve to take the least of")
    best = min(((float(np.min(values)), float(freq[int(np.argmin(values))])) for freq, values in curves),
               key=lambda pair: pair[0])
    if not np.isfinite(best[0]):
        raise ValueError("a least value that is not finite")
    return best


def stability_sweeps(states, code, folder):
    """-> ({state: coarse data}, {state: [(freq, K)]}, {state: [(freq, mu)]}, .sp over the band grid at code)."""
    for name in ("sp", "sp_refine"):
        (folder / name).mkdir(parents=True, exist_ok=True)
    coarse_points = [(c, t, stability.coarse_card()) for c, t in states] + [(code, 0, SP_BAND_CARD)]
    coarse = stability.sweep(coarse_points, folder / "sp")
    band = coarse.pop()
    k_curves, mu_curves, fine_points, owners = {}, {}, [], []
    for state, data in zip(states, coarse):
        k, mu = stability.k_and_mu(data)
        k_curves[state] = [(data["scale"].real, k)]
        mu_curves[state] = [(data["scale"].real, mu)]
        for _, card in stability.refine_cards(data["scale"].real, k):
            fine_points.append((*state, card))
            owners.append(state)
    if fine_points:
        for state, data in zip(owners, stability.sweep(fine_points, folder / "sp_refine")):
            k, mu = stability.k_and_mu(data)
            k_curves[state].append((data["scale"].real, k))
            mu_curves[state].append((data["scale"].real, mu))
    return dict(zip(states, coarse)), k_curves, mu_curves, band


def main():
    folder = spice.workdir()
    corner = os.environ.get("SIGNOFF_CORNER", "hand")
    cells, models = cells_label(), models_label()

    # trim and band curves
    code, _, service = trimmed.transistor_trim(folder / "trim", workers=WORKERS)
    freq = service[code][0]
    s21_db = {c: rf.db20(rf.s21(service[c][2])) for c in (0, code, 15)}
    s11_db = rf.db20(rf.s11(service[code][1]))
    nfreq, inoise = trimmed.run_noise(code, folder)
    f_factor = rf.noise_factor(inoise)

    # two-port at the trimmed code and code 15
    states = list(dict.fromkeys([(code, 0), (15, 0), (15, 1)]))
    coarse, k_curves, mu_curves, band = stability_sweeps(states, code, folder)
    rf.check_band(band["scale"].real)
    sp_s21_err_db = float(np.max(np.abs(rf.db20(band["s21"]) - s21_db[code])))
    if sp_s21_err_db > SP_S21_TOLERANCE_DB:
        raise rf.FigureError(f".sp S21 differs from .ac S21 by {sp_s21_err_db:.3g} dB at code {code}")

    data = {"corner": corner, "cells": cells, "models": models, "code": code,
            "band_hz": freq, "s21_code0_db": s21_db[0], "s21_trimmed_db": s21_db[code],
            "s21_code15_db": s21_db[15], "s11_db": s11_db, "nf_db": 10 * np.log10(f_factor),
            "sp_hz": coarse[(code, 0)]["scale"].real}
    for state, name in (((15, 0), "code15_service"), ((15, 1), "code15_trim"), ((code, 0), "trimmed")):
        data[f"k_{name}"] = k_curves[state][0][1]
        data[f"mu_{name}"] = mu_curves[state][0][1]
    if not np.allclose(nfreq, freq):
        raise rf.FigureError("the noise run's grid is not the trim's band grid")
    save_data(folder / f"curves_{corner}.npz", data)

    two_port = coarse[(code, 0)]
    s = np.empty((two_port["scale"].size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = (two_port[name] for name in ("s11", "s12", "s21", "s22"))
    write_touchstone(folder / f"curves_{corner}.s2p", two_port["scale"].real, s, corner, code, cells, models)

    # figures
    k_min, k_freq = least(k_curves[(15, 0)] + k_curves[(15, 1)])
    mu_min, mu_freq = least([curve for state in states for curve in mu_curves[state]])
    figures = {"s21_min_db": float(np.min(s21_db[code])), "ripple_db": rf.ripple_db(s21_db[code]),
               "s11_max_db": float(np.max(s11_db)), "nf_avg_db": rf.nf_avg_db(f_factor),
               "k_min": k_min, "k_min_freq_ghz": k_freq / 1e9, "k_min_trimmed": least(k_curves[(code, 0)])[0],
               "mu_min": mu_min, "mu_min_freq_ghz": mu_freq / 1e9, "sp_s21_err_db": sp_s21_err_db}
    print(f"code = {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, trim.TrimError, rf.FigureError, touchstone.TouchstoneError, OSError,
            ValueError) as error:
        print(f"curves: {error}", file=sys.stderr)
        sys.exit(1)
