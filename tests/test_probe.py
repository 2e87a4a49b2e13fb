from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "integrator.sp"
PROBE = ROOT / "benches" / "probe_integrator.sp"

# nets of the probe that stand for one net of the design
BREAKS = {"ap": "outp", "an": "outn", "vcma": "vcm"}
INJECTION = {
    "vinjp": ("ap", "outp"),
    "vinjn": ("an", "outn"),
    "iinjp": ("vss", "outp"),
    "iinjn": ("vss", "outn"),
    "vinjc": ("vcma", "vcm"),
}


def netlist_lines(text):
    """Element and dot lines, continuations joined, comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(" ".join(line.split()))
    return lines


def split_probe(text):
    """Probe lines with the injection elements taken out and the broken nets joined again."""
    kept, injection = [], {}
    for line in netlist_lines(text):
        fields = line.split()
        if fields[0] in INJECTION:
            injection[fields[0]] = fields
            continue
        kept.append(" ".join(BREAKS.get(field, field) for field in fields))
    return kept, injection


def test_probe_matches_design():
    design = netlist_lines(DESIGN.read_text())
    probe, _ = split_probe(PROBE.read_text())
    assert probe == design


def test_probe_has_every_injection_element_off():
    _, injection = split_probe(PROBE.read_text())
    assert sorted(injection) == sorted(INJECTION)
    for name, fields in injection.items():
        assert tuple(fields[1:3]) == INJECTION[name], name
        assert fields[3:] == ["dc", "0", "ac", "0"], name


def ota_lines(text):
    return [line for line in netlist_lines(text) if line.split()[-1] == "ota"]


def test_probe_drives_the_break_from_the_ota():
    assert ota_lines(PROBE.read_text()) == ["xa sn sp ap an vcma ib lp vdd vss ota"]


def test_a_changed_device_is_caught():
    text = PROBE.read_text().replace("CPARSP SP VSS 60f", "CPARSP SP VSS 61f", 1)
    assert text != PROBE.read_text()
    probe, _ = split_probe(text)
    assert probe != netlist_lines(DESIGN.read_text())


def test_a_dropped_device_is_caught():
    text = "\n".join(
        line for line in PROBE.read_text().splitlines() if not line.startswith("CPARSN")
    )
    probe, _ = split_probe(text)
    assert probe != netlist_lines(DESIGN.read_text())


def test_a_bypassed_break_is_caught():
    # Joining the nets back hides an OTA wired straight to OUTN, so the OTA line has its
    # own check.
    text = PROBE.read_text().replace("XA SN SP AP AN", "XA SN SP AP OUTN", 1)
    probe, _ = split_probe(text)
    assert probe == netlist_lines(DESIGN.read_text())
    assert ota_lines(text) != ota_lines(PROBE.read_text())


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        netlist_lines((ROOT / "benches" / "no_such_probe.sp").read_text())


def test_stray_continuation_fails():
    with pytest.raises(ValueError, match="continuation"):
        netlist_lines("+ w=1u\n")
