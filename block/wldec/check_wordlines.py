#!/usr/bin/env python3
"""Word-line check: every word line of the routed wldec runs the length of the word-line facts on Metal2 alone."""

import argparse
import sys
from pathlib import Path

from block.wldec import wordline
from block.wldec.def_reader import DefError, read_routing

LINES = 8
LAYER = "Metal2"
# the only via a word line may hold: down to its driver's Metal1 output
DRIVER_VIA = "Via1"


def check(text, length_stated, row_height):
    """Problems with the word lines, and the Metal2 length of each; lengths in um."""
    routed = read_routing(text)
    problems, lengths = [], {}
    for line in range(LINES):
        name = f"WL[{line}]"
        segments = routed.get(name)
        if segments is None:
            problems.append(f"{name}: missing")
            continue
        if not segments:
            problems.append(f"{name}: not routed")
            continue
        length = 0.0
        for layer, piece, vias in segments:
            if layer == LAYER:
                length += piece
            elif piece > 0:
                problems.append(f"{name}: {piece:.2f} um on {layer}")
            for via in vias:
                if not via.startswith(DRIVER_VIA):
                    problems.append(f"{name}: via {via} leaves {LAYER}")
        lengths[name] = length
        if length < length_stated:
            problems.append(f"{name}: {length:.2f} um on {LAYER}, short of {length_stated:.2f} um")
        elif length > length_stated + row_height:
            problems.append(f"{name}: {length:.2f} um on {LAYER}, over {length_stated:.2f} um by more than a row")
    return problems, lengths


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--def", dest="def_file", required=True)
    parser.add_argument("--wordline", required=True, help="word-line facts, e.g. build/wldec/wordline.toml")
    parser.add_argument("--template", required=True, help="template that gives the row height")
    args = parser.parse_args()
    try:
        stated = wordline.read(args.wordline).length
        row_height = wordline.row(args.template)[1] / 1000
    except wordline.FactsError as error:
        sys.exit(f"word-line check fails: {error}")
    try:
        problems, lengths = check(Path(args.def_file).read_text(), stated, row_height)
    except (OSError, UnicodeDecodeError, DefError, ValueError, IndexError) as error:
        sys.exit(f"word-line check fails: {args.def_file}: {error}")
    for name, length in lengths.items():
        print(f"{name}: {length:.2f} um on {LAYER}")
    if problems:
        print("\n".join(problems))
        sys.exit(f"word-line check fails: {len(problems)} problems (stated length {stated:.2f} um)")
    print(f"word-line check passes: {LINES} lines of {stated:.2f} um or more on {LAYER} alone")


if __name__ == "__main__":
    main()
