import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rfsim import rf_figures as rf  # noqa: E402
from rfsim import spice  # noqa: E402
from model import trim  # noqa: E402
from trimmed import BAND_CARD, CONTROL_START, SOURCE, transistor_trim  # noqa: E402

TRIM_TEMP = 27.0
TRIM_VDD = 1.2


def trim_header(header, folder):
    """A copy of the corner's header at the tester's 27 C and 1.2 V (same process sections and seed)."""
    text = Path(header).read_text()
    text, n_temp = re.subn(r"(?im)^\.temp[ \t]+\S+[ \t]*$", f".temp {TRIM_TEMP:g}", text)
    text, n_vdd = re.subn(r"(?im)^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={TRIM_VDD:g}", text)
    if n_temp != 1 or n_vdd != 1:
        raise spice.SimulationError(f"{header}: expected one .temp and one '.param vdd=' line, found "
                                    f"{n_temp} and {n_vdd}")
    path = Path(folder) / "header_trim.spice"
    path.write_text(text)
    return path


def service_band(code, folder):
    """S21 in dB over the band grid at `code`, service state, at the run's own corner."""
    body = "\n".join([SOURCE, f".param code={code} test=0", ".control", *CONTROL_START,
                      f"alterparam code={code}", "alterparam test=0", "reset", f"ac {BAND_CARD}",
                      "let vd = v(outp)-v(outn)", "wrdata held.txt vd", ".endc"])
    spice.run("held_band", body, folder, minutes=10)
    data = spice.read_wrdata(Path(folder) / "held.txt", ["vd"])
    rf.check_band(data["scale"].real)
    return rf.db20(rf.s21(data["vd"]))


def main():
    folder = spice.workdir()
    header = os.environ.get("SIGNOFF_HEADER")
    trim_folder = folder / "trim_27c"
    trim_folder.mkdir(parents=True, exist_ok=True)
    code, _, _ = transistor_trim(trim_folder, trim_header(header, folder) if header else None)
    s21_db = service_band(code, folder)
    figures = {"held_s21_min_db": float(np.min(s21_db)), "held_ripple_db": rf.ripple_db(s21_db),
               "held_s21_max_db": float(np.max(s21_db))}
    if not all(np.isfinite(v) for v in figures.values()):
        raise rf.FigureError("a held figure is not finite")
    print(f"held_code = {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, trim.TrimError, rf.FigureError, OSError, ValueError) as error:
        print(f"held: {error}", file=sys.stderr)
        sys.exit(1)
