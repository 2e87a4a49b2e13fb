"""Node voltages of two operating points written by ngspice's write (ASCII), largest differences first."""

import sys


def read_raw(path):
    names, values, section = [], [], None
    for line in open(path):
        if line.startswith("Variables:"):
            section = "names"
        elif line.startswith("Values:"):
            section = "values"
        elif section == "names" and line.strip():
            names.append(line.split()[1])
        elif section == "values" and line.strip():
            values.append(float(line.split()[-1]))
    if not names or len(names) != len(values):
        raise ValueError(f"{path}: {len(names)} names and {len(values)} values")
    return dict(zip(names, values))


def differences(first, second):
    """(name, first, second) of every vector in both, largest difference first."""
    shared = [name for name in first if name in second]
    shared.sort(key=lambda name: -abs(first[name] - second[name]))
    return [(name, first[name], second[name]) for name in shared]


def main(argv):
    first, second = read_raw(argv[0]), read_raw(argv[1])
    count = int(argv[2]) if len(argv) > 2 else 30
    for name, old, new in differences(first, second)[:count]:
        print(f"{name:50s} {old:12.6g} {new:12.6g} {new - old:+12.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
