"""Model bench: block simulations at the corner, the real-number model in Icarus, and the transistors' calibration."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from purcal import filter_split, icarus, measure
from purcal.filter_split import BenchError, printed, simulate
from purcal.spicedata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CODE_BITS = 7
FSEL_BITS = 6
FSEL_2M2 = 44
FSEL_LP = 16
NOMINAL_CODE = 48
REFERENCE = 0.4
DELTA = 0.01

# rarray positions: unity, then the damping of the Q = 1.307 and Q = 0.541 sections
POSITIONS = (1.0, 1.307, 0.541)

# The replica ramps from VSS to about VREF in the charge, so its capacitance, mirror current and
# leakage are averaged over that ramp, at its two Gauss-Legendre points (exact for a cubic).
RAMP_POINTS = tuple(REFERENCE / 2 * (1 + sign / np.sqrt(3)) for sign in (-1, 1))
PROBE_HZ = 1e6

# 1/A(s) is fitted over the filter's band and a little above
OTA_FIT_HZ = (1e3, 10e6)

# the loop in the model, which the model bench's top and the sweep's run
LOOP_SOURCES = ("model/purcal_model.sv", "model/afc_replica.sv", "rtl/afc_sar.sv", "model/purcal_loop.sv")
MODEL_SOURCES = (*LOOP_SOURCES, "model/purcal_calibration.sv")


# decks

INTEGRATOR = ROOT / "design" / "integrator.sp"
NETWORK = "integrator_network"
_INTEGRATOR_SUBCKT = re.compile(r"(?ims)^\.subckt\s+integrator\s+(.*?)$(.*?)^\.ends\b[^\n]*")


def _trim():
    """Device, pins and parameters of the trim capacitor XTP of design/integrator.sp."""
    line = re.search(r"(?m)^XTP\s+(.*?)\s*(;.*)?$", INTEGRATOR.read_text())
    if not line:
        raise BenchError("design/integrator.sp has no line XTP")
    return line.group(1).split()


def _instance_of(line):
    """The subcircuit or model that an X line instantiates, or None for any other line."""
    words = line.split(";")[0].split()
    if not words or words[0][0] not in "xX":
        return None
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower() if names else None


def integrator_network(text=None):
    """The integrator of design/integrator.sp less its OTA, as subcircuit integrator_network on
    the same pins: capbanks, trim, phase lead with its switch and inverter, and wiring."""
    text = INTEGRATOR.read_text() if text is None else text
    found = _INTEGRATOR_SUBCKT.search(filter_split._joined(text))
    if not found:
        raise BenchError("design/integrator.sp has no subcircuit integrator")
    pins = found.group(1).split()
    if "LP" not in pins:
        raise BenchError("the integrator has no pin LP")
    body = found.group(2).splitlines()
    elements = [line for line in body if line.strip() and not line.lstrip().startswith("*")]
    kept = [line for line in elements if _instance_of(line) != "ota"]
    if len(elements) - len(kept) != 1:
        raise BenchError(f"the integrator has {len(elements) - len(kept)} OTA instances, not one")
    return "\n".join([f".subckt {NETWORK} {' '.join(pins)}", *kept, f".ends {NETWORK}"])


def _header(title, header, netlist):
    return f"""* {title}
.include "{header}"
.include "{netlist}"
"""


def _echo(names):
    return "\n".join(f'echo "{name} = $&{name}"' for name in names)


def resistors_deck(header, netlist):
    lines, names = [], []
    for position, scale in enumerate(POSITIONS):
        for bit in [None, *range(FSEL_BITS)]:
            name = f"g{position}_{'f' if bit is None else bit}"
            pins = " ".join("on" if bit == index else "0" for index in range(FSEL_BITS))
            lines.append(f"X{name} a a n{name} {pins} on 0 rarray scale={scale}")
            lines.append(f"V{name} n{name} 0 {REFERENCE}")
            names.append(name)
    lets = [f"let {name} = i(v{name})/{DELTA}" for name in names]
    return _header("model bench, resistors: rarray conductances and replica branch", header, netlist) + f"""
VON on 0 {{vdd}}
VA a 0 {REFERENCE + DELTA}

* rarray positions of the filter, fixed branch alone and each binary branch with it
{chr(10).join(lines)}

* replica branch, as in the calibration block
XRBR 0 br br 0 0 0 0 0 0 on 0 rarray scale=1
VBR br 0 {REFERENCE}

