#!/usr/bin/env python3
"""OpenSTA arrival from EN to the selected word line of a routed wldec, on its own extracted parasitics."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from benches import access
from block.wldec import energy, parasitics, spef
from block.wldec.reading import ParasiticsError

SCRIPT = Path(__file__).resolve().parent / "access_sta.tcl"
EDGES = {"rise": "^", "fall": "v"}


def parse_report(text, address):
    """Arrival at WL[address] in ps for EN rising and falling; anything unexpected fails."""
    for line in text.splitlines():
        if re.search(r"\b(warning|error)\b", line, re.I):
            raise ParasiticsError(f"OpenSTA: {line.strip()}")
    for kind in ("unannotated", "partially unannotated"):
        if not re.search(rf"^Found 0 {kind} drivers\.$", text, re.M):
            raise ParasiticsError(f"OpenSTA finds {kind} drivers")

    line = re.escape(f"WL[{address}]")
    blocks = re.split(r"^edge (rise|fall)$", text, flags=re.M)
    found = {}
    for edge, block in zip(blocks[1::2], blocks[2::2]):
        mark = re.escape(EDGES[edge])
        start = re.search(rf"^\s*[\d.]+\s+[\d.]+\s+{mark} EN \(in\)$", block, re.M)
        end = re.search(rf"^\s*[\d.]+\s+([\d.]+)\s+{mark} {line} \(out\)$", block, re.M)
        arrival = re.search(r"^\s*([\d.]+)\s+data arrival time$", block, re.M)
        if "Startpoint: EN (input port)" not in block or f"Endpoint: WL[{address}] (output port)" not in block:
            raise ParasiticsError(f"OpenSTA reports no path from EN to WL[{address}] for EN {edge}")
        if not start or not end or not arrival:
            raise ParasiticsError(f"OpenSTA path for EN {edge} is missing its start, end or arrival")
        if abs(float(end.group(1)) - float(arrival.group(1))) > 1e-4:
            raise ParasiticsError(f"OpenSTA arrival for EN {edge} disagrees with its path")
        if edge in found:
            raise ParasiticsError(f"OpenSTA reports EN {edge} twice")
        found[edge] = float(arrival.group(1)) * 1e3
    if set(found) != set(EDGES):
        raise ParasiticsError(f"OpenSTA report holds edges {sorted(found)}")
    return {"delay_rise_ps": found["rise"], "delay_fall_ps": found["fall"]}


def transition():
    """The input transition in s of the block's SDC, which the access bench ramps EN by."""
    try:
        return access.input_transition(access.SDC)
    except access.AccessError as error:
        raise ParasiticsError(str(error))


def run(netlist, spef, liberty, address, wordline_load, folder):
    """Arrivals in ps; wordline_load in F. The report is kept in folder/sta.txt."""
    for path in [netlist, spef, *liberty]:
        if not Path(path).is_file():
            raise ParasiticsError(f"no {path}")
    environment = dict(os.environ, HFO_LIBERTY=" ".join(str(path) for path in liberty), HFO_NETLIST=str(netlist),
                       HFO_SPEF=str(spef), HFO_ADDRESS=str(address), HFO_WL_LOAD=f"{wordline_load * 1e12:.6g}",
                       HFO_TRANSITION=f"{transition() * 1e9:.6g}")
    try:
        result = subprocess.run(["sta", "-no_init", "-exit", str(SCRIPT)], capture_output=True, text=True,
                                env=environment, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ParasiticsError(f"OpenSTA did not run: {error}")
    text = result.stdout + result.stderr
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "sta.txt").write_text(text)
    if result.returncode != 0:
        raise ParasiticsError(f"OpenSTA exits with {result.returncode}")
    return parse_report(text, address)


def main():
    root = Path(__file__).resolve().parents[2]
    parser = argparse.ArgumentParser()
    parser.add_argument("--variant", required=True, help="folder of a routed variant, e.g. build/wldec/hfo")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--address", required=True, type=int)
    parser.add_argument("--bench", default=root / "benches" / "access.sp", help="deck that states the word-line loads")
    parser.add_argument("--out", required=True, help="folder for the SPEF, the report and access_sta.txt")
    args = parser.parse_args()
    out = Path(args.out)
    try:
        if not 0 <= args.address < 8:
            raise ParasiticsError(f"address {args.address} is not one of 0 to 7")
        block = parasitics.load_variant(args.variant, parasitics.lef_files(root))
        out.mkdir(parents=True, exist_ok=True)
        spef.write_spef(block, out / "wldec.spef")
        arrivals = run(Path(args.variant) / "6_final.v", out / "wldec.spef",
                       parasitics.liberty_files(root, args.corner), args.address,
                       energy.wordline_load(args.bench, args.corner), out)
    except ParasiticsError as error:
        sys.exit(f"access_sta: {error}")
    lines = ["# written by block/wldec/access_sta.py", f"corner {args.corner}", f"address {args.address}"]
    lines += [f"{name} {value:.2f}" for name, value in arrivals.items()]
    (out / "access_sta.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines[1:]))


if __name__ == "__main__":
    main()
