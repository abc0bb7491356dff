#!/usr/bin/env python3
"""A cell behind a kit inverter chain, against its Liberty at the same input slew and load."""

import argparse
import math
import pathlib
import re
import sys

from benches import spice_run

DECK = pathlib.Path(__file__).resolve().parent / "behind_driver.sp"
CORNER = "typ_1p20V_25C"
DRIVER = "sg13g2_inv_1"

# slew index 3 and load index 3 of each cell's grid
SLEW_NS = 0.174
LOADS_PF = {"hfo_inv_3": 0.117, "hfo_buf_6": 0.234}
TOLERANCE = 0.03

# The input slew is close enough once within this share of the target; the Liberty is read at
# the slew the run gave.
SLEW_MATCH = 0.01
SHAPING_START_FF = (30.0, 45.0)
SHAPING_RUNS = 6

# the cell's input falls in the first window and rises in the second
WINDOWS = {"fall": ("0", "6n"), "rise": ("6n", "11n")}
FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class BenchError(Exception):
    pass


def subcircuit_ports(netlist_text, cell):
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise BenchError(f"the netlist has no .subckt {cell}")


def cell_line(netlist_text, cell):
    """The instance of the cell, its input on node in and its output on node out."""
    ports = subcircuit_ports(netlist_text, cell)
    nodes = {"A": "in", "Y": "out", "X": "out", "VDD": "VDD", "VSS": "VSS"}
    unknown = [port for port in ports if port not in nodes]
    if unknown or len(set(ports)) != 4 or "A" not in ports or not {"Y", "X"} & set(ports):
        raise BenchError(f"{cell} has ports {' '.join(ports)}, not A, one of Y and X, VDD and VSS")
    return f"xcell {' '.join(nodes[port] for port in ports)} {cell}"


def measure_lines(vdd):
    """20, 50 and 80 % crossings of the input and output in each window."""
    lines = []
    for window, (start, stop) in WINDOWS.items():
        for node in ("in", "out"):
            for share in (20, 50, 80):
                name = f"{node}_{window}_{share}"
                lines.append(f"meas tran {name} when v({node})={vdd * share / 100:.6g} cross=1 from={start} to={stop}")
    return lines


def deck(template, corner, cell, netlists, loads_pf, shaping_ff):
    text = template.replace("@CELL@", cell_line(pathlib.Path(netlists[cell]).read_text(), cell))
    text = text.replace("@MEASURES@", "\n".join(measure_lines(corner.vdd)))
    text = text.replace(".param shaping=20f", f".param shaping={shaping_ff:.6g}f")
    text = text.replace(".param load=100f", f".param load={loads_pf * 1e3:.6g}f")
    if "@" in text or f"shaping={shaping_ff:.6g}f" not in text or f"load={loads_pf * 1e3:.6g}f" not in text:
        raise BenchError("the behind-driver deck has a field that behind_driver.py does not fill")
    includes = "\n".join(f".include {pathlib.Path(path).resolve()}" for path in netlists.values())
    return spice_run.compose(text, corner, includes)


def crossings(log):
    """{measure name: time in s}; a missing, repeated or unread measure fails."""
    found = {}
    for window in WINDOWS:
        for node in ("in", "out"):
            for share in (20, 50, 80):
                name = f"{node}_{window}_{share}"
                matches = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
                if len(matches) != 1:
                    raise BenchError(f"{len(matches)} lines of {name}, not one")
                try:
                    value = float(matches[0])
                except ValueError:
                    raise BenchError(f"{name} is not a number: {matches[0]}") from None
                if not math.isfinite(value):
                    raise BenchError(f"{name} is not a finite time: {matches[0]}")
                found[name] = value
    return found


