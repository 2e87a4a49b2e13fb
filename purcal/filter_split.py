"""Filter bench in two netlists of one run: the calibration alone, then the filter at its code."""

import os
import re
import subprocess
import sys
from pathlib import Path

from purcal import measure, post
from purcal.spicedata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CODE_BITS = post.CODE_BITS
CODE_MAX = post.CODE_MAX
NOMINAL_CODE = 48
CAPBANKS = 8

# calibration transient, as in benches/filter.sp
CALIBRATION_STOP = "9.6u"
POWER_WINDOW = ("9.1u", "9.6u")

# The im3 deck's supply ramp; the filter deck holds its supplies constant
RAMP = "0.5u"
# optran's step and stop for the operating points. At the 280 kHz code the filter's envelope
# decays in about 1.5 us, and 1.5 us of optran moved that cutoff by 0.04 % against 3 us at
# ss_cold; at the 2.2 MHz code 1.5 us gave every figure of 3 us.
OPERATING_POINT = ("20n", "3u")
OPERATING_POINT_2M2 = ("20n", "1.5u")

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


# decks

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


LOGIC_NETS = ("clki rsti cmp reset charge latch r0 r1 r2 r3 r4 r5 r6 "
              "k0 k1 k2 k3 k4 k5 k6 done sat")


def _top_pins(code_nets):
    return (
        "vref ibias clk rst_n fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 cal_done cal_sat "
        + " ".join(code_nets)
        + f" ib1 ib2 ib3 ib4 f0 f1 f2 f3 f4 f5 {LOGIC_NETS} vdd 0 calibration_top"
    )


CODE_NETS = [f"ccode{bit}" for bit in range(CODE_BITS)]
CODE_READ = "\n".join(
    [f"let b{bit} = v(ccode{bit})[last] gt supply/2" for bit in range(CODE_BITS)]
    + ["let code = " + " + ".join(f"{2**bit}*b{bit}" for bit in range(CODE_BITS))]
)


# replica, sense and the search's trial code, for waveform files
WAVEFORMS = ("v(vdd)", "v(xdut.xcal.rep)", "v(xdut.xcal.sense)", "v(cal_done)",
             *(f"v(r{bit})" for bit in range(CODE_BITS)), *(f"v({net})" for net in CODE_NETS))


def calibration_deck(header, netlist, folder, *, waveforms=None):
    """The calibration transient; with waveforms, a file name, it also writes WAVEFORMS there."""
    loads = code_load(Path(netlist).read_text())
    saved = " ".join(f"v({net})" for net in CODE_NETS)
    written = ""
    if waveforms:
        saved += " v(vdd) v(xdut.xcal.rep) " + " ".join(f"v(r{bit})" for bit in range(CODE_BITS))
        written = f"set wr_singlescale\nset wr_vecnames\nwrdata {waveforms} {' '.join(WAVEFORMS)}\n"
    return f"""* filter bench, calibration: purcal less its filter, the filter's capbanks as the code's load
.include "{header}"
.include "{netlist}"
{_levels(folder, ["calibration", "afc_logic", "calibration_top"])}
.include "{ROOT / "benches" / "stimulus.sp"}"

XDUT {_top_pins(CODE_NETS)}
XLOG {LOGIC_NETS} afc_logic

* The switches of the filter's eight capbanks load the code nets. Their channels sit at the
* integrators' virtual ground, which the OTAs hold, so a source holds it here.
VGROUND vground 0 0.4
{loads}

* pin loads
CDONE cal_done 0 20f
CSAT cal_sat 0 20f

* rshunt as in benches/im3.sp, for the floating nodes of the supply at 0 V
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1

* With a code model in the circuit ngspice lowers the truncation-error tolerance trtol from
* SPICE's 7 to 1. xtrtol sets it: 7 took 40 % fewer time points than 1 for the same code, and
* 20 a further 20 %, with the same code at the five corners and the replica's end of charge
* within 0.006 mV of trtol 7 (runs/replica_path, tt).
set xtrtol=20
save i(vdd) v(cal_done) v(cal_sat) {saved} v(xdut.xcal.branch) v(xdut.xcal.sense) v(xdut.xcal.xrs.nf)
tran 5n {CALIBRATION_STOP}
{written}
* supply current over the end of the run, calibration done
meas tran ivdd avg i(vdd) from={POWER_WINDOW[0]} to={POWER_WINDOW[1]}
meas tran done find v(cal_done) at={CALIBRATION_STOP}
meas tran saturated find v(cal_sat) at={CALIBRATION_STOP}
meas tran vbranch find v(xdut.xcal.branch) at={CALIBRATION_STOP}
meas tran vsense find v(xdut.xcal.sense) at={CALIBRATION_STOP}
meas tran vsense_r find v(xdut.xcal.xrs.nf) at={CALIBRATION_STOP}
let p_calibration_mw = -ivdd*supply*1000
* Ron against R of the sense branch, which the replica is compared with
let ron_r_replica = (vsense - vsense_r)/vsense_r
let cal_done_level = done/supply
let cal_sat_level = saturated/supply
let branch_err_mv = (vbranch - 0.4)*1000
print p_calibration_mw ron_r_replica cal_done_level cal_sat_level branch_err_mv

* code read back from the logic
let last = length(v(ccode0)) - 1
{CODE_READ}
print code
.endc
.end
"""


