#!/usr/bin/env python3
"""Table of the wldec access runs: delays and energy per address, their means and the slowest access."""

import argparse
import pathlib
import sys

FIGURES = ("delay_rise_ps", "delay_fall_ps", "energy_fj")


class ReportError(Exception):
    pass


def read_result(path):
    """Figures of one access.txt; a missing file, figure or number fails."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ReportError(f"{path}: unread line '{line}'")
        found[fields[0]] = fields[1]
    result = {}
    for name in FIGURES:
        if name not in found:
            raise ReportError(f"{path}: no {name}")
        try:
            result[name] = float(found[name])
        except ValueError:
            raise ReportError(f"{path}: {name} is not a number")
    return result


def slowest(results, figure):
    """The address with the greatest value of a figure, and that value; the lower address wins a tie."""
    if not results:
        raise ReportError("no accesses")
    address = max(sorted(results), key=lambda key: results[key][figure])
    return address, results[address][figure]


def mean(results, figure):
    return sum(result[figure] for result in results.values()) / len(results)


def table(runs, variants, corners, addresses):
    lines = []
    for corner in corners:
        lines.append(f"corner {corner}: delay from EN to the far end of the selected word line (ps), energy per access (fJ)")
        lines.append("address  " + "".join(f"{variant + ' rise':>15}{'fall':>8}{'energy':>9}" for variant in variants))
        for address in range(addresses):
            row = "".join(
                "".join(f"{runs[variant, corner][address][name]:{width}.1f}" for name, width in zip(FIGURES, (15, 8, 9)))
                for variant in variants
            )
            lines.append(f"{address:<9}{row}")
        row = "".join(
            "".join(f"{mean(runs[variant, corner], name):{width}.1f}" for name, width in zip(FIGURES, (15, 8, 9)))
            for variant in variants
        )
        lines.append(f"{'mean':<9}{row}")
        for variant in variants:
            rise = slowest(runs[variant, corner], "delay_rise_ps")
            fall = slowest(runs[variant, corner], "delay_fall_ps")
            lines.append(f"slowest {variant}: rise at address {rise[0]} ({rise[1]:.1f} ps), fall at address {fall[0]} ({fall[1]:.1f} ps)")
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", required=True, help="folder holding VARIANT/CORNER/ADDRESS/access.txt")
    parser.add_argument("--variants", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--addresses", type=int, default=8)
    args = parser.parse_args()
    try:
        runs = {
            (variant, corner): {
                address: read_result(pathlib.Path(args.runs, variant, corner, str(address), "access.txt"))
                for address in range(args.addresses)
            }
            for variant in args.variants
            for corner in args.corners
        }
    except ReportError as error:
        sys.exit(f"access report: {error}")
    print("# written by benches/access_report.py from the runs of benches/access.py")
    print(table(runs, args.variants, args.corners, args.addresses))


if __name__ == "__main__":
    main()
