#!/usr/bin/env python3
"""Word-line load at a corner: the gate charge of one word line's access devices over vdd."""

import argparse
import pathlib
import re
import sys

from benches import spice_run
from block.wldec import wordline

HERE = pathlib.Path(__file__).resolve().parent

DECK = HERE / "wordline_load.sp"
MODEL = "sg13_lv_nmos"
LOAD = re.compile(r"(?m)^(?:\w+\.)?load_ff\s*=\s*(\S+)\s*$")


class LoadError(Exception):
    pass


def device(gate, bit_cells):
    if gate.model != MODEL:
        raise LoadError(f"word-line gate {gate.name} is a {gate.model}; the bench takes {MODEL} alone")
    return f"{MODEL} w={gate.width}u l={gate.length}u m={bit_cells}"


def deck(template, facts, corner):
    """The bench for a bit cell of two access devices, one on the stored 0 and one on the stored 1."""
    if len(facts.gates) != 2:
        raise LoadError(f"the bit cell has {len(facts.gates)} word-line gates; the bench takes two")
    zero, one = facts.gates
    text = template.replace("@ZERO@", device(zero, facts.bit_cells)).replace("@ONE@", device(one, facts.bit_cells))
    if "@" in text:
        raise LoadError("the word-line load deck has a field that wordline_load.py does not fill")
    return spice_run.compose(text, corner, "")


def load(log):
    """The load in fF from ngspice's log."""
    found = LOAD.findall(log)
    if len(found) != 1:
        raise LoadError(f"{len(found)} load_ff figures in the ngspice log, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise LoadError(f"load_ff is not a number: {found[0]}")
    if value <= 0:
        raise LoadError(f"load_ff {value} is not positive")
    return value


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--facts", required=True, help="word-line facts, e.g. build/wldec/wordline.toml")
    parser.add_argument("--corner", required=True, choices=sorted(spice_run.CORNERS))
    parser.add_argument("--out", required=True, help="empty folder for the run")
    args = parser.parse_args()
    try:
        text = deck(DECK.read_text(), wordline.read(args.facts), spice_run.CORNERS[args.corner])
        figure = load(spice_run.run(text, args.out))
    except (LoadError, wordline.FactsError, spice_run.SpiceError, OSError) as error:
        sys.exit(f"word-line load {args.corner}: {error}")
    print(f"wl_load_{args.corner} {figure:.1f}f")


if __name__ == "__main__":
    main()
