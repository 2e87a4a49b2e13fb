"""Figures of the benches, computed from the files that each deck writes in its run folder.

Usage: python3 -m purcal.post BENCH [FOLDER]; FOLDER defaults to $SIGNOFF_DIR.
Every figure is printed as 'name = value'. A missing or bad file ends the run with an error.
"""

import os
import sys
from pathlib import Path

import numpy as np

from purcal import measure
from purcal.spicedata import SpiceDataError, read_wrdata

FSEL_2M2 = 44
FSEL_280K = 0
STOP_HZ = 8e6
NOISE_BAND_HZ = (20e3, 2.2e6)
FSEL_LOW_POWER = (0, 16)
NOISE_START_HZ = 20e3


def _print(name, value):
    print(f"{name} = {value:.6g}")


def _response(folder, name):
    data = read_wrdata(folder / name)
    return data.scale, data["h"]


def filter_figures(folder, noise=True):
    """The filter bench's figures; noise=False leaves out the full-power noise, which a
    mismatch sample does not simulate."""
    freq, h = _response(folder, "ac_fsel44.txt")
    fc_2m2 = measure.cutoff_hz(freq, h)
    error_2m2 = measure.cutoff_error_pct(fc_2m2, FSEL_2M2)
    attenuation = measure.attenuation_db(freq, h, STOP_HZ)

    freq, h = _response(folder, "ac_fsel0.txt")
    fc_280k = measure.cutoff_hz(freq, h)
    error_280k = measure.cutoff_error_pct(fc_280k, FSEL_280K)

    freq, h = _response(folder, "ac_code48.txt")
    uncalibrated = measure.cutoff_error_pct(measure.cutoff_hz(freq, h), FSEL_2M2)

    if noise:
        spectrum = read_wrdata(folder / "noise_fsel44.txt")
        vin = measure.integrated_noise_vrms(spectrum.scale, spectrum["inoise_spectrum"], *NOISE_BAND_HZ)

    _print("fc_2m2_hz", fc_2m2)
    _print("fc_280k_hz", fc_280k)
    _print("fc_err_2m2_pct", error_2m2)
    _print("fc_err_280k_pct", error_280k)
    _print("fc_err_pct", error_2m2)
    _print("fc_err_pct", error_280k)
    _print("uncal_err_pct", uncalibrated)
    _print("atten_8m_db", attenuation)
    if noise:
        _print("vin_uvrms", vin * 1e6)

    for fsel in FSEL_LOW_POWER:
        freq, h = _response(folder, f"ac_lp_fsel{fsel}.txt")
        cutoff = measure.cutoff_hz(freq, h)
        error = measure.cutoff_error_pct(cutoff, fsel)
        noise = read_wrdata(folder / f"noise_lp_fsel{fsel}.txt")
        vin = measure.integrated_noise_vrms(noise.scale, noise["inoise_spectrum"], NOISE_START_HZ,
                                            measure.programmed_cutoff_hz(fsel))
        _print(f"lp_fc_fsel{fsel}_hz", cutoff)
        _print(f"lp_fc_err_fsel{fsel}_pct", error)
        _print("lp_fc_err_pct", error)
        _print(f"lp_vin_fsel{fsel}_uvrms", vin * 1e6)
        _print("lp_vin_uvrms", vin * 1e6)


# loop gain

OTAS = ("b1i1", "b1i2", "b2i1", "b2i2")
LOCAL_LOOP_START_HZ = 10e6
LOCAL_LOOP_PHASE_DEG = (-150.0, -30.0)


def local_margin(freq, loop_gain):
    """Phase margin and crossover of an OTA's own loop, read above LOCAL_LOOP_START_HZ."""
    # The lossy integrator's return ratio starts near -180 degrees. With its OTA dead, the
    # outer loop through the second integrator is positive feedback, so T has a right-half
    # plane pole in the passband. We read the margin above 10 MHz, where only the OTA's own
    # loop is left.
    freq = np.asarray(freq)
    above = freq >= LOCAL_LOOP_START_HZ
    if np.count_nonzero(above) < 2:
        raise ValueError(f"the sweep has fewer than two points above {LOCAL_LOOP_START_HZ:g} Hz")
    loop_gain = np.asarray(loop_gain)[above]

    # There the OTA's own loop is an integrator, so a phase far from -90 degrees means
    # the return ratio has the wrong sign or the break is not where it should be.
    start = np.degrees(np.angle(loop_gain[0]))
    if not LOCAL_LOOP_PHASE_DEG[0] < start < LOCAL_LOOP_PHASE_DEG[1]:
        raise ValueError(
            f"T has {start:.1f} degrees at {freq[above][0]:g} Hz, "
            "not a negative-feedback return ratio"
        )
    return measure.phase_margin_deg(freq[above], loop_gain)


