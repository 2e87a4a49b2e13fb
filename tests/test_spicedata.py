import subprocess
from pathlib import Path

import numpy as np
import pytest

from purcal.spicedata import SpiceDataError, read_wrdata

CASES = Path(__file__).parent / "cases" / "spicedata"


def one_pole(freq, fc):
    return 1.0 / (1.0 + 1j * freq / fc)


def test_ac_columns_are_complex():
    data = read_wrdata(CASES / "ac.txt")
    assert list(data) == ["frequency", "v(out)", "v(in)"]
    freq = data["frequency"]
    assert freq.dtype == float
    assert freq[0] == 1e3 and freq[-1] == 1e6
    assert np.iscomplexobj(data["v(out)"])
    expected = one_pole(freq, 1.0 / (2 * np.pi * 1e3 * 1e-9))
    assert np.allclose(data["v(out)"], expected, rtol=1e-6)
    assert data["v(out)"][3].imag < 0
    assert np.all(data["v(in)"] == 1.0)


def test_mixed_real_and_complex():
    data = read_wrdata(CASES / "mixed.txt")
    assert list(data) == ["frequency", "gain_mag", "v(out)", "vout_differential"]
    assert not np.iscomplexobj(data["gain_mag"])
    assert np.iscomplexobj(data["vout_differential"])
    assert data["vout_differential"][1] == pytest.approx(-3.93231759e-03 - 6.25847783e-02j)
    assert data["gain_mag"][0] == pytest.approx(0.999980261)


def test_real_sweep_and_scale():
    data = read_wrdata(CASES / "dc.txt")
    assert list(data) == ["v-sweep", "v(out)"]
    assert np.array_equal(data.scale, [0.0, 0.5, 1.0])
    assert np.array_equal(data["v(out)"], [0.0, 0.5, 1.0])


def test_unknown_vector_names_file():
    data = read_wrdata(CASES / "dc.txt")
    with pytest.raises(KeyError, match="dc.txt.*v\\(in\\)"):
        data["v(in)"]


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.txt", "cannot read"),
        ("empty.txt", "empty file"),
        ("header_only.txt", "no data"),
        ("no_vecnames.txt", ":1: no header"),
        ("no_singlescale.txt", ":1: vector 'frequency' appears twice"),
        ("short_row.txt", ":4: 3 values, header has 2 names"),
        ("garbled.txt", ":4: '1.0e\\+0x' is not a number"),
        ("underscore.txt", ":4: '1_0' is not a number"),
        ("not_finite.txt", ":2: value '-inf' is not finite"),
        ("blank_line.txt", ":3: blank line"),
        ("spaced_name.txt", ":2: 3 values, header has 7 names"),
    ],
)
def test_bad_files_raise_with_line(name, message):
    with pytest.raises(SpiceDataError, match=message) as error:
        read_wrdata(CASES / name)
    assert name in str(error.value)


def test_nan_value_raises(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" v-sweep         v(out)\n 0.0 1.0\n 1.0 -nan\n")
    with pytest.raises(SpiceDataError, match="nan.txt:3: value '-nan' is not finite"):
        read_wrdata(path)


def test_file_written_by_ngspice(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "* RC low-pass for the wrdata reader\n"
        "V1 in 0 dc 0 ac 1\n"
        "R1 in out 2k\n"
        "C1 out 0 1n\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "ac dec 5 1k 10meg\n"
        "let gain_mag = mag(v(out))\n"
        "wrdata rc.txt v(out) gain_mag\n"
        ".endc\n"
        ".end\n"
    )
    run = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60
    )
    assert run.returncode == 0, run.stderr
    data = read_wrdata(tmp_path / "rc.txt")
    freq = data["frequency"]
    assert len(freq) == 21
    expected = one_pole(freq, 1.0 / (2 * np.pi * 2e3 * 1e-9))
    assert np.allclose(data["v(out)"], expected, rtol=1e-6, atol=1e-9)
    assert np.allclose(data["gain_mag"], np.abs(expected), rtol=1e-6, atol=1e-9)
