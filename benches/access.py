#!/usr/bin/env python3
"""One access of the extracted wldec in ngspice: delays from EN to the selected word line and energy from VDD."""

import argparse
import math
import pathlib
import re
import sys

from benches import spice_run

DECK = pathlib.Path(__file__).resolve().parent / "access.sp"
SDC = pathlib.Path(__file__).resolve().parents[1] / "block" / "wldec" / "constraint.sdc"
LINES = 8
MEASURES = ("delay_rise", "delay_fall", "charge", "selected_high", "selected_end", "others_max")
# the selected line must swing to within 10 % of each rail, and the others stay below 10 %
MARGIN = 0.1
# The others start from 0 V at the operating point, so their greatest sum lies below 0 only by
# solver noise; 1 mV is a thousand times ngspice's vntol.
OTHERS_FLOOR = -1e-3


class AccessError(Exception):
    pass


def input_transition(sdc):
    """Input transition of the block's SDC in s. Its time unit is the Liberty's ns."""
    try:
        text = pathlib.Path(sdc).read_text()
    except OSError as error:
        raise AccessError(f"{sdc}: cannot read: {error.strerror}")
    statements = [line.strip() for line in text.splitlines() if line.split()[:1] == ["set_input_transition"]]
    if len(statements) != 1:
        raise AccessError(f"{sdc}: {len(statements)} set_input_transition statements, not one")
    found = re.fullmatch(r"set_input_transition\s+(\S+)\s+\[all_inputs\]", statements[0])
    if not found:
        raise AccessError(f"{sdc}: set_input_transition unread: {statements[0]}")
    try:
        nanoseconds = float(found.group(1))
    except ValueError:
        raise AccessError(f"{sdc}: set_input_transition is not a number: {found.group(1)}")
    if not math.isfinite(nanoseconds) or nanoseconds <= 0:
        raise AccessError(f"{sdc}: set_input_transition is not a positive time: {found.group(1)}")
    return nanoseconds * 1e-9


def deck(template, netlist, corner, address, transition):
    if not 0 <= address < LINES:
        raise AccessError(f"address {address} is not one of 0 to {LINES - 1}")
    bits = " ".join(f"a{bit}={address >> bit & 1}" for bit in range(3))
    others = " + ".join(f"v(wl{line})" for line in range(LINES) if line != address)
    text = (
        template.replace("@SELECTED@", f"wl{address}")
        .replace("@OTHERS@", others)
        .replace("@HALF@", f"{corner.vdd / 2:g}")
        .replace("@TRANSITION@", f"{transition:g}")
        .replace("@CORNER@", corner.name)
    )
    if "@" in text:
        raise AccessError("the access deck has a field that access.py does not fill")
    cells = f".include {pathlib.Path(netlist).resolve()}\n.param {bits}"
    return spice_run.compose(text, corner, cells)


def measures(log):
    """Every measure of the deck from ngspice's log; a missing, repeated or unreadable one, or one not finite, fails."""
    found = {}
    for name in MEASURES:
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not values:
            raise AccessError(f"no {name} in the ngspice log")
        if len(values) > 1:
            raise AccessError(f"{name} stands {len(values)} times in the ngspice log")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise AccessError(f"{name} is not a number: {values[0]}")
    finite(found)
    return found


def finite(found):
    for name in MEASURES:
        if name not in found:
            raise AccessError(f"no {name}")
        if not math.isfinite(found[name]):
            raise AccessError(f"{name} is not a finite number: {found[name]}")


def figures(found, vdd):
    """Delays in ps and energy in fJ, after checking that only the selected line switched."""
    finite(found)
    if found["selected_high"] < (1 - MARGIN) * vdd:
        raise AccessError(f"the selected word line reaches only {found['selected_high']:.3f} V")
    if found["selected_end"] > MARGIN * vdd:
        raise AccessError(f"the selected word line is still at {found['selected_end']:.3f} V at the end")
    if found["others_max"] > MARGIN * vdd:
        raise AccessError(f"the other word lines reach {found['others_max']:.3f} V together")
    if found["others_max"] < OTHERS_FLOOR:
        raise AccessError(f"the other word lines peak at {found['others_max']:.4f} V together, below 0 V")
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
    run = f"access {args.variant} {args.corner} {args.address}"
    try:
        if not pathlib.Path(args.netlist).is_file():
            raise AccessError(f"no extracted netlist {args.netlist}")
        text = deck(DECK.read_text(), args.netlist, corner, args.address, input_transition(SDC))
        log = spice_run.run(text, args.out)
    except (AccessError, spice_run.SpiceError, OSError) as error:
        sys.exit(f"{run}: {error}")
    try:
        result = figures(measures(log), corner.vdd)
    except AccessError as error:
        sys.exit(f"{run}: {pathlib.Path(args.out) / 'run.log'}: {error}")
    lines = ["# written by benches/access.py", f"variant {args.variant}", f"corner {args.corner}", f"address {args.address}"]
    lines += [f"{name} {value:.2f}" for name, value in result.items()]
    (pathlib.Path(args.out) / "access.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
