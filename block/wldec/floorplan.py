#!/usr/bin/env python3
"""Die and core areas of wldec from the word-line facts and the template's row, as a make fragment."""

import argparse
import math
import os
import sys
from pathlib import Path

from block.wldec import wordline

# widths in sites of the core site
DIE_SITES = 252
CORE_LEFT_SITES = 36
CORE_RIGHT_SITES = 216

# The rows stop at the core top, and the word lines run on up over the die where the array
# would be, so the die reaches the word-line length above the core bottom.
CORE_BOTTOM_ROWS = 5
CORE_TOP_ROWS = 25


def areas(length, site_width, row_height):
    """Die and core rectangles in nm for a word line of length nm."""
    rows = math.ceil((CORE_BOTTOM_ROWS * row_height + length) / row_height)
    die = (0, 0, DIE_SITES * site_width, rows * row_height)
    core = (CORE_LEFT_SITES * site_width, CORE_BOTTOM_ROWS * row_height,
            CORE_RIGHT_SITES * site_width, CORE_TOP_ROWS * row_height)
    return die, core


def fragment(facts, site_width, row_height):
    die, core = areas(wordline.nanometres(facts.length), site_width, row_height)
    return "\n".join([
        "# written by block/wldec/floorplan.py",
        f"# word line of {facts.bit_cells} bit cells, {wordline.microns(wordline.nanometres(facts.length))} um",
        "export DIE_AREA = " + " ".join(wordline.microns(value) for value in die),
        "export CORE_AREA = " + " ".join(wordline.microns(value) for value in core),
        "",
    ])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--wordline", required=True, help="word-line facts, e.g. build/wldec/wordline.toml")
    parser.add_argument("--template", required=True, help="template that gives the site width and row height")
    parser.add_argument("--out", required=True, help="make fragment to write, e.g. build/wldec/floorplan.mk")
    args = parser.parse_args()
    out = Path(args.out)
    try:
        text = fragment(wordline.read(args.wordline), *wordline.row(args.template))
    except wordline.FactsError as error:
        out.unlink(missing_ok=True)
        sys.exit(f"floorplan: {error}")

    # An unchanged fragment keeps its date, since every variant's flow starts again after it.
    if not out.is_file() or out.read_text() != text:
        out.parent.mkdir(parents=True, exist_ok=True)
        partial = out.with_name(f".{out.name}.{os.getpid()}.partial")
        partial.write_text(text)
        os.replace(partial, out)
    print(text, end="")


if __name__ == "__main__":
    main()
