# Pin access points per pin and routing violations per iteration of the routed wldec.
# Runs under openroad -python, which gives the odb module.

import argparse
import collections
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import odb


class AccessError(Exception):
    pass


def fail(message):
    """Exit with the message alone: OpenROAD's Python prints a SystemExit as a traceback."""
    sys.stdout.flush()
    print(f"access report: {message}", file=sys.stderr, flush=True)
    os._exit(1)


def readable(odb_file):
    """Refuse an odb that a child OpenROAD cannot read: read_db aborts the process on a
    truncated or empty file rather than raising."""
    path = Path(odb_file)
    if not path.is_file():
        raise AccessError(f"no odb file {odb_file}")
    if path.stat().st_size == 0:
        raise AccessError(f"{odb_file} is empty")
    openroad = shutil.which("openroad")
    if openroad is None:
        raise AccessError("openroad is not on PATH")
    try:
        probe = subprocess.run([openroad, "-python", "-no_init", __file__, "--probe", str(path)],
                               capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    except subprocess.TimeoutExpired:
        raise AccessError(f"OpenROAD took over 600 s to read {odb_file}")
    if probe.returncode != 0:
        said = re.search(r"(?m)^\s*what\(\):\s*(.*)$", probe.stderr)
        reason = said.group(1).strip() if said else f"exit status {probe.returncode}"
        raise AccessError(f"OpenROAD cannot read {odb_file}, which may be truncated: {reason}")


def read(odb_file):
    db = odb.dbDatabase.create()
    odb.read_db(db, str(odb_file))
    chip = db.getChip()
    if chip is None or chip.getBlock() is None:
        raise AccessError(f"{odb_file} holds no design")
    return chip.getBlock()


def access_points(odb_file):
    """Access points per pin of every master, averaged over its unique instance patterns."""
    block = read(odb_file)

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
    if sys.argv[1:2] == ["--probe"]:
        odb.read_db(odb.dbDatabase.create(), sys.argv[2])
        return
    parser = argparse.ArgumentParser()
    parser.add_argument("--odb", required=True)
    parser.add_argument("--log", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    Path(args.out).unlink(missing_ok=True)
    try:
        readable(args.odb)
        rows, bare = access_points(args.odb)
    except AccessError as error:
        fail(error)
    try:
        without, violations = route_log(Path(args.log).read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        fail(f"{args.log}: {error}")
    if not rows:
        fail(f"no access points in {args.odb}")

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
        fail(f"supply pins without a net: {' '.join(bare)}")


if __name__ == "__main__":
    main()
