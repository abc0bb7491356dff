#!/usr/bin/env python3
"""hfo char on the kit's own cells, against the kit's own tables."""

import argparse
import json
import math
import pathlib
import re
import statistics
import sys
import textwrap

from block.wldec import liberty_reader

CORNER = "typ_1p20V_25C"
INVERTERS = ("sg13g2_inv_2", "sg13g2_inv_4")
BUFFERS = ("sg13g2_buf_4", "sg13g2_buf_8")
GROUPS = (("inverters", INVERTERS), ("buffers", BUFFERS))
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ARC_TYPES = TIMING + ("energy per toggle", "leakage")
UNITS = {"time_unit": '"1ns"', "capacitive_load_unit": "(1,pf)", "leakage_power_unit": '"1pW"', "voltage_unit": '"1V"'}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The index points of two grids match when they agree to this share of the point, since hfo
# rounds its loads to 1 aF.
SAME_POINT = 1e-6


class CalibrationError(Exception):
    pass


# reading the kit's Liberty

def braced(text, start, where):
    return liberty_reader.braced(text, start, where, CalibrationError)


def numbers(text, where):
    values = []
    for word in text.replace("\\", " ").replace('"', " ").replace(",", " ").split():
        if not re.fullmatch(NUMBER, word):
            raise CalibrationError(f"{where}: '{word}' is not a number")
        value = float(word)
        if not math.isfinite(value):
            raise CalibrationError(f"{where}: {word} is not finite")
        values.append(value)
    return values


def read_table(body, name, where):
    """The first table of that name in a timing or power group, as slews, loads and rows."""
    found = re.search(rf"(?m)^\s*{name}\s*\(\s*\w+\s*\)\s*\{{", body)
    if not found:
        raise CalibrationError(f"{where} has no {name} table")
    table = braced(body, found.end(), where)
    where = f"{where} {name}"
    parts = {}
    for key in ("index_1", "index_2", "values"):
        match = re.search(rf"{key}\s*\((.*?)\)\s*;", table, re.S)
        if not match:
            raise CalibrationError(f"{where} has no {key}")
        parts[key] = match[1]
    slews, loads = numbers(parts["index_1"], f"{where} index_1"), numbers(parts["index_2"], f"{where} index_2")
    flat = numbers(parts["values"], f"{where} values")
    if not slews or not loads or len(flat) != len(slews) * len(loads):
        raise CalibrationError(f"{where}: {len(flat)} values for {len(slews)} slews and {len(loads)} loads")
    rows = [flat[i * len(loads):(i + 1) * len(loads)] for i in range(len(slews))]
    return {"slews": slews, "loads": loads, "rows": rows}


def read_kit_liberty(text, cells, where):
    """The kit's tables, leakage and max_capacitance of the named cells, in ns, pF, pJ and pW."""
    for key, unit in UNITS.items():
        match = re.search(rf"(?m)^\s*{key}\s*(?::\s*([^;]+?)\s*;|(\([^)]*\)))", text)
        stated = match and (match[1] or match[2]).replace(" ", "")
        if stated != unit:
            raise CalibrationError(f"{where}: {key} is {stated}, not {unit}")
    kit = {}
    for cell in cells:
        found = re.search(rf"(?m)^\s*cell\s*\(\s*\"?{cell}\"?\s*\)\s*\{{", text)
        if not found:
            raise CalibrationError(f"{where} has no cell {cell}")
        body = braced(text, found.end(), f"{where} {cell}")
        tables = {name: read_table(body, name, f"{where} {cell}") for name in TIMING + ("rise_power", "fall_power")}
        leakage = {}
        for match in re.finditer(r"leakage_power\s*\(\s*\)\s*\{([^{}]*)\}", body):
            value = re.search(rf"value\s*:\s*({NUMBER})\s*;", match[1])
            when = re.search(r'when\s*:\s*"([^"]*)"', match[1])
            if not value or not when:
                raise CalibrationError(f"{where} {cell}: a leakage_power group without value and when")
            leakage[input_level(when[1], f"{where} {cell}")] = float(value[1])
        if set(leakage) != {"low", "high"}:
            raise CalibrationError(f"{where} {cell}: leakage is stated for the input {sorted(leakage)}, not low and high")
        capacitance = re.search(rf"max_capacitance\s*:\s*({NUMBER})\s*;", body)
        if not capacitance:
            raise CalibrationError(f"{where} {cell} has no max_capacitance")
        kit[cell] = {"tables": tables, "leakage": leakage, "max_capacitance": float(capacitance[1])}
    return kit


