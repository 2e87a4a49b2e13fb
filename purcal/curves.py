"""Datasheet curves from a sign-off's run folders and a design-time run beside them.

Usage: python3 -m purcal.curves simulate RUNS WORK SPICEINIT
       python3 -m purcal.curves power RUNS WORK SPICEINIT full|low
       python3 -m purcal.curves draw RUNS WORK DOC
RUNS is the sign-off folder (build/signoff/purcal) and WORK the design-time runs' folder.
"""

import os
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from purcal import filter_split, measure, post
from purcal.spicedata import SpiceDataError, read_wrdata

FSEL_3M = measure.FSEL_MAX
RESPONSE_FILES = {post.FSEL_280K: "ac_fsel0.txt", post.FSEL_2M2: "ac_fsel44.txt",
                  FSEL_3M: "ac_fsel63.txt"}
RECORDED_FSEL = (post.FSEL_280K, post.FSEL_2M2)
WAVEFORMS_FILE = "calibration.txt"
NOISE_FILE = "noise_fsel44.txt"
IM3_FILE = "im3.txt"
SPECTRUM_TOP_HZ = 3e6
CODE_BITS = post.CODE_BITS
MODE_FILE = "mode.txt"

# both modes at FSEL 16, and the filter's supply power over a few cutoff codes
FSEL_LOW_POWER_TOP = post.FSEL_LOW_POWER[-1]
POWER_CODES = {"full": (0, 8, 16, 24, 32, 40, 44, 48, 56, 63), "low": (0, 4, 8, 12, 16)}
MODE_FOLDERS = {"full": "full_power", "low": "low_power"}
MODE_DECK = "modes"
MODE_RESPONSE_FILE = "ac_fsel16.txt"
# The filter bench's own power figure at one code of each mode, which the design-time point
# at that code must repeat within POWER_AGREEMENT.
RECORDED_POWER = {"full": (post.FSEL_2M2, "p_filter_mw"), "low": (post.FSEL_280K, "p_filter_lp_mw")}
POWER_AGREEMENT = 0.01


class CurveError(ValueError):
    pass


def _read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise CurveError(f"{path}: cannot read ({error.strerror})") from error


def tt_folder(runs, bench="filter"):
    return Path(runs) / "spec" / bench / "tt"


# where a curve comes from

_CAPBANK = re.compile(r"(?im)^\.subckt\s+capbank\b")


def capbank_netlist(text, where="netlist"):
    """'extracted capbank' or 'schematic capbank', from the comment block above .subckt capbank."""
    found = _CAPBANK.search(text)
    if not found:
        raise CurveError(f"{where}: no subcircuit capbank")
    above = text[:found.start()].splitlines()
    comments = []
    while above and above[-1].lstrip().startswith("*"):
        comments.append(above.pop())
    if any("extracted" in line.lower() for line in comments):
        return "extracted capbank"
    return "schematic capbank"


def run_label(folder, run=None):
    """Bench, corner and netlist of a run folder spec/BENCH/CORNER, with the run's name or path."""
    folder = Path(folder)
    netlist = capbank_netlist(_read(folder / "cells.spice"), folder / "cells.spice")
    return f"{folder.parent.name} bench, {folder.name}, {netlist} ({run or folder})"


def recorded_code(folder):
    """The capacitor code that a run's calibration deck read back."""
    log = folder / "calibration.log"
    try:
        value = filter_split.printed(_read(log), ["code"], log)["code"]
        return filter_split.read_code(value, log)
    except filter_split.BenchError as error:
        raise CurveError(str(error)) from error


WORK_DECKS = ("calibration.sp", "fsel63.sp")
MODE_DECKS = tuple(f"{folder}/{MODE_DECK}.sp" for folder in MODE_FOLDERS.values())


def check_work_source(work, runs, decks=WORK_DECKS):
    """The design-time decks in work include the header of the run folder that is drawn."""
    header = (tt_folder(runs) / "header.spice").resolve()
    for deck in decks:
        path = Path(work) / deck
        includes = re.findall(r'(?m)^\.include\s+"([^"]+)"', _read(path))
        if not includes or Path(includes[0]) != header:
            raise CurveError(f"{path} was not made from {header}; run the simulate step again")


