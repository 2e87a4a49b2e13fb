"""Filter bench in two netlists of one run: the calibration alone, then the filter at its code."""

import os
import re
import subprocess
import sys
from pathlib import Path

from purcal import measure, post
from purcal.spicedata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CALIBRATION_DECK = BENCHES / "filter_calibration.sp"
SUPPLY_DECK = BENCHES / "filter_supply.sp"
CIRCUIT_DECK = BENCHES / "filter_circuit.sp"
AC_DECK = BENCHES / "filter_ac.sp"
IM3_DECK = BENCHES / "filter_im3.sp"
CODE_BITS = post.CODE_BITS
CODE_MAX = post.CODE_MAX
CAPBANKS = 8

_ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
    r"no such vector|no such command|unable to open|cannot open|undefined parameter|"
    r"too (few|many) parameters for subcircuit|could not find a valid modelname",
    re.IGNORECASE | re.MULTILINE,
)
_PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class BenchError(RuntimeError):
    pass


def operating_points(deck=AC_DECK):
    """(step, stop) of each optran in a deck, in order."""
    return re.findall(r"(?m)^optran [01] [01] [01] (\S+) (\S+) 0\s*$", Path(deck).read_text())


# The design-time curves take the 2.2 MHz operating point of the filter deck
OPERATING_POINT_2M2 = operating_points()[0]


# top decks

def _levels(folder, names):
    """Include lines for the design levels, with afc_logic's $ROOT filled in as signoff does for a deck."""
    lines = []
    for name in names:
        path = ROOT / "design" / f"{name}.sp"
        if name == "afc_logic":
            copy = Path(folder) / path.name
            copy.write_text(re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text()))
            path = copy
        lines.append(f'.include "{path}"')
    return "\n".join(lines)


def _joined(text):
    return re.sub(r"\n\s*\+", " ", text)


CAPBANK_SUBCKT = re.compile(r"(?ims)^\.subckt\s+capbank\s+(.*?)$(.*?)^\.ends")


def capbank_switches(netlist_text):
    """(bit, words) of every MOS in the capbank whose gate is a code pin, words as netlisted."""
    found = CAPBANK_SUBCKT.search(_joined(netlist_text))
    if not found:
        raise BenchError("the netlist has no subcircuit capbank")
    pins = found.group(1).split()
    codes = [pin for pin in pins if re.fullmatch(r"(?i)c\d", pin)]
    if len(codes) != CODE_BITS:
        raise BenchError(f"capbank has the pins {' '.join(pins)}, not {CODE_BITS} code pins")
    switches = []
    for line in found.group(2).splitlines():
        words = line.split(";")[0].split()
        if len(words) >= 6 and words[0][0] in "xXmM" and re.fullmatch(r"(?i)sg13_\w+mos", words[5]):
            if words[2] in codes:
                switches.append((codes.index(words[2]), words))
    if sorted({bit for bit, _ in switches}) != list(range(CODE_BITS)):
        raise BenchError("capbank has no switch on some code pin")
    return switches


def switch_devices(netlist_text):
    """(gate pin, device parameters) of every MOS in the capbank whose gate is a code pin."""
    return [(bit, words[5], " ".join(words[6:])) for bit, words in capbank_switches(netlist_text)]


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}
_SUMMED = ("w", "ad", "as", "pd", "ps", "ng")


def spice_number(text):
    found = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not found:
        raise BenchError(f"{text!r} is not a number")
    return float(found.group(1)) * _SUFFIX.get(found.group(2), 1.0)


def _parameters(text):
    pairs = {}
    for word in text.split():
        name, _, value = word.partition("=")
        if not value:
            raise BenchError(f"switch parameter {word!r} has no value")
        pairs[name.lower()] = value
    return pairs