.options method=gear reltol=1e-4
.control
set num_threads=1
op
{chr(10).join(lets)}
let r_branch = -{REFERENCE}/i(vbr)
{_echo(names + ["r_branch"])}
.endc
.end
""", names


def _code_sources(prefix, code):
    return "\n".join(f"V{prefix}{bit} {prefix}{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(CODE_BITS))


def _code_alters(prefix, code):
    return "\n".join(f"alter v{prefix}{bit} dc = " + ("$&supply" if (code >> bit) & 1 else "0")
                     for bit in range(CODE_BITS))


TRIAL_CODES = (0, *(1 << bit for bit in range(CODE_BITS)))


def replica_deck(header, netlist, folder):
    steps, names = [], []
    for code in TRIAL_CODES:
        steps.append(f"* code {code}\n{_code_alters('r', code)}")
        for index, level in enumerate(RAMP_POINTS):
            tag = f"c{code}_v{index}"
            steps.append(f"""alter vrep dc = {level:.6f}
alter vchg dc = $&supply
op
let on_{tag} = i(vrep)
let sense_{tag} = v(xcal.sense)
let branch_{tag} = v(xcal.branch)
{_echo([f"on_{tag}", f"sense_{tag}", f"branch_{tag}"])}
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let cap_{tag} = -imag(i(vrep))/(2*pi*{PROBE_HZ:g})
{_echo([f"cap_{tag}"])}
alter vchg dc = 0
op
let off_{tag} = i(vrep)
{_echo([f"off_{tag}"])}""")
            names += [f"on_{tag}", f"sense_{tag}", f"branch_{tag}", f"cap_{tag}", f"off_{tag}"]
    return _header("model bench, replica: capacitance, charge current and leakage of the replica node", header, netlist) + f"""{filter_split._levels(folder, ["calibration"])}
.csparam supply={{vdd}}

VDD vdd 0 {{vdd}}
VREF vrefs 0 {REFERENCE}
RREF vrefs vref 100
IBIAS vdd ibias dc 10u
XBIAS ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias

* reset open, comparator idle, charge steered by VCHG
VRST reset 0 0
VCHG charge 0 {{vdd}}
VLAT latch 0 0
{_code_sources('r', 0)}
XCAL vref reset charge latch r0 r1 r2 r3 r4 r5 r6 cmp ib5 ib6 ib7 vdd 0 calibration

* replica node held on its ramp
VREP xcal.rep 0 dc {RAMP_POINTS[0]} ac 1

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1

* Newton, gmin and source stepping fail on these operating points, as on the filter's, and the
* transient from rest that ngspice falls back on finds them. Going there at once saves the
* failing steps.
optran 0 0 0 20n 2u 0
{chr(10).join(steps)}
.endc
.end
""", names


def capbank_deck(header, netlist):
    trim = _trim()
    steps, names = [], []
    for code in TRIAL_CODES:
        steps.append(f"""{_code_alters('k', code)}
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let yr_{code} = real(i(vvg))
let yi_{code} = imag(i(vvg))
let trim_{code} = imag(i(vvt))/(2*pi*{PROBE_HZ:g})
{_echo([f"yr_{code}", f"yi_{code}", f"trim_{code}"])}""")
        names += [f"yr_{code}", f"yi_{code}", f"trim_{code}"]
    return _header("model bench, capbank: the filter's capbank and trim against the virtual ground", header, netlist) + f""".csparam supply={{vdd}}

VDD vdd 0 {{vdd}}
VREF vref 0 {REFERENCE}
VTOP top 0 dc {REFERENCE} ac 1

* capbank and trim between the output side and the virtual ground
VVG vg vref 0
{_code_sources('k', 0)}
XCB top vg k0 k1 k2 k3 k4 k5 k6 0 capbank
VVT tv vref 0
XTRIM top tv {' '.join(trim[2:])}

