"""Capbank layout, placed from the kit's PCells.

Usage: python3 layout/capbank.py PCELLS.gds OUT.gds (PCELLS.gds from layout/pcells.py).
"""

import sys
from pathlib import Path

import gdstk

BITS = 7
SIZE = 12
RING = "ring"
DUMMY = "dummy"

# GDS layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PIN = 2
TEXT = 25

# unit cell, MIM at its origin
UNIT = 7.43
PITCH_X = 10.9
PITCH_Y = 8.1
TAB = (6.0, 2.895, 9.76, 4.535)
TOPVIA = (8.92, 3.505, 9.34, 3.925)
ISLAND = (8.63, 3.215, 9.63, 4.215)
HOLE = (8.03, 2.615, 10.23, 4.815)
VIA_ROW = (8.83, 9.24)
STUB_Y = (3.515, 3.915)
SLOT_ORDER = (11, 0, 1, 10, 9, 2, 3, 8, 7, 4, 5, 6)
SLOT_LEFT = 0.3
PAIR_PITCH = 1.815
PAIR_SPACE = 0.6
WIRE = 0.2
# Metal1 shield strip past its pair's slot centres: 1.59 um wide, 0.225 um between strips,
# over M1.e's 0.22 um beside a line wider than 0.3 um
SHIELD_OVER = 0.495

# bit lines below the array
BUS_TOP = -10.0
BUS_PITCH = 2.0
BUS_WIDTH = 0.4

# fixed plate pieces
FIXED = 41.15
FIXED_GAP = 4.0
FIXED_SPLIT = 3.0
RISER = 3.0

# switches
FINGER_PITCH = 0.51
SWITCH_ORDER = (6, 4, 2, 0, 1, 3, 5)
SWITCH_GAP = 3.0
TAP = 0.78
TAP_CLEARANCE = 1.0


def snap(value):
    return round(value / 0.005) * 0.005


def quads(size):
    """Lower-left quadrant cells of a grid, each standing for its four mirror images."""
    half = size // 2
    return [(x, y) for x in range(half) for y in range(half)]


def mirrors(quad, size):
    x, y = quad
    far = size - 1
    return [(x, y), (far - x, y), (x, far - y), (far - x, far - y)]


def placement(bits=BITS, size=SIZE):
    """Common-centroid grid as {(column, row): bit or DUMMY or RING}, ring at -1 and size.

    Bit 0 sits on one of the four centre cells, since a single unit can't be at the centre of
    an even grid. Bits 0 to 3 stay in the two centre columns, so their buses are short, and
    the others are dealt out over the remaining quadruples from the centre outwards.
    """
    if not isinstance(bits, int) or not isinstance(size, int):
        raise TypeError("bits and size must be integers")
    if bits < 5 or size < 6 or size % 2:
        raise ValueError(f"need at least 5 bits and an even grid of 6 or more, got {bits}, {size}")
    units = 2**bits - 1
    if units > size * size:
        raise ValueError(f"{units} units do not fit on a {size} x {size} grid")
    centre = size // 2 - 1
    grid = {}

    # bits 0 and 1 in the centre quadruple, one centre dummy
    grid[(centre, centre)] = 0
    grid[(centre + 1, centre)] = 1
    grid[(centre, centre + 1)] = 1
    grid[(centre + 1, centre + 1)] = DUMMY

    # bits 2 and 3 in the centre columns, spread over the rows
    column = [(centre, y) for y in range(centre - 1, -1, -1)]
    spread = column[1::2] + column[0::2]
    if len(spread) < 3:
        raise ValueError(f"a {size} x {size} grid has no room for bits 2 and 3 in its centre")
    taken = {spread[0]: 2, spread[1]: 3, spread[2]: 3}

    # the rest by largest deficit, quadruples sorted by distance from the centre
    rest = [quad for quad in quads(size) if quad != (centre, centre) and quad not in taken]
    targets = {bit: 2 ** (bit - 2) for bit in range(4, bits)}
    targets[DUMMY] = len(rest) - sum(targets.values())
    if targets[DUMMY] < 0:
        raise ValueError(f"{units} units do not fit on a {size} x {size} grid")
    rest.sort(key=lambda q: ((q[0] - centre) ** 2 + (q[1] - centre) ** 2, q))
    dealt = {owner: 0 for owner in targets}
    for index, quad in enumerate(rest):
        owner = max(
            (owner for owner in targets if dealt[owner] < targets[owner]),
            key=lambda o: (targets[o] * (index + 1) / len(rest) - dealt[o], str(o)),
        )
        dealt[owner] += 1
        taken[quad] = owner
    for quad, owner in taken.items():
        for cell in mirrors(quad, size):
            grid[cell] = owner

    # dummy ring
    for index in range(-1, size + 1):
        for cell in ((index, -1), (index, size), (-1, index), (size, index)):
            grid[cell] = RING
    return grid


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(
        gdstk.rectangle(
            (snap(min(x0, x1)), snap(min(y0, y1))),
            (snap(max(x0, x1)), snap(max(y0, y1))),
            layer=layer[0],
            datatype=layer[1],
        )
    )


