# Pin access points per pin and routing violations per iteration of the routed wldec.
# Runs under openroad -python, which gives the odb module.

import argparse
import collections
import re
import sys
from pathlib import Path

import odb


def access_points(odb_file):
    """Access points per pin of every master, averaged over its unique instance patterns."""
    db = odb.dbDatabase.create()
    odb.read_db(db, odb_file)
    block = db.getChip().getBlock()

    # detailed routing keeps one set of access points per unique instance pattern
    patterns = collections.defaultdict(set)
    for inst in block.getInsts():
        patterns[inst.getMaster().getName()].add(inst.getPinAccessIdx())

    counts = collections.Counter()
    for point in block.getAccessPoints():
        if point.getBPin() is not None:
            continue
        pin = point.getMPin()
        counts[(pin.getMaster().getName(), pin.getMTerm().getName())] += 1

    rows = []
    for (master, pin), count in sorted(counts.items()):
        rows.append((master, pin, len(patterns[master]), count / len(patterns[master])))

    # supply pins that global_connect left open, as it does on dont_touch instances
    bare = []
    for inst in block.getInsts():
        for term in inst.getITerms():
            if term.getSigType() in ("POWER", "GROUND") and term.getNet() is None:
                bare.append(f"{inst.getName()}/{term.getMTerm().getName()}")
    return rows, bare


def route_log(text):
    """Pins with no access point, and violations after each detailed-routing iteration."""
    without = re.findall(r"#stdCellPinNoAp\s*=\s*(\d+)", text)
    violations = re.findall(r"Start (\d+)\w* optimization iteration.*?Number of violations = (\d+)", text, re.S)
    if not without or not violations:
        raise ValueError("no pin-access or iteration figures in the detailed-routing log")
    return int(without[-1]), [(int(step), int(count)) for step, count in violations]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--odb", required=True)
    parser.add_argument("--log", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        rows, bare = access_points(args.odb) if Path(args.odb).is_file() else (None, None)
        without, violations = route_log(Path(args.log).read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"access report: {error}")
    if not rows:
        sys.exit(f"access report: no access points in {args.odb}")

    lines = ["# written by make wldec-check (block/wldec/pin_access.py)"]
    lines.append("pin access points per pin, mean over unique instance patterns")
    lines.append(f"{'cell':<18}{'pin':<6}{'patterns':>9}{'points':>8}")
    for master, pin, patterns, points in rows:
        lines.append(f"{master:<18}{pin:<6}{patterns:>9}{points:>8.1f}")
    lines.append(f"pins without an access point: {without}")
    lines.append(f"supply pins without a net: {len(bare)}")
    lines.append("routing violations after each detailed-routing iteration")
    for step, count in violations:
        lines.append(f"iteration {step}: {count}")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines) + "\n")
    if bare:
        sys.exit(f"access report: supply pins without a net: {' '.join(bare)}")

if __name__ == "__main__":
    main()
