#!/usr/bin/env python3
"""Instance check: every instance of the wldec netlist is in the final netlist with its cell."""

import argparse
import re
import sys
from pathlib import Path

KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1", "tri"}


class NetlistError(Exception):
    pass


def instances(text):
    """Cell of every instance in a flat structural Verilog netlist, by instance name."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    if not re.search(r"\bmodule\b", text) or not re.search(r"\bendmodule\b", text):
        raise NetlistError("no module in it")
    found = {}
    for statement in text.replace("endmodule", ";").split(";"):
        match = re.match(r"\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\(", statement)
        if not match or match.group(1) in KEYWORDS:
            continue
        name = match.group(2).lstrip("\\")
        if name in found:
            raise NetlistError(f"instance {name} twice")
        found[name] = match.group(1)
    if not found:
        raise NetlistError("no instances in it")
    return found


def compare(planned, final):
    problems = []
    for name, cell in planned.items():
        if name not in final:
            problems.append(f"{name} ({cell}): missing")
        elif final[name] != cell:
            problems.append(f"{name}: {final[name]} in place of {cell}")
    inserted = {name: cell for name, cell in final.items() if name not in planned}
    return problems, inserted


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--final", required=True)
    args = parser.parse_args()
    try:
        planned = instances(Path(args.netlist).read_text())
        final = instances(Path(args.final).read_text())
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        sys.exit(f"instance check fails: {error}")
    problems, inserted = compare(planned, final)
    for name, cell in sorted(inserted.items()):
        print(f"inserted by the flow: {name} ({cell})")
    if problems:
        print("\n".join(problems))
        sys.exit(f"instance check fails: {len(problems)} of {len(planned)} instances")
    print(f"instance check passes: {len(planned)} instances with their cells, {len(inserted)} inserted")


if __name__ == "__main__":
    main()
