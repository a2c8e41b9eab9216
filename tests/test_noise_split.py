"""model/noise_split.py on a raw file of known densities: 3 nV and 4 nV from two devices, a source that
makes F = 2. The raw file is written by the test itself."""

import re
from pathlib import Path

import numpy as np
import pytest

from model import noise_split as ns

# ngspice's ASCII raw format, written by the test: two points with the same densities. 3 nV and 4 nV
# from two devices (the pair's _ic component is inside its total), 5 nV in all, and an input-referred
# density whose square is 4 k T0 50 ohm, so that the source's share is one half (F = 2).
DEVICES = [("q.xdut.xn.xq1.qnpn13g2", 3e-9), ("q.xdut.xn.xq1.qnpn13g2_ic", 2.9e-9), ("n.xdut.xs.xrfp.nr1", 4e-9)]
INOISE = 8.948611177160397e-10


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    names = ["inoise_spectrum", "onoise_spectrum"] + [f"onoise_{name}" for name, _ in DEVICES]
    values = [INOISE, 5e-9] + [density for _, density in DEVICES]
    lines = ["Title: * known noise split", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names) + 1}", "No. Points: 2", "Variables:",
             "\t0\tfrequency\tvoltage-density"]
    lines += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names, 1)]
    lines += ["Values:"]
    for point, freq in enumerate((6e9, 6.1e9)):
        lines += [f" {point}\t{freq:.15e}"] + [f"\t{value:.15e}" for value in values]
    path = tmp_path_factory.mktemp("noise_split") / "known.raw"
    path.write_text("\n".join(lines) + "\n")
    return path
PAIR = ("pair", r"\.xdut\.xn\.xq")
STAGE = ("stage", r"\.xdut\.xs\.")


def test_known_shares(known):
    split = ns.shares(ns.read_raw_ascii(known), [PAIR, STAGE])
    assert split["source"] == pytest.approx(0.5, rel=1e-6)
    assert split["pair"] == pytest.approx(0.18, rel=1e-6)
    assert split["stage"] == pytest.approx(0.32, rel=1e-6)


def test_group_order_does_not_move_a_share(known):
    split = ns.shares(ns.read_raw_ascii(known), [STAGE, PAIR])
    assert (split["pair"], split["stage"]) == pytest.approx((0.18, 0.32), rel=1e-6)


def test_components_are_not_counted_twice(known):
    totals = ns.device_totals(ns.read_raw_ascii(known))
    assert sorted(totals) == ["n.xdut.xs.xrfp.nr1", "q.xdut.xn.xq1.qnpn13g2"]


def test_device_in_no_group_fails(known):
    with pytest.raises(ns.NoiseSplitError, match="no group"):
        ns.shares(ns.read_raw_ascii(known), [PAIR])


def test_densities_that_do_not_add_up_fail(known):
    vectors = ns.read_raw_ascii(known)
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 2
    with pytest.raises(ns.NoiseSplitError, match="add up"):
        ns.shares(vectors, [PAIR, STAGE])


def test_missing_file_fails(tmp_path):
    with pytest.raises(ns.NoiseSplitError, match="no such file"):
        ns.read_raw_ascii(tmp_path / "none.raw")