def cm_return_ratio(h):
    """Common-mode return ratio from h, the sense node's response to the OTA's own VCM input.

    The sense node and VCM drive the two sides of one pair, so the sense node sees
    h = T / (1 + T), and T = h / (1 - h).
    """
    h = np.asarray(h)
    if h.ndim != 1 or h.size < 1 or not np.issubdtype(h.dtype, np.number):
        raise ValueError("h must be a one-dimensional numeric vector")
    if not np.all(np.isfinite(h)):
        raise ValueError("h contains NaN or infinite values")
    if np.any(h == 1):
        raise ValueError("h is exactly 1, so T is infinite")
    return h / (1.0 - h)


def _print_margins(folder, prefix, loop_gain, reader, mode=""):
    """Prints every OTA's phase margin, then every crossover, under the shared and own names.

    The files are PREFIX_OTA.txt, and a mode such as "lp_" goes ahead of the file and figure
    names (lp_loop_b1i1.txt gives lp_pm_deg and b1i1_lp_pm_deg).
    """
    results = []
    for ota in OTAS:
        data = read_wrdata(folder / f"{mode}{prefix}_{ota}.txt")
        results.append(reader(data.scale, loop_gain(data)))
    for ota, (margin, crossover) in zip(OTAS, results):
        _print(f"{mode}pm_deg", margin)
        _print(f"{ota}_{mode}pm_deg", margin)
    for ota, (margin, crossover) in zip(OTAS, results):
        _print(f"{mode}crossover_hz", crossover)
        _print(f"{ota}_{mode}crossover_hz", crossover)


# full power at the 3 MHz code, then low power at FSEL 16; cmloop takes both in one run
MODES = ("", "lp_")


def loop_figures(folder):
    # A loop run takes one mode (lowp), so that a fault on the full-power row reruns full
    # power alone. A mode with any file of its own must have all four.
    modes = [mode for mode in MODES if any(Path(folder).glob(f"{mode}loop_b*.txt"))]
    if not modes:
        raise SpiceDataError(f"{folder}: no loop_*.txt or lp_loop_*.txt")
    for mode in modes:
        _print_margins(
            folder, "loop", lambda data: measure.middlebrook(data["tv"], data["ti"]),
            local_margin, mode,
        )


def cmloop_figures(folder):
    for mode in MODES:
        _print_margins(
            folder, "cmloop", lambda data: cm_return_ratio(data["h"]), measure.phase_margin_deg,
            mode,
        )


def ealoop_figures(folder):
    data = read_wrdata(folder / "ealoop.txt")
    margin, crossover = measure.phase_margin_deg(
        data.scale, measure.middlebrook(data["tv"], data["ti"])
    )
    vin = data["vin"][0]
    if vin == 0:
        raise ValueError(f"{data.path}: the amplifier input is zero at the lowest frequency")
    _print("pm_deg", margin)
    _print("crossover_hz", crossover)
    _print("ea_gain_db", 20.0 * np.log10(abs(data["vout"][0] / vin)))


# capacitor array

CODES = 128
REPLICA_CODES = (0, 48, 127)


def code_capacitances(data, name="cap"):
    """Capacitance by code from a wrdata file whose scale is the code."""
    codes = np.asarray(data.scale)
    caps = np.asarray(data[name])
    if np.iscomplexobj(caps):
        raise ValueError(f"{data.path}: {name} must be real")
    if np.any(codes != np.round(codes)) or len(set(codes.astype(int))) != codes.size:
        raise ValueError(f"{data.path}: the codes are not distinct integers")
    return dict(zip(codes.astype(int).tolist(), caps.tolist()))


def dnl_lsb(caps):
    """Largest |step / LSB - 1| over the steps of a binary array, LSB = (C_last - C_0) / steps.

    caps holds the capacitance at every code in order, from code 0.
    """
    caps = np.asarray(caps, dtype=float)
    if caps.ndim != 1 or caps.size < 3:
        raise ValueError(f"need the capacitance at three codes or more, got {caps.size}")
    if not np.all(np.isfinite(caps)):
        raise ValueError("the capacitances contain NaN or infinite values")
    lsb = (caps[-1] - caps[0]) / (caps.size - 1)
    if lsb <= 0:
        raise ValueError(f"the array does not grow with the code (LSB {lsb:g})")
    return float(np.max(np.abs(np.diff(caps) / lsb - 1.0))), float(lsb)


