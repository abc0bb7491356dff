#!/usr/bin/env python3
"""The normalised input edge of a kit inverter, captured at typ for char/driver_waveform.toml."""

import argparse
import math
import pathlib
import re
import sys

from benches import spice_run

DECK = pathlib.Path(__file__).resolve().parent / "driver_waveform.sp"
CORNER = "typ_1p20V_25C"
CAPTURES = ("light", "middle", "heavy")
TABLE_CAPTURE = "middle"
LOADS = {
    "light": "the input of one sg13g2_inv_1",
    "middle": "the input of one sg13g2_inv_1 and 37 fF",
    "heavy": "the input of one sg13g2_inv_1 and 600 fF",
}
EDGES = ("rise", "fall")
# The drivers fall after 1 ns and rise after 40 ns, when every node has long settled.
WINDOWS = {"fall": "0", "rise": "20n"}

# An edge leaves one rail and reaches the other only in the limit, so the table starts where the
# edge has made 0.1 % of the swing and ends at 99.9 %, written as share 0 and share 1. Before
# the edge its driver's input kicks the node past the rail and back, so each crossing below half
# the swing is the last one before the 50 % crossing, and each one above it the first after.
SHARES = (
    0.001, 0.005, 0.01, 0.02, 0.03, 0.05, 0.075, 0.1, 0.15,
    0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8,
    0.85, 0.9, 0.925, 0.95, 0.97, 0.98, 0.99, 0.995, 0.999,
)
LOWER, UPPER = SHARES.index(0.2), SHARES.index(0.8)
DIGITS = 4


class WaveformError(Exception):
    pass


def measure_name(capture, edge, index):
    return f"{capture}_{edge}_{index:02d}"


def measure_lines(vdd):
    """Each share's crossing on each captured edge, and first the 50 % crossing that divides the edge."""
    lines = []
    for capture in CAPTURES:
        for edge in EDGES:
            middle = f"{capture}_{edge}_middle"
            lines.append(f"meas tran {middle} when v({capture})={vdd / 2:.6g} {edge}=1 from={WINDOWS[edge]}")
            for index, share in enumerate(SHARES):
                volts = share * vdd if edge == "rise" else (1 - share) * vdd
                if share < 0.5:
                    which = f"{edge}=last from={WINDOWS[edge]} to=$&{middle}"
                else:
                    which = f"{edge}=1 from={WINDOWS[edge]}" if share == 0.5 else f"{edge}=1 from=$&{middle}"
                lines.append(f"meas tran {measure_name(capture, edge, index)} when v({capture})={volts:.6g} {which}")
    return lines


def deck(template, netlist, corner):
    text = template.replace("@MEASURES@", "\n".join(measure_lines(corner.vdd)))
    if "@" in text:
        raise WaveformError("the driver waveform deck has a field that driver_waveform.py does not fill")
    return spice_run.compose(text, corner, f".include {pathlib.Path(netlist).resolve()}")


def crossings(log):
    """{(capture, edge): the crossing time of each share in s}; a missing, repeated or unread measure fails."""
    found = {}
    for capture in CAPTURES:
        for edge in EDGES:
            times = []
            for index, share in enumerate(SHARES):
                name = measure_name(capture, edge, index)
                matches = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
                if len(matches) != 1:
                    raise WaveformError(f"{len(matches)} lines of {name} ({capture} {edge} at {share:g}), not one")
                try:
                    time = float(matches[0])
                except ValueError:
                    raise WaveformError(f"{name} is not a number: {matches[0]}")
                if not math.isfinite(time):
                    raise WaveformError(f"{name} is not a finite time: {matches[0]}")
                times.append(time)
            found[capture, edge] = times
    return found


def normalised(times, what):
    """Each crossing in units of the 20 to 80 % time, from the 20 % crossing."""
    if len(times) != len(SHARES):
        raise WaveformError(f"{what} has {len(times)} crossings for {len(SHARES)} shares")
    for earlier, later, share in zip(times, times[1:], SHARES[1:]):
        if later <= earlier:
            raise WaveformError(f"{what} reaches {share:g} of the swing at {later:.6g} s, not after {earlier:.6g} s")
    span = times[UPPER] - times[LOWER]
    return [(time - times[LOWER]) / span for time in times]


def spread(curves):
    """The greatest difference between curves of normalised time, share by share."""
    if len(curves) < 2:
        raise WaveformError(f"{len(curves)} captures leave nothing to compare")
    return max(max(column) - min(column) for column in zip(*curves))


def reduce(log):
    """{edge: ({capture: its 20 to 80 % time in s}, spread between the captures, the table's points)}."""
    found = crossings(log)
    edges = {}
    for edge in EDGES:
        curves = {capture: normalised(found[capture, edge], f"the {edge} of the {capture} capture") for capture in CAPTURES}
        slews = {capture: found[capture, edge][UPPER] - found[capture, edge][LOWER] for capture in CAPTURES}
        shares = [0.0, *SHARES[1:-1], 1.0]
        points = [(round(time, DIGITS) + 0.0, share) for time, share in zip(curves[TABLE_CAPTURE], shares)]
        edges[edge] = (slews, spread(list(curves.values())), points)
    return edges


def table_text(log):
    lines = [
        "# written by make waveform (benches/driver_waveform.py)",
        f"# An extracted sg13g2_inv_1 at {CORNER} drives {LOADS[TABLE_CAPTURE]},",
        "# behind two more sg13g2_inv_1 and a 50 ps ramp. Each point is a time in units of the edge's own",
        "# 20 to 80 % time, counted from its 20 % crossing, and the share of the swing made by then. The",
        "# first point is where the edge has made 0.1 % of the swing and the last where it has made 99.9 %.",
        "# hfo char scales each edge to the slew index, and hfo liberty writes both edges so scaled into",
        "# the Liberty as its driver waveforms, from which signoff takes them. capture_spread is the",
        "# greatest difference in normalised time at any share between this capture and two more, whose",
        "# drivers carry only the receiver and the receiver with 600 fF.",
        f'corner = "{CORNER}"',
        'driver = "sg13g2_inv_1"',
        f'load = "{LOADS[TABLE_CAPTURE]}"',
    ]
    for edge, (slews, difference, points) in reduce(log).items():
        others = " and ".join(f"{slews[capture] * 1e12:.1f} ps" for capture in CAPTURES if capture != TABLE_CAPTURE)
        lines += [
            "",
            f"# the driver's output {'rising' if edge == 'rise' else 'falling'}, beside captures of {others}",
            f"[{edge}]",
            f"slew_ps = {slews[TABLE_CAPTURE] * 1e12:.1f}",
            f"capture_spread = {difference:.3f}",
            "points = [",
            *(f"  [{time:.{DIGITS}f}, {share!r}]," for time, share in points),
            "]",
        ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="capture the input edge of a kit inverter chain")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--table", required=True)
    args = parser.parse_args()
    corner = spice_run.CORNERS[CORNER]
    try:
        if not pathlib.Path(args.netlist).is_file():
            raise WaveformError(f"no extracted netlist {args.netlist}")
        log = spice_run.run(deck(DECK.read_text(), args.netlist, corner), args.out)
    except (WaveformError, spice_run.SpiceError, OSError) as error:
        sys.exit(f"driver waveform: {error}")
    try:
        text = table_text(log)
    except WaveformError as error:
        sys.exit(f"driver waveform: {pathlib.Path(args.out) / 'run.log'}: {error}")
    table = pathlib.Path(args.table)
    partial = table.with_name(f".{table.name}.partial")
    partial.write_text(text)
    partial.replace(table)
    print(text, end="")


if __name__ == "__main__":
    main()