# responses and noise

def response(path):
    """Frequency, |H| in dB, the gain at the lowest frequency in dB and the cutoff."""
    data = read_wrdata(path)
    freq, h = data.scale, data["h"]
    cutoff = measure.cutoff_hz(freq, h)
    gain = 20.0 * np.log10(np.abs(h))
    return freq, gain, float(gain[0]), cutoff


def noise_density(path, band=post.NOISE_BAND_HZ):
    """Frequency, input-referred density in nV/sqrt(Hz), and the band's rms in uV."""
    data = read_wrdata(path)
    freq, density = data.scale, data["inoise_spectrum"]
    rms = measure.integrated_noise_vrms(freq, density, *band)
    return freq, density * 1e9, rms * 1e6


# calibration transient

def bits_code(bits, supply):
    """Code from bit waveforms, bit 0 first, each read against half the supply."""
    supply = np.asarray(supply, dtype=float)
    code = np.zeros(supply.shape, dtype=int)
    for bit, level in enumerate(bits):
        level = np.asarray(level, dtype=float)
        if level.shape != supply.shape:
            raise CurveError(f"bit {bit} has {level.size} points, the supply {supply.size}")
        code += (level > supply / 2).astype(int) << bit
    return code


def calibration_waveforms(path):
    """Time, replica, sense, the search's trial code, the code outputs, and CAL_DONE's rise."""
    data = read_wrdata(path)
    time_s = data.scale
    supply = data["v(vdd)"]
    trial = bits_code([data[f"v(r{bit})"] for bit in range(CODE_BITS)], supply)
    output = bits_code([data[f"v(ccode{bit})"] for bit in range(CODE_BITS)], supply)
    high = np.nonzero(data["v(cal_done)"] > supply / 2)[0]
    if high.size == 0 or high[-1] != time_s.size - 1:
        raise CurveError(f"{data.path}: CAL_DONE is low at the end of the transient")
    low = np.nonzero(data["v(cal_done)"] <= supply / 2)[0]
    done_s = float(time_s[low[-1] + 1]) if low.size else float(time_s[0])
    return {"time": time_s, "rep": data["v(xdut.xcal.rep)"], "sense": data["v(xdut.xcal.sense)"],
            "trial": trial, "output": output, "done_s": done_s, "code": int(output[-1])}


# two-tone spectrum

def spectrum_dbc(time_s, v, start, length, tones, top_hz=SPECTRUM_TOP_HZ):
    """Bins of the window's own spacing 1/length up to top_hz, in dB against the weaker tone."""
    spacing = 1.0 / length
    freqs = spacing * np.arange(1, int(round(top_hz / spacing)) + 1)
    amplitudes = measure.tone_amplitudes(time_s, v, start, length, freqs)
    reference = measure.tone_amplitudes(time_s, v, start, length, tones).min()
    if reference <= 0:
        raise CurveError("a tone measures exactly zero")
    with np.errstate(divide="ignore"):
        return freqs, 20.0 * np.log10(amplitudes / reference)


def im3_spectrum(path, window=filter_split.IM3_WINDOW_S, tones=post.IM3_TONES_HZ):
    """Spectrum bins and the IM3 figure of an im3 bench's vout over its window."""
    data = read_wrdata(path)
    start, length = window
    freqs, level = spectrum_dbc(data.scale, data["vout"], start, length, tones)
    im3 = measure.im3_dbc(data.scale, data["vout"], start, length, *tones)
    return freqs, level, im3


# both modes

def power_points(path, codes):
    """{fsel: filter supply power in mW} as a power deck's log printed it."""
    names = [f"p_filter_mw_fsel{fsel}" for fsel in codes]
    try:
        found = filter_split.printed(_read(path), names, path)
    except filter_split.BenchError as error:
        raise CurveError(str(error)) from error
    return {fsel: found[name] for fsel, name in zip(codes, names)}


