"""SPEF of the signal nets of an extracted block."""

from pathlib import Path

from block.wldec.reading import SUPPLY_USES, ParasiticsError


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
