#!/usr/bin/env python3
"""Parasitics of the routed wldec from its flat Magic extraction, by DEF net, as SPEF or a switched-charge sum."""

import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import spice_run  # noqa: E402

SUFFIX = re.compile(r"(\.[tn]\d+)+$")
UNLABELED = re.compile(r"^[aw]_n?\d+_n?\d+#?$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.I)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

# A Magic box reaches past the cell's LEF outline (NWell), and unevenly top and bottom, so
# its centre sits a little off the DEF one. Same-cell neighbours are at least a cell apart.
MATCH_DISTANCE = 0.5

SUPPLY_USES = ("POWER", "GROUND")


class ParasiticsError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ParasiticsError(f"cannot read {path}: {error.strerror}")


def value_of(token, where):
    found = NUMBER.match(token)
    if not found:
        raise ParasiticsError(f"{where}: not a number: {token}")
    return float(found.group(1)) * SCALE[found.group(2).lower() if found.group(2) else None]


# flat extraction

@dataclasses.dataclass
class Extraction:
    name: str
    ports: list
    devices: list
    resistors: list
    capacitors: list

    def nodes(self):
        found = set(self.ports)
        for _, terminals, _ in self.devices:
            found.update(terminals)
        for _, first, second, _ in self.resistors:
            found.update((first, second))
        for _, first, second, _, _ in self.capacitors:
            found.update((first, second))
        return found


def read_extraction(path):
    lines = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise ParasiticsError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line))

    circuit, devices, resistors, capacitors = None, [], [], []
    closed = False
    for number, line in lines:
        where = f"{path}:{number}"
        comment = line.split("$", 1)
        tokens = comment[0].split()
        word = tokens[0].lower()
        if closed and word != ".end":
            raise ParasiticsError(f"{where}: line after .ends: {line.strip()}")
        if word == ".subckt":
            if circuit is not None:
                raise ParasiticsError(f"{where}: a second subcircuit")
            if len(tokens) < 2:
                raise ParasiticsError(f"{where}: subcircuit without a name")
            circuit = (tokens[1], tokens[2:])
        elif circuit is None:
            raise ParasiticsError(f"{where}: line outside a subcircuit: {line.strip()}")
        elif word == ".ends":
            closed = True
        elif word == ".end":
            continue
        elif word.startswith("x"):
            if len(tokens) < 6 or any("=" in token for token in tokens[1:6]):
                raise ParasiticsError(f"{where}: device line unread: {line.strip()}")
            if not all(re.match(r"^\w+=\S+$", token) for token in tokens[6:]):
                raise ParasiticsError(f"{where}: device parameters unread: {line.strip()}")
            devices.append((tokens[0], tuple(tokens[1:5]), tokens[5]))
        elif word.startswith("r"):
            if len(tokens) != 4 or len(comment) > 1:
                raise ParasiticsError(f"{where}: resistor line unread: {line.strip()}")
            resistors.append((tokens[0], tokens[1], tokens[2], value_of(tokens[3], where)))
        elif word.startswith("c"):
            floating = len(comment) > 1 and comment[1].strip() == "**FLOATING"
            if len(tokens) != 4 or (len(comment) > 1 and not floating):
                raise ParasiticsError(f"{where}: capacitor line unread: {line.strip()}")
            capacitors.append((tokens[0], tokens[1], tokens[2], value_of(tokens[3], where), floating))
        else:
            raise ParasiticsError(f"{where}: line unread: {line.strip()}")
    if circuit is None or not closed:
        raise ParasiticsError(f"{path}: no complete subcircuit")
    return Extraction(circuit[0], circuit[1], devices, resistors, capacitors)


def read_instances(path):
    boxes = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != 5:
            raise ParasiticsError(f"{path}:{number}: instance line unread: {line.strip()}")
        x1, y1, x2, y2 = (value_of(token, f"{path}:{number}") for token in tokens[1:])
        if x2 <= x1 or y2 <= y1:
            raise ParasiticsError(f"{path}:{number}: empty box for {tokens[0]}")
        if tokens[0] in boxes:
            raise ParasiticsError(f"{path}:{number}: {tokens[0]} twice")
        boxes[tokens[0]] = (x1, y1, x2, y2)
    if not boxes:
        raise ParasiticsError(f"{path}: no instances")
    return boxes


