import re
from pathlib import Path

import numpy as np
import pytest

from purcal import model_bench
from purcal.filter_split import BenchError

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "model" / "nominal_params.sv"
CASES = Path(__file__).parent / "cases" / "model_bench"


# the integrator less its OTA

def element_names(subckt):
    return [line.split()[0] for line in subckt.splitlines()[1:-1]]


def test_network_of_the_design_is_its_integrator_less_the_ota():
    text = (ROOT / "design" / "integrator.sp").read_text()
    pins = re.search(r"(?m)^\.subckt integrator (.*)$", text).group(1).split()
    network = model_bench.integrator_network()
    assert network.splitlines()[0].split() == [".subckt", "integrator_network", *pins]
    assert network.splitlines()[-1] == ".ends integrator_network"
    elements = [line for line in re.sub(r"\n\+", " ", text).splitlines()
                if line.strip() and line.split()[0][0] in "XxCcRr"]
    assert len(element_names(network)) == len(elements) - 1
    assert not any(line.split(";")[0].split()[-1] == "ota" for line in network.splitlines())


def test_network_joins_continued_lines_and_keeps_the_lead():
    network = model_bench.integrator_network((CASES / "integrator_continued.sp").read_text())
    assert element_names(network) == ["XBP", "XRSP", "XRBP", "XSBP"]
    assert "+" not in network and "other" not in network


def test_integrator_without_its_ota_raises():
    with pytest.raises(BenchError, match="0 OTA instances"):
        model_bench.integrator_network((CASES / "integrator_no_ota.sp").read_text())


def test_mode_alters_set_lp_and_the_cutoff_code():
    full = model_bench._mode_alters("full").splitlines()
    low = model_bench._mode_alters("low").splitlines()
    assert full[0] == "alter vlp dc = 0" and low[0] == "alter vlp dc = $&supply"
    # FSEL 44 in full power, FSEL 16 in low power
    assert [line.endswith("$&supply") for line in full[1:]] == [False, False, True, True, False, True]
    assert [line.endswith("$&supply") for line in low[1:]] == [False, False, False, False, True, False]


# phase lead and OTA of each mode

LEAD_VALUES = {"lead_full": 55.9, "summing_full": 0.63e-12, "lead_low": 184.5, "summing_low": 0.24e-12}


def test_lead_parameters_of_each_mode():
    lead = model_bench.lead_parameters(LEAD_VALUES)
    assert lead["full"] == {"resistance": 55.9, "summing": 0.63e-12}
    assert lead["low"] == {"resistance": 184.5, "summing": 0.24e-12}


@pytest.mark.parametrize("name, value, message", [
    ("lead_low", -3.0, "phase lead reads -3 Ohm in low power"),
    ("lead_full", 2e6, "phase lead reads"),
    ("summing_full", 0.0, "summing node's capacitance reads 0 F in full power"),
])
def test_impossible_lead_raises(name, value, message):
    with pytest.raises(BenchError, match=message):
        model_bench.lead_parameters(LEAD_VALUES | {name: value})


def test_missing_lead_value_raises():
    values = dict(LEAD_VALUES)
    del values["lead_low"]
    with pytest.raises(KeyError):
        model_bench.lead_parameters(values)


def test_ota_of_each_mode_is_read_from_its_own_file():
    full = model_bench.ota_parameters(CASES, "full")
    low = model_bench.ota_parameters(CASES, "low")
    assert (full["dc_gain"], full["pole1"], full["pole2"]) == pytest.approx((420.0, 243e3, 61e6), rel=1e-6)
    assert (low["dc_gain"], low["pole1"], low["pole2"]) == pytest.approx((750.0, 44e3, 22.8e6), rel=1e-6)
    assert full["input_capacitance"] == pytest.approx(10e-12, rel=1e-6)
    assert low["input_capacitance"] == pytest.approx(6.5e-12, rel=1e-6)


def test_missing_ota_file_raises(tmp_path):
    with pytest.raises(ValueError, match="ota_ac_lp.txt: cannot read"):
        model_bench.ota_parameters(tmp_path, "low")


def test_ota_common_mode_off_vref_raises():
    model_bench.check_common_mode({"cm_full": 0.005, "cm_low": -0.001})
    with pytest.raises(BenchError, match="-120.0 mV from VREF in low power"):
        model_bench.check_common_mode({"cm_full": 0.005, "cm_low": -0.12})


# the OTA's A(s)

def two_pole(freq, dc_gain, pole1, pole2):
    s = 1j * np.asarray(freq)
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_two_pole_gain_is_read_back():
    freq = np.logspace(2, 8, 121)
    dc_gain, pole1, pole2 = model_bench.fit_inverse_gain(freq, two_pole(freq, 418.0, 244e3, 61.5e6))
    assert dc_gain == pytest.approx(418.0, rel=1e-6)
    assert pole1 == pytest.approx(244e3, rel=1e-6)
    assert pole2 == pytest.approx(61.5e6, rel=1e-6)