def capdnl_figures(folder):
    filter_use = code_capacitances(read_wrdata(folder / "capdnl_filter.txt"))
    if sorted(filter_use) != list(range(CODES)):
        raise ValueError(f"capdnl_filter.txt: needs codes 0 to {CODES - 1} once each")
    caps = [filter_use[code] for code in range(CODES)]
    dnl, lsb = dnl_lsb(caps)

    replica_use = code_capacitances(read_wrdata(folder / "capdnl_replica.txt"))
    missing = [code for code in REPLICA_CODES if code not in replica_use]
    if missing:
        raise ValueError(f"capdnl_replica.txt: no capacitance at codes {missing}")

    _print("dnl_lsb", dnl)
    _print("lsb_ff", lsb * 1e15)
    _print("c48_pf", filter_use[48] * 1e12)
    for code in REPLICA_CODES:
        _print(f"replica_minus_filter_c{code}_ff", (replica_use[code] - filter_use[code]) * 1e15)


# intermodulation

IM3_TONES_HZ = (700e3, 800e3)
IM3_WINDOW_S = (12e-6, 10e-6)


IM3_LOW_POWER_TONES_HZ = (300e3, 400e3)


def im3_figures(folder, window=IM3_WINDOW_S, name="im3", tones=IM3_TONES_HZ):
    data = read_wrdata(folder / f"{name}.txt")
    time = data.scale
    start, length = window
    inside = (time >= start) & (time <= start + length)
    if not np.any(inside) or np.min(data["done_level"][inside]) < 0.5:
        raise ValueError(f"{data.path}: CAL_DONE is not high through the window")
    _print(f"{name}_dbc", measure.im3_dbc(time, data["vout"], start, length, *tones))


# calibrated code

CODE_BITS = 7
CODE_MAX = 2**CODE_BITS - 1


def code_margin(code):
    """Codes between the code and the nearer rail."""
    if not isinstance(code, int) or not 0 <= code <= CODE_MAX:
        raise ValueError(f"code {code!r} is not an integer from 0 to {CODE_MAX}")
    return min(code, CODE_MAX - code)


def final_code(data):
    """The code on the pins k0 to k6 at the end of a run, and CAL_DONE there against the supply."""
    supply = data["vdd"][-1]
    done_level = data["done"][-1] / supply
    if not done_level > 0.5:
        raise ValueError(f"{data.path}: CAL_DONE is low at the end of the run, so the circuit did not "
                         "calibrate")
    code = sum(2**bit for bit in range(CODE_BITS) if data[f"k{bit}"][-1] > supply / 2)
    return code, float(done_level)


# start-up

SETTLED_S = 100e-9
HOLD_RELEASE_S = 1.5e-6
HELD_BELOW_VDD_MAX_V = 0.1


def _checked_time(time, span):
    time = np.asarray(time)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    if time[-1] - time[0] < span:
        raise ValueError(f"the transient is shorter than {span:g} s")
    return time


def window_mean(time, values, start, stop):
    """Time average of values from start to stop, trapezoid rule, ends interpolated."""
    values = np.asarray(values)
    if values.shape != time.shape or not np.all(np.isfinite(values)):
        raise ValueError("a vector does not match the time points or is not finite")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"window {start:g} s to {stop:g} s is outside the transient")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 1:
        raise ValueError(f"no time point between {start:g} s and {stop:g} s")
    edges = np.interp([start, stop], time, values)
    points = np.concatenate(([start], time[inside], [stop]))
    level = np.trapezoid(np.concatenate(([edges[0]], values[inside], [edges[1]])), points)
    return float(level / (stop - start))


def final_levels(time, positive, negative, reference, span=SETTLED_S):
    """Common-mode error and differential output, in V, averaged over the last span."""
    time = _checked_time(time, span)
    stop = time[-1]
    start = stop - span
    if np.count_nonzero(time > start) < 2:
        raise ValueError(f"fewer than two points in the last {span:g} s")

    def mean(values):
        return window_mean(time, values, start, stop)

    common = 0.5 * (mean(positive) + mean(negative))
    return abs(common - mean(reference)), abs(mean(positive) - mean(negative))