def via_array(cell, layer, x0, y0, x1, y1, size, space, margin):
    """Fills a box with square vias, margin from its edges."""
    pitch = size + space
    count_x = max(1, int((x1 - x0 - 2 * margin + space) / pitch + 1e-6))
    count_y = max(1, int((y1 - y0 - 2 * margin + space) / pitch + 1e-6))
    start_x = (x0 + x1 - count_x * pitch + space) / 2
    start_y = (y0 + y1 - count_y * pitch + space) / 2
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * pitch
            y = start_y + j * pitch
            rect(cell, layer, x, y, x + size, y + size)


def label(cell, layer, text, x, y, box):
    rect(cell, (layer[0], PIN), *box)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT))
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=PIN))


def origin(column, row):
    return column * PITCH_X, row * PITCH_Y


def slot_x(row):
    """Bit line of a row in its column: mirrored rows, which hold one bit, side by side."""
    index = SLOT_ORDER.index(row)
    return SLOT_LEFT + index // 2 * PAIR_PITCH + index % 2 * PAIR_SPACE


def bus_y(bit):
    return BUS_TOP - (BITS - 1 - bit) * BUS_PITCH


def offset(box, x, y):
    return box[0] + x, box[1] + y, box[2] + x, box[3] + y


def draw_units(top, unit, grid):
    """Units, dummies, the Metal5 sheet (TOP) and every unit's bit line down to the buses."""
    holes = {}
    for (column, row), owner in sorted(grid.items(), key=lambda item: item[0]):
        x, y = origin(column, row)
        top.add(gdstk.Reference(unit, (x, y)))
        rect(top, TOPMETAL1, *offset(TAB, x, y))
        rect(top, TOPVIA1, *offset(TOPVIA, x, y))
        if not isinstance(owner, int):
            continue

        # island in the sheet, down to a Metal3 stub
        holes.setdefault(row, []).append(offset(HOLE, x, y))
        island = offset(ISLAND, x, y)
        rect(top, METAL5, *island)
        rect(top, METAL4, *island)
        rect(top, METAL3, *island)
        for via in (VIA4, VIA3):
            for vx in VIA_ROW:
                for vy in (3.415, 3.825):
                    rect(top, via, x + vx, y + vy, x + vx + 0.19, y + vy + 0.19)
        wire_x = x + slot_x(row)
        rect(top, METAL3, wire_x - 0.2, y + STUB_Y[0], island[0], y + STUB_Y[1])
        rect(top, METAL3, wire_x + 0.2, y + STUB_Y[0], island[2], y + STUB_Y[1])

        # Metal2 bit line to the bus of its bit
        wire_bottom = bus_y(owner) - 0.15
        rect(top, METAL2, wire_x - WIRE / 2, wire_bottom, wire_x + WIRE / 2, y + STUB_Y[1] + 0.05)
        for via_y in (y + 3.62, bus_y(owner) - 0.095):
            rect(top, VIA2, wire_x - 0.095, via_y, wire_x + 0.095, via_y + 0.19)

    # Metal5 sheet as rectangles around the islands
    left, bottom = origin(-1, -1)
    right, upper = origin(SIZE, SIZE)
    left, bottom, right, upper = left - 0.6, bottom - 0.6, right + HOLE[2], upper + UNIT + 0.6
    edges = [bottom]
    for row in sorted(holes):
        _, y = origin(0, row)
        edges += [y + HOLE[1], y + HOLE[3]]
        xs = [left] + [x for hole in sorted(holes[row]) for x in (hole[0], hole[2])] + [right]
        for x0, x1 in zip(xs[0::2], xs[1::2]):
            rect(top, METAL5, x0, y + HOLE[1], x1, y + HOLE[3])
    edges.append(upper)
    for y0, y1 in zip(edges[0::2], edges[1::2]):
        rect(top, METAL5, left, y0, right, y1)
    return left, bottom, right, upper


