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

def _integrator_lines():
    """The phase-lead resistor, trim and summing-node wiring lines of design/integrator.sp."""
    text = (ROOT / "design" / "integrator.sp").read_text()
    found = {}
    for name in ("XRSP", "XTP", "CPARSP"):
        line = re.search(rf"(?m)^{name}\s+(.*?)\s*(;.*)?$", text)
        if not line:
            raise BenchError(f"design/integrator.sp has no line {name}")
        found[name] = ["0" if word.upper() == "VSS" else word for word in line.group(1).split()]
    return found


def _header(title, header, netlist):
    return f"""* {title}
.include "{header}"
.include "{netlist}"
"""


def _echo(names):
    return "\n".join(f'echo "{name} = $&{name}"' for name in names)


def _select(prefix, count, value, level="{vdd}"):
    return " ".join(level if (value >> bit) & 1 else "0" for bit in range(count))


def resistors_deck(header, netlist):
    lead = _integrator_lines()["XRSP"]
    lines, names = [], []
    for position, scale in enumerate(POSITIONS):
        for bit in [None, *range(FSEL_BITS)]:
            name = f"g{position}_{'f' if bit is None else bit}"
            pins = " ".join("on" if bit == index else "0" for index in range(FSEL_BITS))
            lines.append(f"X{name} a a n{name} {pins} on 0 rarray scale={scale}")
            lines.append(f"V{name} n{name} 0 {REFERENCE}")
            names.append(name)
    lets = [f"let {name} = i(v{name})/{DELTA}" for name in names]
    return _header("model bench, resistors: rarray conductances, replica branch and phase lead", header, netlist) + f"""
VON on 0 {{vdd}}
VA a 0 {REFERENCE + DELTA}

* rarray positions of the filter, fixed branch alone and each binary branch with it
{chr(10).join(lines)}

* replica branch, as in the calibration block
XRBR 0 br br 0 0 0 0 0 0 on 0 rarray scale=1
VBR br 0 {REFERENCE}

* phase-lead resistor of the integrator
XRLEAD a lead {' '.join(lead[2:])}
VLEAD lead 0 {REFERENCE}

.options method=gear reltol=1e-4
.control
set num_threads=1
op
{chr(10).join(lets)}
let r_branch = -{REFERENCE}/i(vbr)
let r_lead = {DELTA}/i(vlead)
{_echo(names + ["r_branch", "r_lead"])}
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
    parts = _integrator_lines()
    trim = parts["XTP"]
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


def ota_deck(header, netlist):
    parts = _integrator_lines()
    lead, trim = parts["XRSP"], parts["XTP"]
    fsel = _select("f", FSEL_BITS, FSEL_2M2, "on")
    return _header("model bench, OTA: differential gain with its integrator's load, input admittance", header, netlist) + f""".csparam supply={{vdd}}

VDD vdd 0 {{vdd}}
VON on 0 {{vdd}}
VREF vref 0 {REFERENCE}
IBIAS vdd ibias dc 10u
XBIAS ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias

* DC loop closed through the inductors, open at AC
XDUT inp inn outp outn vref ib1 0 vdd 0 ota
LFP outn inp 1e3
LFN outp inn 1e3
CIP inp sigp 1
CIN inn sign 1
VID sigp sign dc 0 ac 1
RSN sign vref 1

* integrator load on each side: phase lead, capbank at code {NOMINAL_CODE} and trim to the
* virtual ground, and two rarrays at the 2.2 MHz code
{_code_sources('k', NOMINAL_CODE)}
XLP outp tp {' '.join(lead[2:])}
XLN outn tn {' '.join(lead[2:])}
XCBP tp vref k0 k1 k2 k3 k4 k5 k6 0 capbank
XCBN tn vref k0 k1 k2 k3 k4 k5 k6 0 capbank
XTP tp vref {' '.join(trim[2:])}
XTN tn vref {' '.join(trim[2:])}
XRP1 outp outp vref {fsel} on 0 rarray scale=1
XRP2 outp outp vref {fsel} on 0 rarray scale=1
XRN1 outn outn vref {fsel} on 0 rarray scale=1
XRN2 outn outn vref {fsel} on 0 rarray scale=1

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 100 1G
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let input = i(vid)/(v(inp) - v(inn))
wrdata ota_ac.txt gain input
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