def figures(log, inverting):
    """Input slews of both edges and the cell's delays and output slews, in ns, named as in Liberty."""
    times = crossings(log)
    result = {}
    for window in WINDOWS:
        input_slew = abs(times[f"in_{window}_80"] - times[f"in_{window}_20"])
        output = ("fall" if window == "rise" else "rise") if inverting else window
        output_slew = times[f"out_{window}_80"] - times[f"out_{window}_20"]
        if (output_slew > 0) != (output == "rise") or (times[f"in_{window}_80"] > times[f"in_{window}_20"]) != (window == "rise"):
            raise BenchError(f"the {window} window does not hold an input {window} and an output {output}")
        delay = times[f"out_{window}_50"] - times[f"in_{window}_50"]
        if delay <= 0:
            raise BenchError(f"the output {output} crosses 50 % {delay * 1e12:.3g} ps after the input")
        result[f"input_{window}_slew"] = input_slew * 1e9
        result[f"cell_{output}"] = delay * 1e9
        result[f"{output}_transition"] = abs(output_slew) * 1e9
        result[f"{output}_input_slew"] = input_slew * 1e9
    return result


def liberty_table(text, cell, name):
    """(slews, loads, rows) of one table of a cell; a missing or garbled table fails."""
    parts = re.split(r"(?m)^\s*cell \(", text)
    bodies = [part for part in parts[1:] if part.startswith(f"{cell})")]
    if len(bodies) != 1:
        raise BenchError(f"the Liberty has {len(bodies)} cells {cell}, not one")
    tables = re.findall(rf"(?s)\b{name} \(\w+\) \{{\s*index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);\s*values \((.*?)\);", bodies[0])
    if len(tables) != 1:
        raise BenchError(f"{cell} has {len(tables)} {name} tables, not one")
    index_1, index_2, values = tables[0]
    try:
        slews = [float(word) for word in index_1.split(",")]
        loads = [float(word) for word in index_2.split(",")]
        rows = [[float(word) for word in row.split(",")] for row in re.findall(r"\"([^\"]*)\"", values)]
    except ValueError as error:
        raise BenchError(f"{cell} {name}: {error}") from None
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise BenchError(f"{cell} {name} has {len(rows)} rows for {len(slews)} slews and {len(loads)} loads")
    for index, what in ((slews, "index_1"), (loads, "index_2")):
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise BenchError(f"{cell} {name}: {what} does not rise")
    return slews, loads, rows


def interpolate(table, slew, load):
    """Bilinear inside the grid; a point outside it fails."""
    slews, loads, rows = table

    def bracket(index, point, what):
        if not index[0] <= point <= index[-1]:
            raise BenchError(f"{what} {point:.6g} lies outside the table's {index[0]:g} to {index[-1]:g}")
        low = max(position for position in range(len(index) - 1) if index[position] <= point)
        return low, (point - index[low]) / (index[low + 1] - index[low])

    row, across = bracket(slews, slew, "input slew")
    column, along = bracket(loads, load, "load")
    near = rows[row][column] + along * (rows[row][column + 1] - rows[row][column])
    far = rows[row + 1][column] + along * (rows[row + 1][column + 1] - rows[row + 1][column])
    return near + across * (far - near)


def against_liberty(result, liberty_text, cell, load_pf):
    """{figure: (bench, Liberty, bench / Liberty - 1)}, each read at the input slew of its own edge."""
    compared = {}
    for name in FIGURES:
        output = "rise" if "rise" in name else "fall"
        table = interpolate(liberty_table(liberty_text, cell, name), result[f"{output}_input_slew"], load_pf)
        compared[name] = (result[name], table, result[name] / table - 1)
    return compared


def misses(compared, tolerance=TOLERANCE):
    """The figures off by more than the tolerance, worst first."""
    off = [(abs(error), name) for name, (_, _, error) in compared.items() if abs(error) > tolerance]
    return [name for _, name in sorted(off, reverse=True)]


def shaping_for(slews_by_shaping, target):
    """The shaping capacitance in fF at which the mean input slew meets the target, on the line
    through the two runs nearest to it."""
    if len(slews_by_shaping) < 2:
        raise BenchError("two runs at least are needed to aim the input slew")
    nearest = sorted(slews_by_shaping.items(), key=lambda item: abs(item[1] - target))[:2]
    (c1, s1), (c2, s2) = nearest
    if s1 == s2:
        raise BenchError(f"the input slew is {s1:.6g} ns at {c1:g} and {c2:g} fF alike")
    shaping = c1 + (target - s1) * (c2 - c1) / (s2 - s1)
    if not (math.isfinite(shaping) and shaping >= 0):
        raise BenchError(f"no shaping capacitance gives {target} ns: the line through the runs asks {shaping:.6g} fF")
    return shaping