def _code_alters(code):
    return "\n".join(f"alter vk{bit} dc = " + ("$&supply" if (code >> bit) & 1 else "0")
                     for bit in range(CODE_BITS))


def _held_logic(code):
    """Sources in place of the search logic, in its state after calibration."""
    levels = {"reset": 1, "charge": 0, "latch": 0, "done": 1, "sat": int(code in (0, CODE_MAX))}
    levels |= {f"r{bit}": 1 for bit in range(CODE_BITS)}
    levels |= {f"k{bit}": (code >> bit) & 1 for bit in range(CODE_BITS)}
    return "\n".join(f"V{net.upper()} {net} 0 {{{level}*vdd}}" for net, level in levels.items())


def _filter_circuit(header, netlist, folder, code, title, source, *, fsel=post.FSEL_2M2):
    if not 0 <= code <= CODE_MAX:
        raise ValueError(f"code {code} is outside 0 to {CODE_MAX}")
    cutoff = measure.programmed_cutoff_hz(fsel)
    fsel_sources = "\n".join(f"VF{bit} f{bit}s 0 " + ("{vdd}" if (fsel >> bit) & 1 else "0")
                             for bit in range(6))
    return f"""* {title}
.include "{header}"
.include "{netlist}"
{_levels(folder, ["integrator", "biquad", "filter", "calibration", "calibration_top"])}

.csparam supply={{vdd}}

* The filter has its own supply source, so that its current shows apart from the calibration
* side's, which the calibration deck measures with the calibration done.
VDD vdd 0 dc {{vdd}} pwl(0 0 {RAMP} {{vdd}})
VDDF vddf 0 dc {{vdd}} pwl(0 0 {RAMP} {{vdd}})
VREF vrefs 0 0.4
RREF vrefs vref 100
IBIAS vdd ibias dc 10u

* mixer, 100 Ohm a side, common mode at VREF
{source}
EINP inps vref vind 0 0.5
EINN inns vref vind 0 -0.5
RINP inps inp 100
RINN inns inn 100

* clock stopped and reset released
VCLK clks 0 0
RCLK clks clk 50
VRST rsts 0 {{vdd}}
RRST rsts rst_n 50

* cutoff code {fsel}, {cutoff / 1e6:.3g} MHz
{fsel_sources}
RF0 f0s fsel0 1k
RF1 f1s fsel1 1k
RF2 f2s fsel2 1k
RF3 f3s fsel3 1k
RF4 f4s fsel4 1k
RF5 f5s fsel5 1k

* The search logic's outputs hold code {code}, read back from the calibration deck, with
* CAL_DONE high and the replica in reset. Its inputs stay unloaded.
{_held_logic(code)}

* The calibration side comes first, so every device draws the mismatch it has in purcal.
XDUT {_top_pins(CODE_NETS)}
XFIL inp inn outp outn vref ib1 ib2 ib3 ib4 f0 f1 f2 f3 f4 f5 {' '.join(CODE_NETS)} vddf 0 filter

* next stage and pin loads
COUTP outp 0 1p
COUTN outn 0 1p
RLOAD outp outn 50k
CDONE cal_done 0 20f
CSAT cal_sat 0 20f

* rshunt as in benches/im3.sp
.options method=gear reltol=1e-4 sparse rshunt=1e12
"""


def filter_deck(header, netlist, folder, code):
    circuit = _filter_circuit(header, netlist, folder, code,
                              "filter bench, filter: the calibration side as after calibration, the filter at its code",
                              "VIND vind 0 dc 0 ac 1")
    return circuit + f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames

