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


def third_order_runs(model, code, folder):
    """The stage's and the NCAP's third-order currents at the model's drive -> {block: BlockProducts}."""
    drive = model.third_order_drive(code)
    f1, f2 = ulu_model.IIP3_TONES_HZ
    texts = {"stage": blocks.STAGE_TEXT, "ncap": blocks.ncap_text(blocks.top_values(), code)}
    pool = ThreadPoolExecutor(max_workers=2)  # block_im3 runs its two levels at once: four ngspice runs
    try:
        runs = {block: pool.submit(linearity.block_im3, f"{block}_im3", texts[block], list(drive[block]),
                                   drive[block], f1, f2, folder / "im3")
                for block in ("stage", "ncap")}
        return {block: run.result() for block, run in runs.items()}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def transistor_s21_6g(service):
    """{code: S21 at 6 GHz in dB} of the whole amplifier, service state, from the trim's own runs."""
    return {code: rf.at_hz(freq, rf.db20(rf.s21(vd)), 6e9) for code, (freq, _, vd) in service.items()}


def main():
    folder = spice.workdir()
    model = ulu_model.Model(ulu_model.blocks_from_runs(blocks.run_all(folder, WORKERS)))
    model_code, model_diffs = model.trim()
    products = third_order_runs(model, model_code, folder)

    transistor_code, _, service = trimmed.transistor_trim(folder / "transistors")
    measured = transistor_s21_6g(service)
    modelled = {code: float(model.s21_db(code, 6e9)[0]) for code in trim.CODES}
    errors = {code: abs(modelled[code] - measured[code]) for code in trim.CODES}
    worst = max(trim.CODES, key=lambda code: (errors[code], -code))

    figures = {"s21_6g_err_db": errors[worst], "s21_6g_err_code": worst,
               "code": model_code, "transistor_code": transistor_code,
               "iip3_6g_dbm": model.iip3_dbm(model_code, products),
               "nf_avg_db": model.nf_avg_db(model_code)}
    try:
        figures["p1db_6g_dbm"] = model.p1db_dbm(model_code, products)
    except linearity.NoCompression as error:
        print(f"p1db_6g_dbm not given: {error}")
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