.options method=gear reltol=1e-4
.control
set num_threads=1
{chr(10).join(steps)}
.endc
.end
""", names + []


# The mode's LP level, and the FSEL code whose rarrays load the OTA in the A(s) deck
MODES = {"full": (0, FSEL_2M2), "low": (1, FSEL_LP)}
OTA_FILES = {"full": "ota_ac.txt", "low": "ota_ac_lp.txt"}


def _fsel_sources():
    return "\n".join(f"VF{bit} f{bit} 0 0" for bit in range(FSEL_BITS))


def _mode_alters(mode):
    level, fsel = MODES[mode]
    alters = [f"alter vlp dc = {'$&supply' if level else '0'}"]
    alters += [f"alter vf{bit} dc = " + ("$&supply" if (fsel >> bit) & 1 else "0") for bit in range(FSEL_BITS)]
    return "\n".join(alters)


def lead_deck(header, netlist):
    steps, names = [], []
    for mode in MODES:
        steps.append(f"""* {mode} power
{_mode_alters(mode)}
op
let lead_{mode} = {DELTA}/i(vsp) + {DELTA}/i(vop)
{_echo([f"lead_{mode}"])}
alter vcp dc = {REFERENCE}
alter vtp dc = {REFERENCE}
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let summing_{mode} = -imag(i(vsp))/(2*pi*{PROBE_HZ:g})
{_echo([f"summing_{mode}"])}
alter vcp dc = {REFERENCE + DELTA}
alter vtp dc = {REFERENCE + DELTA}""")
        names += [f"lead_{mode}", f"summing_{mode}"]
    return _header("model bench, phase lead: the integrator less its OTA, in each mode", header, netlist) + f"""{integrator_network()}
.csparam supply={{vdd}}

VDD vdd 0 {{vdd}}
VREF vref 0 {REFERENCE}
VLP lp 0 0
{_fsel_sources()}

* every capbank unit on, so that no plate floats
{_code_sources('k', 127)}

* Both sides of the capacitors driven {DELTA * 1e3:g} mV above the output and the summing node,
* so the lead's two parts carry their own currents. For the AC current the offset goes, since
* the lead switch's DC current would turn its gate's motion into current, and TP moves with
* the summing node, so that the summing node's AC current is its own and not the lead's.
XINT sp sn outp outn vref vref k0 k1 k2 k3 k4 k5 k6 lp vdd 0 {NETWORK}
VOP outp 0 {REFERENCE}
VON outn 0 {REFERENCE}
VCP xint.cp 0 {REFERENCE + DELTA}
VCN xint.cn 0 {REFERENCE}
VTP xint.tp 0 dc {REFERENCE + DELTA} ac 1
VTN xint.tn 0 {REFERENCE}
VSP sp 0 dc {REFERENCE} ac 1
VSN sn 0 {REFERENCE}

.options method=gear reltol=1e-4
.control
set num_threads=1
{chr(10).join(steps)}
.endc
.end
""", names


def ota_deck(header, netlist):
    steps = []
    for mode in MODES:
        steps.append(f"""* {mode} power
{_mode_alters(mode)}
op
let cm_{mode} = (v(outp) + v(outn))/2 - {REFERENCE}
{_echo([f"cm_{mode}"])}
ac dec 20 100 1G
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let input = i(vid)/(v(inp) - v(inn))
wrdata {OTA_FILES[mode]} gain input""")
    return _header("model bench, OTA: differential gain with its integrator's load, input admittance, each mode",
                   header, netlist) + f"""{integrator_network()}
.csparam supply={{vdd}}

VDD vdd 0 {{vdd}}
VON on 0 {{vdd}}
VREF vref 0 {REFERENCE}
VLP lp 0 0
{_fsel_sources()}
IBIAS vdd ibias dc 10u
XBIAS ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias

* DC loop closed through the inductors, open at AC
XDUT inp inn outp outn vref ib1 lp vdd 0 ota
LFP outn inp 1e3
LFN outp inn 1e3
CIP inp sigp 1
CIN inn sign 1
VID sigp sign dc 0 ac 1
RSN sign vref 1

* integrator load: its own capacitors, phase lead and wiring at capacitor code {NOMINAL_CODE}, from the
* virtual ground, and two rarrays a side at the mode's cutoff code
{_code_sources('k', NOMINAL_CODE)}
XLOAD vref vref outp outn vref ib1 k0 k1 k2 k3 k4 k5 k6 lp vdd 0 {NETWORK}
XRP1 outp outp vref f0 f1 f2 f3 f4 f5 on 0 rarray scale=1
XRP2 outp outp vref f0 f1 f2 f3 f4 f5 on 0 rarray scale=1
XRN1 outn outn vref f0 f1 f2 f3 f4 f5 on 0 rarray scale=1
XRN2 outn outn vref f0 f1 f2 f3 f4 f5 on 0 rarray scale=1

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(steps)}
.endc
.end
"""


def comparator_deck(header, netlist):
    return _header("model bench, comparator: threshold against a held reference, one decision a clock", header, netlist) + f""".csparam supply={{vdd}}