def recorded_power(folder):
    """{mode: (fsel, mW)}, the filter bench's own power figures of a run folder."""
    log = Path(folder) / "filter.log"
    names = [name for _, name in RECORDED_POWER.values()]
    try:
        found = filter_split.printed(_read(log), names, log)
    except filter_split.BenchError as error:
        raise CurveError(str(error)) from error
    return {mode: (fsel, found[name]) for mode, (fsel, name) in RECORDED_POWER.items()}


def check_power(power, recorded):
    """Each mode's design-time point at the recorded code agrees with the filter bench."""
    for mode, (fsel, value) in recorded.items():
        if fsel not in power[mode]:
            raise CurveError(f"{mode} power has no point at FSEL {fsel}, the filter bench's code")
        design = power[mode][fsel]
        if abs(design - value) > POWER_AGREEMENT * abs(value):
            raise CurveError(f"{mode} power at FSEL {fsel} is {design:.4g} mW here and "
                             f"{value:.4g} mW in the filter bench, so the design differs from that run")


def mode_waveforms(path):
    """Output common mode against VREF and differential output in V, supply current in A, and
    the release, FSEL step and LOWP edges as post.mode reads them."""
    data = read_wrdata(path)
    release, fsel_step, fall, rise = post._mode_timeline(data)
    return {"time": data.scale,
            "common": 0.5 * (data["outp"] + data["outn"]) - data["vref"],
            "difference": data["outp"] - data["outn"],
            "idd": data["idd"],
            "edges": {"release": release, "FSEL 0 to 16": fsel_step, "LOWP falls": fall,
                      "LOWP rises": rise}}


# design-time runs

def _fsel_deck(header, netlist, work, code, fsel):
    first, stop = filter_split.OPERATING_POINT_2M2
    circuit = filter_split._filter_circuit(
        header, netlist, work, code,
        f"filter response at cutoff code {fsel}, the calibration side as after calibration",
        "VIND vind 0 dc 0 ac 1", fsel=fsel)
    return circuit + f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)

* constant supplies and a transient operating point, as in the filter bench
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vddf[pwl] = [ 0 $&supply 1 $&supply ]
optran 0 0 0 {first} {stop} 0

