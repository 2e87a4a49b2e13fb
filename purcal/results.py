"""Results tables for the README, from the folders that signoff run leaves."""

import csv
import json
import re
import sys
from pathlib import Path

BEGIN = "<!-- results: written by make results from signoff's spec/table.md, not by hand -->"
END = "<!-- end of results -->"
LAYOUT = "layout"
TABLE_HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


class ResultsError(ValueError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ResultsError(f"{path}: cannot read ({error.strerror})") from error


def verdict(folder):
    """The verdict that signoff run wrote in folder/report.json."""
    path = Path(folder) / "report.json"
    try:
        found = json.loads(read_text(path))["verdict"]
    except (ValueError, KeyError, TypeError) as error:
        raise ResultsError(f"{path}: not a signoff report ({error})") from error
    if not isinstance(found, str) or not found:
        raise ResultsError(f"{path}: the verdict is empty")
    return found


def spec_table(folder):
    """The lines of spec/table.md, which must open with signoff's header."""
    path = Path(folder) / "spec" / "table.md"
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].strip() != TABLE_HEAD:
        raise ResultsError(f"{path}: not a spec table (its first line is not signoff's header)")
    for line in lines[2:]:
        if line.count("|") != TABLE_HEAD.count("|"):
            raise ResultsError(f"{path}: row {line!r} does not have eight columns")
    return lines


def _number(text, where):
    try:
        return float(text)
    except ValueError as error:
        raise ResultsError(f"{where}: {text!r} is not a number") from error


def read_values(folder):
    """[(row, where, value)] from spec/values.csv, every value with its place."""
    path = Path(folder) / "spec" / "values.csv"
    reader = csv.DictReader(read_text(path).splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise ResultsError(f"{path}: no row, where and value columns")
    found = []
    for number, record in enumerate(reader, start=2):
        where = (record["where"] or "").strip()
        if not where:
            raise ResultsError(f"{path}:{number}: the value has no place")
        found.append((record["row"], where, _number(record["value"], f"{path}:{number}")))
    if not found:
        raise ResultsError(f"{path}: holds no values")
    return found


def corner_ranges(folder, corners):
    """{row: {corner: (least, greatest, count)}} from spec/values.csv."""
    rows = {}
    for row, where, value in read_values(folder):
        # A layout figure is measured at a place ("the bounding box of capbank"), not a corner.
        first = where.split()[0]
        column = first if first in corners else LAYOUT
        if column == LAYOUT and not where.startswith("the "):
            raise ResultsError(f"{Path(folder) / 'spec' / 'values.csv'}: {where!r} names no corner of {corners}")
        least, greatest, count = rows.setdefault(row, {}).get(column, (value, value, 0))
        rows[row][column] = (min(least, value), max(greatest, value), count + 1)
    return rows


def _span(least, greatest, count):
    if count == 1 or least == greatest:
        return f"{least:.4g}"
    return f"{least:.4g} to {greatest:.4g} ({count})"


def corner_table(ranges, corners):
    if any(LAYOUT in ranges[row] for row in ranges):
        corners = [*corners, LAYOUT]
    lines = ["| Row | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for row in sorted(ranges):
        cells = [_span(*ranges[row][corner]) if corner in ranges[row] else "" for corner in corners]
        lines.append(f"| {row} | " + " | ".join(cells) + " |")
    return lines


def section(folders, corners):
    """Markdown of every configuration's verdict, spec table and values by corner."""
    lines = []
    for folder in folders:
        name = Path(folder).name
        lines += [f"**{name}**: SIGNOFF {verdict(folder)}, from `{folder}`.", ""]
        lines += spec_table(folder) + [""]
        lines += [f"Every value of {name} by corner: least to greatest, and in parentheses the "
                  "count where a row has several values (samples, codes or OTAs).", ""]
        lines += corner_table(corner_ranges(folder, corners), corners) + [""]
    return "\n".join(lines)


def replace_between(text, block):
    """text with the part between BEGIN and END replaced by block."""
    found = re.search(re.escape(BEGIN) + r".*?" + re.escape(END), text, re.DOTALL)
    if not found:
        raise ResultsError("the file has no results markers")
    return text[:found.start()] + f"{BEGIN}\n{block}\n{END}" + text[found.end():]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3 or "--corners" not in argv:
        sys.exit("usage: python3 -m purcal.results FILE.md --corners C1,C2,... FOLDER...")
    target = Path(argv[0])
    position = argv.index("--corners")
    corners = argv[position + 1].split(",")
    folders = argv[1:position] + argv[position + 2:]
    try:
        if not folders:
            raise ResultsError("no signoff folder given")
        target.write_text(replace_between(read_text(target), section(folders, corners)))
    except ResultsError as error:
        sys.exit(f"results: {error}")


if __name__ == "__main__":
    main()
