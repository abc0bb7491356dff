#!/usr/bin/env python3
"""wldec netlist from the cells that cells/plan.toml marks as drawn."""

import argparse
import sys
import tomllib
from pathlib import Path

WORD_LINES = 8
ADDRESS_BITS = 3
NAND = "sg13g2_nand4_1"

# each role takes the first drawn cell of its list, or every drawn cell of a chain
ROLES = {
    "predecode_true": ["hfo_buf_3", "hfo_buf_6"],
    "predecode_complement": ["hfo_inv_3"],
    "line_driver": ["hfo_invhs_4"],
}
ENABLE_CHAIN = ["hfo_clkbuf_3", "hfo_clkbuf_6"]

# kit_low and kit_high take every cell of ours from its first and last kit neighbour
VARIANTS = ("hfo", "kit_low", "kit_high")

PINS = {
    "inv": ("A", "Y"),
    "buf": ("A", "X"),
    "clkbuf": ("A", "X"),
    "invhs": ("A", "Y"),
}


class PlanError(Exception):
    pass


def drawn_cells(plan_text):
    try:
        plan = tomllib.loads(plan_text)
    except tomllib.TOMLDecodeError as error:
        raise PlanError(f"plan unreadable: {error}")
    return [cell["name"] for cell in plan.get("cell", []) if cell.get("drawn")]


def neighbours(plan_text):
    try:
        plan = tomllib.loads(plan_text)
    except tomllib.TOMLDecodeError as error:
        raise PlanError(f"plan unreadable: {error}")
    return {cell["name"]: cell.get("neighbours", []) for cell in plan.get("cell", [])}


def stand_in(cell, variant, kit):
    """The cell that takes the place of one of ours in a variant."""
    if variant == "hfo":
        return cell
    if variant not in VARIANTS:
        raise PlanError(f"no variant {variant} (one of {', '.join(VARIANTS)})")
    choices = kit.get(cell)
    if not choices:
        raise PlanError(f"{cell} has no kit neighbour in the plan")
    return choices[0] if variant == "kit_low" else choices[-1]


def pins(cell):
    family = cell.split("_")[1]
    return PINS[family]


def choose(drawn):
    """Cell of every role. Fails when a role has no drawn cell or a drawn cell of ours has no role."""
    chosen = {}
    for role, candidates in ROLES.items():
        present = [cell for cell in candidates if cell in drawn]
        if not present:
            raise PlanError(f"no drawn cell for {role} (one of {', '.join(candidates)})")
        chosen[role] = present[0]
    chain = [cell for cell in ENABLE_CHAIN if cell in drawn]
    if not chain or chain[-1] != "hfo_clkbuf_6":
        raise PlanError("no drawn hfo_clkbuf_6 to drive EN")
    chosen["enable"] = chain

    used = set(chosen["enable"]) | {chosen[role] for role in ROLES}
    idle = [cell for cell in drawn if cell.startswith("hfo_") and cell not in used]
    if idle:
        raise PlanError(f"drawn cells without a role in wldec: {', '.join(idle)}")
    return chosen


def netlist(drawn, variant="hfo", kit=None):
    chosen = choose(drawn)
    kit = kit or {}

    def cell_of(role_cell):
        return stand_in(role_cell, variant, kit)

    lines = [
        f"// written by block/wldec/netlist.py from cells/plan.toml, variant {variant}",
        "module wldec (A, EN, WL);",
        f"  input [{ADDRESS_BITS - 1}:0] A;",
        "  input EN;",
        f"  output [{WORD_LINES - 1}:0] WL;",
        "",
    ]
    wires = [f"a_t{bit}" for bit in range(ADDRESS_BITS)] + [f"a_c{bit}" for bit in range(ADDRESS_BITS)]
    wires += [f"en_{stage}" for stage in range(1, len(chosen["enable"]) + 1)]
    wires += [f"sel_n{line}" for line in range(WORD_LINES)]
    lines.append("  wire " + ", ".join(wires) + ";")
    lines.append("")

    # predecode lines
    for bit in range(ADDRESS_BITS):
        cell = chosen["predecode_true"]
        pin_in, pin_out = pins(cell)
        lines.append(f"  {cell_of(cell)} pre_t{bit} (.{pin_in}(A[{bit}]), .{pin_out}(a_t{bit}));")
        cell = chosen["predecode_complement"]
        pin_in, pin_out = pins(cell)
        lines.append(f"  {cell_of(cell)} pre_c{bit} (.{pin_in}(A[{bit}]), .{pin_out}(a_c{bit}));")
    lines.append("")

    # enable
    source = "EN"
    for stage, cell in enumerate(chosen["enable"], start=1):
        pin_in, pin_out = pins(cell)
        lines.append(f"  {cell_of(cell)} en_buf{stage} (.{pin_in}({source}), .{pin_out}(en_{stage}));")
        source = f"en_{stage}"
    lines.append("")

    # row select and line drivers
    for line in range(WORD_LINES):
        select = [f"a_t{bit}" if line >> bit & 1 else f"a_c{bit}" for bit in range(ADDRESS_BITS)]
        lines.append(
            f"  {NAND} sel{line} (.A({select[0]}), .B({select[1]}), .C({select[2]}), .D({source}), .Y(sel_n{line}));"
        )
        cell = chosen["line_driver"]
        pin_in, pin_out = pins(cell)
        lines.append(f"  {cell_of(cell)} drv{line} (.{pin_in}(sel_n{line}), .{pin_out}(WL[{line}]));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plan", default="cells/plan.toml")
    parser.add_argument("--variant", default="hfo", choices=VARIANTS)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        plan_text = Path(args.plan).read_text()
        text = netlist(drawn_cells(plan_text), args.variant, neighbours(plan_text))
    except (OSError, PlanError) as error:
        sys.exit(f"wldec netlist: {error}")
    # an unchanged netlist keeps its date, so ORFS does not run again for it
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    if not out.is_file() or out.read_text() != text:
        out.write_text(text)


if __name__ == "__main__":
    main()
