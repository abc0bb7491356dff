#!/usr/bin/env python3
"""Table of the wldec access runs: delays and energy per address, their means and the slowest access."""

import argparse
import math
import pathlib
import sys

FIGURES = ("delay_rise_ps", "delay_fall_ps", "energy_fj")
LABELS = ("delay rise (ps)", "delay fall (ps)", "energy (fJ)")
PLACE = ("variant", "corner", "address")

# the one run of each variant on the netlist that keeps ORFS's decap and fill cells
DECAP_CORNER = "typ_1p20V_25C"
DECAP_ADDRESS = 0


class ReportError(Exception):
    pass


def read_result(path, variant, corner, address):
    """Figures of the access.txt of one run; a missing file, line or number, a repeated or unknown
    line, a figure that is not positive, or a run other than the one named fails."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ReportError(f"{path}:{number}: unread line '{line}'")
        if fields[0] not in PLACE + FIGURES:
            raise ReportError(f"{path}:{number}: unknown line '{line}'")
        if fields[0] in found:
            raise ReportError(f"{path}:{number}: {fields[0]} a second time")
        found[fields[0]] = fields[1]

    for name, expected in zip(PLACE, (variant, corner, str(address))):
        if name not in found:
            raise ReportError(f"{path}: no {name}")
        if found[name] != expected:
            raise ReportError(f"{path}: {name} {found[name]} in a run folder of {name} {expected}")

    result = {}
    for name in FIGURES:
        if name not in found:
            raise ReportError(f"{path}: no {name}")
        try:
            result[name] = float(found[name])
        except ValueError:
            raise ReportError(f"{path}: {name} is not a number")
        if not math.isfinite(result[name]):
            raise ReportError(f"{path}: {name} is not a finite number: {found[name]}")
        if result[name] <= 0:
            raise ReportError(f"{path}: {name} is not positive: {found[name]}")
    return result


def read_run(folder, variant, corner, address):
    """The run of a folder laid out as VARIANT/CORNER/ADDRESS/access.txt."""
    path = pathlib.Path(folder, variant, corner, str(address), "access.txt")
    return read_result(path, variant, corner, address)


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


def change(before, after):
    return (after - before) / before * 100


def decap_table(plain, decapped, variants):
    """Each variant's figures without and with the decap and fill cells, and the change in %."""
    lines = [f"corner {DECAP_CORNER}, address {DECAP_ADDRESS}: without and with ORFS's decap and fill cells"]
    for variant in variants:
        lines.append(f"{variant:<17}{'without':>9}{'with':>9}{'change %':>10}")
        for name, label in zip(FIGURES, LABELS):
            before, after = plain[variant][name], decapped[variant][name]
            lines.append(f"{label:<17}{before:9.1f}{after:9.1f}{change(before, after):+10.1f}")
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", required=True, help="folder holding VARIANT/CORNER/ADDRESS/access.txt")
    parser.add_argument("--variants", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--addresses", type=int, default=8)
    parser.add_argument("--decaps", help=f"folder of the runs with decap and fill cells, laid out as --runs, "
                                         f"at {DECAP_CORNER} and address {DECAP_ADDRESS}")
    args = parser.parse_args()
    try:
        runs = {
            (variant, corner): {address: read_run(args.runs, variant, corner, address) for address in range(args.addresses)}
            for variant in args.variants
            for corner in args.corners
        }
        if args.decaps:
            plain = {variant: read_run(args.runs, variant, DECAP_CORNER, DECAP_ADDRESS) for variant in args.variants}
            decapped = {variant: read_run(args.decaps, variant, DECAP_CORNER, DECAP_ADDRESS) for variant in args.variants}
    except ReportError as error:
        sys.exit(f"access report: {error}")
    print("# written by benches/access_report.py from the runs of benches/access.py")
    print(table(runs, args.variants, args.corners, args.addresses))
    if args.decaps:
        print(decap_table(plain, decapped, args.variants))


if __name__ == "__main__":
    main()