def test_fit_uses_its_band_only():
    # a third pole at 500 MHz is outside the band and moves the fitted poles by little
    freq = np.logspace(2, 8, 121)
    gain = two_pole(freq, 418.0, 244e3, 61.5e6) / (1 + 1j * freq / 500e6)
    dc_gain, pole1, pole2 = model_bench.fit_inverse_gain(freq, gain)
    assert dc_gain == pytest.approx(418.0, rel=1e-3)
    assert pole1 == pytest.approx(244e3, rel=1e-3)
    assert pole2 == pytest.approx(61.5e6, rel=0.2)


def test_too_few_points_in_band_raise():
    freq = np.array([1e2, 2e2, 1e3, 2e3, 5e7, 1e8])
    with pytest.raises(BenchError, match="fewer than 5"):
        model_bench.fit_inverse_gain(freq, two_pole(freq, 418.0, 244e3, 61.5e6))


def test_gain_with_no_two_pole_fit_raises():
    freq = np.logspace(3, 7, 41)
    with pytest.raises(BenchError, match="fits no two-pole"):
        model_bench.fit_inverse_gain(freq, -two_pole(freq, 418.0, 244e3, 61.5e6))


# capbank and replica parameters

def test_series_rc_reads_back_a_resistor_and_capacitor():
    omega = 2 * np.pi * 1e6
    admittance = 1.0 / (120.0 + 1.0 / (1j * omega * 1.5e-12))
    resistance, capacitance = model_bench.series_rc(admittance, omega)
    assert resistance == pytest.approx(120.0, rel=1e-9)
    assert capacitance == pytest.approx(1.5e-12, rel=1e-9)


def test_inductive_admittance_raises():
    with pytest.raises(BenchError, match="not capacitive"):
        model_bench.series_rc(1.0 / (10.0 + 1j * 5.0), 2 * np.pi * 1e6)


def test_bit_values_are_increments_over_the_fixed_part():
    values = {"g0_f": 2.0, "g0_0": 2.5, "g0_1": 3.0, "g0_2": 4.0}
    assert model_bench.bit_values(values, "g0", 3) == (2.0, [0.5, 1.0, 2.0])


def replica_values(unit=100e-15, fixed=11.8e-12, current=11.1e-6, leak=4e-9):
    values = {}
    for code in model_bench.TRIAL_CODES:
        for index in range(len(model_bench.RAMP_POINTS)):
            tag = f"c{code}_v{index}"
            values[f"cap_{tag}"] = fixed + unit * code
            values[f"off_{tag}"] = -leak
            values[f"on_{tag}"] = current - leak
            values[f"sense_{tag}"] = 0.3994
            values[f"branch_{tag}"] = 0.3995
    return values


def test_replica_parameters_of_a_known_node():
    found = model_bench.replica_parameters(replica_values())
    assert found["fixed"] == pytest.approx(11.8e-12)
    assert found["bits"] == pytest.approx([100e-15 * (1 << bit) for bit in range(model_bench.CODE_BITS)])
    assert found["charge_current"] == pytest.approx(11.1e-6)
    assert found["leak_fixed"] == pytest.approx(4e-9)
    assert found["leak_bits"] == pytest.approx([0.0] * model_bench.CODE_BITS)


def test_missing_replica_value_raises():
    values = replica_values()
    del values["cap_c8_v1"]
    with pytest.raises(KeyError):
        model_bench.replica_parameters(values)


def test_negative_replica_capacitance_raises():
    with pytest.raises(BenchError, match="replica capacitance"):
        model_bench.replica_parameters(replica_values(fixed=-1e-12))


# the model in Icarus

# These run Icarus and fail where it is not installed.

def test_model_at_design_values_finds_the_code_its_equations_predict(tmp_path):
    text = model_bench.run_model(tmp_path, NOMINAL.read_text(), root=ROOT)
    figures = model_bench.printed(text, model_bench.MODEL_FIGURES, "model")
    assert figures["code"] == figures["predicted_code"]
    assert 0 < figures["code"] < 127
    # the design values put the 2.2 MHz corner within the specification's 4 %
    assert abs(figures["fc_err_2m2_pct"]) < 4.0
    assert figures["fc_280k_hz"] == pytest.approx(280e3, rel=0.04)
    assert figures["fc_lp_hz"] == pytest.approx(978.18e3, rel=0.04)


