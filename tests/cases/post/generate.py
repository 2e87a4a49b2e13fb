"""Writes the post-processing cases in this folder from the models below (generated files)."""

import sys
from pathlib import Path

import numpy as np

OTAS = ("b1i1", "b1i2", "b2i1", "b2i2")

# differential loops as (gain, pole1, pole2) and whether the loop starts at -180 degrees like
# a lossy integrator
LOOP = {
    "b1i1": (1e4, 13e3, 171e6, True),
    "b1i2": (1e4, 12e3, 300e6, False),
    "b2i1": (1e4, 11e3, 120e6, True),
    "b2i2": (1e4, 14e3, 240e6, False),
}

# common-mode loops as (gain, pole1, pole2)
CM = {
    "b1i1": (30.0, 0.7e6, 25e6),
    "b1i2": (30.0, 0.6e6, 60e6),
    "b2i1": (30.0, 0.8e6, 16e6),
    "b2i2": (30.0, 0.5e6, 40e6),
}

# the same loops in low-power mode, with lower crossovers
LP_LOOP = {
    "b1i1": (1e4, 3.5e3, 100e6, True),
    "b1i2": (1e4, 4.5e3, 30e6, False),
    "b2i1": (1e4, 3.0e3, 60e6, True),
    "b2i2": (1e4, 4.0e3, 45e6, False),
}
LP_CM = {
    "b1i1": (30.0, 0.25e6, 9e6),
    "b1i2": (30.0, 0.20e6, 20e6),
    "b2i1": (30.0, 0.30e6, 6e6),
    "b2i2": (30.0, 0.15e6, 30e6),
}

# error-amplifier loop as (gain, pole1, pole2), and the amplifier's own gain
EA_LOOP = (50.0, 80e3, 3e6)
EA_GAIN = 31.6

# capacitor array: unit, fixed part, steps off by a factor, and the replica's extra capacitance
UNIT_F = 67e-15
FIXED_F = 12e-12
STEP_ERRORS = {63: 1.30, 31: 0.80}
REPLICA_EXTRA_F = {0: 80e-15, 48: 230e-15, 127: 475e-15}

# two tones of 0.1 V, third-order products at 600 and 900 kHz, calibration done at 9 us
IM3_STEP_S = 10e-9
IM3_STOP_S = 22e-6
IM3_DONE_S = 9e-6

# filter: 4th-order Butterworth responses off their programmed cutoffs, and a flat input noise
BUTTERWORTH_Q = (0.5411961001, 1.3065629649)
FILTER_CUTOFF_HZ = {"ac_fsel44": 2.2e6 * 1.012, "ac_fsel0": 280e3 * 0.985, "ac_code48": 2.2e6 * 1.08}
FILTER_START_HZ = {"ac_fsel44": 10e3, "ac_fsel0": 1e3, "ac_code48": 10e3}
FILTER_GAIN = 0.98
NOISE_DENSITY = 60e-9

# low power: magnitudes from the noise analysis, 10 kHz to 3 MHz, at FSEL 0 and 16
LP_CUTOFF_HZ = {"ac_lp_fsel0": 280e3 * 1.01, "ac_lp_fsel16": 280e3 * (1 + 12 * 16 / 77) * 0.99}
LP_NOISE_DENSITY = {"noise_lp_fsel0": 70e-9, "noise_lp_fsel16": 80e-9}

# start-up: supply ramp, outputs held below VDD until the release, then settling
RAMP_S = 0.5e-6
RELEASE_S = 1.5e-6
STARTUP_STOP_S = 9.6e-6
STARTUP_STEP_S = 10e-9
STARTUP_DONE_S = 8.96e-6
STARTUP_CODE = 45
SUPPLY_V = 1.2
SETTLING_S = 150e-9
STARTUP_LEVELS = {
    "outp": (0.003, 0.403),
    "outn": (0.003, 0.401),
    "mp": (0.020, 0.395),
    "mn": (0.020, 0.398),
}


# mode bench: release, step to code 16 and LOWP edges; each edge starts a common-mode and a
# differential step that decays with its own time constant, as (step V, time constant s)
MODE_STOP_S = 18e-6
MODE_RELEASE_S = 1.5e-6
MODE_FSEL_STEP_S = 4.5e-6
MODE_FALL_S = 6e-6
MODE_RISE_S = 12e-6
MODE_CM_ERROR_V = -0.9e-3
MODE_STARTUP_DIFF_V = 0.2e-3
MODE_STEPS = {
    "fall": {"cm": (-0.030, 1.5e-6), "diff": (0.004, 0.5e-6)},
    "rise": {"cm": (0.010, 0.8e-6), "diff": (-0.008, 2.5e-6)},
}
MODE_IDD_A = {True: 1.39e-3, False: 5.26e-3}
MODE_SETTLING_S = 200e-9