ac dec 50 10k 30Meg
let h = v(outp) - v(outn)
wrdata {RESPONSE_FILES[fsel]} h
.endc
.end
"""


def simulate(runs, work, spiceinit):
    """Calibration transient with waveforms, then the .ac at FSEL 63, on the recorded tt netlist."""
    recorded = tt_folder(runs)
    header, netlist = recorded / "header.spice", recorded / "cells.spice"
    for path in (header, netlist, Path(spiceinit)):
        if not path.is_file():
            raise CurveError(f"no file {path}")
    expected = recorded_code(recorded)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, work / ".spiceinit")

    began = time.monotonic()
    code = filter_split.calibrate(work, header.resolve(), netlist.resolve(),
                                  waveforms=WAVEFORMS_FILE)["code"]
    print(f"calibration transient: code {code}, {time.monotonic() - began:.0f} s")
    if code != expected:
        raise CurveError(f"the calibration gave code {code}, the recorded run {expected}, "
                         "so the design differs from that run")

    began = time.monotonic()
    filter_split.simulate(_fsel_deck(header.resolve(), netlist.resolve(), work, code, FSEL_3M),
                          work, "fsel63")
    filter_split.check_dc_gain(work, names=(RESPONSE_FILES[FSEL_3M],))
    print(f"ac at cutoff code {FSEL_3M}: {time.monotonic() - began:.0f} s")


def _operating_point(fsel):
    first, stop = filter_split.OPERATING_POINT_2M2
    # The filter deck runs 3 us from rest at the 280 kHz code, where the envelope decays slowest.
    return first, "3u" if fsel == post.FSEL_280K else stop


def power_deck(header, netlist, work, code, mode):
    """Operating points at POWER_CODES[mode] with the filter's supply power printed at each,
    and the .ac at FSEL 16 in the same mode."""
    codes = POWER_CODES[mode]
    if FSEL_LOW_POWER_TOP not in codes:
        raise ValueError(f"the {mode} power codes hold no FSEL {FSEL_LOW_POWER_TOP}")
    circuit = filter_split._filter_circuit(
        header, netlist, work, code,
        f"filter supply power in {mode} power over cutoff codes {' '.join(map(str, codes))}, "
        "the calibration side as after calibration", "VIND vind 0 dc 0 ac 1", fsel=codes[0])
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save v(outp) v(outn) i(vddf)", "",
             "* constant supplies and transient operating points, as in the filter bench",
             "alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]",
             "alter @vddf[pwl] = [ 0 $&supply 1 $&supply ]"]
    if mode == "low":
        lines += ["",
                  "* LP held high. held_logic stands for afc_logic, whose own LP reads 0 at every",
                  "* operating point, so a deck with the logic in it would stay in full power.",
                  "alter v.xheld.vlp dc = $&supply"]
    for fsel in codes:
        lines += ["", f"* cutoff code {fsel}"]
        lines += [f"alter v.xcutoff.vf{bit} dc = " + ("$&supply" if (fsel >> bit) & 1 else "0")
                  for bit in range(6)]
        lines += [f"optran 0 0 0 {' '.join(_operating_point(fsel))} 0", "op",
                  f"let p_filter_mw_fsel{fsel} = -i(vddf)*supply*1000",
                  f"print p_filter_mw_fsel{fsel}"]
        if fsel == FSEL_LOW_POWER_TOP:
            lines += ["ac dec 50 10k 30Meg", "let h = v(outp) - v(outn)",
                      f"wrdata {MODE_RESPONSE_FILE} h"]
    return circuit + "\n".join(lines) + "\n.endc\n.end\n"


def power(runs, work, spiceinit, mode):
    """One mode's supply power over its codes and its response at FSEL 16, at the recorded code."""
    if mode not in POWER_CODES:
        raise CurveError(f"mode {mode!r} is not one of {', '.join(POWER_CODES)}")
    recorded = tt_folder(runs)
    header, netlist = recorded / "header.spice", recorded / "cells.spice"
    for path in (header, netlist, Path(spiceinit)):
        if not path.is_file():
            raise CurveError(f"no file {path}")
    code = recorded_code(recorded)
    folder = Path(work).resolve() / MODE_FOLDERS[mode]
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")

    began = time.monotonic()
    filter_split.simulate(power_deck(header.resolve(), netlist.resolve(), folder, code, mode),
                          folder, MODE_DECK)
    filter_split.check_dc_gain(folder, names=(MODE_RESPONSE_FILE,))
    points = power_points(folder / f"{MODE_DECK}.log", POWER_CODES[mode])
    print(f"{mode} power at code {code}: " + ", ".join(
        f"FSEL {fsel} {value:.4g} mW" for fsel, value in points.items())
          + f", {time.monotonic() - began:.0f} s")


# plots

WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100


def collect(runs, work, run=None):
    """Every vector and label of the four plots, read before any plot is drawn. run names the
    recorded runs in the labels in place of their folder."""
    runs, work = Path(runs), Path(work).resolve()
    check_work_source(work, runs, WORK_DECKS + MODE_DECKS)
    recorded = tt_folder(runs)
    im3_folder = tt_folder(runs, "im3")
    mode_folder = tt_folder(runs, "mode")
    responses = {fsel: response((recorded if fsel in RECORDED_FSEL else work) / name)
                 for fsel, name in RESPONSE_FILES.items()}
    power = {mode: power_points(work / folder / f"{MODE_DECK}.log", POWER_CODES[mode])
             for mode, folder in MODE_FOLDERS.items()}
    sign_off_power = recorded_power(recorded)
    check_power(power, sign_off_power)
    return {
        "work": _shown(work),
        "code": recorded_code(recorded),
        "filter_label": run_label(recorded, run),
        "im3_label": run_label(im3_folder, run),
        "responses": responses,
        "calibration": calibration_waveforms(work / WAVEFORMS_FILE),
        "noise": noise_density(recorded / NOISE_FILE),
        "im3": im3_spectrum(im3_folder / IM3_FILE),
        "modes": {mode: response(work / folder / MODE_RESPONSE_FILE)
                  for mode, folder in MODE_FOLDERS.items()},
        "power": power,
        "recorded_power": sign_off_power,
        "mode_label": run_label(mode_folder, run),
        "mode": mode_waveforms(mode_folder / MODE_FILE),
    }


