"""Writes the OTA deck's two output files in this folder from two-pole models (generated files)."""

import sys
from pathlib import Path

import numpy as np

# A(s) as (A0, pole1, pole2) and the input capacitance of each side, full power then low power
MODES = {
    "ota_ac.txt": (420.0, 243e3, 61e6, 10.0e-12),
    "ota_ac_lp.txt": (750.0, 44e3, 22.8e6, 6.5e-12),
}


def write(path, freq, gain, admittance):
    names = ["frequency", "gain", "gain", "input", "input"]
    rows = [" ".join(f"{field: .10e}" for field in (point, g.real, g.imag, y.real, y.imag))
            for point, g, y in zip(freq, gain, admittance)]
    Path(path).write_text(" ".join(f"{name:<16}" for name in names) + "\n" + "\n".join(rows) + "\n")


def write_all(folder):
    freq = np.logspace(2, 9, 141)
    s = 2j * np.pi * freq
    for name, (dc_gain, pole1, pole2, side) in MODES.items():
        gain = dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
        # the source drives both inputs in series, so it sees half of each side's capacitance
        admittance = -s * side / 2
        write(Path(folder) / name, freq, gain, admittance)


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
