from pathlib import Path

import numpy as np
import pytest

from purcal import model_bench
from purcal.filter_split import BenchError

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "model" / "nominal_params.sv"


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
