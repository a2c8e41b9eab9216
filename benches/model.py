import sys
from pathlib import Path

import numpy as np

# The repository goes first: this file's own folder would otherwise give "model" to this script.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import trimmed  # noqa: E402  (the whole amplifier's source and band cards)
from model import blocks, linearity, trim, ulu_model  # noqa: E402
from rfsim import rf_figures as rf  # noqa: E402
from rfsim import spice  # noqa: E402

WORKERS = 4  # ngspice runs at once, one thread each
IIP3_TONES_HZ = (6.0e9, 6.1e9)


def transistor_s21(folder):
    """{code: S21 in dB over the band grid} of the whole amplifier, service state, one run of 16 .ac."""
    lines = [trimmed.SOURCE, ".param code=0 test=0", ".control", *trimmed.CONTROL_START, "save outp outn"]
    for code in trim.CODES:
        lines += [f"alterparam code={code}", "reset", f"ac {trimmed.BAND_CARD}", "let vd = v(outp)-v(outn)",
                  f"wrdata transistors_code{code}.txt vd", "destroy all"]
    spice.run("model_transistors", "\n".join(lines + [".endc"]), folder)
    found = {}
    for code in trim.CODES:
        data = spice.read_wrdata(folder / f"transistors_code{code}.txt", ["vd"])
        rf.check_band(data["scale"].real)
        found[code] = rf.db20(rf.s21(data["vd"]))
    return found


def worst_error(modelled, measured):
    """(greatest |model - transistors| in dB, its code; the lower code on a tie) over the 16 codes."""
    missing = [code for code in trim.CODES if code not in modelled or code not in measured]
    if missing:
        raise rf.FigureError(f"no S21 at code(s) {missing}")
    errors = {code: abs(float(modelled[code]) - float(measured[code])) for code in trim.CODES}
    if not all(np.isfinite(error) for error in errors.values()):
        raise rf.FigureError("a non-finite S21")
    worst = max(trim.CODES, key=lambda code: (errors[code], -code))
    return errors[worst], worst


def main():
    folder = spice.workdir()
    model = ulu_model.Model(ulu_model.blocks_from_runs(
        blocks.run_all(folder, WORKERS, ulu_model.detector_shapes)))
    model_code, model_diffs = model.trim()
    iip3, slope, change = blocks.iip3(model, model_code, folder, *IIP3_TONES_HZ)

    band = transistor_s21(folder / "transistors")
    measured = {code: rf.at_hz(rf.BAND_HZ, band[code], 6e9) for code in trim.CODES}
    modelled = {code: float(model.s21_db(code, 6e9)[0]) for code in trim.CODES}
    error, worst = worst_error(modelled, measured)
    band_error = max(float(np.max(np.abs(model.s21_db(code, rf.BAND_HZ) - band[code]))) for code in trim.CODES)

    figures = {"s21_6g_err_db": error, "s21_6g_err_code": worst, "s21_band_err_db": band_error,
               "code": model_code,
               "s21_10g_db": float(model.s21_db(model_code, 10e9)[0]),
               "s21_10g_no_cell_db": float(model.s21_db(model_code, 10e9, cell=ulu_model.REMOVED)[0]),
               "s21_10g_tail_off_db": float(model.s21_db(model_code, 10e9, cell=ulu_model.TAIL_OFF)[0]),
               "ncap_lift_10g_db": float(model.ncap_lift_db(model_code, 10e9)[0]),
               "ncap_lift_tail_off_10g_db": float(model.ncap_lift_db(model_code, 10e9, ulu_model.TAIL_OFF)[0]),
               "iip3_6g_dbm": iip3, "im3_slope": slope, "im3_last_pass_db": change,
               "nf_avg_db": model.nf_avg_db(model_code)}
    for ghz in (4, 6, 8):
        figures[f"s21_{ghz}g_db"] = float(model.s21_db(model_code, ghz * 1e9)[0])
        figures[f"s21_{ghz}g_no_cell_db"] = float(model.s21_db(model_code, ghz * 1e9, cell=ulu_model.REMOVED)[0])
        figures[f"s21_{ghz}g_tail_off_db"] = float(model.s21_db(model_code, ghz * 1e9, cell=ulu_model.TAIL_OFF)[0])
    for code in trim.CODES:
        figures[f"s21_6g_code{code}_db"] = modelled[code]
        figures[f"s21_6g_transistors_code{code}_db"] = measured[code]
        figures[f"nf_code{code}_db"] = model.nf_avg_db(code)
        figures[f"detector_err_code{code}_db"] = model.detector_error_db(code)
        figures[f"dd_code{code}_db"] = model_diffs[code]

    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        raise rf.FigureError(f"non-finite figure(s): {', '.join(bad)}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, blocks.BlockError, ulu_model.ModelError, trim.TrimError, rf.FigureError,
            linearity.LinearityError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
