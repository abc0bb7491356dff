#!/usr/bin/env python3
"""Bit-cell pitch and word-line gates of the kit's SRAM, which the word-line check takes as stated."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

MACRO = "RM_IHPSG13_1P_256x32_c2_bm_bist"
MATRIX = "RM_IHPSG13_1P_MATRIX_64x64"
COLUMN = "RM_IHPSG13_1P_COLUMN_64"
COLUMN_BITS = 2
CELL = "RM_IHPSG13_256x32_c2_1P_BITKIT_CELL"
WORD_LINE_PINS = ("LWL", "RWL")


def pitch(gds):
    """Width of one bit cell along the word line: the column array's step over its bit count."""
    layout = db.Layout()
    layout.read(str(gds))
    matrix = layout.cell(MATRIX)
    column = layout.cell(COLUMN)
    if matrix is None or column is None:
        raise ValueError(f"no {MATRIX} or {COLUMN} in {gds}")
    steps = set()
    for inst in matrix.each_inst():
        array = inst.cell_inst
        if inst.cell_index == column.cell_index() and array.is_regular_array():
            for vector, count in ((array.a, array.na), (array.b, array.nb)):
                if count > 1 and vector.x:
                    steps.add((round(vector.x * layout.dbu, 4), count))
    if len(steps) != 1:
        raise ValueError(f"no single column array in {MATRIX}: {steps}")
    step, count = steps.pop()
    return step / COLUMN_BITS, count * COLUMN_BITS


def gates(cdl):
    """The bit cell's devices whose gate is a word-line pin."""
    text = Path(cdl).read_text()
    body = re.search(rf"^\.SUBCKT {CELL}\b(.*?)^\.ENDS", text, re.M | re.S)
    if not body:
        raise ValueError(f"no {CELL} in {cdl}")
    found = []
    for line in body.group(1).splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("M") and len(fields) > 5 and fields[2] in WORD_LINE_PINS:
            size = dict(re.findall(r"(\w+)=([\d.]+\w*)", line))
            found.append((fields[0], fields[5], size.get("w"), size.get("l")))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--kit", required=True, help="the sg13g2_sram folder")
    args = parser.parse_args()
    kit = Path(args.kit)
    try:
        width, bits = pitch(kit / "gds" / f"{MACRO}.gds")
        devices = gates(kit / "cdl" / f"{MACRO}.cdl")
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"bit cell: {error}")
    if not devices:
        sys.exit("bit cell: no device gated by a word line")
    print("# written by make wldec-check (block/wldec/bitcell.py)")
    print(f"macro {MACRO}: {bits} bit cells a row, {width:.3f} um each along the word line")
    for name, model, w, l in devices:
        print(f"word-line gate {name}: {model} w = {w} l = {l}")
    print(f"word line of 128 bit cells: {128 * width:.2f} um, {128 * len(devices)} gates")


if __name__ == "__main__":
    main()