def _shown(path):
    """A folder below the current one as a relative path, any other as it is."""
    try:
        return Path(path).resolve().relative_to(Path.cwd())
    except ValueError:
        return Path(path)


def _figure(plt, rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=True,
                                squeeze=False)
    return figure, axes[:, 0]


def _save(plt, figure, path, footer):
    figure.text(0.01, 0.012, footer, fontsize=6.5, color="0.3", va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def draw_response(plt, data, path):
    figure, (axes,) = _figure(plt)
    passband = []
    for fsel, (freq, gain, low, cutoff) in data["responses"].items():
        passband.append(low)
        line, = axes.semilogx(freq, gain, label=f"FSEL {fsel}, fc {cutoff / 1e6:.3g} MHz")
        axes.plot(cutoff, low + measure.HALF_POWER_DB, "o", color=line.get_color())
    level = np.mean(passband) + measure.HALF_POWER_DB
    axes.axhline(level, color="0.4", linestyle="--", linewidth=0.8)
    axes.text(1.2e3, level - 4.5, "-3 dB", fontsize=8, color="0.3")
    axes.set(xlim=(1e3, 30e6), ylim=(-90, 6), xlabel="frequency (Hz)", ylabel="|H| (dB)",
             title=f"Filter response at the calibrated capacitor code {data['code']}, tt, "
                   "extracted capbank")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    _save(plt, figure, path,
          f"FSEL 0 and 44: {data['filter_label']}\n"
          f"FSEL 63: design-time run in {data['work']}, on that run's header and cells.spice")


def draw_calibration(plt, data, path):
    waves = data["calibration"]
    microseconds = waves["time"] * 1e6
    figure, (top, bottom) = _figure(plt, rows=2)
    top.plot(microseconds, waves["rep"], label="replica (REP)", linewidth=0.8)
    top.plot(microseconds, waves["sense"], label="SENSE", linewidth=0.8)
    top.set(ylabel="V", title=f"Calibration transient, tt, extracted capbank: code {waves['code']}")
    top.legend(loc="upper right", fontsize=8)
    bottom.step(microseconds, waves["trial"], where="post", label="trial code REP[6:0]")
    bottom.step(microseconds, waves["output"], where="post", label="CCODE[6:0]")
    bottom.axvline(waves["done_s"] * 1e6, color="0.4", linestyle="--", linewidth=0.8)
    bottom.text(waves["done_s"] * 1e6, 75, "CAL_DONE ", fontsize=8, color="0.3", ha="right")
    bottom.set(xlabel="time (us)", ylabel="code", ylim=(-4, 131),
               xlim=(microseconds[0], microseconds[-1]))
    bottom.legend(loc="upper right", fontsize=8)
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    _save(plt, figure, path,
          f"design-time run in {data['work']}: the filter bench's calibration deck on the header "
          f"and cells.spice of\n{data['filter_label']}")


def draw_noise(plt, ticker, data, path):
    freq, density, rms = data["noise"]
    figure, (axes,) = _figure(plt)
    axes.loglog(freq, density)
    axes.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(ticker.ScalarFormatter())
    axes.axvspan(*post.NOISE_BAND_HZ, color="tab:green", alpha=0.12,
                 label=f"20 kHz to 2.2 MHz, {rms:.1f} uV rms")
    axes.set(xlabel="frequency (Hz)", ylabel="input-referred noise (nV/sqrt(Hz))",
             title="Input-referred noise at cutoff code 44, tt, extracted capbank")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper right", fontsize=8)
    _save(plt, figure, path, f".noise of {data['filter_label']}")


def draw_im3(plt, data, path):
    freqs, level, im3 = data["im3"]
    floor = -160.0
    figure, (axes,) = _figure(plt)
    shown = np.maximum(level, floor)
    axes.vlines(freqs / 1e6, floor, shown, linewidth=1.5)
    axes.plot(freqs / 1e6, shown, "o", markersize=3)
    first, second = post.IM3_TONES_HZ
    for product in (2 * first - second, 2 * second - first):
        index = int(np.argmin(np.abs(freqs - product)))
        axes.plot(freqs[index] / 1e6, shown[index], "s", color="tab:red", markersize=6)
        axes.annotate(f"{product / 1e3:.0f} kHz\n{level[index]:.1f} dBc",
                      (freqs[index] / 1e6, shown[index]), textcoords="offset points",
                      xytext=(0, 10), ha="center", fontsize=8, color="tab:red")
    axes.set(xlim=(0, SPECTRUM_TOP_HZ / 1e6 + 0.1), ylim=(floor, 15), xlabel="frequency (MHz)",
             ylabel="dBc (against the weaker tone)",
             title=f"Two tones of 100 mV peak at 700 and 800 kHz, tt, extracted capbank: "
                   f"IM3 {im3:.1f} dBc")
    axes.grid(True, linewidth=0.3)
    start, length = filter_split.IM3_WINDOW_S
    _save(plt, figure, path,
          f"{data['im3_label']}, vout over {start * 1e6:g} to {(start + length) * 1e6:g} us "
          f"in {1 / length / 1e3:g} kHz bins, from the transient's own 5 ns samples")


MODE_NAMES = {"full": "full power", "low": "low power (LOWP high)"}


def draw_modes(plt, data, path):
    figure, (top, bottom) = _figure(plt, rows=2)
    gains = {}
    for mode, (freq, gain, low, cutoff) in data["modes"].items():
        gains[mode] = (freq, gain)
        line, = top.semilogx(freq, gain, label=f"{MODE_NAMES[mode]}, fc {cutoff / 1e3:.0f} kHz")
        top.plot(cutoff, low + measure.HALF_POWER_DB, "o", color=line.get_color())
    (freq, full), (low_freq, low) = gains["full"], gains["low"]
    if not np.array_equal(freq, low_freq):
        raise CurveError("the two modes' responses are not on the same frequencies")
    bottom.semilogx(freq, low - full, color="tab:green")
    top.set(ylim=(-90, 6), ylabel="|H| (dB)")
    top.set_title(f"Response at FSEL {FSEL_LOW_POWER_TOP} "
                  f"({measure.programmed_cutoff_hz(FSEL_LOW_POWER_TOP) / 1e3:.0f} kHz) in both "
                  f"modes, capacitor code {data['code']}, tt, extracted capbank", fontsize=10)
    top.legend(loc="lower left", fontsize=8)
    bottom.set(xlim=(freq[0], freq[-1]), xlabel="frequency (Hz)",
               ylabel="low power - full power (dB)")
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
    _save(plt, figure, path,
          f"design-time .ac runs in {data['work']}/{{full_power,low_power}}, LP held high in low "
          f"power, on the header and cells.spice of\n{data['filter_label']}")


def draw_power(plt, data, path):
    figure, (axes,) = _figure(plt)
    markers = {"full": "o-", "low": "s-"}
    for mode, points in data["power"].items():
        axes.plot(list(points), list(points.values()), markers[mode], label=MODE_NAMES[mode])
    for mode, (fsel, value) in data["recorded_power"].items():
        axes.plot(fsel, value, "x", color="black", markersize=9,
                  label="filter bench's own figure" if mode == "full" else None)
    axes.axvline(FSEL_LOW_POWER_TOP + 1, color="0.4", linestyle="--", linewidth=0.8)
    axes.text(FSEL_LOW_POWER_TOP + 1.5, 0.5, f"from FSEL {FSEL_LOW_POWER_TOP + 1}, LOWP is ignored",
              fontsize=8, color="0.3", transform=axes.get_xaxis_transform())
    top = max(max(points.values()) for points in data["power"].values())
    axes.set(xlim=(-1, measure.FSEL_MAX + 1), ylim=(0, 1.15 * top), xlabel="cutoff code FSEL",
             ylabel="filter supply power (mW)")
    axes.set_title("Filter supply power (VDDF) against the cutoff code, calibration done, tt, "
                   "extracted capbank", fontsize=10)
    cutoff = axes.secondary_xaxis(
        "top", functions=(lambda n: 0.28 * (1 + 12 * np.asarray(n) / 77),
                          lambda mhz: (np.asarray(mhz) / 0.28 - 1) * 77 / 12))
    cutoff.set_xlabel("programmed cutoff (MHz)", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="center right", fontsize=8)
    _save(plt, figure, path,
          f"operating points of design-time runs in {data['work']}/{{full_power,low_power}}, LP "
          f"held high in low power, on the header and cells.spice of\n{data['filter_label']}; "
          "the calibration side's supply is apart")


def draw_mode(plt, data, path):
    waves = data["mode"]
    microseconds = waves["time"] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(WIDTH_IN, 1.3 * HEIGHT_IN), dpi=DPI, sharex=True)
    common, difference, supply = axes
    common.plot(microseconds, waves["common"] * 1e3, linewidth=0.8)
    common.set(ylim=(-100, 100), ylabel="output CM - VREF (mV)")
    common.set_title("Low-power start-up at FSEL 0, then LOWP low and high at FSEL 16, tt, "
                     "extracted capbank", fontsize=10)
    common.text(0.2, 80, "held at VDD", fontsize=8, color="0.3")
    difference.plot(microseconds, waves["difference"] * 1e6, linewidth=0.8, color="tab:orange")
    difference.set(ylabel="OUTP - OUTN (uV)")
    supply.plot(microseconds, waves["idd"] * 1e3, linewidth=0.8, color="tab:green")
    supply.set(ylabel="supply current (mA)", xlabel="time (us)",
               xlim=(microseconds[0], microseconds[-1]))
    for name, edge in waves["edges"].items():
        for panel in axes:
            panel.axvline(edge * 1e6, color="0.4", linestyle="--", linewidth=0.8)
        common.text(edge * 1e6 + 0.1, -92, name, fontsize=7, color="0.3", rotation=90, va="bottom")
    for panel in axes:
        panel.grid(True, linewidth=0.3)
    _save(plt, figure, path, f"{data['mode_label']}, logic in reset (capacitor code 48), "
                             "mode.txt as the bench writes it")


