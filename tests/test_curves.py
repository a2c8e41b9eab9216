"""benches/curves.py and records/run.py: the data file, the Touchstone header and the plot step."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import curves  # noqa: E402
from rfsim import touchstone  # noqa: E402

spec = importlib.util.spec_from_file_location("records_run", ROOT / "records" / "run.py")
records_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records_run)


def sample(corner="tt", code=9, cells="extracted NCAP cell and gain stage, other blocks schematic"):
    band = np.linspace(4e9, 10e9, 61)
    wide = np.geomspace(0.1e9, 30e9, 50)
    data = {"corner": corner, "cells": cells, "models": "tt, 1.2 V, 27 C", "code": code,
            "band_hz": band, "sp_hz": wide}
    for n, name in enumerate(curves.BAND_CURVES):
        data[name] = np.linspace(10.0 + n, 12.0 + n, band.size)
    for n, name in enumerate(curves.WIDE_CURVES):
        data[name] = np.linspace(1.1 + n, 5.0 + n, wide.size)
    return data


def two_port(points=5):
    freq = np.linspace(1e9, 30e9, points)
    s = np.empty((points, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = 0.1, 0.01j, 2 + 1j, -0.2
    return freq, s


# DATA FILE
def test_data_file_reads_back(tmp_path):
    data = sample()
    back = curves.load_data(curves.save_data(tmp_path / "c.npz", data))
    assert back["corner"] == "tt" and back["code"] == 9 and back["cells"].startswith("extracted")
    for name in (*curves.BAND_CURVES, *curves.WIDE_CURVES, "band_hz", "sp_hz"):
        assert np.array_equal(back[name], data[name])


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(curves.CurvesError, match="no such file"):
        curves.load_data(tmp_path / "none.npz")


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "c.npz"
    path.write_text("code = 9\n")
    with pytest.raises(curves.CurvesError, match="garbled"):
        curves.load_data(path)


def test_data_file_without_a_curve_fails(tmp_path):
    data = sample()
    del data["nf_db"]
    np.savez(tmp_path / "c.npz", **{key: np.asarray(value) for key, value in data.items()})
    with pytest.raises(curves.CurvesError, match="nf_db"):
        curves.load_data(tmp_path / "c.npz")


@pytest.mark.parametrize("key, value", [("s11_db", np.zeros(60)), ("k_trimmed", np.full(50, np.nan)),
                                        ("code", 16), ("code", 2.5), ("sp_hz", np.geomspace(30e9, 0.1e9, 50))])
def test_bad_curve_or_code_fails(tmp_path, key, value):
    data = sample()
    data[key] = value
    with pytest.raises(curves.CurvesError):
        curves.save_data(tmp_path / "c.npz", data)


# TOUCHSTONE
def test_touchstone_holds_corner_code_and_port_order(tmp_path):
    freq, s = two_port()
    path = curves.write_touchstone(tmp_path / "c.s2p", freq, s, "slow_hot", 9, "extracted NCAP cell", "ss")
    text = path.read_text()
    assert "!corner slow_hot" in text.replace("! ", "!") and "code 9" in text
    assert "[Reference] 50.0 100.0" in text
    network = touchstone.read(path, 2)
    assert np.allclose(network.s[:, 1, 0], 2 + 1j) and np.allclose(network.s[:, 0, 1], 0.01j)
    assert np.allclose(network.z0[0], [50.0, 100.0])
    assert curves.touchstone_label(path) == ("slow_hot", 9)


def test_touchstone_without_corner_fails(tmp_path):
    freq, s = two_port()
    path = touchstone.write(tmp_path / "c.s2p", freq, s, comments=["code 9"])
    with pytest.raises(touchstone.TouchstoneError, match="corner"):
        curves.touchstone_label(path)


# WORST PICKS
def test_least_in_either_order():
    low = (np.array([1.0, 2.0, 3.0]), np.array([1.5, 1.2, 1.4]))
    high = (np.array([4.0, 5.0]), np.array([1.3, 1.1]))
    assert curves.least([low, high]) == (1.1, 5.0)
    assert curves.least([high, low]) == (1.1, 5.0)


def test_worse_in_either_order():
    service, test = [1.2, 3.0, 1.5], [1.4, 1.1, 1.5]
    assert np.array_equal(records_run.worse(service, test), [1.2, 1.1, 1.5])
    assert np.array_equal(records_run.worse(test, service), [1.2, 1.1, 1.5])


# PLOT STEP
BOUNDS = {"s21_min": 10.0, "s11": -8.0, "nf": 6.0}


def test_limits_are_the_locked_rows():
    assert records_run.limits() == BOUNDS


def test_plot_refuses_a_record_without_a_curve(tmp_path):
    data = sample()
    del data["mu_code15_trim"]
    with pytest.raises(curves.CurvesError, match="mu_code15_trim"):
        records_run.plot({"tt": sample(), "fast_cold": data}, tmp_path, BOUNDS)
    assert not list(tmp_path.glob("*.png"))


def test_plot_refuses_schematic_cells(tmp_path):
    with pytest.raises(records_run.RecordError, match="schematic"):
        records_run.plot({"tt": sample(cells="schematic cells")}, tmp_path, BOUNDS)


def test_plot_writes_small_pictures(tmp_path):
    written = records_run.plot({corner: sample(corner, code) for corner, code in (("tt", 15), ("fast_cold", 8))},
                               tmp_path, BOUNDS)
    assert [path.name for path in written] == ["curves_s21.png", "curves_s11.png", "curves_nf.png",
                                               "curves_stability.png"]
    for path in written:
        header = path.read_bytes()[:24]
        assert header[:8] == b"\x89PNG\r\n\x1a\n"
        assert (int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")) == (640, 400)
        assert path.stat().st_size < 60_000


# COLLECTING A RUN
def run_folder(folder, corner="fast_cold", code=8, printed_code=8):
    folder.mkdir()
    curves.save_data(folder / f"curves_{corner}.npz", sample(corner, code))
    freq, s = two_port()
    curves.write_touchstone(folder / f"curves_{corner}.s2p", freq, s, corner, code, "extracted NCAP cell", "ff")
    (folder / "command.log").write_text(f"code = {printed_code}\ns21_min_db = 14.5\ns11_max_db = -9.2\n"
                                        "nf_avg_db = 3.6\nk_min = 1.19\nmu_min = 1.1\n")
    return folder


def test_collect_copies_a_good_run(tmp_path):
    figures = records_run.collect(run_folder(tmp_path / "run"), "fast_cold", tmp_path / "records")
    assert figures["code"] == 8 and figures["k_min"] == pytest.approx(1.19)
    assert sorted(path.name for path in (tmp_path / "records").iterdir()) == [
        "ulu_span_fast_cold.log", "ulu_span_fast_cold.npz", "ulu_span_fast_cold.s2p"]


def test_collect_fails_without_the_data_file(tmp_path):
    folder = run_folder(tmp_path / "run")
    (folder / "curves_fast_cold.npz").unlink()
    with pytest.raises(records_run.RecordError, match="curves_fast_cold.npz"):
        records_run.collect(folder, "fast_cold", tmp_path / "records")
    assert not (tmp_path / "records").exists()


def test_collect_fails_on_another_corner_or_code(tmp_path):
    with pytest.raises(records_run.RecordError, match="printed code"):
        records_run.collect(run_folder(tmp_path / "a", printed_code=15), "fast_cold", tmp_path / "records")
    folder = run_folder(tmp_path / "b", corner="tt")
    (folder / "curves_tt.npz").rename(folder / "curves_fast_cold.npz")
    (folder / "curves_tt.s2p").rename(folder / "curves_fast_cold.s2p")
    with pytest.raises(records_run.RecordError, match="corner tt"):
        records_run.collect(folder, "fast_cold", tmp_path / "records")


@pytest.mark.parametrize("headers, label", [
    (["* ncap_core, extracted by Magic", "* lna_stage, extracted by Magic"],
     "extracted NCAP cell and gain stage, other blocks schematic"),
    (["* ncap_core, extracted by Magic"], "extracted NCAP cell, other blocks schematic"),
    (["* lna_stage"], "schematic cells"),
])
def test_cells_label_names_the_extracted_cells(tmp_path, monkeypatch, headers, label):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(headers + [".subckt x a b", "r1 a b 1", ".ends x"]) + "\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert curves.cells_label() == label
