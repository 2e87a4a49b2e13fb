"""Doubles the width, junction areas and perimeters of every NMOS switch in the given cells."""

import re
import sys

SIZE = re.compile(r"\b(w|as|ad|ps|pd)=(\{[^}]*\}|\S+)")


def widen(line):
    if "sg13_lv_nmos" not in line or line.startswith("*"):
        return line
    body, sep, comment = line.partition(";")

    def doubled(match):
        value = match.group(2)
        value = value[1:-1] if value.startswith("{") else value
        return f"{match.group(1)}={{2*({value})}}"

    return SIZE.sub(doubled, body) + sep + comment


for name in sys.argv[1:]:
    with open(name) as cell:
        lines = cell.readlines()
    with open(name, "w") as cell:
        cell.writelines(widen(line) for line in lines)
