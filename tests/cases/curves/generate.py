"""Writes calibration.txt in this folder from the search model below (a generated file)."""

import importlib.util
import sys
from pathlib import Path

import numpy as np

_spec = importlib.util.spec_from_file_location(
    "post_cases", Path(__file__).parent.parent / "post" / "generate.py")
_post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_post)

# supply ramp, then trials of 0.85 us each from 3 us, with code 127 held between them
SUPPLY_V = 1.2
RAMP_S = 0.5e-6
STEP_S = 50e-9
STOP_S = 9.6e-6
SEARCH_START_S = 3e-6
TRIAL_S = 0.85e-6
PRESET_S = 0.1e-6
TRIALS = (64, 32, 48, 40, 44, 42, 43)
RESET_CODE = 48
FINAL_CODE = 42
DONE_S = SEARCH_START_S + len(TRIALS) * TRIAL_S
CODE_BITS = 7


def trial_code(time):
    code = np.full(time.shape, 127)
    for index, trial in enumerate(TRIALS):
        start = SEARCH_START_S + index * TRIAL_S
        code[(time >= start) & (time < start + TRIAL_S - PRESET_S)] = trial
    return code


def calibration_case(folder):
    time = np.linspace(0.0, STOP_S, round(STOP_S / STEP_S) + 1)
    supply = SUPPLY_V * np.clip(time / RAMP_S, 0.0, 1.0)
    trial = trial_code(time)
    output = np.where(time >= DONE_S, FINAL_CODE, RESET_CODE)
    columns = {
        "v(vdd)": supply,
        "v(xdut.xcal.rep)": 0.5 * supply * ((time - SEARCH_START_S) % TRIAL_S) / TRIAL_S,
        "v(xdut.xcal.sense)": 0.4 * supply / SUPPLY_V,
        "v(cal_done)": np.where(time >= DONE_S, supply, 0.0),
    }
    columns |= {f"v(r{bit})": supply * ((trial >> bit) & 1) for bit in range(CODE_BITS)}
    columns |= {f"v(ccode{bit})": supply * ((output >> bit) & 1) for bit in range(CODE_BITS)}
    _post.write_wrdata(Path(folder) / "calibration.txt", "time", time, columns)


if __name__ == "__main__":
    calibration_case(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