def input_level(when, where):
    """The level of input A in a leakage state such as "!A&Y"."""
    terms = [term.strip() for term in when.replace("(", "").replace(")", "").split("&")]
    if "A" in terms:
        return "high"
    if "!A" in terms:
        return "low"
    raise CalibrationError(f"{where}: leakage state '{when}' does not set the input A")


# reading hfo's tables

OUR_TABLES = {
    "cell_rise": "cell_rise_ns",
    "cell_fall": "cell_fall_ns",
    "rise_transition": "rise_transition_ns",
    "fall_transition": "fall_transition_ns",
    "rise_power": "rise_energy_pj",
    "fall_power": "fall_energy_pj",
}


def read_our_tables(text, cell, where):
    try:
        tables = json.loads(text)
    except json.JSONDecodeError as error:
        raise CalibrationError(f"{where} is not a table file of hfo char: {error}") from None
    if not isinstance(tables, dict) or tables.get("cell") != cell or tables.get("corner") != CORNER:
        raise CalibrationError(f"{where} does not hold {cell} at {CORNER}")
    slews, loads = tables.get("slew_index_ns"), tables.get("load_index_pf")
    ours = {"max_capacitance": tables.get("max_capacitance_pf"), "tables": {}}
    for name, key in OUR_TABLES.items():
        rows = tables.get(key)
        shaped = isinstance(slews, list) and isinstance(loads, list) and isinstance(rows, list) and len(rows) == len(slews)
        if not shaped or any(not isinstance(row, list) or len(row) != len(loads) for row in rows):
            raise CalibrationError(f"{where}: {key} is not a table over slew_index_ns and load_index_pf")
        for value in [*slews, *loads, *(value for row in rows for value in row)]:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CalibrationError(f"{where}: {key} holds {value!r}, not a number")
        ours["tables"][name] = {"slews": slews, "loads": loads, "rows": rows}
    leakage = tables.get("leakage_pw")
    if not isinstance(leakage, dict) or not all(isinstance(leakage.get(level), (int, float)) for level in ("low", "high")):
        raise CalibrationError(f"{where}: leakage_pw has no low and high figure")
    ours["leakage"] = {level: leakage[level] for level in ("low", "high")}
    return ours


# comparing

def bracket(index, value, what):
    """The interval of an ascending index that holds the value, and the share of the way along it."""
    for i, point in enumerate(index):
        if abs(point - value) <= SAME_POINT * max(abs(point), abs(value)):
            return i, i, 0.0
    for i in range(len(index) - 1):
        if index[i] < value < index[i + 1]:
            return i, i + 1, (value - index[i]) / (index[i + 1] - index[i])
    raise CalibrationError(f"the kit's {what} {value} lies outside our index {index[0]} to {index[-1]}")


def lookup(table, slew, load):
    """Our table at the kit's point, bilinear between grid points; none is extrapolated."""
    i0, i1, s = bracket(table["slews"], slew, "slew")
    j0, j1, t = bracket(table["loads"], load, "load")
    rows = table["rows"]
    low = rows[i0][j0] + t * (rows[i0][j1] - rows[i0][j0])
    high = rows[i1][j0] + t * (rows[i1][j1] - rows[i1][j0])
    return low + s * (high - low)


def error_pct(ours, kit, where):
    if not kit > 0:
        raise CalibrationError(f"{where}: the kit's figure {kit} is no positive reference")
    return 100.0 * (ours - kit) / kit


def compare_cell(cell, ours, kit):
    """Each arc type's errors in % at the kit's own index points, with where each was taken."""
    errors = {arc: [] for arc in ARC_TYPES}
    for arc in TIMING:
        table = kit["tables"][arc]
        for i, slew in enumerate(table["slews"]):
            for j, load in enumerate(table["loads"]):
                where = f"{cell} {arc} at {slew} ns and {load} pF"
                errors[arc].append((error_pct(lookup(ours["tables"][arc], slew, load), table["rows"][i][j], where), where))
    rise, fall = kit["tables"]["rise_power"], kit["tables"]["fall_power"]
    if rise["slews"] != fall["slews"] or rise["loads"] != fall["loads"]:
        raise CalibrationError(f"{cell}: the kit's rise_power and fall_power lie on different grids")
    for i, slew in enumerate(rise["slews"]):
        for j, load in enumerate(rise["loads"]):
            where = f"{cell} energy per toggle at {slew} ns and {load} pF"
            our_toggle = lookup(ours["tables"]["rise_power"], slew, load) + lookup(ours["tables"]["fall_power"], slew, load)
            errors["energy per toggle"].append((error_pct(our_toggle, rise["rows"][i][j] + fall["rows"][i][j], where), where))
    for level in ("low", "high"):
        where = f"{cell} leakage with the input {level}"
        errors["leakage"].append((error_pct(ours["leakage"][level], kit["leakage"][level], where), where))
    return errors