def two_pole(freq, gain, pole1, pole2):
    s = 1j * np.asarray(freq, dtype=float)
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def allpass(freq, pole):
    s = 1j * np.asarray(freq, dtype=float)
    return (s - pole) / (s + pole)


def loop_model(gain, pole1, pole2, flipped):
    return lambda freq: two_pole(freq, gain, pole1, pole2) * (allpass(freq, 1e6) if flipped else 1)


def steps_with(errors):
    steps = np.full(127, UNIT_F)
    for index, factor in errors.items():
        steps[index] *= factor
    return FIXED_F + np.concatenate(([0.0], np.cumsum(steps))), steps


def middlebrook_pair(loop_gain):
    """Voltage and current ratios whose Middlebrook combination is loop_gain."""
    voltage = (3 * loop_gain + 1) / 2
    return voltage, 2 * voltage + 1


def write_wrdata(path, scale_name, scale, columns):
    names = [scale_name]
    for name, values in columns.items():
        names += [name, name] if np.iscomplexobj(values) else [name]
    rows = []
    for index, point in enumerate(scale):
        fields = [point]
        for values in columns.values():
            value = values[index]
            fields += [value.real, value.imag] if np.iscomplexobj(values) else [value]
        rows.append(" ".join(f"{field: .10e}" for field in fields))
    Path(path).write_text(" ".join(f"{name:<16}" for name in names) + "\n" + "\n".join(rows) + "\n")


def butterworth(freq, cutoff):
    response = FILTER_GAIN
    for q in BUTTERWORTH_Q:
        s = 1j * np.asarray(freq, dtype=float) / cutoff
        response = response / (s**2 + s / q + 1.0)
    return response


def log_sweep(start, stop, per_decade):
    return np.logspace(np.log10(start), np.log10(stop),
                       round(per_decade * np.log10(stop / start)) + 1)


def loop_cases(folder):
    freq = np.logspace(3, np.log10(2e9), 127)
    for mode, loops, cm_loops in (("", LOOP, CM), ("lp_", LP_LOOP, LP_CM)):
        for ota in OTAS:
            voltage, current = middlebrook_pair(loop_model(*loops[ota])(freq))
            write_wrdata(folder / "loop" / f"{mode}loop_{ota}.txt", "frequency", freq,
                         {"tv": voltage, "ti": current})
            loop_gain = two_pole(freq, *cm_loops[ota])
            write_wrdata(folder / "cmloop" / f"{mode}cmloop_{ota}.txt", "frequency", freq,
                         {"h": loop_gain / (1 + loop_gain)})


def ealoop_case(folder):
    freq = np.logspace(0, 9, 181)
    voltage, current = middlebrook_pair(two_pole(freq, *EA_LOOP))
    vin = 1e-3 * np.exp(-1j * freq * 1e-8)
    write_wrdata(folder / "ealoop" / "ealoop.txt", "frequency", freq,
                 {"tv": voltage, "ti": current, "vout": -EA_GAIN * vin, "vin": vin})


def capdnl_cases(folder):
    caps, _ = steps_with(STEP_ERRORS)
    codes = np.arange(128.0)
    write_wrdata(folder / "capdnl" / "capdnl_filter.txt", "code", codes, {"cap": caps})
    replica_codes = np.array(sorted(REPLICA_EXTRA_F), dtype=float)
    replica = np.array([caps[code] + REPLICA_EXTRA_F[code] for code in sorted(REPLICA_EXTRA_F)])
    write_wrdata(folder / "capdnl" / "capdnl_replica.txt", "code", replica_codes, {"cap": replica})


def im3_case(folder):
    time = np.linspace(0.0, IM3_STOP_S, round(IM3_STOP_S / IM3_STEP_S) + 1)
    vout = (0.1 * np.sin(2 * np.pi * 700e3 * time) + 0.1 * np.sin(2 * np.pi * 800e3 * time + 0.3)
            + 1e-4 * np.sin(2 * np.pi * 600e3 * time) + 3e-4 * np.cos(2 * np.pi * 900e3 * time))
    write_wrdata(folder / "im3" / "im3.txt", "time", time,
                 {"vout": vout, "done_level": (time > IM3_DONE_S).astype(float)})


