"""records/model.py: the tables of the model's records, the NCAP's lift among them."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("records_model", ROOT / "records" / "model.py")
records_model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(records_model)


def test_lift_line_carries_the_three_figures():
    figures = {"code": 15.0, "ncap_lift_10g_db": 1.234, "s21_10g_no_cell_db": 11.5,
               "ncap_lift_tail_off_10g_db": 0.567}
    text = "\n".join(records_model.tables({"tt": (figures, [], "signoff sim", 60.0)}))
    assert ("NCAP lift at 10 GHz, model, trimmed code: 1.23 dB over the amplifier without the cell "
            "(S21 11.50 dB), 0.57 dB over the cell with its tail off.") in text


def test_a_figure_left_out_is_written_as_not_printed():
    text = "\n".join(records_model.tables({"tt": ({"code": 8.0}, [], "signoff sim", 60.0)}))
    lift = next(line for line in text.splitlines() if line.startswith("NCAP lift"))
    assert lift.count("not printed") == 3