# LEF

@dataclasses.dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: dict

    def signal_pins(self):
        return {pin: direction for pin, (direction, use) in self.pins.items() if use not in SUPPLY_USES}


def read_lef(paths):
    macros = {}
    for path in paths:
        text = read_text(path)
        found = list(re.finditer(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.M | re.S))
        if not found:
            raise ParasiticsError(f"{path}: no MACRO")
        for macro in found:
            name, body = macro.group(1), macro.group(2)
            size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
            if not size:
                raise ParasiticsError(f"{path}: {name} has no SIZE")
            pins = {}
            for pin in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", body, re.M | re.S):
                direction = re.search(r"^\s*DIRECTION\s+(\w+)", pin.group(2), re.M)
                use = re.search(r"^\s*USE\s+(\w+)", pin.group(2), re.M)
                if not direction:
                    raise ParasiticsError(f"{path}: {name} pin {pin.group(1)} has no DIRECTION")
                pins[pin.group(1)] = (direction.group(1).upper(), use.group(1).upper() if use else "SIGNAL")
            macros[name] = Macro(name, value_of(size.group(1), path), value_of(size.group(2), path), pins)
    return macros


# DEF

@dataclasses.dataclass
class Component:
    name: str
    cell: str
    x: float
    y: float
    orientation: str


@dataclasses.dataclass
class Design:
    name: str
    components: dict
    pins: dict
    nets: dict
    special: set


def def_section(text, name, path):
    found = re.search(rf"^\s*{name}\s+(\d+)\s*;(.*?)^\s*END\s+{name}\b", text, re.M | re.S)
    if not found:
        raise ParasiticsError(f"{path}: no {name} section")
    statements = [statement.strip() for statement in found.group(2).split(";")]
    statements = [statement for statement in statements if statement]
    for statement in statements:
        if not statement.startswith("-"):
            raise ParasiticsError(f"{path}: {name} statement unread: {statement[:80]}")
    return int(found.group(1)), statements


def def_name(token):
    return token.replace("\\", "")


def read_def(path):
    text = read_text(path)
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not design or not units:
        raise ParasiticsError(f"{path}: no DESIGN or UNITS")
    scale = int(units.group(1))

    count, statements = def_section(text, "COMPONENTS", path)
    components = {}
    for statement in statements:
        found = re.match(
            r"^-\s+(\S+)\s+(\S+)\s.*?\+\s*(?:PLACED|FIXED|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(N|S|E|W|FN|FS|FE|FW)\b",
            statement, re.S)
        if not found:
            raise ParasiticsError(f"{path}: component unread or unplaced: {statement[:80]}")
        name = def_name(found.group(1))
        components[name] = Component(name, found.group(2), int(found.group(3)) / scale,
                                     int(found.group(4)) / scale, found.group(5))
    if len(components) != count:
        raise ParasiticsError(f"{path}: COMPONENTS says {count}, holds {len(components)}")

    count, statements = def_section(text, "PINS", path)
    pins = {}
    for statement in statements:
        found = re.match(r"^-\s+(\S+)\s+\+\s*NET\s+(\S+)", statement)
        direction = re.search(r"\+\s*DIRECTION\s+(\w+)", statement)
        if not found or not direction:
            raise ParasiticsError(f"{path}: pin unread: {statement[:80]}")
        use = re.search(r"\+\s*USE\s+(\w+)", statement)
        pins[def_name(found.group(1))] = (direction.group(1).upper(), use.group(1).upper() if use else "SIGNAL")
    if len(pins) != count:
        raise ParasiticsError(f"{path}: PINS says {count}, holds {len(pins)}")

    special = set()
    if re.search(r"^\s*SPECIALNETS\b", text, re.M):
        _, statements = def_section(text, "SPECIALNETS", path)
        special = {def_name(statement.split()[1]) for statement in statements}

    count, statements = def_section(text, "NETS", path)
    nets = {}
    for statement in statements:
        head = statement.split("+", 1)[0]
        name = head.split()[1] if len(head.split()) > 1 else None
        body = head[head.index(name) + len(name):] if name else ""
        groups = re.findall(r"\(([^()]*)\)", body)
        rest = re.sub(r"\([^()]*\)", "", body).strip()
        if not name or rest:
            raise ParasiticsError(f"{path}: net unread: {statement[:80]}")
        connections = []
        for group in groups:
            words = group.split()
            if len(words) != 2:
                raise ParasiticsError(f"{path}: net {name}: connection unread: ({group})")
            instance, pin = def_name(words[0]), def_name(words[1])
            if instance == "PIN":
                if pin not in pins:
                    raise ParasiticsError(f"{path}: net {name} names no pin {pin}")
            elif instance not in components:
                raise ParasiticsError(f"{path}: net {name} names no component {instance}")
            connections.append((instance, pin))
        if not connections:
            raise ParasiticsError(f"{path}: net {name} connects nothing")
        nets[def_name(name)] = connections
    if len(nets) != count:
        raise ParasiticsError(f"{path}: NETS says {count}, holds {len(nets)}")
    return Design(design.group(1), components, pins, nets, special)