.param tclk=71.05n

VDD vdd 0 {{vdd}}
IBIAS vdd ibias dc 10u
XBIAS ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias

* reference at {REFERENCE} V, replica from 10 mV below to 10 mV above in 100 steps of 0.2 mV
VBR branch 0 {REFERENCE}
VREP rep 0 pwl(0 {REFERENCE - 0.01} {{100*tclk}} {REFERENCE + 0.01})

* one latch pulse a period, as the search logic gives it
VLATS lats 0 pulse(0 {{vdd}} {{tclk/2}} 200p 200p {{tclk/2-200p}} {{tclk}})
XDLAT lat lats vdd 0 sg13g2_buf_1
XCMP rep branch lat cmp ib6 vdd 0 afc_cmp
CCMP cmp 0 5f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(cmp) v(rep)
tran 1n 7.105u
meas tran trip when v(cmp)={{supply/2}} rise=1
let offset = {REFERENCE - 0.01} + 0.02*trip/7.105u - {REFERENCE}
{_echo(["offset"])}
.endc
.end
"""


# parameters from the block runs

def bit_values(values, prefix, count):
    """(fixed, [each bit's increment]) from values named PREFIX_f and PREFIX_0.. PREFIX_{count-1}."""
    fixed = values[f"{prefix}_f"]
    return fixed, [values[f"{prefix}_{bit}"] - fixed for bit in range(count)]


def ramp_mean(values, name, code):
    return float(np.mean([values[f"{name}_c{code}_v{index}"] for index in range(len(RAMP_POINTS))]))


def replica_parameters(values):
    """Replica capacitance, mirror current and leakage of code 0 and of each bit, ramp averages."""
    capacitance = {code: ramp_mean(values, "cap", code) for code in TRIAL_CODES}
    on = {code: ramp_mean(values, "on", code) for code in TRIAL_CODES}
    off = {code: ramp_mean(values, "off", code) for code in TRIAL_CODES}
    # the node's leakage flows out of it, so the source reads it negative with the charge off
    leak = {code: -off[code] for code in TRIAL_CODES}
    mirror = {code: on[code] - off[code] for code in TRIAL_CODES}
    bits = [1 << bit for bit in range(CODE_BITS)]
    for code in TRIAL_CODES:
        if capacitance[code] <= 0:
            raise BenchError(f"replica capacitance at code {code} is {capacitance[code]:g} F")
    return {
        "fixed": capacitance[0],
        "bits": [capacitance[code] - capacitance[0] for code in bits],
        "leak_fixed": leak[0],
        "leak_bits": [leak[code] - leak[0] for code in bits],
        "charge_current": float(np.mean(list(mirror.values()))),
        "sense": ramp_mean(values, "sense", 0),
        "branch": ramp_mean(values, "branch", 0),
    }


def series_rc(admittance, omega):
    """(R, C) of a resistor in series with a capacitor that has this admittance at omega."""
    impedance = 1.0 / admittance
    if impedance.imag >= 0:
        raise BenchError(f"admittance {admittance:g} is not capacitive")
    return impedance.real, -1.0 / (omega * impedance.imag)


def capbank_parameters(values):
    omega = 2 * np.pi * PROBE_HZ
    admittance = {code: complex(values[f"yr_{code}"], values[f"yi_{code}"]) for code in TRIAL_CODES}
    fixed = series_rc(admittance[0], omega)
    bits = [series_rc(admittance[1 << bit] - admittance[0], omega) for bit in range(CODE_BITS)]
    return {"fixed": fixed, "bits": bits, "trim": values["trim_0"]}


def fit_inverse_gain(freq, gain, band=OTA_FIT_HZ):
    """A0 and two poles (Hz) of A(s) = A0 / ((1 + s/p1)(1 + s/p2)), by linear least squares on
    1/A = d0 + j f d1 - f^2 d2 over the band, each point weighted by |A| (relative error)."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 5:
        raise BenchError(f"fewer than 5 points of the OTA's gain lie in {band[0]:g} to {band[1]:g} Hz")
    f, inverse = freq[inside], 1.0 / gain[inside]
    weight = np.abs(gain[inside])
    rows = np.concatenate([np.stack([np.ones_like(f), np.zeros_like(f), -f**2], axis=1),
                           np.stack([np.zeros_like(f), f, np.zeros_like(f)], axis=1)])
    target = np.concatenate([inverse.real, inverse.imag])
    weights = np.concatenate([weight, weight])
    (d0, d1, d2), *_ = np.linalg.lstsq(rows * weights[:, None], target * weights, rcond=None)
    if d0 <= 0 or d1 <= 0 or d2 < 0:
        raise BenchError(f"the OTA's gain fits no two-pole response (d0 {d0:g}, d1 {d1:g}, d2 {d2:g})")
    # 1/p1 and 1/p2 are the roots of x^2 - (d1/d0) x + d2/d0
    roots = np.roots([1.0, -d1 / d0, d2 / d0])
    if np.iscomplexobj(roots) and np.any(np.abs(roots.imag) > 1e-9 * np.abs(roots.real)):
        raise BenchError("the OTA's fitted poles are complex")
    slow, fast = sorted(1.0 / roots.real)
    return 1.0 / d0, slow, fast


def ota_parameters(folder, mode):
    data = read_wrdata(Path(folder) / OTA_FILES[mode])
    freq, gain, admittance = data.scale, data["gain"], data["input"]
    dc_gain, pole1, pole2 = fit_inverse_gain(freq, gain)
    # The source's current flows out of its positive side into the inputs, and the differential
    # input capacitance is half of each side's.
    at = np.argmin(np.abs(freq - PROBE_HZ))
    input_capacitance = -2.0 * admittance[at].imag / (2 * np.pi * freq[at])
    if input_capacitance <= 0:
        raise BenchError(f"the OTA's input capacitance reads {input_capacitance:g} F in {mode} power")
    return {"dc_gain": dc_gain, "pole1": pole1, "pole2": pole2, "input_capacitance": input_capacitance}


# An OTA output common mode this far from VREF means the deck's operating point is not the OTA's
COMMON_MODE_LIMIT = 0.05


def check_common_mode(values):
    for mode in MODES:
        offset = values[f"cm_{mode}"]
        if abs(offset) > COMMON_MODE_LIMIT:
            raise BenchError(f"the OTA's output common mode sits {1e3 * offset:.1f} mV from VREF in {mode} power")


def lead_parameters(values):
    """Phase-lead resistance and the summing node's own capacitance (lead network and wiring) of each mode."""
    lead = {}
    for mode in MODES:
        resistance, summing = values[f"lead_{mode}"], values[f"summing_{mode}"]
        if not 0 < resistance < 1e4:
            raise BenchError(f"the phase lead reads {resistance:g} Ohm in {mode} power")
        if summing <= 0:
            raise BenchError(f"the summing node's capacitance reads {summing:g} F in {mode} power")
        lead[mode] = {"resistance": resistance, "summing": summing}
    return lead


# the model's parameter package

def _real(value):
    return f"{value:.9e}"


def _case_function(name, argument, values):
    cases = "\n".join(f"      {index}: return {_real(value)};" for index, value in enumerate(values))
    return f"""  function automatic real {name}(input int {argument});
    case ({argument})
{cases}
      default: return 0.0;
    endcase
  endfunction
"""


def parameter_package(corner, resistors, replica, capbank, lead, ota, offset):
    positions = [bit_values(resistors, f"g{position}", FSEL_BITS) for position in range(len(POSITIONS))]
    fixed_cases = "\n".join(f"      {index}: return {_real(fixed)};" for index, (fixed, _) in enumerate(positions))
    bit_cases = "\n".join(
        f"      {index * FSEL_BITS + bit}: return {_real(value)};"
        for index, (_, bits) in enumerate(positions) for bit, value in enumerate(bits))
    return f"""// Written by purcal/model_bench.py from the block simulations at {corner}; not edited by hand.

package purcal_params;
  localparam real CLOCK_PERIOD = 71.05e-9;

  // replica branch and mirror
  localparam real BRANCH_VOLTAGE = {_real(replica["branch"])};
  localparam real BRANCH_RESISTANCE = {_real(resistors["r_branch"])};
  localparam real SENSE_RESISTANCE = {_real(resistors["r_branch"])};
  localparam real CHARGE_RATIO = {_real(replica["charge_current"] * resistors["r_branch"] / replica["branch"])};
  localparam real SENSE_RATIO = {_real(replica["sense"] / replica["branch"])};
  localparam real COMPARATOR_OFFSET = {_real(offset)};

  // replica node at code 0 and each bit's share
  localparam real REPLICA_FIXED = {_real(replica["fixed"])};
  localparam real REPLICA_LEAK_FIXED = {_real(replica["leak_fixed"])};
{_case_function("replica_bit", "bit_index", replica["bits"])}
{_case_function("replica_leak_bit", "bit_index", replica["leak_bits"])}
  // filter capbank and trim
  localparam real FILTER_FIXED = {_real(capbank["fixed"][1])};
  localparam real FILTER_FIXED_RESISTANCE = {_real(capbank["fixed"][0])};
  localparam real TRIM = {_real(capbank["trim"])};
{_case_function("filter_bit", "bit_index", [c for _, c in capbank["bits"]])}
{_case_function("filter_bit_resistance", "bit_index", [r for r, _ in capbank["bits"]])}
  // rarray positions: 0 unity, 1 damping Q 1.307, 2 damping Q 0.541
  function automatic real rarray_fixed(input int position);
    case (position)
{fixed_cases}
      default: return 0.0;
    endcase
  endfunction

  function automatic real rarray_bit(input int position, input int bit_index);
    case (position * {FSEL_BITS} + bit_index)
{bit_cases}
      default: return 0.0;
    endcase
  endfunction

{_mode_parameters(lead, ota)}endpackage
"""


MODE_SUFFIX = {"full": "", "low": "_LP"}


def _mode_parameters(lead, ota):
    """The phase lead, the OTA's A(s) and the summing node in full power, then in low power (LP high)."""
    lines = []
    for mode, suffix in MODE_SUFFIX.items():
        summing = ota[mode]["input_capacitance"] + lead[mode]["summing"]
        lines += [f"  // integrator in {mode} power: phase lead, OTA and summing node",
                  f"  localparam real LEAD_RESISTANCE{suffix} = {_real(lead[mode]['resistance'])};",
                  f"  localparam real OTA_DC_GAIN{suffix} = {_real(ota[mode]['dc_gain'])};",
                  f"  localparam real OTA_POLE1_HZ{suffix} = {_real(ota[mode]['pole1'])};",
                  f"  localparam real OTA_POLE2_HZ{suffix} = {_real(ota[mode]['pole2'])};",
                  f"  localparam real SUMMING_CAPACITANCE{suffix} = {_real(summing)};",
                  ""]
    return "\n".join(lines)


# the model in Icarus

MODEL_FIGURES = ("code", "predicted_code", "fc_2m2_hz", "fc_280k_hz", "fc_err_2m2_pct", "fc_lp_hz", "fc_err_lp_pct")


def run_model(folder, package, sources=MODEL_SOURCES, top="purcal_calibration", root=Path(".")):
    folder = Path(folder)
    (folder / "purcal_params.sv").write_text(package)
    files = [folder / "purcal_params.sv"] + [Path(root) / name for name in sources]
    try:
        text = icarus.run(files, folder, top, top, top=top)
    except icarus.IcarusError as error:
        raise BenchError(str(error)) from error
    if re.search(r"(?im)^\s*(error|fatal)", text):
        raise BenchError(f"the model run failed, see {folder / (top + '.log')}")
    return text


# the bench

def _print(name, value):
    print(f"{name} = {value:.6g}")


def lp_filter_deck(header, netlist, folder, code):
    """The filter at FSEL 16 and at the calibrated code with LP held high."""
    title = f"model bench, filter in low-power mode: FSEL {FSEL_LP} at the calibrated code"
    circuit = filter_split._filter_circuit(header, netlist, folder, code, title, "VIND vind 0 dc 0 ac 1",
                                           fsel=FSEL_LP)
    return circuit + f"""
* comparator output held low, as in the filter deck
VCMP cmp 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option vntol=1e-3
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vddf[pwl] = [ 0 $&supply 1 $&supply ]
alter v.xheld.vlp dc = $&supply

* operating point by the transient from rest
* At ss_cold gmin stepping stalled here, and ngspice's transient fallback from the stalled point
* stopped on a time step too small, as in the filter deck after a code change. The high-Q
* section's envelope at FSEL {FSEL_LP} decays with a time constant of about 0.4 us, so 3 us is ample.
optran 0 0 0 20n 3u 0
ac dec 50 1k 30Meg
let h = v(outp) - v(outn)
wrdata {LP_RESPONSE} h
.endc
.end
"""


LP_RESPONSE = "ac_lp_fsel16.txt"


def transistor_cutoff(folder, header, netlist):
    """The transistors' own calibration, the filter's cutoff at the 2.2 MHz code, and at FSEL 16
    in low-power mode."""
    calibration = filter_split.calibrate(folder, header, netlist)
    code = calibration["code"]
    # The model reads the 2.2 MHz response alone.
    simulate(filter_split.filter_deck(header, netlist, folder, code, power_and_noise=False), folder,
             "filter")
    filter_split.check_dc_gain(folder)
    simulate(lp_filter_deck(header, netlist, folder, code), folder, "filter_lp")
    filter_split.check_dc_gain(folder, (LP_RESPONSE,))
    cutoffs = {}
    for mode, name in (("full", "ac_fsel44.txt"), ("low", LP_RESPONSE)):
        data = read_wrdata(Path(folder) / name)
        cutoffs[mode] = measure.cutoff_hz(data.scale, data["h"])
    return code, cutoffs


def run(folder, header, netlist, corner):
    folder = Path(folder)
    deck, names = resistors_deck(header, netlist)
    resistors = printed(simulate(deck, folder, "resistors"), names + ["r_branch"], folder / "resistors.log")
    deck, names = replica_deck(header, netlist, folder)
    replica = replica_parameters(printed(simulate(deck, folder, "replica"), names, folder / "replica.log"))
    deck, names = capbank_deck(header, netlist)
    capbank = capbank_parameters(printed(simulate(deck, folder, "capbank"), names, folder / "capbank.log"))
    deck, names = lead_deck(header, netlist)
    lead = lead_parameters(printed(simulate(deck, folder, "lead"), names, folder / "lead.log"))
    log = simulate(ota_deck(header, netlist), folder, "ota")
    check_common_mode(printed(log, [f"cm_{mode}" for mode in MODES], folder / "ota.log"))
    ota = {mode: ota_parameters(folder, mode) for mode in MODES}
    offset = printed(simulate(comparator_deck(header, netlist), folder, "comparator"), ["offset"],
                     folder / "comparator.log")["offset"]

    package = parameter_package(corner, resistors, replica, capbank, lead, ota, offset)
    model = printed(run_model(folder, package), MODEL_FIGURES, folder / "purcal_calibration.log")

    code, transistor_hz = transistor_cutoff(folder, header, netlist)

    _print("code", model["code"])
    _print("transistor_code", code)
    _print("fc_hz", model["fc_2m2_hz"])
    _print("transistor_fc_hz", transistor_hz["full"])
    _print("fc_err_pct", model["fc_err_2m2_pct"])
    _print("fc_diff_pct", 100.0 * (model["fc_2m2_hz"] / transistor_hz["full"] - 1.0))
    _print("fc_280k_hz", model["fc_280k_hz"])
    _print("lp_fc_hz", model["fc_lp_hz"])
    _print("transistor_lp_fc_hz", transistor_hz["low"])
    _print("lp_fc_err_pct", model["fc_err_lp_pct"])
    _print("lp_fc_diff_pct", 100.0 * (model["fc_lp_hz"] / transistor_hz["low"] - 1.0))
    for mode, prefix in (("full", ""), ("low", "lp_")):
        _print(f"{prefix}lead_ohm", lead[mode]["resistance"])
        _print(f"{prefix}summing_pf", 1e12 * (ota[mode]["input_capacitance"] + lead[mode]["summing"]))
        _print(f"{prefix}ota_dc_gain_db", 20 * np.log10(ota[mode]["dc_gain"]))
        _print(f"{prefix}ota_pole1_hz", ota[mode]["pole1"])
        _print(f"{prefix}ota_pole2_hz", ota[mode]["pole2"])
    _print("charge_ratio_err_pct", 100.0 * (replica["charge_current"] * resistors["r_branch"] / replica["branch"] - 1.0))
    _print("comparator_offset_mv", 1000.0 * offset)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        sys.exit("model_bench: usage: python3 -m purcal.model_bench")
    folder, header, netlist = (path.resolve() for path in filter_split.bench_paths("model_bench"))
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    try:
        run(folder, header, netlist, corner)
    except (BenchError, ValueError, KeyError) as error:
        sys.exit(f"model_bench: {error}")


if __name__ == "__main__":
    main()
