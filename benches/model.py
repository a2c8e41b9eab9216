import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# The repository goes first: this file's own folder would otherwise give "model" to this script.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import trimmed  # noqa: E402
from model import blocks, linearity, trim, ulu_model  # noqa: E402
from rfsim import rf_figures as rf  # noqa: E402
from rfsim import spice  # noqa: E402

WORKERS = 4  # ngspice runs at once, one thread each
IIP3_TONES_HZ = (6.0e9, 6.1e9)


def transistor_s21_6g(service):
    """{code: S21 at 6 GHz in dB} of the whole amplifier, service state, from the trim's own runs."""
    return {code: rf.at_hz(freq, rf.db20(rf.s21(vd)), 6e9) for code, (freq, _, vd) in service.items()}


def main():
    folder = spice.workdir()
    model = ulu_model.Model(ulu_model.blocks_from_runs(
        blocks.run_all(folder, WORKERS, ulu_model.detector_shapes)))
    model_code, model_diffs = model.trim()
    iip3, slope, change = blocks.iip3(model, model_code, folder, *IIP3_TONES_HZ)

    transistor_code, _, service = trimmed.transistor_trim(folder / "transistors")
    measured = transistor_s21_6g(service)
    modelled = {code: float(model.s21_db(code, 6e9)[0]) for code in trim.CODES}
    errors = {code: abs(modelled[code] - measured[code]) for code in trim.CODES}
    worst = max(trim.CODES, key=lambda code: (errors[code], -code))

    figures = {"s21_6g_err_db": errors[worst], "s21_6g_err_code": worst,
               "code": model_code, "transistor_code": transistor_code,
               "iip3_6g_dbm": iip3, "im3_slope": slope, "im3_last_pass_db": change,
               "nf_avg_db": model.nf_avg_db(model_code)}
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