# matching Magic instances to DEF components

def outline(component, macro):
    if component.orientation in ("E", "W", "FE", "FW"):
        return component.x, component.y, component.x + macro.height, component.y + macro.width
    return component.x, component.y, component.x + macro.width, component.y + macro.height


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def magic_cell(name):
    found = re.match(r"^(.+)_\d+$", name)
    if not found:
        raise ParasiticsError(f"Magic instance {name} is not <cell>_<n>")
    return found.group(1)


def match_instances(boxes, design, macros, distance=MATCH_DISTANCE):
    """DEF component of every Magic instance of a cell with signal pins."""
    for component in design.components.values():
        if component.cell not in macros:
            raise ParasiticsError(f"no LEF macro for {component.cell} ({component.name})")
    candidates = {}
    for component in design.components.values():
        if macros[component.cell].signal_pins():
            candidates.setdefault(component.cell, []).append(
                (component.name, centre(outline(component, macros[component.cell]))))

    matches, taken = {}, {}
    for instance, box in sorted(boxes.items()):
        if instance.startswith("VIA_"):
            continue
        cell = magic_cell(instance)
        if cell not in macros:
            raise ParasiticsError(f"no LEF macro for Magic instance {instance}")
        if not macros[cell].signal_pins():
            continue
        x, y = centre(box)
        ranked = sorted((math.hypot(x - cx, y - cy), name) for name, (cx, cy) in candidates.get(cell, []))
        if not ranked or ranked[0][0] > distance:
            raise ParasiticsError(f"Magic instance {instance} has no {cell} of the DEF within {distance} um")
        name = ranked[0][1]
        if name in taken:
            raise ParasiticsError(f"Magic instances {taken[name]} and {instance} both fall on {name}")
        matches[instance], taken[name] = name, instance
    left = sorted(name for names in candidates.values() for name, _ in names if name not in taken)
    if left:
        raise ParasiticsError(f"DEF components with no Magic instance: {', '.join(left)}")
    return matches


# nodes by net

@dataclasses.dataclass
class Grouping:
    group: dict      # node -> ("net", name) | ("supply", name) | ("internal", base)
    pin_nodes: dict  # node -> (component, pin) or ("PIN", port), where a pin or port sits


def base_of(node):
    return SUFFIX.sub("", node)