def code_load(netlist_text, copies=CAPBANKS):
    """The capbanks' switches on the code nets, one device a bit, channel at the held virtual ground.

    Every finger of a bit in every copy goes into one device of the summed width, areas,
    perimeters and finger count, which loads the code net with the same gate capacitance.
    """
    bits = {}
    for bit, model, parameters in switch_devices(netlist_text):
        pairs = _parameters(parameters)
        pairs.setdefault("ng", "1")
        if "w" not in pairs:
            raise BenchError(f"a switch on code pin {bit} has no width")
        kept = {name: value for name, value in pairs.items() if name not in _SUMMED}
        summed = [name for name in _SUMMED if name in pairs]
        first = bits.setdefault(bit, (model, kept, summed, dict.fromkeys(summed, 0.0)))
        if (model, kept, summed) != first[:3]:
            raise BenchError(f"the switches on code pin {bit} differ in more than width and fingers")
        for name in summed:
            first[3][name] += copies * spice_number(pairs[name])
    lines = []
    for bit, (model, kept, _, totals) in sorted(bits.items()):
        words = [f"{name}={value}" for name, value in kept.items()]
        words += [f"{name}={total:.6g}" for name, total in totals.items()]
        lines.append(f"XLOAD{bit} vground ccode{bit} vground 0 {model} {' '.join(words)}")
    return "\n".join(lines)


CODE_NETS = [f"ccode{bit}" for bit in range(CODE_BITS)]

# replica, sense and the search's trial code, for waveform files
WAVEFORMS = ("v(vdd)", "v(xdut.xcal.rep)", "v(xdut.xcal.sense)", "v(cal_done)",
             *(f"v(r{bit})" for bit in range(CODE_BITS)), *(f"v({net})" for net in CODE_NETS))


def calibration_deck(header, netlist, folder, *, waveforms=None):
    """The calibration transient; with waveforms, a file name, it also writes WAVEFORMS there."""
    loads = code_load(Path(netlist).read_text())
    saved = written = ""
    if waveforms:
        saved = (".control\nsave v(vdd) v(xdut.xcal.rep) "
                 + " ".join(f"v(r{bit})" for bit in range(CODE_BITS)) + "\n.endc\n")
        written = (f".control\nset wr_singlescale\nset wr_vecnames\n"
                   f"wrdata {waveforms} {' '.join(WAVEFORMS)}\n.endc\n")
    return f"""* filter bench, calibration: purcal less its filter, the filter's capbanks as the code's load
.include "{header}"
.include "{netlist}"
{_levels(folder, ["afc_logic"])}

.subckt code_load vground {' '.join(CODE_NETS)}
{loads}
.ends code_load

{saved}.include "{CALIBRATION_DECK}"
{written}.end
"""


def _held_logic(code):
    """Sources in place of the search logic, in its state after calibration."""
    levels = {"reset": 1, "charge": 0, "latch": 0, "done": 1, "sat": int(code in (0, CODE_MAX))}
    levels |= {f"r{bit}": 1 for bit in range(CODE_BITS)}
    levels |= {f"k{bit}": (code >> bit) & 1 for bit in range(CODE_BITS)}
    levels["lp"] = 0
    sources = "\n".join(f"V{net.upper()} {net} 0 {{{level}*vdd}}" for net, level in levels.items())
    return f".subckt held_logic {' '.join(levels)}\n{sources}\n.ends held_logic"


def _cutoff_code(fsel):
    sources = "\n".join(f"VF{bit} f{bit}s 0 " + ("{vdd}" if (fsel >> bit) & 1 else "0")
                        for bit in range(6))
    return f".subckt cutoff_code {' '.join(f'f{bit}s' for bit in range(6))}\n{sources}\n.ends cutoff_code"


