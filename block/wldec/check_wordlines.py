#!/usr/bin/env python3
"""Word-line check: every word line of the routed wldec runs the length of the word-line facts on Metal2 alone."""

import argparse
import re
import sys
from pathlib import Path

from block.wldec import wordline

LINES = 8
LAYER = "Metal2"
# the only via a word line may hold: down to its driver's Metal1 output
DRIVER_VIA = "Via1"


class DefError(Exception):
    pass


def nets(text):
    """Routing statements of every net in the NETS section, by net name."""
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    section = re.search(r"^NETS\s+(\d+)\s*;(.*?)^END NETS", text, re.M | re.S)
    if not units or not section:
        raise DefError("no UNITS or NETS section")

    # a DEF cut short may still hold a whole NETS section
    end = re.search(r"^\s*END\s+DESIGN\s*$", text, re.M)
    if not end:
        raise DefError("no END DESIGN")
    if text[end.end():].strip():
        raise DefError("text after END DESIGN")

    scale = int(units.group(1))
    found = {}
    for statement in section.group(2).split(";"):
        head = re.match(r"\s*-\s+(\S+)", statement)
        if not head:
            continue
        if head.group(1) in found:
            raise DefError(f"net {head.group(1)} is stated twice")
        routing = re.split(r"\+\s*(?:ROUTED|FIXED|COVER|NOSHIELD)\s+|\bNEW\s+", statement)[1:]
        found[head.group(1)] = [segment_of(piece, scale) for piece in routing]
    if len(found) != int(section.group(1)):
        raise DefError(f"NETS states {section.group(1)} nets, the section holds {len(found)}")
    return found


def segment_of(piece, scale):
    """Layer, wire length in um and vias of one routing statement."""
    piece = re.split(r"\+\s*(?:USE|SHAPE|WEIGHT|SOURCE|PROPERTY)\b", piece)[0]
    tokens = re.findall(r"\([^)]*\)|RECT|VIRTUAL|MASK\s+\d+|\S+", piece)
    layer = tokens[0]
    vias = []
    length, last, after = 0, None, None
    for token in tokens[1:]:
        if token.startswith("("):
            values = token.strip("()").split()
            # a patch rectangle is relative to the last point and adds no wire
            if after == "RECT":
                if len(values) != 4:
                    raise DefError(f"bad rectangle {token}")
                after = None
                continue
            if len(values) < 2:
                raise DefError(f"bad point {token}")
            if last is None and "*" in values[:2]:
                raise DefError(f"'*' with no point before it on {layer}")
            x = last[0] if values[0] == "*" else int(values[0])
            y = last[1] if values[1] == "*" else int(values[1])
            # no wire runs to a virtual point
            if last is not None and after != "VIRTUAL":
                length += abs(x - last[0]) + abs(y - last[1])
            last, after = (x, y), None
        elif token in ("RECT", "VIRTUAL"):
            after = token
        elif not token.startswith("MASK") and re.match(r"^\d+$", token) is None:
            vias.append(token)
    if after:
        raise DefError(f"{after} with nothing after it on {layer}")
    length /= scale
    return layer, length, vias


def check(text, length_stated, row_height):
    """Problems with the word lines, and the Metal2 length of each; lengths in um."""
    routed = nets(text)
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