def group_nodes(extraction, design, macros, matches):
    supplies = {name for name, (_, use) in design.pins.items() if use in SUPPLY_USES} | design.special
    net_of = {}
    for net, connections in design.nets.items():
        for connection in connections:
            net_of[connection] = net
    labels = {}
    for instance, component in matches.items():
        cell = macros[design.components[component].cell]
        for pin, (_, use) in cell.pins.items():
            labels[f"{instance}.{pin}"] = (component, pin, use)

    for port in extraction.ports:
        if port not in supplies and port not in design.pins:
            raise ParasiticsError(f"subcircuit port {port} is no DEF pin")

    grouping = Grouping({}, {})
    for node in sorted(extraction.nodes()):
        base = base_of(node)
        if base in supplies:
            grouping.group[node] = ("supply", base)
        elif base in design.pins and base in extraction.ports:
            net = net_of.get(("PIN", base))
            if net is None:
                raise ParasiticsError(f"node {node}: port {base} is on no DEF net")
            grouping.group[node] = ("net", net)
            if node == base:
                grouping.pin_nodes[node] = ("PIN", base)
        elif base in labels:
            component, pin, use = labels[base]
            if use in SUPPLY_USES:
                supply = net_of.get((component, pin))
                grouping.group[node] = ("supply", supply or pin)
                continue
            net = net_of.get((component, pin))
            if net is None:
                raise ParasiticsError(f"node {node}: {component} pin {pin} is on no DEF net")
            grouping.group[node] = ("net", net)
            if node == base:
                grouping.pin_nodes[node] = (component, pin)
        elif UNLABELED.match(base):
            grouping.group[node] = ("internal", base.rstrip("#"))
        else:
            raise ParasiticsError(f"node {node} belongs to no DEF net, supply or cell")

    for name, first, second, _ in extraction.resistors:
        if grouping.group[first] != grouping.group[second]:
            raise ParasiticsError(f"resistor {name} joins {first} and {second} of different nets")
    return grouping


@dataclasses.dataclass
class Block:
    design: Design
    macros: dict
    extraction: Extraction
    matches: dict
    grouping: Grouping


def kit_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ParasiticsError("PDK_ROOT is not set")
    return Path(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")


def load(def_path, spice, instances, lefs):
    design = read_def(def_path)
    macros = read_lef(lefs)
    extraction = read_extraction(spice)
    if extraction.name != design.name:
        raise ParasiticsError(f"extraction holds {extraction.name}, the DEF {design.name}")
    matches = match_instances(read_instances(instances), design, macros)
    return Block(design, macros, extraction, matches, group_nodes(extraction, design, macros, matches))


def load_variant(folder, lefs):
    """A routed variant as the build leaves it, e.g. build/wldec/hfo."""
    folder = Path(folder)
    return load(folder / "6_final.def", folder / "extracted" / "wldec.spice", folder / "extracted" / "instances.txt",
                lefs)


# SPEF

def signal_nets(design):
    supplies = {name for name, (_, use) in design.pins.items() if use in SUPPLY_USES} | design.special
    return [net for net in design.nets if net not in supplies]


def spef_names(block):
    """SPEF name of every signal node: the pin or port where one sits, else net:index."""
    names, counters = {}, {}
    for node, group in sorted(block.grouping.group.items()):
        if group[0] != "net":
            continue
        pin = block.grouping.pin_nodes.get(node)
        if pin and pin[0] == "PIN":
            names[node] = pin[1]
        elif pin:
            names[node] = f"{pin[0]}:{pin[1]}"
        else:
            counters[group[1]] = counters.get(group[1], 0) + 1
            names[node] = f"{group[1]}:{counters[group[1]]}"
    return names


def net_parasitics(block):
    """Ground caps per node, coupling caps and resistors of every signal net, in F and ohm."""
    group = block.grouping.group
    nets = {net: {"ground": {}, "coupling": [], "resistors": []} for net in signal_nets(block.design)}
    for name, first, second, farads, _ in block.extraction.capacitors:
        one, other = group[first], group[second]
        if one[0] == "net" and other[0] == "net" and one != other:
            nets[one[1]]["coupling"].append((first, second, farads))
            nets[other[1]]["coupling"].append((second, first, farads))
        elif one == other and one[0] == "net":
            raise ParasiticsError(f"capacitor {name} has both ends on net {one[1]}")
        else:
            for node, kind in ((first, one), (second, other)):
                if kind[0] == "net":
                    ground = nets[kind[1]]["ground"]
                    ground[node] = ground.get(node, 0.0) + farads
    for _, first, second, ohms in block.extraction.resistors:
        if group[first][0] == "net":
            nets[group[first][1]]["resistors"].append((first, second, ohms))
    return nets


def write_spef(block, out):
    names = spef_names(block)
    design = block.design
    parasitics = net_parasitics(block)

    # a pin without a node of its own would leave OpenSTA to guess its wire delay
    placed = set(block.grouping.pin_nodes.values())
    for net in signal_nets(design):
        for connection in design.nets[net]:
            if connection not in placed:
                raise ParasiticsError(f"net {net}: {' '.join(connection)} has no node in the extraction")
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design.name}"',
        '*DATE ""',
        '*VENDOR "hifanout-drivers"',
        '*PROGRAM "block/wldec/parasitics.py"',
        '*VERSION "1"',
        '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        "*PORTS",
    ]
    directions = {"INPUT": "I", "OUTPUT": "O", "INOUT": "B"}
    for pin, (direction, use) in design.pins.items():
        if use not in SUPPLY_USES:
            lines.append(f"{pin} {directions.get(direction, 'B')}")

    for net in signal_nets(design):
        found = parasitics[net]
        total = sum(found["ground"].values()) + sum(farads for _, _, farads in found["coupling"])
        lines += ["", f"*D_NET {net} {total * 1e15:.6g}", "*CONN"]
        for instance, pin in design.nets[net]:
            if instance == "PIN":
                lines.append(f"*P {pin} {directions.get(design.pins[pin][0], 'B')}")
            else:
                cell = design.components[instance].cell
                direction = block.macros[cell].pins[pin][0]
                lines.append(f"*I {instance}:{pin} {directions.get(direction, 'B')} *D {cell}")
        lines.append("*CAP")
        index = 0
        for node, farads in sorted(found["ground"].items()):
            index += 1
            lines.append(f"{index} {names[node]} {farads * 1e15:.6g}")
        for own, other, farads in found["coupling"]:
            index += 1
            lines.append(f"{index} {names[own]} {names[other]} {farads * 1e15:.6g}")
        lines.append("*RES")
        for index, (first, second, ohms) in enumerate(found["resistors"], start=1):
            lines.append(f"{index} {names[first]} {names[second]} {ohms:.6g}")
        lines.append("*END")
    text = "\n".join(lines) + "\n"
    try:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(text)
    except OSError as error:
        raise ParasiticsError(f"cannot write {out}: {error.strerror}")
    return text