def _top(header, netlist, code, title, *, fsel=post.FSEL_2M2):
    if not 0 <= code <= CODE_MAX:
        raise ValueError(f"code {code} is outside 0 to {CODE_MAX}")
    cutoff = measure.programmed_cutoff_hz(fsel)
    return f"""* {title}
.include "{header}"
.include "{netlist}"

* cutoff code {fsel}, {cutoff / 1e6:.3g} MHz
{_cutoff_code(fsel)}

* The search logic's outputs hold code {code}, read back from the calibration deck, with
* CAL_DONE high and the replica in reset. Its inputs stay unloaded.
.csparam code={code}
{_held_logic(code)}

"""


def _filter_circuit(header, netlist, folder, code, title, source, *, fsel=post.FSEL_2M2):
    """The filter bench's circuit at a cutoff code with an input source, for a deck of its own."""
    return _top(header, netlist, code, title, fsel=fsel) + f""".include "{SUPPLY_DECK}"

* input
{source}

.include "{CIRCUIT_DECK}"
"""


def mismatch_sample(header):
    """True when the header takes the kit's mismatch sections, as a mismatch sample's does."""
    sections = re.findall(r"(?mi)^\.lib\s+\S+\s+(\S+)\s*$", Path(header).read_text())
    if not sections:
        raise BenchError(f"{header}: no .lib section, so the run's kind is unknown")
    return any(section.lower().endswith("_mismatch") for section in sections)


def filter_deck(header, netlist, folder, code, *, power_and_noise=True):
    """The filter deck at a code. power_and_noise=False leaves out the filter power and the
    full-power noise, for a run that reads neither (a mismatch sample, the model bench)."""
    title = "filter bench, filter: the calibration side as after calibration, the filter at its code"
    return (_top(header, netlist, code, title) + f".csparam power_and_noise={int(power_and_noise)}\n"
            + f'.include "{AC_DECK}"\n.end\n')


def im3_deck(header, netlist, folder, code):
    title = "im3 bench, filter: two tones through the filter at its code"
    return _top(header, netlist, code, title) + f'.include "{IM3_DECK}"\n.end\n'


# A coherent window of one period of the tones' 100 kHz spacing, once the filter's response
# to their start has died away
IM3_WINDOW_S = (4e-6, 10e-6)


# runs and their results

def simulate(deck, folder, name):
    """Runs one deck in folder with ngspice and returns its log, or raises BenchError."""
    # ngspice runs in the folder, so the deck's own path must not be relative to ours
    folder = Path(folder).resolve()
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "wb") as stream:
        done = subprocess.run(
            ["stdbuf", "-oL", "ngspice", "-b", str(path)],
            cwd=folder, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
        )
    text = log.read_text(errors="replace")
    return check_log(text, f"{log} (exit code {done.returncode})", done.returncode)


def check_log(text, where, returncode=0):
    if returncode != 0:
        raise BenchError(f"ngspice failed: {where}")
    found = _ERROR.search(text)
    if found:
        line = text[found.start():].split("\n", 1)[0].strip() or found.group(0)
        raise BenchError(f"ngspice: {line[:200]}; see {where}")
    return text


def printed(text, names, where):
    """The last value printed as 'name = number' for each name; a missing or garbled one raises."""
    found = {}
    for name, value in _PRINTED.findall(text):
        found[name.lower()] = value
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{where}: no line '{name} = number'")
        if not _NUMBER.fullmatch(found[name]):
            raise BenchError(f"{where}: {name} = {found[name]!r} is not a number")
        values[name] = float(found[name])
    return values


def read_code(value, where):
    if value != round(value) or not 0 <= value <= CODE_MAX:
        raise BenchError(f"{where}: code {value!r} is not an integer from 0 to {CODE_MAX}")
    return int(round(value))


code_margin = post.code_margin


RESPONSES = ("ac_fsel44.txt", "ac_fsel0.txt", "ac_code48.txt", "ac_lp_fsel0.txt", "ac_lp_fsel16.txt")
DC_GAIN_RANGE = (0.8, 1.25)