def output_edge(input_edge, inverting):
    return ("fall" if input_edge == "rise" else "rise") if inverting else input_edge


def run_cell(cell, netlists, liberty_text, out, corner):
    """Aims each input edge's slew at SLEW_NS with the shaping capacitor and reads the output
    edge it drives from that run; {input edge: shaping in fF}, the figures and the comparison."""
    template = DECK.read_text()
    inverting = "Y" in subcircuit_ports(pathlib.Path(netlists[cell]).read_text(), cell)
    load = LOADS_PF[cell]
    runs = {}

    def run(shaping):
        folder = pathlib.Path(out) / cell / f"run{len(runs)}"
        runs[shaping] = figures(spice_run.run(deck(template, corner, cell, netlists, load, shaping), folder), inverting)

    for shaping in SHAPING_START_FF:
        run(shaping)

    # sg13g2_inv_1 rises more slowly than it falls, so each input edge takes its own capacitor
    shapings, result = {}, {}
    for edge in ("rise", "fall"):
        for attempt in range(SHAPING_RUNS + 1):
            slews = {shaping: figures[f"input_{edge}_slew"] for shaping, figures in runs.items()}
            best = min(slews, key=lambda shaping: abs(slews[shaping] / SLEW_NS - 1))
            if abs(slews[best] / SLEW_NS - 1) <= SLEW_MATCH:
                break
            if attempt == SHAPING_RUNS:
                raise BenchError(f"{cell}: {len(runs)} runs left the input {edge} at {slews[best]:.4g} ns at best, not {SLEW_NS} ns within {SLEW_MATCH:.0%}")
            run(shaping_for(slews, SLEW_NS))
        output = output_edge(edge, inverting)
        shapings[edge] = best
        result[f"input_{edge}_slew"] = runs[best][f"input_{edge}_slew"]
        for key in (f"cell_{output}", f"{output}_transition", f"{output}_input_slew"):
            result[key] = runs[best][key]
    return shapings, result, against_liberty(result, liberty_text, cell, load)


def report(cell, shapings, result, compared):
    lines = [
        f"{cell} at {LOADS_PF[cell]} pF behind {DRIVER}: input rise {result['input_rise_slew'] * 1e3:.1f} ps with "
        f"{shapings['rise']:.2f} fF, input fall {result['input_fall_slew'] * 1e3:.1f} ps with {shapings['fall']:.2f} fF"
    ]
    for name, (bench, table, error) in compared.items():
        lines.append(f"  {name:<16} bench {bench * 1e3:8.2f} ps  Liberty {table * 1e3:8.2f} ps  {error * 100:+6.2f} %")
    return lines


def main():
    parser = argparse.ArgumentParser(description="cells behind a kit inverter chain against their Liberty")
    parser.add_argument("--extracted", required=True, help="folder of the extracted netlists")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("cells", nargs="*", default=sorted(LOADS_PF))
    args = parser.parse_args()
    corner = spice_run.CORNERS[CORNER]
    failed = False
    try:
        liberty_text = pathlib.Path(args.liberty).read_text()
        for cell in args.cells:
            if cell not in LOADS_PF:
                raise BenchError(f"{cell} has no load in this bench; it takes {' and '.join(sorted(LOADS_PF))}")
            netlists = {name: pathlib.Path(args.extracted) / f"{name}.spice" for name in (DRIVER, cell)}
            missing = [str(path) for path in netlists.values() if not path.is_file()]
            if missing:
                raise BenchError(f"no extracted netlist {' '.join(missing)}")
            shapings, result, compared = run_cell(cell, netlists, liberty_text, args.out, corner)
            print("\n".join(report(cell, shapings, result, compared)))
            if missed := misses(compared):
                print(f"  off by more than {TOLERANCE:.0%}: {' '.join(missed)}")
                failed = True
    except (BenchError, spice_run.SpiceError, OSError) as error:
        sys.exit(f"behind driver: {error}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
