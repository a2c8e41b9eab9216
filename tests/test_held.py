"""benches/held.py: the trim's header keeps the corner's process and seed and moves only to 27 C, 1.2 V."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import held  # noqa: E402
from rfsim import spice  # noqa: E402

HEADER = """* slow_hot
.lib /kit/cornerHBT.lib hbt_wcs
.option seed=7 reltol=1e-4
.temp 85
.param vdd=1.14
"""


def test_trim_header_moves_temperature_and_supply_only(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text(HEADER)
    text = held.trim_header(source, tmp_path).read_text()
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert "85" not in text and "1.14" not in text
    assert "hbt_wcs" in text and "seed=7" in text


@pytest.mark.parametrize("broken", [HEADER.replace(".temp 85\n", ""), HEADER.replace(".param vdd=1.14\n", ""),
                                    HEADER + ".temp 85\n"])
def test_header_without_one_temperature_and_supply_fails(tmp_path, broken):
    source = tmp_path / "header.spice"
    source.write_text(broken)
    with pytest.raises(spice.SimulationError):
        held.trim_header(source, tmp_path)


def test_missing_header_fails(tmp_path):
    with pytest.raises(OSError):
        held.trim_header(tmp_path / "none.spice", tmp_path)
