"""Post script of the inbetween bench: delay and energy ratios from the measures its deck writes."""

import math
import os
import pathlib
import re
import sys

# our cell: its device in the deck, the smaller neighbour's and the larger neighbour's
CELLS = {
    "hfo_inv_3": ("inv3", "kinv2", "kinv4"),
    "hfo_buf_6": ("buf6", "kbuf4", "kbuf8"),
    "hfo_clkbuf_6": ("clk6", "kbuf4", "kbuf8"),
}
KIT = {"kinv2": "sg13g2_inv_2", "kinv4": "sg13g2_inv_4", "kbuf4": "sg13g2_buf_4", "kbuf8": "sg13g2_buf_8"}
QUANTITIES = ("rise_at", "fall_at", "first_charge", "second_charge", "first_load", "second_load", "low_leak", "high_leak")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})((?:\s+\w+=\s*{NUMBER})*)\s*$")
EXTRA = re.compile(rf"(\w+)=\s*({NUMBER})")


class MeasureError(ValueError):
    pass


def read_measures(text):
    """Each line "name = value" with ngspice's from= and to= after it. Garbled or repeated lines raise."""
    measures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise MeasureError(f"line {number} is not a measure: {line.strip()}")
        name, value = match[1], float(match[2])
        if name in measures:
            raise MeasureError(f"{name} is measured twice")
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        extras = {key: float(number) for key, number in EXTRA.findall(match[3])}
        measures[name] = (value, extras)
    return measures


def value(measures, name):
    if name not in measures:
        raise MeasureError(f"{name} is not measured")
    return measures[name][0]


def window(measures, name):
    extras = measures[name][1] if name in measures else {}
    if "from" not in extras or "to" not in extras:
        raise MeasureError(f"{name} has no window")
    return extras["from"], extras["to"]


def edge_delays(measures, device):
    """Delay of each output edge from the input crossing that caused it, in s."""
    inputs = [value(measures, "input_rise_at"), value(measures, "input_fall_at")]
    delays = {}
    for edge in ("rise", "fall"):
        output = value(measures, f"{device}_{edge}_at")
        causes = [time for time in inputs if time < output]
        if not causes:
            raise MeasureError(f"{device} {edge}s before any input edge")
        delays[edge] = output - max(causes)
    return delays


def slower_delay(measures, device):
    return max(edge_delays(measures, device).values())


def toggle_energy(measures, device):
    """Mean internal energy of both edges in J: VDD charge less leakage, and less the load's charge on the rising output."""
    vdd = value(measures, "inbetween_vdd")
    if not vdd > 0:
        raise MeasureError(f"inbetween_vdd is {vdd}")
    rise_at, fall_at = value(measures, f"{device}_rise_at"), value(measures, f"{device}_fall_at")
    low, high = value(measures, f"{device}_low_leak"), value(measures, f"{device}_high_leak")

    # the input is low before the first window's output crossing and after the second's
    energies = []
    for order, before, after in (("first", low, high), ("second", high, low)):
        start, end = window(measures, f"{device}_{order}_charge")
        inside = [time for time in (rise_at, fall_at) if start < time < end]
        if len(inside) != 1:
            raise MeasureError(f"{device} has {len(inside)} output crossings in its {order} window")
        crossing = inside[0]
        leak = -before * (crossing - start) - after * (end - crossing)
        charge = -value(measures, f"{device}_{order}_charge") - leak
        load = value(measures, f"{device}_{order}_load")
        if crossing == rise_at:
            if not load > 0:
                raise MeasureError(f"{device} puts no charge into its load on the rising output")
            charge -= load
        energies.append(vdd * charge)
    return sum(energies) / 2


def ratio(ours, theirs, name):
    if not theirs > 0:
        raise MeasureError(f"{name}: the neighbour's figure is {theirs}")
    return ours / theirs


def figures(measures):
    """The printed figures, in order: both ratios of every cell, then each device's delay (ps) and energy (fJ)."""
    printed = {}
    for cell, (ours, smaller, larger) in CELLS.items():
        printed[f"{cell}_delay_ratio"] = ratio(slower_delay(measures, ours), slower_delay(measures, smaller), cell)
        printed[f"{cell}_energy_ratio"] = ratio(toggle_energy(measures, ours), toggle_energy(measures, larger), cell)
    devices = {device: cell for cell, (device, *_) in CELLS.items()} | KIT
    for device, name in devices.items():
        delays = edge_delays(measures, device)
        printed[f"{name}_rise_delay_ps"] = 1e12 * delays["rise"]
        printed[f"{name}_fall_delay_ps"] = 1e12 * delays["fall"]
        printed[f"{name}_energy_fj"] = 1e15 * toggle_energy(measures, device)
    return printed


def main(arguments):
    folder = pathlib.Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = (folder / "measures.txt").read_text()
        printed = figures(read_measures(text))
    except (OSError, MeasureError) as error:
        print(f"inbetween: {error}", file=sys.stderr)
        return 1
    for name, number in printed.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
