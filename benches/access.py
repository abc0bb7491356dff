#!/usr/bin/env python3
"""One access of the extracted wldec in ngspice: delays from EN to the selected word line and energy from VDD."""

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import spice_run  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parent / "access.sp"
LINES = 8
MEASURES = ("delay_rise", "delay_fall", "charge", "selected_high", "selected_end", "others_max")
# the selected line must swing to within 10 % of each rail, and the others stay below 10 %
MARGIN = 0.1


class AccessError(Exception):
    pass


def deck(template, netlist, corner, address):
    if not 0 <= address < LINES:
        raise AccessError(f"address {address} is not one of 0 to {LINES - 1}")
    bits = " ".join(f"a{bit}={address >> bit & 1}" for bit in range(3))
    others = " + ".join(f"v(wl{line})" for line in range(LINES) if line != address)
    text = (
        template.replace("@SELECTED@", f"wl{address}")
        .replace("@OTHERS@", others)
        .replace("@HALF@", f"{corner.vdd / 2:g}")
        .replace("@CORNER@", corner.name)
    )
    if "@" in text:
        raise AccessError("the access deck has a field that access.py does not fill")
    cells = f".include {pathlib.Path(netlist).resolve()}\n.param {bits}"
    return spice_run.compose(text, corner, cells)


def measures(log):
    """Every measure of the deck from ngspice's log; a missing or unreadable one fails."""
    found = {}
    for name in MEASURES:
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not match:
            raise AccessError(f"no {name} in the ngspice log")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise AccessError(f"{name} is not a number: {match.group(1)}")
    return found


def figures(found, vdd):
    """Delays in ps and energy in fJ, after checking that only the selected line switched."""
    if found["selected_high"] < (1 - MARGIN) * vdd:
        raise AccessError(f"the selected word line reaches only {found['selected_high']:.3f} V")
    if found["selected_end"] > MARGIN * vdd:
        raise AccessError(f"the selected word line is still at {found['selected_end']:.3f} V at the end")
    if found["others_max"] > MARGIN * vdd:
        raise AccessError(f"the other word lines reach {found['others_max']:.3f} V together")
    if found["delay_rise"] <= 0 or found["delay_fall"] <= 0:
        raise AccessError("a delay is not positive")
    if found["charge"] >= 0:
        raise AccessError("VDD delivered no charge")
    return {
        "delay_rise_ps": found["delay_rise"] * 1e12,
        "delay_fall_ps": found["delay_fall"] * 1e12,
        "energy_fj": -found["charge"] * vdd * 1e15,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--variant", required=True)
    parser.add_argument("--corner", required=True, choices=sorted(spice_run.CORNERS))
    parser.add_argument("--address", required=True, type=int)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    corner = spice_run.CORNERS[args.corner]
    try:
        if not pathlib.Path(args.netlist).is_file():
            raise AccessError(f"no extracted netlist {args.netlist}")
        log = spice_run.run(deck(DECK.read_text(), args.netlist, corner, args.address), args.out)
        result = figures(measures(log), corner.vdd)
    except (AccessError, spice_run.SpiceError, OSError) as error:
        sys.exit(f"access {args.variant} {args.corner} {args.address}: {error}")
    lines = ["# written by benches/access.py", f"variant {args.variant}", f"corner {args.corner}", f"address {args.address}"]
    lines += [f"{name} {value:.2f}" for name, value in result.items()]
    (pathlib.Path(args.out) / "access.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
