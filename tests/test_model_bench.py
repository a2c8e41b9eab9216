"""benches/model.py: the worst |model - transistors| of S21 over the 16 codes."""

import importlib.util
import sys
from pathlib import Path

import pytest

from rfsim.rf_figures import FigureError

# benches/model.py is loaded under its own name, since "model" is the package of the model; its folder goes
# last on the path, for the benches it imports
sys.path.append(str(Path(__file__).resolve().parents[1] / "benches"))
SPEC = importlib.util.spec_from_file_location("model_bench",
                                              Path(__file__).resolve().parents[1] / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def flat(value=14.0):
    return {code: value for code in range(16)}


def test_worst_code_and_its_error():
    modelled, measured = flat(), flat()
    modelled[3], measured[9] = 14.3, 13.4
    assert bench.worst_error(modelled, measured) == (pytest.approx(0.6), 9)
    assert bench.worst_error(measured, modelled) == (pytest.approx(0.6), 9)


def test_a_model_below_the_transistors_is_an_error_too():
    modelled = flat()
    modelled[5] = 13.2
    assert bench.worst_error(modelled, flat()) == (pytest.approx(0.8), 5)


def test_a_tie_takes_the_lower_code():
    modelled = flat()
    modelled[12], modelled[4] = 14.5, 13.5
    assert bench.worst_error(modelled, flat()) == (pytest.approx(0.5), 4)


def test_a_missing_code_or_a_non_number_fails():
    short = flat()
    del short[15]
    with pytest.raises(FigureError, match="15"):
        bench.worst_error(short, flat())
    garbled = flat()
    garbled[2] = float("nan")
    with pytest.raises(FigureError):
        bench.worst_error(flat(), garbled)