def worst(errors):
    """The error of the greatest magnitude; the first of equal ones."""
    if not errors:
        raise CalibrationError("no error to take the worst of")
    return max(errors, key=lambda error: abs(error[0]))


def median(errors):
    if not errors:
        raise CalibrationError("no error to take the median of")
    return statistics.median(abs(value) for value, _ in errors)


def bias(errors):
    return statistics.median(value for value, _ in errors)


# the report

def group_lines(title, cells, errors):
    lines = [f"{title} ({', '.join(cells)}), error of ours against the kit's in %:"]
    lines.append(f"  {'arc type':<18} {'points':>6} {'median':>7} {'bias':>7} {'worst':>7}  where the worst lies")
    for arc in ARC_TYPES:
        found = [error for cell in cells for error in errors[cell][arc]]
        value, where = worst(found)
        lines.append(f"  {arc:<18} {len(found):>6} {median(found):>7.2f} {bias(found):>+7.2f} {value:>+7.2f}  {where.replace(arc + ' ', '')}")
    timing = [error for cell in cells for arc in TIMING for error in errors[cell][arc]]
    lines.append(f"  {'delays and slews':<18} {len(timing):>6} {median(timing):>7.2f} {bias(timing):>+7.2f} {worst(timing)[0]:>+7.2f}")
    return lines


def input_edge(text, where):
    """What drove the inputs, as the header of hfo's Liberty states it."""
    found = re.search(r"/\*\s*input edges:\s*(.*?)\s*\*/", text, re.S)
    if not found:
        raise CalibrationError(f"{where} does not state its input edges in its header")
    return " ".join(found[1].split())


def report_lines(kit, ours, inner, limits, edge):
    errors = {cell: compare_cell(cell, ours[cell], kit[cell]) for cell in INVERTERS + BUFFERS}
    lines = [
        f"hfo char run unchanged on signoff's extraction of the kit cells at {CORNER}, against the kit's typical",
        "Liberty in the PDK (libs.ref/sg13g2_stdcell). Input edges, as the header of our Liberty of these cells states:",
        *textwrap.wrap(edge, 104, initial_indent="  ", subsequent_indent="  "),
        "Each error is taken at the kit's own index points, which our grid holds, since each cell's max_capacitance",
        "is the kit's. Median is of the magnitudes, bias the median with its sign (negative: ours is faster or",
        "smaller). Energy per toggle is the sum of the rise and fall internal energy, since the kit splits it between",
        "the edges by another rule.",
        "",
    ]
    for title, cells in GROUPS:
        lines += group_lines(title, cells, errors) + [""]
    everything = [error for cell in INVERTERS + BUFFERS for arc in TIMING for error in errors[cell][arc]]
    lines.append(f"all four cells, delays and slews: median {median(everything):.2f} %, worst {worst(everything)[0]:+.2f} % ({worst(everything)[1]})")
    lines.append("")

    cell = inner["cell"]
    lines.append(f"{cell} with capacitance added on its inner node {inner['node']} (extracted wiring {inner['wiring_ff']:.2f} fF),")
    lines.append("in a copy of the netlist; the netlist we characterise keeps signoff's extraction. Errors in %:")
    lines.append(f"  {'added fF':>8} {'median':>7} {'bias':>7} {'worst':>7}  {'cell_rise':>9} {'cell_fall':>9} {'rise_tr':>9} {'fall_tr':>9}")
    delay_bias = []
    for added, tables in sorted(inner["runs"], key=lambda run: run[0]):
        swept = compare_cell(cell, tables, kit[cell])
        timing = [error for arc in TIMING for error in swept[arc]]
        arcs = " ".join(f"{bias(swept[arc]):>+9.2f}" for arc in TIMING)
        lines.append(f"  {added:>8g} {median(timing):>7.2f} {bias(timing):>+7.2f} {worst(timing)[0]:>+7.2f}  {arcs}")
        delay_bias.append((added, bias(swept["cell_rise"] + swept["cell_fall"])))
    lines.append("  (per arc: the bias)")
    crossing = zero_crossing(delay_bias)
    if crossing is None:
        lines.append(f"No capacitance of the sweep brings the bias of {cell}'s delays to zero.")
    else:
        lines.append(f"The bias of {cell}'s delays crosses zero at about {crossing:.1f} fF added. The kit characterised its")
        lines.append("buffers as if their inner node carried that much more than signoff's extraction gives. This is a")
        lines.append("known difference, and our characterisation stays on signoff's extraction.")
    lines.append("")

    lines.append("max_capacitance at slow_1p08V_25C, pF: the slew rule's figure from the limit run (the slower edge")
    lines.append("reaching the library's slew limit at the largest slew of the grid) beside the kit's own:")
    lines.append(f"  {'cell':<14} {'slew rule':>9} {'kit':>7} {'ratio':>7}")
    for cell in INVERTERS + BUFFERS:
        figure, theirs = limits[cell], kit[cell]["max_capacitance"]
        lines.append(f"  {cell:<14} {figure:>9.4f} {theirs:>7.4f} {figure / theirs:>7.3f}")
    return lines


