#!/usr/bin/env python3
"""Bit-cell pitch and word-line gates of the kit's SRAM, and the facts of one word line of the block."""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from block.wldec import wordline

# bit cells along one word line of the block
BIT_CELLS = 128

MACRO = "RM_IHPSG13_1P_256x32_c2_bm_bist"
MATRIX = "RM_IHPSG13_1P_MATRIX_64x64"
COLUMN = "RM_IHPSG13_1P_COLUMN_64"
COLUMN_BITS = 2
CELL = "RM_IHPSG13_256x32_c2_1P_BITKIT_CELL"
WORD_LINE_PINS = ("LWL", "RWL")
SIZE = re.compile(r"^([\d.]+)([num]?)$")
MICRONS = {"n": 1e-3, "u": 1.0, "m": 1e3, "": 1e6}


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
            size = dict(re.findall(r"(\w+)=(\S+)", line))
            found.append(wordline.Gate(fields[0], fields[5], microns(size.get("w"), line), microns(size.get("l"), line)))
    return found


def microns(value, line):
    found = SIZE.match(value or "")
    if not found:
        raise ValueError(f"no size in microns on the CDL line {line.strip()}")
    return round(float(found.group(1)) * MICRONS[found.group(2)], 6)


def write_facts(path, facts):
    """The facts file, replaced whole so that a failed run leaves none behind."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.{os.getpid()}.partial")
    partial.write_text(wordline.text_of(facts, f"{MACRO} of the kit's SRAM"))
    os.replace(partial, path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--kit", required=True, help="the sg13g2_sram folder")
    parser.add_argument("--facts", help="word-line facts to write, e.g. build/wldec/wordline.toml")
    args = parser.parse_args()
    kit = Path(args.kit)
    if args.facts:
        Path(args.facts).unlink(missing_ok=True)
    try:
        width, bits = pitch(kit / "gds" / f"{MACRO}.gds")
        devices = gates(kit / "cdl" / f"{MACRO}.cdl")
        if not devices:
            raise ValueError("no device gated by a word line")
        facts = wordline.measured(BIT_CELLS, width, devices)
        if args.facts:
            write_facts(args.facts, facts)
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"bit cell: {error}")
    print("# written by make wldec-check (block/wldec/bitcell.py)")
    print(f"macro {MACRO}: {bits} bit cells a row, {width:.3f} um each along the word line")
    for gate in devices:
        print(f"word-line gate {gate.name}: {gate.model} w = {gate.width} um l = {gate.length} um")
    print(f"word line of {BIT_CELLS} bit cells: {facts.length:.2f} um, {facts.gate_count} gates")


if __name__ == "__main__":
    main()