# switched capacitance of one access

def read_liberty_pins(paths):
    """Input capacitance in F of every cell pin that states one."""
    found = {}
    for path in paths:
        text = read_text(path)
        unit = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*(\w+)\s*\)", text)
        if not unit:
            raise ParasiticsError(f"{path}: no capacitive_load_unit")
        scale = float(unit.group(1)) * SCALE[unit.group(2).lower()[0]]
        for cell in re.finditer(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text, re.M):
            body = braced(text, cell.end(), path)
            for pin in re.finditer(r"^\s*pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body, re.M):
                pin_body = braced(body, pin.end(), path)
                nested = pin_body
                while "{" in nested:
                    nested = re.sub(r"\{[^{}]*\}", "", nested)
                value = re.search(r"^\s*capacitance\s*:\s*([\d.eE+-]+)\s*;", nested, re.M)
                if value:
                    found[(cell.group(1), pin.group(1))] = float(value.group(1)) * scale
    return found


def braced(text, start, path):
    depth = 1
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index]
    raise ParasiticsError(f"{path}: unbalanced braces")


def enable_nets(design, macros):
    """Nets the enable buffers drive, following EN through every one-input cell."""
    nets, frontier = [], ["EN"]
    while frontier:
        net = frontier.pop(0)
        if net not in design.nets:
            raise ParasiticsError(f"no net {net} in the DEF")
        for instance, pin in design.nets[net]:
            if instance == "PIN":
                continue
            cell = macros[design.components[instance].cell]
            signals = cell.signal_pins()
            inputs = [name for name, direction in signals.items() if direction == "INPUT"]
            if inputs != [pin] or len(signals) != 2:
                continue
            output = next(name for name in signals if name != pin)
            driven = [name for name, connections in design.nets.items() if (instance, output) in connections]
            if len(driven) != 1:
                raise ParasiticsError(f"{instance} pin {output} drives {len(driven)} nets")
            if driven[0] not in nets:
                nets.append(driven[0])
                frontier.append(driven[0])
    if not nets:
        raise ParasiticsError("EN drives no buffer")
    return nets


