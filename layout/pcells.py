"""Writes the kit's cap_cmim and sg13_lv_nmos PCell variants that layout/capbank.py places.

Usage: $PYTHON_EXE layout/pcells.py OUT.gds (the interpreter that has the klayout module).
"""

import os
import sys

import pya

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KLAYOUT, os.path.join(KLAYOUT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

UNIT_UM = 7.43
FIXED_UM = 41.15
FINGER_UM = 4.0
SWITCH_UM_PER_UNIT = 2.0
L_UM = 0.13
BITS = 7


def switch_fingers(bit):
    """Total width and finger count of a bit's switch: 4 um fingers, one finger below that."""
    width = SWITCH_UM_PER_UNIT * 2**bit
    return width, max(1, round(width / FINGER_UM))


def variants():
    yield "cmim_unit", "cmim", {"w": f"{UNIT_UM}u", "l": f"{UNIT_UM}u"}
    yield "cmim_fixed", "cmim", {"w": f"{FIXED_UM}u", "l": f"{FIXED_UM}u"}
    for bit in range(BITS):
        width, fingers = switch_fingers(bit)
        yield f"nmos_b{bit}", "nmos", {"w": f"{width:g}u", "l": f"{L_UM}u", "ng": str(fingers)}


def main(out):
    layout = pya.Layout()
    layout.dbu = 0.001
    for name, pcell, params in variants():
        # one PCell at a time, made static and renamed
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"the kit has no PCell {pcell}")
        index = layout.convert_cell_to_static(variant.cell_index())
        layout.cell(index).name = name
        layout.delete_cell(variant.cell_index())
    layout.write(out)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: layout/pcells.py OUT.gds")
    main(sys.argv[1])
