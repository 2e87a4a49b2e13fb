"""Writes startup.txt: outputs held at VDD through a supply ramp, released, then settling."""

import sys
from pathlib import Path

import numpy as np

RAMP_S = 0.5e-6
RELEASE_S = 1.5e-6
STOP_S = 4e-6
STEP_S = 5e-9
SUPPLY_V = 1.2
SETTLING_S = 150e-9

# held below VDD, then settled level
LEVELS = {
    "outp": (0.003, 0.403),
    "outn": (0.003, 0.401),
    "mp": (0.020, 0.395),
    "mn": (0.020, 0.398),
}


def columns():
    time = np.round(np.arange(0.0, STOP_S + STEP_S / 2, STEP_S), 15)
    supply = SUPPLY_V * np.clip(time / RAMP_S, 0.0, 1.0)
    after = np.clip(time - RELEASE_S, 0.0, None)
    decay = np.exp(-after / SETTLING_S)
    values = {}
    for name, (drop, settled) in LEVELS.items():
        held = np.clip(supply - drop, 0.0, None)
        values[name] = np.where(time < RELEASE_S, held, settled + (held - settled) * decay)
    values["vref"] = np.full(time.size, 0.4)
    values["vdd"] = supply
    return time, values


def write(path):
    time, values = columns()
    names = ["time", *values]
    rows = [" ".join(f"{value: .10e}" for value in (point, *(v[index] for v in values.values())))
            for index, point in enumerate(time)]
    Path(path).write_text(" ".join(f"{name:<16}" for name in names) + "\n" + "\n".join(rows) + "\n")


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_name("startup.txt"))
