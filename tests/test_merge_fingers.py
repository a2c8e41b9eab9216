"""layout/merge_fingers.py: parallel fingers of an extracted netlist merged into one device."""

import subprocess
import sys
from pathlib import Path

import pytest

from layout.merge_fingers import NetlistError, merge

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"
HEAD = ["* cell, extracted by Magic\n", ".subckt cell t g gnd\n"]
TAIL = [".ends cell\n"]


def params(line):
    return dict(item.split("=", 1) for item in line.split()[6:])


def mos_lines(text):
    return [line for line in text if "sg13_lv_" in line]


def test_two_fingers_add_up():
    body = ["X0 t g gnd gnd sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=1u pre_layout=0\n",
            "X1 t g gnd gnd sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=1u pre_layout=0\n"]
    (line,) = mos_lines(merge(HEAD + body + TAIL))
    assert line.split()[:6] == ["X0", "t", "g", "gnd", "gnd", "sg13_lv_nmos"]
    p = params(line)
    assert float(p["w"]) == pytest.approx(8e-6)
    assert float(p["ad"]) == pytest.approx(2.72e-12)
    assert float(p["as"]) == pytest.approx(1.52e-12)
    assert float(p["pd"]) == pytest.approx(17.36e-6)
    assert p["ng"] == "2" and p["l"] == "1u" and p["pre_layout"] == "0"


def test_reversed_finger_swaps_its_areas():
    # X1 has drain and source the other way round: its as (on t) adds to X0's ad (on t).
    body = ["X0 t g gnd gnd sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=4u l=1u\n",
            "X1 gnd g t gnd sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=4u l=1u\n"]
    p = params(mos_lines(merge(HEAD + body + TAIL))[0])
    assert float(p["ad"]) == pytest.approx(8e-12)      # 1p + 7p
    assert float(p["as"]) == pytest.approx(8e-12)      # 3p + 5p
    assert float(p["pd"]) == pytest.approx(10e-6)      # 2u + 8u
    assert float(p["ps"]) == pytest.approx(10e-6)      # 4u + 6u
    swapped = ["X0 gnd g t gnd sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=4u l=1u\n",
               "X1 t g gnd gnd sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=4u l=1u\n"]
    line = mos_lines(merge(HEAD + swapped + TAIL))[0]
    assert line.split()[1:4] == ["gnd", "g", "t"]
    assert float(params(line)["ad"]) == pytest.approx(8e-12)   # 5p + 3p, on gnd


def test_other_nets_or_lengths_stay_apart():
    body = ["X0 t g0 gnd gnd sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=4u l=1u\n",
            "X1 t g1 gnd gnd sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=4u l=1u\n",
            "X2 t g0 gnd gnd sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=4u l=0.5u\n",
            "X3 t g0 gnd gnd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=4u l=1u\n"]
    assert len(mos_lines(merge(HEAD + body + TAIL))) == 4


def test_dummy_dropped_and_other_lines_kept():
    body = ["X0 gnd gnd gnd gnd sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=4u l=1u\n",
            "X1 t g cap_cmim l=5u w=5u\n",
            "Cw0 t gnd 1.5e-15\n"]
    text = merge(HEAD + body + TAIL)
    assert mos_lines(text) == []
    assert "X1 t g cap_cmim l=5u w=5u\n" in text and "Cw0 t gnd 1.5e-15\n" in text


@pytest.mark.parametrize("line", [
    "X0 t g gnd gnd sg13_lv_nmos ad=1p pd=1u as=1p ps=1u l=1u\n",       # no w
    "X0 t g gnd gnd sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=4q l=1u\n",  # garbled value
    "X0 t g gnd gnd sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=4u l=1u junk\n",
])
def test_garbled_device_fails(line):
    with pytest.raises(NetlistError):
        merge(HEAD + [line] + TAIL)


def test_cut_short_fails():
    with pytest.raises(NetlistError):
        merge(HEAD + ["Cw0 t gnd 1e-15\n"])


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0 and "merge_fingers.py" in result.stderr
    assert not (tmp_path / "out.spice").exists()