def zero_crossing(points):
    """Where a figure over ascending x first reaches zero, linear between points; None if it never does."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 == 0:
            return x0
        if (y0 < 0) != (y1 < 0) or y1 == 0:
            return x0 + (x1 - x0) * y0 / (y0 - y1)
    if points and points[-1][1] == 0:
        return points[-1][0]
    return None


def read_limit(text, cell, where):
    try:
        limit = json.loads(text)
    except json.JSONDecodeError as error:
        raise CalibrationError(f"{where} is not a limit result of hfo char: {error}") from None
    figure = limit.get("slew_max_capacitance_pf") if isinstance(limit, dict) else None
    if not isinstance(limit, dict) or limit.get("cell") != cell or not isinstance(figure, (int, float)) or not figure > 0:
        raise CalibrationError(f"{where} is no limit result of {cell} with a positive slew_max_capacitance_pf")
    return figure


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise CalibrationError(f"cannot read {path}: {error.strerror}") from None


# the netlist copies of the inner-node sweep

def inner_node(text, cell, where):
    """The one net of the cell that is no port, and the capacitance its extracted wiring carries in fF."""
    subckt = re.search(rf"(?mi)^\.subckt\s+{cell}\s+(.*)$", text)
    if not subckt:
        raise CalibrationError(f"{where} has no subcircuit {cell}")
    ports = set(subckt[1].split())
    nets, wiring = set(), {}
    for line in text[subckt.end():].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        if words[0][0] in "Xx":
            nets.update(words[1:5])
        elif words[0][0] in "Cc":
            if len(words) < 4:
                raise CalibrationError(f"{where}: '{line}' is not a capacitor")
            value = spice_number(words[3], where)
            for net in words[1:3]:
                nets.add(net)
                wiring[net] = wiring.get(net, 0.0) + value
        else:
            raise CalibrationError(f"{where}: '{line}' is neither a device nor a capacitor")
    inner = sorted(nets - ports)
    if len(inner) != 1 or "VSS" not in ports:
        raise CalibrationError(f"{where}: {cell} has inner nets {inner} and ports {sorted(ports)}, not one inner net and VSS")
    return inner[0], wiring.get(inner[0], 0.0) * 1e15


def spice_number(word, where):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)", word, re.I)
    if not match:
        raise CalibrationError(f"{where}: '{word}' is not a capacitance")
    return float(match[1]) * scales.get(match[2].lower(), 1.0)


def with_inner_capacitance(text, cell, femtofarads, where):
    node, _ = inner_node(text, cell, where)
    ends = re.search(rf"(?mi)^\.ends\b.*$", text[re.search(rf"(?mi)^\.subckt\s+{cell}\b", text).end():])
    if not ends:
        raise CalibrationError(f"{where}: {cell} has no .ends")
    at = text.index(ends[0], re.search(rf"(?mi)^\.subckt\s+{cell}\b", text).end())
    return text[:at] + f"Cinner {node} VSS {femtofarads:g}f\n" + text[at:]


# drawing reports of the kit cells, from the kit's LEF

def lef_reports(text, cells, where):
    reports = {}
    for cell in cells:
        found = re.search(rf"(?ms)^MACRO {cell}\s*$(.*?)^END {cell}\s*$", text)
        if not found:
            raise CalibrationError(f"{where} has no MACRO {cell}")
        body = found[1]
        size = re.search(rf"SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;", body)
        if not size:
            raise CalibrationError(f"{where}: {cell} has no SIZE")
        width, height = float(size[1]), float(size[2])
        site = re.search(r"SITE\s+(\w+)\s*;", body)
        site_size = site and re.search(rf"(?ms)^SITE\s+{site[1]}\s*$.*?SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;.*?^END\s+{site[1]}", text)
        if not site_size or abs(float(site_size[2]) - height) > 1e-6:
            raise CalibrationError(f"{where}: {cell} names no site of its height")
        site_width_um = float(site_size[1])
        sites = round(width / site_width_um)
        if abs(sites * site_width_um - width) > 1e-6:
            raise CalibrationError(f"{where}: {cell} is {width} um wide, not a whole number of {site_width_um} um sites")
        antenna = {}
        for pin in re.finditer(r"(?ms)^\s*PIN (\w+)\s*$(.*?)^\s*END \1\s*$", body):
            for key in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
                value = re.search(rf"{key}\s+({NUMBER})", pin[2])
                if value:
                    antenna[key] = antenna.get(key, 0.0) + float(value[1])
        if set(antenna) != {"ANTENNAGATEAREA", "ANTENNADIFFAREA"}:
            raise CalibrationError(f"{where}: {cell} states no gate area on its input or no diffusion area on its output")
        reports[cell] = (
            f'cell = "{cell}"\nwidth_sites = {sites}\nwidth_bound = {sites}\narea_um2 = {round(width * height, 6)}\n'
            f'smallest_poly_gap_nm = 0\npoly_gap_rule = "not measured: a kit cell, read from the kit\'s LEF"\n'
            f"gate_area_um2 = {antenna['ANTENNAGATEAREA']}\ndiffusion_area_um2 = {antenna['ANTENNADIFFAREA']}\n"
        )
    return reports


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    reports = commands.add_parser("reports", help="drawing reports of the kit cells for hfo liberty")
    reports.add_argument("--lef", required=True)
    reports.add_argument("--out", required=True)
    reports.add_argument("cells", nargs="+")
    inner = commands.add_parser("inner", help="a copy of a netlist with capacitance on its inner node")
    inner.add_argument("--netlist", required=True)
    inner.add_argument("--cell", required=True)
    inner.add_argument("--femtofarads", type=float, required=True)
    inner.add_argument("--out", required=True)
    report = commands.add_parser("report", help="the calibration report")
    report.add_argument("--kit-liberty", required=True)
    report.add_argument("--build", required=True)
    report.add_argument("--inner", nargs="+", required=True, help="ADDED_FF=FOLDER, one a run of the sweep")
    report.add_argument("--liberty", required=True, help="our Liberty of the kit cells, whose header names the input edges")
    options = parser.parse_args(arguments)

    try:
        if options.command == "reports":
            for cell, text in lef_reports(read(options.lef), options.cells, options.lef).items():
                path = pathlib.Path(options.out) / f"{cell}.toml"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(text)
        elif options.command == "inner":
            if not options.femtofarads > 0:
                raise CalibrationError(f"--femtofarads {options.femtofarads} adds no capacitance")
            text = with_inner_capacitance(read(options.netlist), options.cell, options.femtofarads, options.netlist)
            path = pathlib.Path(options.out)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
        else:
            for line in calibration(options):
                print(line)
    except CalibrationError as error:
        print(f"kit_calibration: {error}", file=sys.stderr)
        return 1
    return 0


def calibration(options):
    build = pathlib.Path(options.build)
    cells = INVERTERS + BUFFERS
    kit = read_kit_liberty(read(options.kit_liberty), cells, options.kit_liberty)

    def tables(folder, cell):
        path = folder / "char" / CORNER / cell / "tables.json"
        return read_our_tables(read(path), cell, path)

    ours = {cell: tables(build, cell) for cell in cells}
    limits = {}
    for cell in cells:
        path = build / "char" / "limit" / cell / "limit.json"
        limits[cell] = read_limit(read(path), cell, path)

    cell = BUFFERS[0]
    netlist = build / "extracted" / f"{cell}.spice"
    node, wiring = inner_node(read(netlist), cell, netlist)
    runs = []
    for entry in options.inner:
        added, _, folder = entry.partition("=")
        try:
            added = float(added)
        except ValueError:
            raise CalibrationError(f"--inner {entry} is not ADDED_FF=FOLDER") from None
        runs.append((added, tables(pathlib.Path(folder), cell)))
    edge = input_edge(read(options.liberty), options.liberty)
    return report_lines(kit, ours, {"cell": cell, "node": node, "wiring_ff": wiring, "runs": runs}, limits, edge)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