def filter_case(folder):
    for name, cutoff in FILTER_CUTOFF_HZ.items():
        freq = log_sweep(FILTER_START_HZ[name], 30e6, 50)
        write_wrdata(folder / "filter" / f"{name}.txt", "frequency", freq,
                     {"h": butterworth(freq, cutoff)})
    freq = log_sweep(10e3, 3e6, 20)
    write_wrdata(folder / "filter" / "noise_fsel44.txt", "frequency", freq,
                 {"inoise_spectrum": np.full(freq.size, NOISE_DENSITY)})
    freq = log_sweep(10e3, 3e6, 50)
    for name, cutoff in LP_CUTOFF_HZ.items():
        write_wrdata(folder / "filter" / f"{name}.txt", "frequency", freq,
                     {"h": np.abs(butterworth(freq, cutoff))})
    for name, density in LP_NOISE_DENSITY.items():
        write_wrdata(folder / "filter" / f"{name}.txt", "frequency", freq,
                     {"inoise_spectrum": np.full(freq.size, density)})


def startup_case(folder):
    time = np.round(np.arange(0.0, STARTUP_STOP_S + STARTUP_STEP_S / 2, STARTUP_STEP_S), 15)
    supply = SUPPLY_V * np.clip(time / RAMP_S, 0.0, 1.0)
    decay = np.exp(-np.clip(time - RELEASE_S, 0.0, None) / SETTLING_S)
    columns = {}
    for name, (drop, settled) in STARTUP_LEVELS.items():
        held = np.clip(supply - drop, 0.0, None)
        columns[name] = np.where(time < RELEASE_S, held, settled + (held - settled) * decay)
    columns["vref"] = np.full(time.size, 0.4)
    columns["vdd"] = supply
    # CAL_DONE and the filter's code, 48 until CAL_DONE rises
    done = time >= STARTUP_DONE_S
    columns["done"] = np.where(done, supply, 0.0)
    for bit in range(7):
        level = np.where(done, (STARTUP_CODE >> bit) & 1, (48 >> bit) & 1)
        columns[f"k{bit}"] = level * supply
    write_wrdata(folder / "startup" / "startup.txt", "time", time, columns)


def mode_step(time, edge, step, constant):
    return np.where(time > edge, step * np.exp(-np.clip(time - edge, 0.0, None) / constant), 0.0)


def mode_levels(time):
    """Output common-mode error and differential output of the mode case, in V."""
    common = MODE_CM_ERROR_V
    difference = MODE_STARTUP_DIFF_V
    for name, edge in (("fall", MODE_FALL_S), ("rise", MODE_RISE_S)):
        common = common + mode_step(time, edge, *MODE_STEPS[name]["cm"])
        difference = difference + mode_step(time, edge, *MODE_STEPS[name]["diff"])
    return common, difference


def mode_case(folder):
    # The sources switch on the first point at or after each edge and the circuit answers
    # from the next, so the source crosses half the supply half a step before the edge.
    time = np.round(np.arange(0.0, MODE_STOP_S + STARTUP_STEP_S / 2, STARTUP_STEP_S), 15)
    supply = SUPPLY_V * np.clip(time / RAMP_S, 0.0, 1.0)
    released = time > MODE_RELEASE_S
    decay = np.exp(-np.clip(time - MODE_RELEASE_S, 0.0, None) / MODE_SETTLING_S)
    low_power = (time <= MODE_FALL_S) | (time > MODE_RISE_S)
    common, difference = mode_levels(time)
    columns = {}
    for name, sign in (("outp", 0.5), ("outn", -0.5)):
        settled = 0.4 + common + sign * difference
        held = np.clip(supply - 0.002, 0.0, None)
        columns[name] = np.where(released, settled + (held - settled) * decay, held)
    for name, outer in (("mp", "outp"), ("mn", "outn")):
        columns[name] = np.where(released, columns[outer], np.clip(supply - 0.010, 0.0, None))
    columns["vref"] = np.full(time.size, 0.4)
    columns["vdd"] = supply
    columns["idd"] = np.where(low_power, MODE_IDD_A[True], MODE_IDD_A[False]) * supply / SUPPLY_V
    columns["hold"] = np.where(time >= MODE_RELEASE_S, supply, 0.0)
    columns["lowp"] = np.where((time < MODE_FALL_S) | (time >= MODE_RISE_S), supply, 0.0)
    columns["fsel4"] = np.where(time >= MODE_FSEL_STEP_S, supply, 0.0)
    columns["lp"] = columns["lowp"]
    for bit in range(7):
        columns[f"k{bit}"] = ((48 >> bit) & 1) * supply
    write_wrdata(folder / "mode" / "mode.txt", "time", time, columns)


def write_all(folder):
    folder = Path(folder)
    for bench in ("loop", "cmloop", "ealoop", "capdnl", "im3", "startup", "filter", "mode"):
        (folder / bench).mkdir(parents=True, exist_ok=True)
    loop_cases(folder)
    ealoop_case(folder)
    capdnl_cases(folder)
    im3_case(folder)
    startup_case(folder)
    filter_case(folder)
    mode_case(folder)


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
