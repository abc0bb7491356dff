"""Charge that one access switches from VDD: the nets it drives high and the energy of charging them."""

import re

from benches import spice_run
from block.wldec.reading import ParasiticsError, read_text, value_of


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