def check_dc_gain(folder, names=RESPONSES):
    """The filter has unity DC gain; far from it, an operating point fell back to a dead state."""
    for name in names:
        data = read_wrdata(Path(folder) / name)
        gain = abs(data["h"][0])
        if not DC_GAIN_RANGE[0] <= gain <= DC_GAIN_RANGE[1]:
            raise BenchError(f"{name}: the gain at {data.scale[0]:g} Hz is {gain:.3g}, not near 1, "
                             "so the filter's operating point is wrong")


def _print(name, value):
    print(f"{name} = {value:.6g}")


CALIBRATION_FIGURES = ("p_calibration_mw", "ron_r_replica", "cal_done_level", "cal_sat_level",
                       "branch_err_mv", "code")
FILTER_FIGURES = ("p_filter_mw", "p_rest_mw", "ron_r_filter", "p_filter_lp_mw")
SAMPLE_FIGURES = ("ron_r_filter",)


def calibrate(folder, header, netlist, *, waveforms=None):
    """Runs the calibration deck and returns its figures, with the code read back."""
    log = simulate(calibration_deck(header, netlist, folder, waveforms=waveforms), folder,
                   "calibration")
    calibration = printed(log, CALIBRATION_FIGURES, folder / "calibration.log")
    calibration["code"] = read_code(calibration["code"], folder / "calibration.log")
    if calibration["cal_done_level"] < 0.5:
        raise BenchError("CAL_DONE is low at the end of the calibration transient, "
                         "so the code is not a calibrated one")
    return calibration


def run(folder, header, netlist):
    folder = Path(folder)
    calibration = calibrate(folder, header, netlist)
    code = calibration["code"]

    sample = mismatch_sample(header)
    # no row that takes samples reads the power or the full-power noise
    log = simulate(filter_deck(header, netlist, folder, code, power_and_noise=not sample), folder,
                   "filter")
    names = SAMPLE_FIGURES if sample else FILTER_FIGURES
    filtered = printed(log, names, folder / "filter.log")

    _print("code", code)
    _print("code_margin", code_margin(code))
    if not sample:
        _print("p_mw", calibration["p_calibration_mw"] + filtered["p_filter_mw"])
        _print("p_lp_mw", calibration["p_calibration_mw"] + filtered["p_filter_lp_mw"])
    for name in ("p_calibration_mw", "ron_r_replica", "cal_done_level", "cal_sat_level", "branch_err_mv"):
        _print(name, calibration[name])
    for name in names:
        _print(name, filtered[name])
    check_dc_gain(folder)
    post.filter_figures(folder, noise=not sample)


def run_im3(folder, header, netlist):
    folder = Path(folder)
    code = calibrate(folder, header, netlist)["code"]
    simulate(im3_deck(header, netlist, folder, code), folder, "im3")
    _print("code", code)
    post.im3_figures(folder, IM3_WINDOW_S)
    post.im3_figures(folder, IM3_WINDOW_S, "lp_im3", post.IM3_LOW_POWER_TONES_HZ)


BENCHES = {"filter": run, "im3": run_im3}


def bench_paths(program):
    """The run folder, header and netlist that signoff gives a command bench; exits when one
    is not set or a file is missing."""
    try:
        folder, header, netlist = (Path(os.environ[name]) for name in
                                   ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        sys.exit(f"{program}: {error.args[0]} is not set")
    for path in (header, netlist):
        if not path.is_file():
            sys.exit(f"{program}: no file {path}")
    return folder, header, netlist


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    bench = argv[0] if argv else "filter"
    if bench not in BENCHES or len(argv) > 1:
        sys.exit(f"filter_split: usage: python3 -m purcal.filter_split [{'|'.join(BENCHES)}]")
    folder, header, netlist = bench_paths("filter_split")
    try:
        BENCHES[bench](folder, header, netlist)
    except (BenchError, ValueError, KeyError) as error:
        sys.exit(f"filter_split {bench}: {error}")


if __name__ == "__main__":
    main()
