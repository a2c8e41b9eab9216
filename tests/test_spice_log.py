"""rfsim/spice.py's reading of ngspice logs (what voids a run and what does not, and 'name = number' values)
and of SPICE numbers."""

import pytest

from rfsim import spice

CONVERGED = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node xdut.xn.xm1

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 496
"""


@pytest.mark.parametrize("line", [
    "Error: no such vector vdet",
    "doAnalyses: iteration limit reached",
    "run simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node",
    "Warning: DC solution failed",
    "Error on line 12 : could not find a valid modelname",
])
def test_fatal_lines_void_a_run(line):
    assert spice.FATAL.search(CONVERGED + line + "\n")


def test_gmin_rescued_operating_point_is_not_fatal():
    assert not spice.FATAL.search(CONVERGED)


def test_values_reads_names_and_numbers():
    log = "k_min = 1.1503\nerr_code15_db = 8.7769e-03\npower_mw =  -1.948e+01\nnot a value\n"
    assert spice.values(log) == {"k_min": 1.1503, "err_code15_db": 8.7769e-3, "power_mw": -19.48}


def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(spice.SimulationError, match="wrote no"):
        spice.read_wrdata(tmp_path / "none.txt", ["a"])
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2 3 4\n5 6 nan 8\n")
    with pytest.raises(spice.SimulationError, match="non-number"):
        spice.read_wrdata(bad, ["a"])
    odd = tmp_path / "odd.txt"
    odd.write_text("1 2 3 4 5\n")
    with pytest.raises(spice.SimulationError, match="columns"):
        spice.read_wrdata(odd, ["a", "b"])


def test_read_wrdata_complex_known_answer(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text("4e9 0.5 -0.25\n1e10 -0.1 0.2\n")
    data = spice.read_wrdata(path, ["s11"])
    assert list(data["scale"]) == [4e9, 1e10]
    assert list(data["s11"]) == [0.5 - 0.25j, -0.1 + 0.2j]


# SPICE NUMBERS

@pytest.mark.parametrize("text, value", [
    ("15f", 15e-15), ("2.5meg", 2.5e6), ("1m", 1e-3), ("10n", 10e-9), ("3k", 3e3), ("-1.5e-3", -1.5e-3),
    ("4g", 4e9), ("{205.5f*cap_cpara}", 205.5e-15), ("80ohm", 80.0), ("0.8", 0.8),
])
def test_spice_numbers_with_their_suffixes(text, value):
    assert spice.spice_number(text, "here") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["fifteen", "", "{2*c0}", "1.2.3p"])
def test_a_garbled_spice_number_names_its_place(text):
    with pytest.raises(ValueError, match="cwpp: cannot read"):
        spice.spice_number(text, "cwpp")
