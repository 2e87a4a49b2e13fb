import importlib.util
from pathlib import Path

import gdstk
import numpy as np
import pytest

_spec = importlib.util.spec_from_file_location(
    "capbank_layout", Path(__file__).parent.parent / "layout" / "capbank.py"
)
capbank = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(capbank)

SIZE = capbank.SIZE
CENTRE = (SIZE - 1) / 2


@pytest.fixture(scope="module")
def grid():
    return capbank.placement()


def cells_of(grid, owner):
    return [cell for cell, value in grid.items() if value == owner]


def test_unit_counts(grid):
    for bit in range(capbank.BITS):
        assert len(cells_of(grid, bit)) == 2**bit
    assert len(cells_of(grid, capbank.DUMMY)) == SIZE * SIZE - 127 == 17
    assert len(grid) == (SIZE + 2) ** 2


def test_centroids(grid):
    for bit in range(1, capbank.BITS):
        cells = cells_of(grid, bit)
        assert sum(x for x, _ in cells) / len(cells) == pytest.approx(CENTRE, abs=1e-12)
        assert sum(y for _, y in cells) / len(cells) == pytest.approx(CENTRE, abs=1e-12)

    # a single unit sits on one of the four centre cells, half a pitch off
    (x, y), = cells_of(grid, 0)
    assert abs(x - CENTRE) == 0.5 and abs(y - CENTRE) == 0.5


def test_dummy_ring(grid):
    ring = set(cells_of(grid, capbank.RING))
    edge = {(x, y) for (x, y) in grid if x in (-1, SIZE) or y in (-1, SIZE)}
    assert ring == edge
    assert len(ring) == 4 * (SIZE + 1) == 52
    inside = {(x, y) for x in range(SIZE) for y in range(SIZE)}
    assert set(grid) - ring == inside


def test_small_bits_in_centre_columns(grid):
    for bit in range(4):
        assert {x for x, _ in cells_of(grid, bit)} <= {SIZE // 2 - 1, SIZE // 2}


def test_mirrored_rows_share_a_pair_of_slots():
    # rows r and SIZE-1-r hold one bit in every column, so their bit lines lie side by side
    for row in range(SIZE // 2):
        gap = abs(capbank.slot_x(row) - capbank.slot_x(SIZE - 1 - row))
        assert gap == pytest.approx(capbank.PAIR_SPACE)
    slots = sorted(capbank.slot_x(row) for row in range(SIZE))
    assert min(b - a for a, b in zip(slots, slots[1:])) >= capbank.PAIR_SPACE - 1e-9


def test_bad_grid_fails():
    with pytest.raises(ValueError):
        capbank.placement(size=11)
    with pytest.raises(ValueError):
        capbank.placement(bits=8, size=12)
    with pytest.raises(TypeError):
        capbank.placement(bits="7")


def fake_pcells(path, names):
    """PCell library stand-in: boxes of the real cells' sizes."""
    library = gdstk.Library()
    for name in names:
        cell = library.new_cell(name)
        if name.startswith("nmos_b"):
            bit = int(name[len("nmos_b"):])
            fingers = max(1, 2 ** (bit + 1) // 4)
            finger_w = 2.0 if bit == 0 else 4.0
            cell.add(gdstk.rectangle((0, -0.18), (0.81 + (fingers - 1) * 0.51, finger_w + 0.18)))
        else:
            side = capbank.UNIT if name == "cmim_unit" else capbank.FIXED
            cell.add(gdstk.rectangle((0, 0), (side, side), layer=36))
    library.write_gds(str(path))


ALL_CELLS = ["cmim_unit", "cmim_fixed"] + [f"nmos_b{bit}" for bit in range(capbank.BITS)]


def test_every_unit_lands_on_its_own_bus(tmp_path, grid):
    pcells = tmp_path / "pcells.gds"
    fake_pcells(pcells, ALL_CELLS)
    top = capbank.build(pcells).top_level()[0]
    vias = [p for p in top.polygons if (p.layer, p.datatype) == capbank.VIA2]
    for bit in range(capbank.BITS):
        centre = capbank.bus_y(bit)
        on_bus = [p for p in vias if abs(sum(y for _, y in p.points) / 4 - centre) < 0.01]
        assert len(on_bus) == 2**bit


def test_missing_or_garbled_pcells_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        capbank.build(tmp_path / "none.gds")

    partial = tmp_path / "partial.gds"
    fake_pcells(partial, ALL_CELLS[:-1])
    with pytest.raises(ValueError, match="nmos_b6"):
        capbank.build(partial)

    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03 not a stream file")
    with pytest.raises(OSError):
        capbank.build(garbled)


def test_wide_metal1_space(tmp_path):
    """M1.e of the kit's rules: 0.22 um beside a Metal1 line wider than 0.3 um over a parallel
    run of more than 1.0 um. The kit's KLayout deck does not flag it between two wide lines, so
    the Metal1 rectangles that capbank.py draws are held to it here (the PCells' own are not)."""
    pcells = tmp_path / "pcells.gds"
    fake_pcells(pcells, ALL_CELLS)
    top = capbank.build(pcells).top_level()[0]
    boxes = np.array([
        [*p.bounding_box()[0], *p.bounding_box()[1]]
        for p in top.polygons if (p.layer, p.datatype) == capbank.METAL1
    ])
    assert len(boxes) > 72  # the shield strips and the rest
    x0, y0, x1, y1 = boxes.T
    wide = np.minimum(x1 - x0, y1 - y0) > 0.3 + 1e-9
    gap_x = np.maximum(x0[None, :] - x1[:, None], x0[:, None] - x1[None, :])
    gap_y = np.maximum(y0[None, :] - y1[:, None], y0[:, None] - y1[None, :])
    either_wide = wide[:, None] | wide[None, :]
    side_by_side = (gap_x > 0) & (-gap_y > 1.0 + 1e-9)
    one_above = (gap_y > 0) & (-gap_x > 1.0 + 1e-9)
    space = np.where(side_by_side, gap_x, np.where(one_above, gap_y, np.inf))
    close = either_wide & (space < 0.22 - 1e-9)
    assert not close.any(), f"{close.sum() // 2} pairs under 0.22 um, the least {space[close].min():.3f} um"