def test_garbled_file_fails(known, tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_text(known.read_text()[:-40])
    with pytest.raises(ns.NoiseSplitError):
        ns.read_raw_ascii(cut)
    words = tmp_path / "words.raw"
    words.write_text(known.read_text().replace("4.000000000000000e-09", "four", 1))
    with pytest.raises(ns.NoiseSplitError, match="not a number"):
        ns.read_raw_ascii(words)
    with pytest.raises(ns.NoiseSplitError, match="not an ngspice"):
        ns.read_raw_ascii(Path(__file__))


# device names as ngspice 45 writes them for the whole amplifier: top-level fixture resistors bare, the
# amplifier's devices behind their kind letter
BENCH_NAMES = {
    "rd0": "fixture",
    "rtst": "fixture",
    "r.xdut.xt.rp1": "balun",
    "n.xdut.xcin.c1": "input_cap",
    "r.xdut.xlin.rloss": "input_coil",
    "n.xdut.xrdp.nr1": "input_damper",
    "n.xdut.xcdp.c1": "input_damper",
    "q.xdut.xs.xq1a.qnpn13g2": "stage",
    "q.xdut.xn.xq1.qnpn13g2": "ncap_pair",
    "n.xdut.xn.xm3.nsg13_lv_nmos": "ncap_dac",
    "n.xdut.xn.xrp1.nr1": "ncap_resistors",
    "r.xdut.xlc1.rloss": "ncap_coils",
    "r.xdut.xle2.rloss": "ncap_coils",
    "r.xdut.xslfp.rloss": "stage_coils",
    "r.xdut.xslln.rloss": "stage_coils",
    "q.xdut.xb.xq2a.qnpn13g2": "bias",
    "n.xdut.xd.xmp1m.nsg13_lv_pmos": "detector",
}


def bench_group(netlist, device):
    import sys
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import noise_split as bench
    return next(name for name, pattern in bench.groups(netlist) if re.search(pattern, device))


@pytest.mark.parametrize("device, group", sorted(BENCH_NAMES.items()))
def test_bench_groups_take_the_names_ngspice_writes(device, group):
    schematic = (Path(__file__).resolve().parents[1] / "blocks" / "ncap_core.sp").read_text()
    assert bench_group(schematic, device) == group


def test_a_top_level_coil_of_neither_cell_is_in_no_group():
    schematic = (Path(__file__).resolve().parents[1] / "blocks" / "ncap_core.sp").read_text()
    vectors = {"onoise_spectrum": np.array([2e-9]), "inoise_spectrum": np.array([1e-9]),
               "onoise_r.xdut.xslfp.rloss": np.array([1e-9]), "onoise_r.xdut.xlx1.rloss": np.array([1.7320508e-9])}
    import sys
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import noise_split as bench
    with pytest.raises(ns.NoiseSplitError, match=r"xdut\.xlx1\.rloss is in no group"):
        ns.shares(vectors, bench.groups(schematic))
    del vectors["onoise_r.xdut.xlx1.rloss"]
    vectors["onoise_r.xdut.xlc1.rloss"] = np.array([1.7320508e-9])
    split = ns.shares(vectors, bench.groups(schematic))
    assert split["stage_coils"] == pytest.approx(split["ncap_coils"] / 3, rel=1e-6)


# the same groups from an extracted cell, whose devices Magic numbers
EXTRACTED_NAMES = {
    "q.xdut.xn.x0.qnpn13g2": "ncap_pair",
    "n.xdut.xn.x4.nr1": "ncap_resistors",
    "n.xdut.xn.x90.nsg13_lv_nmos": "ncap_dac",
    "n.xdut.xn.x12.ncap": "ncap_other",
    "q.xdut.xs.xq1a.qnpn13g2": "stage",
}


@pytest.mark.parametrize("device, group", sorted(EXTRACTED_NAMES.items()))
def test_bench_groups_of_an_extracted_cell(device, group):
    assert bench_group(EXTRACTED, device) == group


EXTRACTED = """* cell, extracted
.subckt ncap_core x y gnd
X0 c1 b1 e1 gnd npn13g2 nx=3
X4 c1 vdd gnd rppd l=11.4u w=1u b=0
X90 t g3 gnd gnd sg13_lv_nmos w=320u l=1u ng=80
X12 x c1 cap_cmim l=25.8u w=25.8u
Cw0 c1 gnd 1e-15
.ends ncap_core
.subckt other a b
X0 a b rppd w=1u l=1u
.ends other
"""
KINDS = {"npn13g2": "pair", "rppd": "resistors", "sg13_lv_nmos": "tails"}


def test_instances_grouped_by_model():
    groups = ns.instance_groups(EXTRACTED, "ncap_core", ".xdut.xn.", KINDS)
    assert [group for group, _ in groups] == ["pair", "resistors", "tails"]
    pair, resistor, tail = (pattern for _, pattern in groups)
    assert re.search(pair, "q.xdut.xn.x0.qnpn13g2")
    assert re.search(resistor, "n.xdut.xn.x4.nr1")
    assert not re.search(resistor, "n.xdut.xn.x40.nr1")
    assert not re.search(tail, "m.xdut.xs.x90.nmos")


def test_instances_of_a_missing_or_cut_cell_fail():
    with pytest.raises(ns.NoiseSplitError, match="no complete"):
        ns.instance_groups(EXTRACTED, "nocell", ".xdut.xn.", KINDS)
    with pytest.raises(ns.NoiseSplitError, match="no complete"):
        ns.instance_groups(EXTRACTED.split(".ends ncap_core")[0], "ncap_core", ".xdut.xn.", KINDS)