* No operating point at the full supply converges by Newton, gmin or source stepping, and
* ngspice's transient fallback takes the supply ramp's value at time zero, 0 V. So the
* supplies are made constant, and each operating point is a transient from rest at the full
* supply. optran's own source ramp is left off: with it, IBIAS stayed at 0.16 V instead of
* 0.39 V and every OTA ran starved in .ac and .noise.
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vddf[pwl] = [ 0 $&supply 1 $&supply ]
optran 0 0 0 {OPERATING_POINT_2M2[0]} {OPERATING_POINT_2M2[1]} 0

* supply currents at the operating point, where the filter draws DC alone
op
let p_filter_mw = -i(vddf)*supply*1000
let p_rest_mw = -i(vdd)*supply*1000
print p_filter_mw p_rest_mw

* 2.2 MHz code, every node saved
ac dec 50 10k 30Meg
let h = v(outp) - v(outn)
let ron_branch = abs((v(xfil.xb1.xrip.nf) - v(xfil.xb1.s1p))/(v(inp) - v(xfil.xb1.xrip.nf)))
let ron_r_filter = ron_branch[0]
print ron_r_filter
wrdata ac_fsel44.txt h

* noise at the same code
noise v(outp,outn) vind dec 20 10k 3Meg
setplot noise1
wrdata noise_fsel44.txt inoise_spectrum

* capacitor code {NOMINAL_CODE} before calibration, 2.2 MHz code
{_code_alters(NOMINAL_CODE)}
ac dec 50 10k 30Meg
let h = v(outp) - v(outn)
wrdata ac_code48.txt h

* 280 kHz code at the calibrated code, with the longer operating point
{_code_alters(code)}
alter vf2 dc = 0
alter vf3 dc = 0
alter vf5 dc = 0
optran 0 0 0 {OPERATING_POINT[0]} {OPERATING_POINT[1]} 0
ac dec 50 1k 30Meg
let h = v(outp) - v(outn)
wrdata ac_fsel0.txt h
.endc
.end
"""


# Two tones after the power-up, and a coherent window of one period of their 100 kHz spacing
# once the filter's response to their start has died away.
TONES_START = "1.5u"
IM3_WINDOW_S = (4e-6, 10e-6)
IM3_STOP = "14u"


def im3_deck(header, netlist, folder, code):
    tones = (f"VT1 vt1 0 dc 0 sin(0 0.1 700k {TONES_START})\n"
             f"VT2 vind vt1 dc 0 sin(0 0.1 800k {TONES_START})")
    circuit = _filter_circuit(header, netlist, folder, code,
                              "im3 bench, filter: two tones through the filter at its code", tones)
    return circuit + f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(cal_done)
* TMAX at the step, so every step in the window is 5 ns and the tones are taken from them as
* they are. A step cut by the truncation error makes the measurement refuse the run.
tran 5n {IM3_STOP} 0 5n
let vout = v(outp) - v(outn)
let done_level = v(cal_done)/supply
wrdata im3.txt vout done_level
.endc
.end
"""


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


RESPONSES = ("ac_fsel44.txt", "ac_fsel0.txt", "ac_code48.txt")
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
FILTER_FIGURES = ("p_filter_mw", "p_rest_mw", "ron_r_filter")


def calibrate(folder, header, netlist, *, waveforms=None):
    """Runs the calibration deck and returns its figures, with the code read back."""
    log = simulate(calibration_deck(header, netlist, folder, waveforms=waveforms), folder,
                   "calibration")
    calibration = printed(log, CALIBRATION_FIGURES, folder / "calibration.log")
    calibration["code"] = read_code(calibration["code"], folder / "calibration.log")
    if calibration["cal_done_level"] < 0.5:
        raise BenchError(f"CAL_DONE is low at {CALIBRATION_STOP}s, so the code is not a calibrated one")
    return calibration


def run(folder, header, netlist):
    folder = Path(folder)
    calibration = calibrate(folder, header, netlist)
    code = calibration["code"]

    log = simulate(filter_deck(header, netlist, folder, code), folder, "filter")
    filtered = printed(log, FILTER_FIGURES, folder / "filter.log")

    _print("code", code)
    _print("code_margin", code_margin(code))
    _print("p_mw", calibration["p_calibration_mw"] + filtered["p_filter_mw"])
    for name in ("p_calibration_mw", "ron_r_replica", "cal_done_level", "cal_sat_level", "branch_err_mv"):
        _print(name, calibration[name])
    for name in FILTER_FIGURES:
        _print(name, filtered[name])
    check_dc_gain(folder)
    post.filter_figures(folder)


def run_im3(folder, header, netlist):
    folder = Path(folder)
    code = calibrate(folder, header, netlist)["code"]
    simulate(im3_deck(header, netlist, folder, code), folder, "im3")
    _print("code", code)
    post.im3_figures(folder, IM3_WINDOW_S)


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