def block_values():
    """Block figures at the design values of model/nominal_params.sv, with the lead and OTA of each mode."""
    resistors = {"r_branch": 35.53e3}
    for position, scale in enumerate(model_bench.POSITIONS):
        fixed = 1.0 / (35.53e3 * scale)
        resistors[f"g{position}_f"] = fixed
        for bit in range(model_bench.FSEL_BITS):
            resistors[f"g{position}_{bit}"] = fixed * (1 + 12.0 / 77.0 * (1 << bit))
    replica = {"fixed": 11.94e-12, "bits": [90.2e-15 * (1 << bit) for bit in range(model_bench.CODE_BITS)],
               "leak_fixed": 0.0, "leak_bits": [0.0] * model_bench.CODE_BITS,
               "charge_current": 0.4 / 35.53e3, "sense": 0.4, "branch": 0.4}
    capbank = {"fixed": (1.0, 10.34e-12), "trim": 1.414e-12,
               "bits": [(3e3 / (1 << bit), 90.2e-15 * (1 << bit)) for bit in range(model_bench.CODE_BITS)]}
    lead = model_bench.lead_parameters(LEAD_VALUES)
    ota = {mode: model_bench.ota_parameters(CASES, mode) for mode in model_bench.MODES}
    return resistors, replica, capbank, lead, ota


def test_package_from_block_values_runs_in_the_model(tmp_path):
    resistors, replica, capbank, lead, ota = block_values()
    package = model_bench.parameter_package("tt", resistors, replica, capbank, lead, ota, 0.0)
    assert re.search(r"(?m)^  localparam real LEAD_RESISTANCE_LP = 1\.845000000e\+02;$", package)
    assert re.search(r"(?m)^  localparam real OTA_POLE1_HZ_LP = 4\.4000000\d\de\+04;$", package)
    # the summing node holds the OTA's input and the lead network's own capacitance
    assert re.search(r"(?m)^  localparam real SUMMING_CAPACITANCE = 1\.0630000\d\de-11;$", package)
    figures = model_bench.printed(model_bench.run_model(tmp_path, package, root=ROOT),
                                  model_bench.MODEL_FIGURES, "model")
    assert figures["code"] == figures["predicted_code"]
    assert abs(figures["fc_err_lp_pct"]) < 4.0


def test_low_power_cutoff_follows_the_low_power_lead_and_ota_alone(tmp_path):
    resistors, replica, capbank, lead, ota = block_values()
    runs = {}
    for name, change in (("as built", {}), ("lead", {"lead": 300.0}), ("ota", {"pole2": 11.4e6})):
        changed_lead = {mode: dict(values) for mode, values in lead.items()}
        changed_ota = {mode: dict(values) for mode, values in ota.items()}
        if "lead" in change:
            changed_lead["low"]["resistance"] = change["lead"]
        if "pole2" in change:
            changed_ota["low"]["pole2"] = change["pole2"]
        package = model_bench.parameter_package("tt", resistors, replica, capbank, changed_lead, changed_ota, 0.0)
        folder = tmp_path / name.replace(" ", "_")
        folder.mkdir()
        runs[name] = model_bench.printed(model_bench.run_model(folder, package, root=ROOT),
                                         model_bench.MODEL_FIGURES, "model")
    for name in ("lead", "ota"):
        assert runs[name]["fc_2m2_hz"] == runs["as built"]["fc_2m2_hz"]
        assert runs[name]["fc_lp_hz"] != pytest.approx(runs["as built"]["fc_lp_hz"], rel=1e-3)
    # a longer lead lowers the cutoff, a slower OTA raises it through Q enhancement
    assert runs["lead"]["fc_lp_hz"] < runs["as built"]["fc_lp_hz"] < runs["ota"]["fc_lp_hz"]


# the transistors in low-power mode

def test_low_power_filter_deck_holds_lp_high_at_fsel_16(tmp_path):
    deck = model_bench.lp_filter_deck("header.spice", "cells.spice", tmp_path, 43)
    cutoff = dict(re.findall(r"(?m)^VF(\d) f\ds 0 (\S+)$", deck))
    assert [cutoff[str(bit)] for bit in range(6)] == ["0", "0", "0", "0", "{vdd}", "0"]
    assert re.search(r"(?m)^VLP lp 0 \{0\*vdd\}$", deck)
    control = deck[deck.index(".control"):]
    assert control.index("alter v.xheld.vlp dc = $&supply") < control.index("optran")
    assert re.search(r"(?m)^\.csparam code=43$", deck)
    assert f"wrdata {model_bench.LP_RESPONSE} h" in deck


def test_package_missing_a_parameter_fails_to_compile(tmp_path):
    package = "\n".join(line for line in NOMINAL.read_text().splitlines() if "CLOCK_PERIOD" not in line)
    with pytest.raises(BenchError, match="iverilog failed"):
        model_bench.run_model(tmp_path, package, root=ROOT)


# the command

def test_unset_folder_exits_non_zero(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stopped:
        model_bench.main([])
    assert "SIGNOFF_DIR is not set" in str(stopped.value.code)


def test_missing_netlist_exits_non_zero(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(SystemExit) as stopped:
        model_bench.main([])
    assert "no file" in str(stopped.value.code)


def test_failing_simulation_exits_non_zero(monkeypatch, tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))

    def fails(deck, folder, name):
        raise BenchError(f"ngspice failed: {name}")

    monkeypatch.setattr(model_bench, "simulate", fails)
    with pytest.raises(SystemExit) as stopped:
        model_bench.main([])
    assert "ngspice failed" in str(stopped.value.code)