def draw(runs, work, doc):
    data = collect(runs, work, os.environ.get("CURVES_RUN") or None)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib import ticker

    doc = Path(doc)
    draw_response(plt, data, doc / "curve_response.png")
    draw_calibration(plt, data, doc / "curve_calibration.png")
    draw_noise(plt, ticker, data, doc / "curve_noise.png")
    draw_im3(plt, data, doc / "curve_im3.png")
    draw_modes(plt, data, doc / "curve_lp_response.png")
    draw_power(plt, data, doc / "curve_lp_power.png")
    draw_mode(plt, data, doc / "curve_lp_mode.png")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    usage = ("usage: python3 -m purcal.curves simulate RUNS WORK SPICEINIT | "
             "power RUNS WORK SPICEINIT full|low | draw RUNS WORK DOC")
    steps = {"simulate": (simulate, 4), "power": (power, 5), "draw": (draw, 4)}
    if not argv or argv[0] not in steps or len(argv) != steps[argv[0]][1]:
        sys.exit(usage)
    try:
        steps[argv[0]][0](*argv[1:])
    except (CurveError, SpiceDataError, filter_split.BenchError, ValueError, KeyError) as error:
        message = str(error.args[0] if isinstance(error, KeyError) else error)
        sys.exit(f"curves {argv[0]}: {message.splitlines()[0]}")


if __name__ == "__main__":
    main()
