"""Widens every NMOS switch in the given cells: width, junction areas and perimeters, twice."""

import re
import sys

SIZE = re.compile(r"\b(w|as|ad|ps|pd)=(\{[^}]*\}|\S+)")


def widen(line, factor=2):
    if "sg13_lv_nmos" not in line or line.startswith("*"):
        return line
    body, sep, comment = line.partition(";")

    def scaled(match):
        value = match.group(2)
        value = value[1:-1] if value.startswith("{") else value
        return f"{match.group(1)}={{{factor}*({value})}}"

    return SIZE.sub(scaled, body) + sep + comment


if __name__ == "__main__":
    for name in sys.argv[1:]:
        with open(name) as cell:
            lines = cell.readlines()
        with open(name, "w") as cell:
            cell.writelines(widen(line) for line in lines)