def held_below_supply(time, positive, negative, supply, release=HOLD_RELEASE_S, span=SETTLED_S):
    """How far the common mode of a pair sat below the supply just before the release, in V."""
    time = _checked_time(time, span)
    start = release - span

    def mean(values):
        return window_mean(time, values, start, release)

    return mean(supply) - 0.5 * (mean(positive) + mean(negative))


def startup_figures(folder):
    data = read_wrdata(folder / "startup.txt")
    time = data.scale

    # A run whose outputs never reached VDD shows nothing about leaving that state.
    pairs = {"out": ("outp", "outn"), "inner": ("mp", "mn")}
    for name, (positive, negative) in pairs.items():
        drop = held_below_supply(time, data[positive], data[negative], data["vdd"])
        if drop > HELD_BELOW_VDD_MAX_V:
            raise ValueError(
                f"{data.path}: {positive} and {negative} sat {drop * 1e3:.0f} mV below VDD "
                "before the release, so the run did not start from VDD"
            )
        _print(f"{name}_held_below_vdd_mv", drop * 1e3)

    out_cm, out_diff = final_levels(time, data["outp"], data["outn"], data["vref"])
    inner_cm, inner_diff = final_levels(time, data["mp"], data["mn"], data["vref"])
    _print("out_cm_err_mv", out_cm * 1e3)
    _print("out_diff_mv", out_diff * 1e3)
    _print("inner_cm_err_mv", inner_cm * 1e3)
    _print("inner_diff_mv", inner_diff * 1e3)

    # the whole circuit's calibration, in the same transient
    code, done_level = final_code(data)
    _print("cal_done_level", done_level)
    _print("code", code)
    _print("code_margin", code_margin(code))


# low-power start-up and mode changes

SWITCH_READ_S = 5e-6
SUPPLY_UP = 0.9
RESET_CODE = 48


def level_edges(time, level, supply):
    """Rising and falling edges of a logic level, once the supply is up.

    A level counts as high above half the supply at the same time point. Returns the
    level at the first point with the supply up, and the edges as (time, rising) pairs.
    """
    time = _checked_time(time, 0.0)
    level = np.asarray(level)
    supply = np.asarray(supply)
    if level.shape != time.shape or supply.shape != time.shape:
        raise ValueError("a vector does not match the time points")
    if not supply[-1] > 0:
        raise ValueError("the supply never comes up")
    up = np.flatnonzero(supply >= SUPPLY_UP * supply[-1])
    start = up[0]
    high = level[start:] > supply[start:] / 2
    edges = []
    for index in np.flatnonzero(np.diff(high.astype(int))) + start:
        before, after = (level[index:index + 2] - supply[index:index + 2] / 2)
        crossing = time[index] + before * (time[index + 1] - time[index]) / (before - after)
        edges.append((float(crossing), bool(high[index + 1 - start])))
    return bool(high[0]), edges


def _one_edge(name, time, level, supply, rising):
    initial, edges = level_edges(time, level, supply)
    if initial == rising or len(edges) != 1:
        raise ValueError(f"{name} must {'rise' if rising else 'fall'} once in the run, "
                         f"has {len(edges)} edges from {'high' if initial else 'low'}")
    return edges[0][0]


def _mode_timeline(data):
    """Release, cutoff step and LOWP edges, read from the saved sources, in order."""
    time, supply = data.scale, data["vdd"]
    release = _one_edge("the hold", time, data["hold"], supply, True)
    fsel_step = _one_edge("FSEL4", time, data["fsel4"], supply, True)
    initial, edges = level_edges(time, data["lowp"], supply)
    if not initial or [rising for _, rising in edges] != [False, True]:
        raise ValueError("LOWP must start high, fall once and rise once")
    fall, rise = (edge for edge, _ in edges)
    if not release < fsel_step < fall < rise:
        raise ValueError(f"release {release:g} s, FSEL step {fsel_step:g} s and LOWP edges "
                         f"{fall:g} and {rise:g} s are out of order")
    return release, fsel_step, fall, rise


def output_levels(time, data, start, stop):
    """Output common mode against VREF and differential output, in V, averaged from start to stop."""
    def mean(name):
        return window_mean(time, data[name], start, stop)

    return 0.5 * (mean("outp") + mean("outn")) - mean("vref"), mean("outp") - mean("outn")