def draw_shield(top):
    """Metal1 strips on TOP under every pair of bit lines, down past the buses.

    A bit line's capacitance to the substrate counts in the replica, whose switch side is the
    charged node, but hardly in the filter. To TOP it counts the same in both.
    """
    low = bus_y(0) - 1.0
    high = origin(0, SIZE)[1] + 5.0
    for column in range(SIZE):
        for pair in range(SIZE // 2):
            x = origin(column, 0)[0] + SLOT_LEFT + pair * PAIR_PITCH
            rect(top, METAL1, x - SHIELD_OVER, low, x + PAIR_SPACE + SHIELD_OVER, high)
            stack(top, x + PAIR_SPACE / 2, high - 0.6, 1, 5)
    left = origin(0, 0)[0] + SLOT_LEFT - SHIELD_OVER
    right = origin(SIZE - 1, 0)[0] + SLOT_LEFT + (SIZE // 2 - 1) * PAIR_PITCH + PAIR_SPACE + SHIELD_OVER
    rect(top, METAL1, left, high - 1.2, right, high)


def draw_fixed(top, fixed, sheet):
    """Four fixed pieces, two each side, mirrored about the units' centroid."""
    left, bottom, right, upper = sheet
    centre_x, centre_y = (c + UNIT / 2 for c in origin((SIZE - 1) / 2, (SIZE - 1) / 2))
    inner = -PITCH_X - FIXED_GAP
    pieces = []
    for side in (-1, 1):
        near = centre_x + side * (centre_x - inner)
        x0 = near - FIXED if side < 0 else near
        for y0 in (centre_y - FIXED_SPLIT / 2 - FIXED, centre_y + FIXED_SPLIT / 2):
            top.add(gdstk.Reference(fixed, (snap(x0), snap(y0))))
            pieces.append((x0, y0))
        # Metal5 strap to the sheet (TOP)
        y_low = centre_y - FIXED_SPLIT / 2 - FIXED - 0.6
        y_high = centre_y + FIXED_SPLIT / 2 + FIXED + 0.6
        if side < 0:
            rect(top, METAL5, near + 0.6, y_low, left, y_high)
        else:
            rect(top, METAL5, right, y_low, near - 0.6, y_high)
    return pieces


def draw_switch(top, device, x, y):
    """One switch: Metal2 comb of drains up and sources down, gates joined in poly below."""
    (low_x, low_y), (high_x, high_y) = device.bounding_box()
    finger_w = high_y - low_y - 0.36
    fingers = round((high_x - low_x - 0.81) / FINGER_PITCH) + 1
    top.add(gdstk.Reference(device, (x, y)))

    # source and drain columns, even ones sources
    columns = [x + 0.15 + i * FINGER_PITCH for i in range(fingers + 1)]
    count = max(1, int((finger_w - 0.3) / 0.48) + 1)
    start = y + (finger_w - (count - 1) * 0.48 - 0.19) / 2
    for i, cx in enumerate(columns):
        rect(top, METAL1, cx - 0.145, y, cx + 0.145, y + finger_w)
        for j in range(count):
            rect(top, VIA1, cx - 0.095, start + j * 0.48, cx + 0.095, start + j * 0.48 + 0.19)
        if i % 2:
            rect(top, METAL2, cx - 0.145, y, cx + 0.145, y + finger_w + 1.0)
        else:
            rect(top, METAL2, cx - 0.145, y - 1.6, cx + 0.145, y + finger_w)
    drains = (columns[1] - 0.145, y + finger_w + 0.5, columns[1::2][-1] + 0.145, y + finger_w + 1.0)
    sources = (columns[0] - 0.145, y - 1.6, columns[0::2][-1] + 0.145, y - 1.1)
    rect(top, METAL2, *drains)
    rect(top, METAL2, *sources)

    # gates: poly bar, contacts, Metal1 out to the left
    gates = [x + 0.34 + j * FINGER_PITCH for j in range(fingers)]
    rect(top, GATPOLY, gates[0] - 0.1, y - 0.58, gates[-1] + 0.23, y - 0.18)
    for g in gates:
        rect(top, CONT, g - 0.015, y - 0.46, g + 0.145, y - 0.30)
    gate_x = x - 1.2
    rect(top, METAL1, gate_x - 0.2, y - 0.51, gates[-1] + 0.2, y - 0.25)
    return drains, sources, (gate_x, y - 0.38)


def draw_switches(top, devices):
    """Switches in one row below the buses, small bits in the middle."""
    widths = {bit: devices[bit].bounding_box()[1][0] for bit in range(BITS)}
    height = max(device.bounding_box()[1][1] - 0.18 for device in devices.values())
    total = sum(widths.values()) + SWITCH_GAP * (BITS - 1)
    centre_x = origin((SIZE - 1) / 2, 0)[0] + UNIT / 2
    y = bus_y(0) - 3.0 - TAP - TAP_CLEARANCE - 1.0 - height
    x = centre_x - total / 2
    ends = {}
    for bit in SWITCH_ORDER:
        ends[bit] = draw_switch(top, devices[bit], x, y)
        x += widths[bit] + SWITCH_GAP
    return ends, (centre_x - total / 2, y, x - SWITCH_GAP, y + height)


def draw_tap_ring(top, x0, y0, x1, y1):
    """Substrate tie (VSS) as a ring of ptap, TAP wide, inside the given outer box."""
    for box in ((x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1), (x0, y0, x0 + TAP, y1), (x1 - TAP, y0, x1, y1)):
        rect(top, ACTIV, *box)
        rect(top, PSD, box[0] - 0.03, box[1] - 0.03, box[2] + 0.03, box[3] + 0.03)
        rect(top, METAL1, *box)

    # contacts along the sides, the corners left to the horizontal sides
    for box in ((x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1)):
        via_array(top, CONT, *box, 0.16, 0.18, 0.12)
    for box in ((x0, y0 + TAP + 0.18, x0 + TAP, y1 - TAP - 0.18), (x1 - TAP, y0 + TAP + 0.18, x1, y1 - TAP - 0.18)):
        via_array(top, CONT, *box, 0.16, 0.18, 0.12)


def stack(top, x, y, lowest, highest, half=0.25):
    """Via stack with pads from metal number lowest to highest (6 is TopMetal1)."""
    metals = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5, 6: TOPMETAL1}
    vias = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
    for metal in range(lowest, highest + 1):
        pad = 0.82 if metal >= 5 else half
        rect(top, metals[metal], x - pad, y - pad, x + pad, y + pad)
    for metal in range(lowest, min(highest, 5)):
        rect(top, vias[metal], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if highest == 6:
        rect(top, TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def build(pcells, grid=None):
    """The capbank cell, drawn from the PCell library file pcells."""
    path = Path(pcells)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no PCell library; run layout/pcells.py first")
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    needed = ["cmim_unit", "cmim_fixed"] + [f"nmos_b{bit}" for bit in range(BITS)]
    missing = [name for name in needed if name not in cells]
    if missing:
        raise ValueError(f"{path}: lacks the cells {missing}")
    grid = placement() if grid is None else grid

    top = gdstk.Cell("capbank")
    sheet = draw_units(top, cells["cmim_unit"], grid)
    draw_shield(top)
    pieces = draw_fixed(top, cells["cmim_fixed"], sheet)
    devices = {bit: cells[f"nmos_b{bit}"] for bit in range(BITS)}
    ends, row = draw_switches(top, devices)

    # buses: from each bit's leftmost to rightmost bit line and its drain drop
    for bit in range(BITS):
        drains = ends[bit][0]
        drop_x = (drains[0] + drains[2]) / 2
        lines = [origin(c, r)[0] + slot_x(r) for (c, r), owner in grid.items() if owner == bit]
        low, high = min(lines + [drop_x]) - 0.3, max(lines + [drop_x]) + 0.3
        rect(top, METAL3, low, bus_y(bit) - BUS_WIDTH / 2, high, bus_y(bit) + BUS_WIDTH / 2)
        rect(top, METAL4, drop_x - 0.2, drains[1] + 0.25, drop_x + 0.2, bus_y(bit) + 0.2)
        rect(top, VIA3, drop_x - 0.095, bus_y(bit) - 0.095, drop_x + 0.095, bus_y(bit) + 0.095)
        stack(top, drop_x, (drains[1] + drains[3]) / 2, 2, 4)

    # tap ring around the switch row
    x0, y0, x1, y1 = row
    ring = (x0 - 1.4 - TAP_CLEARANCE - TAP, y0 - 1.6 - TAP_CLEARANCE - TAP,
            x1 + TAP_CLEARANCE + TAP, y1 + 1.0 + TAP_CLEARANCE + TAP)
    draw_tap_ring(top, *ring)

    # VG: sources down to a TopMetal1 bus, risers up to the fixed pieces
    vg_y = ring[1] - 3.0
    left_riser = min(x for x, _ in pieces) - 2.0 - RISER
    right_riser = max(x for x, _ in pieces) + FIXED + 2.0
    rect(top, TOPMETAL1, left_riser, vg_y - RISER / 2, right_riser + RISER, vg_y + RISER / 2)
    for bit in range(BITS):
        sources = ends[bit][1]
        source_x = sources[0] + 0.3
        rect(top, METAL4, source_x - 0.2, vg_y, source_x + 0.2, (sources[1] + sources[3]) / 2)
        stack(top, source_x, (sources[1] + sources[3]) / 2, 2, 4)
        stack(top, source_x, vg_y, 4, 6)
    for x, y in pieces:
        riser = left_riser if x < 0 else right_riser
        rect(top, TOPMETAL1, riser, vg_y, riser + RISER, y + FIXED / 2 + RISER / 2)
        near = x + 1.0 if x < 0 else x + FIXED - 1.0
        rect(top, TOPMETAL1, riser, y + FIXED / 2 - RISER / 2, near, y + FIXED / 2 + RISER / 2)

    # gates out to the bottom edge on Metal3
    pin_y = vg_y - RISER / 2 - 2.0
    for bit in range(BITS):
        gate_x, gate_y = ends[bit][2]
        stack(top, gate_x, gate_y, 1, 3, half=0.2)
        rect(top, METAL3, gate_x - 0.2, pin_y, gate_x + 0.2, gate_y)
        label(top, METAL3, f"C{bit}", gate_x, pin_y + 0.3, (gate_x - 0.2, pin_y, gate_x + 0.2, pin_y + 0.6))

    # ports
    left, bottom, right, upper = sheet
    label(top, METAL5, "TOP", left + 1.0, upper - 1.0, (left, upper - 2.0, left + 2.0, upper))
    label(top, TOPMETAL1, "VG", left_riser + RISER / 2, vg_y,
          (left_riser, vg_y - RISER / 2, left_riser + RISER, vg_y + RISER / 2))
    label(top, METAL1, "VSS", ring[0] + TAP / 2, ring[1] + TAP / 2,
          (ring[0], ring[1], ring[0] + TAP, ring[1] + TAP))

    out = gdstk.Library("capbank", unit=1e-6, precision=1e-9)
    out.add(top, *top.dependencies(True))
    return out


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: layout/capbank.py PCELLS.gds OUT.gds")
    library = build(argv[1])
    library.write_gds(argv[2])
    (low_x, low_y), (high_x, high_y) = library.top_level()[0].bounding_box()
    print(f"capbank {high_x - low_x:.2f} x {high_y - low_y:.2f} um, "
          f"{(high_x - low_x) * (high_y - low_y):.0f} um2")


if __name__ == "__main__":
    main(sys.argv)