def net_capacitance(block, net, liberty, port_load):
    """Wire and pin capacitance of a net in F: every extracted capacitor touching one of its nodes,
    the Liberty capacitance of its input pins and port_load on each output port."""
    design = block.design
    if net not in design.nets:
        raise ParasiticsError(f"no net {net} in the DEF")
    group = block.grouping.group
    wire = sum(farads for _, first, second, farads, _ in block.extraction.capacitors
               if ("net", net) in (group[first], group[second]))
    pins = 0.0
    for instance, pin in design.nets[net]:
        if instance == "PIN":
            if design.pins[pin][0] == "OUTPUT":
                pins += port_load
            continue
        cell = design.components[instance].cell
        if block.macros[cell].pins[pin][0] != "INPUT":
            continue
        if (cell, pin) not in liberty:
            raise ParasiticsError(f"no Liberty capacitance for {cell} pin {pin}")
        pins += liberty[(cell, pin)]
    return wire, pins


def switched_nets(block, address, liberty, wordline_load):
    """Wire and pin capacitance of every net that one access at an address charges from VDD."""
    names = enable_nets(block.design, block.macros) + [f"sel_n{address}", f"WL[{address}]"]
    return {net: net_capacitance(block, net, liberty, wordline_load) for net in names}


def corner_vdd(corner):
    if corner not in spice_run.CORNERS:
        raise ParasiticsError(f"no corner {corner} (one of {', '.join(spice_run.CORNERS)})")
    return spice_run.CORNERS[corner].vdd


def switched_energy(nets, vdd):
    """Energy in J that VDD delivers to charge each switched net once."""
    return sum(wire + pins for wire, pins in nets.values()) * vdd * vdd


def wordline_load(bench, corner):
    """The word-line load in F that the access bench states for a corner."""
    if corner not in spice_run.CORNERS:
        raise ParasiticsError(f"no corner {corner} (one of {', '.join(spice_run.CORNERS)})")
    found = re.findall(rf"^\s*\.param\s+wl_load_{corner}\s*=\s*(\S+)\s*$", read_text(bench), re.M | re.I)
    if len(found) != 1:
        raise ParasiticsError(f"{bench}: {len(found)} lines .param wl_load_{corner}, not one")
    return value_of(found[0], str(bench))


def liberty_files(root, corner):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise ParasiticsError("PDK_ROOT is not set")
    return [Path(kit, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", f"sg13g2_stdcell_{corner}.lib"),
            Path(root, "lib", f"hfo_stdcell_{corner}.lib")]


def lef_files(root):
    return [kit_lef(), *sorted(Path(root, "lef").glob("hfo_*.lef"))]


def main():
    root = Path(__file__).resolve().parents[2]
    parser = argparse.ArgumentParser()
    parser.add_argument("command", choices=("spef", "energy"))
    parser.add_argument("--variant", required=True, help="folder of a routed variant, e.g. build/wldec/hfo")
    parser.add_argument("--out", help="SPEF to write")
    parser.add_argument("--address", type=int)
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--bench", default=root / "benches" / "access.sp", help="deck that states the word-line loads")
    args = parser.parse_args()
    try:
        block = load_variant(args.variant, lef_files(root))
        if args.command == "spef":
            if not args.out:
                raise ParasiticsError("spef needs --out")
            write_spef(block, args.out)
            return
        if args.address is None:
            raise ParasiticsError("energy needs --address")
        vdd = corner_vdd(args.corner)
        breakdown = switched_nets(block, args.address, read_liberty_pins(liberty_files(root, args.corner)),
                                  wordline_load(args.bench, args.corner))
    except ParasiticsError as error:
        sys.exit(f"parasitics: {error}")
    print(f"{'net':<10} {'wire_ff':>9} {'pins_ff':>9} {'energy_fj':>10}")
    for net, (wire, pins) in breakdown.items():
        energy = switched_energy({net: (wire, pins)}, vdd)
        print(f"{net:<10} {wire * 1e15:9.3f} {pins * 1e15:9.3f} {energy * 1e15:10.3f}")
    print(f"energy_fj {switched_energy(breakdown, vdd) * 1e15:.3f}")


if __name__ == "__main__":
    main()
