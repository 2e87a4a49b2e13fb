"""The datasheet's electrical characteristics, from the folder that a whole signoff run leaves.

    python3 -m purcal.datasheet OUT.rst --run "TEXT" [--lowpower LOW.rst] CONFIG.toml=FOLDER...

Each row of the configurations gets its least value (min), its value at tt without mismatch
(typ; the mean of the samples at tt for a row that has samples alone), its greatest value (max), its limit and its source: the bench that made it, and
whether that is the schematic blocks with the extracted capbank, the model, the RTL or the
routed logic. Each configuration's values come from its FOLDER/spec/values.csv and the verdict
of each row from FOLDER/spec/table.md. With --lowpower, the rows of the low-power mode (lp_
rows and model_lp_fc) go into a table of their own in LOW.rst.
"""

import sys
import tomllib
from pathlib import Path

from purcal.results import ResultsError, read_text, read_values, spec_table

# what each bench's figures stand on
SOURCES = {
    "model": "model, parameters from the model bench's block runs",
    "logic": "RTL in Icarus",
    "flow": "routed logic, OpenROAD",
    "capdnl": "extracted capbank",
    "capbank": "drawn capbank",
}
CIRCUIT = "schematic blocks, extracted capbank"
# benches that simulate no process corner, whose values signoff files under tt
NO_CORNER = ("logic", "flow")


def rows_of(configs):
    """Every [[spec]] row of the configurations and the files they include, in order."""
    rows, seen = [], set()

    def read(path):
        path = Path(path)
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(read_text(path))
        except tomllib.TOMLDecodeError as error:
            raise ResultsError(f"{path}: not TOML ({error})") from error
        if "include" in data:
            for name in [data["include"]] if isinstance(data["include"], str) else data["include"]:
                read(name)
        rows.extend(data.get("spec", []))

    for config in configs:
        read(config)
    if not rows:
        raise ResultsError("the configurations hold no [[spec]] rows")
    return rows


def values_of(folder):
    """{row: [(where, value)]} from spec/values.csv."""
    found = {}
    for row, where, value in read_values(folder):
        found.setdefault(row, []).append((where, value))
    return found


def statuses_of(folder):
    """{about: status} from spec/table.md."""
    found = {}
    for line in spec_table(folder)[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        found[cells[0]] = cells[7]
    return found


def low_power(row):
    """A row of the low-power mode, such as lp_fc or model_lp_fc."""
    return "lp" in row["name"].lower().split("_")


def _status(row, statuses):
    status = statuses.get(row.get("about", ""), "")
    if not status:
        raise ResultsError(f"row {row['name']}: no status in the spec table")
    if row.get("stretch") and "stretch" not in status:
        status += " (stretch)"
    return status


def _limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return ", ".join(parts) or "none"


def _value(number):
    return f"{number:.4g}"


def typical(values):
    """The value at tt without mismatch, several (codes or OTAs) as a range; for a row with
    mismatch samples alone, the mean of the samples at tt."""
    at_tt = [(where, value) for where, value in values if where.split()[:1] == ["tt"]]
    nominal = [value for where, value in at_tt if "sample" not in where]
    if not nominal:
        if not at_tt:
            return ""
        return f"{_value(sum(value for _, value in at_tt) / len(at_tt))} (mean of {len(at_tt)})"
    at_tt = nominal
    if min(at_tt) == max(at_tt):
        return _value(at_tt[0])
    return f"{_value(min(at_tt))} to {_value(max(at_tt))}"


def source(row, values):
    """What the row's figure stands on, its bench, and the corners and samples of its values."""
    bench = row.get("figure", "").split(".")[0]
    made = SOURCES.get(bench, CIRCUIT)
    corners = []
    for where, _ in values:
        first = where.split()[0] if where else ""
        if first and first != "the" and first not in corners:
            corners.append(first)
    spread = ", ".join(corners) if corners else "the layout"
    if bench in NO_CORNER:
        spread = "no process corner"
    if row.get("samples"):
        spread += f", {row['samples']} mismatch samples"
    return f"{made}; bench {bench}, {spread}"


def table(rows, values, statuses, run):
    head = ("Row", "About", "Min", "Typ", "Max", "Limit", "Unit", "Status", "Source")
    body = []
    for row in rows:
        found = values.get(row["name"], [])
        numbers = [value for _, value in found]
        status = _status(row, statuses)
        body.append((
            row["name"], row.get("about", ""),
            _value(min(numbers)) if numbers else "", typical(found),
            _value(max(numbers)) if numbers else "",
            _limit(row), row.get("unit", ""), status, source(row, found),
        ))
    lines = [f".. Written by purcal/datasheet.py (make datasheet) from {run}; not edited by hand.", "",
             f"Figures from {run}.", "", ".. list-table::", "   :header-rows: 1", ""]
    for cells in (head, *body):
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def _arguments(argv):
    """(out, run, lowpower or None, [(config, folder)]), or None for a malformed command line."""
    argv = list(argv)
    if not argv:
        return None
    out, options = argv.pop(0), {"--run": None, "--lowpower": None}
    while argv and argv[0] in options:
        name = argv.pop(0)
        if not argv or options[name] is not None:
            return None
        options[name] = argv.pop(0)
    if options["--run"] is None or not argv or not all("=" in pair for pair in argv):
        return None
    return out, options["--run"], options["--lowpower"], [pair.split("=", 1) for pair in argv]


def main(argv=None):
    parsed = _arguments(sys.argv[1:] if argv is None else argv)
    if parsed is None:
        sys.exit(__doc__)
    out, run, lowpower, pairs = parsed
    try:
        rows, values, statuses = [], {}, {}
        for config, folder in pairs:
            rows += rows_of([config])
            values.update(values_of(folder))
            statuses.update(statuses_of(folder))
        if lowpower is None:
            Path(out).write_text(table(rows, values, statuses, run))
            return
        low = [row for row in rows if low_power(row)]
        if not low:
            raise ResultsError("the configurations hold no low-power rows")
        full = table([row for row in rows if not low_power(row)], values, statuses, run)
        Path(lowpower).write_text(table(low, values, statuses, run))
        Path(out).write_text(full)
    except ResultsError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
