#!/usr/bin/env python3
"""Parasitics of the routed wldec from its flat Magic extraction, by DEF net, as SPEF or a switched-charge sum."""

import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

from block.wldec import def_reader
from block.wldec.def_reader import Design
from block.wldec.energy import corner_vdd, switched_energy, switched_nets, wordline_load
from block.wldec.extraction import Extraction, read_extraction, read_instances
from block.wldec.lef_reader import read_lef
from block.wldec.liberty_reader import read_liberty_pins
from block.wldec.matching import match_instances
from block.wldec.reading import SUPPLY_USES, ParasiticsError, read_text
from block.wldec.spef import write_spef

SUFFIX = re.compile(r"(\.[tn]\d+)+$")
UNLABELED = re.compile(r"^[aw]_n?\d+_n?\d+#?$")


def read_def(path):
    try:
        return def_reader.read(read_text(path))
    except def_reader.DefError as error:
        raise ParasiticsError(f"{path}: {error}")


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
