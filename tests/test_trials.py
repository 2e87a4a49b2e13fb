import importlib.util
import math
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "trials", Path(__file__).resolve().parents[1] / "runs" / "residual" / "trials.py")
trials = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trials)

# last trials of the tt search, CI of 41b6b9a (runs/README.rst)
TT = [(64, -42.87, 0), (32, 28.31, 1), (48, -10.37, 0), (40, 7.39, 1),
      (44, -1.90, 0), (42, 2.43, 1), (43, 0.35, 0)]


def test_crossing_between_nearest_trials():
    assert trials.crossing(TT) == pytest.approx(43 + 0.35 / 2.25)


def test_crossing_needs_both_signs():
    assert math.isnan(trials.crossing([(64, 1.0, 1), (96, 0.5, 1)]))


def test_terms_add_up_to_the_error():
    found = trials.terms(42, 0.255, 1.06, trials.crossing(TT))
    parts = ("replica against filter", "rounding", "threshold in the transient")
    assert sum(found[name] for name in parts) == pytest.approx(0.255)
    assert found["threshold in the transient"] == pytest.approx(found["step"])


def test_exact_code_of_a_filter_on_target():
    assert trials.terms(42, 0.0, 1.06, 42.5)["exact"] == pytest.approx(42)