def ota_parameters(folder):
    data = read_wrdata(Path(folder) / "ota_ac.txt")
    freq, gain, admittance = data.scale, data["gain"], data["input"]
    dc_gain, pole1, pole2 = fit_inverse_gain(freq, gain)
    # The source's current flows out of its positive side into the inputs, and the differential
    # input capacitance is half of each side's.
    at = np.argmin(np.abs(freq - PROBE_HZ))
    input_capacitance = -2.0 * admittance[at].imag / (2 * np.pi * freq[at])
    if input_capacitance <= 0:
        raise BenchError(f"the OTA's input capacitance reads {input_capacitance:g} F")
    return {"dc_gain": dc_gain, "pole1": pole1, "pole2": pole2, "input_capacitance": input_capacitance}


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


def parameter_package(corner, resistors, replica, capbank, ota, offset, wiring):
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
  // filter capbank, trim and phase lead
  localparam real FILTER_FIXED = {_real(capbank["fixed"][1])};
  localparam real FILTER_FIXED_RESISTANCE = {_real(capbank["fixed"][0])};
  localparam real TRIM = {_real(capbank["trim"])};
  localparam real LEAD_RESISTANCE = {_real(resistors["r_lead"])};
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

  // OTA in its integrator
  localparam real OTA_DC_GAIN = {_real(ota["dc_gain"])};
  localparam real OTA_POLE1_HZ = {_real(ota["pole1"])};
  localparam real OTA_POLE2_HZ = {_real(ota["pole2"])};
  localparam real SUMMING_CAPACITANCE = {_real(ota["input_capacitance"] + wiring)};
endpackage
"""


def wiring_capacitance():
    return filter_split.spice_number(_integrator_lines()["CPARSP"][2])


# the model in Icarus

MODEL_FIGURES = ("code", "predicted_code", "fc_2m2_hz", "fc_280k_hz", "fc_err_2m2_pct")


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


def transistor_cutoff(folder, header, netlist):
    """The transistors' own calibration and the filter's cutoff at the 2.2 MHz code."""
    calibration = filter_split.calibrate(folder, header, netlist)
    simulate(filter_split.filter_deck(header, netlist, folder, calibration["code"]), folder, "filter")
    filter_split.check_dc_gain(folder)
    data = read_wrdata(Path(folder) / "ac_fsel44.txt")
    return calibration["code"], measure.cutoff_hz(data.scale, data["h"])


def run(folder, header, netlist, corner):
    folder = Path(folder)
    deck, names = resistors_deck(header, netlist)
    resistors = printed(simulate(deck, folder, "resistors"), names + ["r_branch", "r_lead"], folder / "resistors.log")
    deck, names = replica_deck(header, netlist, folder)
    replica = replica_parameters(printed(simulate(deck, folder, "replica"), names, folder / "replica.log"))
    deck, names = capbank_deck(header, netlist)
    capbank = capbank_parameters(printed(simulate(deck, folder, "capbank"), names, folder / "capbank.log"))
    simulate(ota_deck(header, netlist), folder, "ota")
    ota = ota_parameters(folder)
    offset = printed(simulate(comparator_deck(header, netlist), folder, "comparator"), ["offset"],
                     folder / "comparator.log")["offset"]

    package = parameter_package(corner, resistors, replica, capbank, ota, offset, wiring_capacitance())
    model = printed(run_model(folder, package), MODEL_FIGURES, folder / "purcal_calibration.log")

    code, transistor_hz = transistor_cutoff(folder, header, netlist)

    _print("code", model["code"])
    _print("transistor_code", code)
    _print("fc_hz", model["fc_2m2_hz"])
    _print("transistor_fc_hz", transistor_hz)
    _print("fc_err_pct", model["fc_err_2m2_pct"])
    _print("fc_diff_pct", 100.0 * (model["fc_2m2_hz"] / transistor_hz - 1.0))
    _print("fc_280k_hz", model["fc_280k_hz"])
    _print("ota_dc_gain_db", 20 * np.log10(ota["dc_gain"]))
    _print("ota_pole1_hz", ota["pole1"])
    _print("ota_pole2_hz", ota["pole2"])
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
