import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import noise_split as ns  # noqa: E402
from rfsim import rf_figures as rf  # noqa: E402
from rfsim import spice  # noqa: E402
from model import trim  # noqa: E402
from trimmed import CONTROL_START, SOURCE, transistor_trim  # noqa: E402

# Device groups: the first pattern that matches a device's path wins. The NCAP cell's devices are grouped
# by their models, read from the netlist, because the extracted cell names them X0, X1 and so on. The
# coils of both drawn cells sit in the top level beside them, so they are grouped by their instance names
# there (xlc and xle for the NCAP's, xsl for the stage's); a coil of another name is in no group and fails.
HEAD = [
    ("balun", r"\.xdut\.xt\."),
    ("input_cap", r"\.xdut\.xcin\."),
    ("input_coil", r"\.xdut\.xlin\."),
    ("input_damper", r"\.xdut\.x[rc]dp\."),
    ("stage", r"\.xdut\.xs\."),
    ("stage_coils", r"\.xdut\.xsl[fl][pn]\."),
]
NCAP_KINDS = {"npn13g2": "ncap_pair", "sg13_lv_nmos": "ncap_dac", "sg13_lv_pmos": "ncap_dac",
              "rppd": "ncap_resistors", "rsil": "ncap_resistors"}
TAIL = [
    ("ncap_other", r"\.xdut\.xn\."),
    ("ncap_coils", r"\.xdut\.xl[ce][12]\."),
    ("bias", r"\.xdut\.xb\."),
    ("detector", r"\.xdut\.xd\."),
    ("fixture", r"^r\w+$"),
]


def groups(netlist):
    """The device groups for a netlist's text (the sign-off tool's, schematic or extracted)."""
    return HEAD + ns.instance_groups(netlist, "ncap_core", ".xdut.xn.", NCAP_KINDS) + TAIL


def netlist_text():
    path = os.environ.get("SIGNOFF_NETLIST") or ROOT / "blocks" / "ncap_core.sp"
    return Path(path).read_text()


def main():
    folder = spice.workdir()
    trim_folder = folder / "trim"
    trim_folder.mkdir(parents=True, exist_ok=True)
    code, _, _ = transistor_trim(trim_folder)
    body = "\n".join([SOURCE, f".param code={code} test=0", ".options sparse", ".control", *CONTROL_START,
                      f"alterparam code={code}", "alterparam test=0", "reset",
                      "noise v(outp,outn) vs lin 2 6g 6.1g 1", "setplot noise1", "set filetype=ascii",
                      "write noise_split.raw all", ".endc"])
    spice.run("noise_split", body, folder, minutes=10)
    split = ns.shares(ns.read_raw_ascii(folder / "noise_split.raw"), groups(netlist_text()))
    print(f"code = {code}")
    for group, share in split.items():
        print(f"share_{group}_pct = {100 * share:.4g}")
    print(f"nf_6g_db = {-10 * math.log10(split['source']):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, trim.TrimError, rf.FigureError, ns.NoiseSplitError, OSError,
            ValueError) as error:
        print(f"noise_split: {error}", file=sys.stderr)
        sys.exit(1)