def switch_change(time, data, edge, stop, read=SWITCH_READ_S, span=SETTLED_S):
    """Change of the output common mode and differential output from read after an edge to stop.

    Both are averaged over span, centred on edge + read and ending at stop.
    """
    reading_end = edge + read + span / 2
    if reading_end > stop - span:
        raise ValueError(f"the state after the edge at {edge:g} s ends at {stop:g} s, before its "
                         f"reading at {read:g} s and a final span of {span:g} s")
    common_early, difference_early = output_levels(time, data, reading_end - span, reading_end)
    common_final, difference_final = output_levels(time, data, stop - span, stop)
    return abs(common_early - common_final), abs(difference_early - difference_final)


def _mode_lp_level(data, start, stop, wanted):
    """Checks that the filter's LP pin sat at the wanted level through a window."""
    level = window_mean(data.scale, data["lp"], start, stop) / window_mean(
        data.scale, data["vdd"], start, stop)
    if (level > 0.5) != wanted:
        raise ValueError(f"the filter's LP is {'high' if level > 0.5 else 'low'} from {start:g} "
                         f"to {stop:g} s, so the logic did not set the mode")


def mode_figures(folder):
    data = read_wrdata(folder / "mode.txt")
    time = _checked_time(data.scale, SETTLED_S)
    release, fsel_step, fall, rise = _mode_timeline(data)
    stop = float(time[-1])

    # the outputs must have started from VDD
    pairs = {"out": ("outp", "outn"), "inner": ("mp", "mn")}
    for name, (positive, negative) in pairs.items():
        drop = held_below_supply(time, data[positive], data[negative], data["vdd"], release)
        if drop > HELD_BELOW_VDD_MAX_V:
            raise ValueError(
                f"{data.path}: {positive} and {negative} sat {drop * 1e3:.0f} mV below VDD "
                "before the release, so the run did not start from VDD"
            )
        _print(f"{name}_held_below_vdd_mv", drop * 1e3)

    # the filter's LP at the end of each state
    states = {"lp_fsel0": (fsel_step, True), "lp_fsel16": (fall, True),
              "fp_fsel16": (rise, False), "lp_end": (stop, True)}
    for name, (end, low_power) in states.items():
        _mode_lp_level(data, end - SETTLED_S, end, low_power)

    # low power at the 280 kHz code, read just before the cutoff step
    common, difference = output_levels(time, data, fsel_step - SETTLED_S, fsel_step)
    _print("lp_startup_mv", abs(common) * 1e3)
    _print("lp_startup_diff_mv", difference * 1e3)
    _print("lp_startup_read_after_release_us", (fsel_step - release) * 1e6)

    # each LOWP edge at the 978 kHz code
    for name, edge, end in (("fall", fall, rise), ("rise", rise, stop)):
        common, difference = switch_change(time, data, edge, end)
        _print("lp_switch_mv", max(common, difference) * 1e3)
        _print(f"lp_switch_{name}_cm_mv", common * 1e3)
        _print(f"lp_switch_{name}_diff_mv", difference * 1e3)

    # supply current at the end of each state, calibration side in reset
    for name, (end, _) in states.items():
        _print(f"idd_{name}_ma", window_mean(time, data["idd"], end - SETTLED_S, end) * 1e3)

    # the logic in reset holds the nominal code
    supply = data["vdd"][-1]
    code = sum(2**bit for bit in range(CODE_BITS) if data[f"k{bit}"][-1] > supply / 2)
    if code != RESET_CODE:
        raise ValueError(f"{data.path}: the code is {code} at the end, not {RESET_CODE}, so the "
                         "logic left reset")
    _print("code", code)


BENCHES = {
    "filter": filter_figures,
    "loop": loop_figures,
    "cmloop": cmloop_figures,
    "ealoop": ealoop_figures,
    "capdnl": capdnl_figures,
    "im3": im3_figures,
    "startup": startup_figures,
    "mode": mode_figures,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES or len(argv) > 2:
        sys.exit(f"usage: python3 -m purcal.post {{{'|'.join(BENCHES)}}} [FOLDER]")
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir() or str(folder) in ("", "."):
        sys.exit(f"no run folder: give one or set SIGNOFF_DIR (got {str(folder)!r})")
    try:
        BENCHES[argv[0]](folder)
    except (ValueError, KeyError) as error:
        sys.exit(f"{argv[0]}: {error}")


if __name__ == "__main__":
    main()
