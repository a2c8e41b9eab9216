import re
import subprocess
import sys
from pathlib import Path

import pytest

from tests.cases.rules_cells import PITCH, empty_cell, line_cell, tie_cell

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

LINE = re.compile(r"(\S+) margin (-?\d+\.\d+) um at \((-?\d+\.\d+), (-?\d+\.\d+)\)")


def check(gds, *options):
    run = subprocess.run(
        [sys.executable, str(SCRIPT), str(gds), *options], capture_output=True, text=True, timeout=60
    )
    lines = run.stdout.splitlines()
    margins = {}
    for line in lines:
        found = LINE.fullmatch(line)
        if found:
            margins[found[1]] = tuple(float(value) for value in found.group(2, 3, 4))
    return run, lines, margins


def assert_worst(found, margin, x, y, tolerance):
    assert found[0] == pytest.approx(margin, abs=tolerance)
    assert found[1:] == pytest.approx((x, y), abs=0.01)


# LU.B
def test_tie_within_reach_passes(tmp_path):
    result, output, margins = check(tie_cell(tmp_path / "near.gds", [19.0], well=True))
    assert result.returncode == 0, result.stdout + result.stderr
    assert margins["LU.b"][0] == pytest.approx(1.0, abs=0.01)
    assert output[-1] == "rules: PASS"


def test_tie_out_of_reach_fails(tmp_path):
    result, output, margins = check(tie_cell(tmp_path / "far.gds", [21.0]))
    assert result.returncode == 1
    assert_worst(margins["LU.b"], -1.0, 23.0, 1.0, 0.01)
    assert output[-1] == "rules: FAIL (1 violation)"


@pytest.mark.parametrize("distances", [(19.0, 21.0), (21.0, 19.0)])
def test_tie_worst_place_either_order(tmp_path, distances):
    result, output, margins = check(tie_cell(tmp_path / "both.gds", distances))
    failing = distances.index(21.0)
    assert result.returncode == 1
    assert_worst(margins["LU.b"], -1.0, 23.0, failing * PITCH + 1.0, 0.01)


def test_no_nplus_is_no_failure(tmp_path):
    result, output, _ = check(line_cell(tmp_path / "metal.gds", "Metal1", [(0.2, 1.0, 2.0)]))
    assert result.returncode == 0
    assert "LU.b no N+ area outside NWell" in output
    assert "M1.e no wide line" in output


# WIDE-LINE SPACING
RULES = [  # name, layer, line wider than, run above, least space, neighbour width
    ("M1.e", "Metal1", 0.30, 1.0, 0.22, 0.2),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24, 0.2),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24, 0.2),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60, 0.2),
    ("M5.f", "Metal5", 10.0, 10.0, 0.60, 0.2),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, 2.0),
]


@pytest.mark.parametrize("name, layer, wider, run, space, neighbour", RULES)
def test_space_just_inside_passes(tmp_path, name, layer, wider, run, space, neighbour):
    lines = [(wider + 0.01, space + 0.01, run + 0.01)]
    result, output, margins = check(line_cell(tmp_path / "inside.gds", layer, lines, neighbour))
    assert result.returncode == 0, result.stdout
    assert margins[name][0] == pytest.approx(0.01, abs=0.0005)


@pytest.mark.parametrize("name, layer, wider, run, space, neighbour", RULES)
def test_space_just_outside_fails(tmp_path, name, layer, wider, run, space, neighbour):
    width = wider + 0.01
    lines = [(width, space - 0.01, run + 0.01)]
    result, output, margins = check(line_cell(tmp_path / "outside.gds", layer, lines, neighbour))
    assert result.returncode == 1
    assert_worst(margins[name], -0.01, width + (space - 0.01) / 2, (run + 0.01) / 2, 0.0005)
    assert output[-1] == "rules: FAIL (1 violation)"


def test_space_at_limit_passes(tmp_path):
    result, output, margins = check(line_cell(tmp_path / "limit.gds", "Metal2", [(0.4, 0.24, 2.0)]))
    assert result.returncode == 0, result.stdout
    assert margins["M2.e"][0] == pytest.approx(0.0, abs=0.0005)


@pytest.mark.parametrize("name, layer, wider, run, space, neighbour", RULES)
def test_line_at_width_limit_not_flagged(tmp_path, name, layer, wider, run, space, neighbour):
    lines = [(wider, space - 0.01, run + 0.01)]
    result, output, margins = check(line_cell(tmp_path / "narrow.gds", layer, lines, neighbour))
    assert result.returncode == 0, result.stdout
    assert name not in margins


@pytest.mark.parametrize("name, layer, wider, run, space, neighbour", RULES)
def test_run_at_limit_not_flagged(tmp_path, name, layer, wider, run, space, neighbour):
    lines = [(wider + 0.01, space - 0.01, run)]
    result, output, margins = check(line_cell(tmp_path / "short.gds", layer, lines, neighbour))
    assert result.returncode == 0, result.stdout
    assert name not in margins


@pytest.mark.parametrize("spaces", [(0.25, 0.23), (0.23, 0.25)])
def test_space_worst_place_either_order(tmp_path, spaces):
    lines = [(0.4, space, 2.0) for space in spaces]
    result, output, margins = check(line_cell(tmp_path / "both.gds", "Metal2", lines))
    failing = spaces.index(0.23)
    assert result.returncode == 1
    assert_worst(margins["M2.e"], -0.01, 0.515, failing * PITCH + 1.0, 0.0005)


# UNUSABLE INPUT
def test_missing_gds_fails(tmp_path):
    result, output, _ = check(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no GDS" in result.stderr and "Traceback" not in result.stderr


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes((i * 97 + 13) % 256 for i in range(4096)))
    result, output, _ = check(garbled)
    assert result.returncode == 2
    assert "cannot read" in result.stderr and "Traceback" not in result.stderr


def test_missing_cell_fails(tmp_path):
    gds = tie_cell(tmp_path / "tie.gds", [19.0])
    result, output, _ = check(gds, "--cell", "nocell")
    assert result.returncode == 2
    assert "no cell nocell" in result.stderr and "Traceback" not in result.stderr


def test_empty_cell_fails(tmp_path):
    result, output, _ = check(empty_cell(tmp_path / "empty.gds"))
    assert result.returncode == 2
    assert "empty" in result.stderr and output == []
