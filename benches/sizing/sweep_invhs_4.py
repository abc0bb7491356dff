"""Sizing study of hfo_invhs_4: benches/skew.sp over a grid of PMOS and NMOS total widths."""

import argparse
import concurrent.futures
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import skew_figures  # noqa: E402
import spice_run  # noqa: E402

FINGERS = 4
PMOS_TOTALS = (4.48, 4.68, 4.88, 5.08, 5.28)
NMOS_TOTALS = (0.60, 0.80, 1.00, 1.20, 1.60, 2.00, 2.40, 2.96)
KIT_INV_4 = (4.48, 2.96)

# slew is the Liberty 20 to 80 % time; 30p gives the 50 ps rail-to-rail reading of the row
SLEWS = ("50p", "30p")

TRIP_MARGIN = 0.54
RATIO_MARGIN = 0.70

# per finger, in nm
PMOS_FINGER_MAX = 1320
NMOS_FINGER_MAX = 1040
FINGER_MIN = 150
FINGER_GRID = 5

CELL = """\
.SUBCKT hfo_invhs_4 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w={wn} l=130.00n ng=4
MP0 Y A VDD VDD sg13_lv_pmos m=1 w={wp} l=130.00n ng=4
.ENDS
"""


def nanometres(total_um):
    value = round(total_um * 1000)
    if abs(value - total_um * 1000) > 1e-6:
        return None
    return value


def fits_row(pmos_um, nmos_um):
    """Whether four fingers of each width fit the row on the 5 nm grid."""
    pmos, nmos = nanometres(pmos_um), nanometres(nmos_um)
    if pmos is None or nmos is None:
        return False
    if pmos % (FINGERS * FINGER_GRID) or nmos % (FINGERS * FINGER_GRID):
        return False
    pmos, nmos = pmos // FINGERS, nmos // FINGERS
    return FINGER_MIN <= pmos <= PMOS_FINGER_MAX and FINGER_MIN <= nmos <= NMOS_FINGER_MAX


def meets_margins(row):
    """row holds the worst of both corners and both slew readings."""
    return row["trip"] >= TRIP_MARGIN and 0 < row["ratio"] <= RATIO_MARGIN


def choose(rows):
    """The strongest NMOS that meets the margins and fits the row; then the gate width nearest the kit inv_4's."""
    kit_gate = sum(KIT_INV_4)
    good = [row for row in rows if fits_row(row["pmos"], row["nmos"]) and meets_margins(row)]
    if not good:
        raise ValueError("no size meets the margins and fits the row")
    return max(good, key=lambda row: (row["nmos"], -abs(row["pmos"] + row["nmos"] - kit_gate)))


def worst(results, sizes):
    """results[(corner, slew, pmos, nmos)] = (trip, ratio); the least trip and greatest ratio of each size."""
    rows = []
    for pmos, nmos in sizes:
        points = [value for key, value in results.items() if key[2:] == (pmos, nmos)]
        if len(points) != len(spice_run.CORNERS) * len(SLEWS):
            raise ValueError(f"size {pmos}/{nmos} has {len(points)} results")
        rows.append({"pmos": pmos, "nmos": nmos, "trip": min(p[0] for p in points), "ratio": max(p[1] for p in points)})
    return rows


def control_lines(deck):
    match = re.search(r"(?ms)^\.control\s*$(.*?)^\.endc\s*$", deck)
    if not match:
        raise ValueError("the bench has no .control block")
    return [line for line in match[1].splitlines() if line.strip() and not line.startswith("set num_threads")]


def sweep_deck(bench, points):
    """The bench once per point in one ngspice run: alterparam and reset between points."""
    control = control_lines(bench)
    steps = ["set num_threads=1"]
    for slew, pmos, nmos in points:
        steps += [
            f"alterparam wp={pmos:.2f}u",
            f"alterparam wn={nmos:.2f}u",
            f"alterparam slew={slew}",
            "reset",
            f"echo point {slew} {pmos:.2f} {nmos:.2f}",
            *control,
            "destroy all",
        ]
    title, rest = bench.split("\n", 1)
    rest = re.sub(r"(?ms)^\.control\s*$.*?^\.endc\s*$", lambda _: "\n".join([".control", *steps, ".endc"]), rest)
    return "\n".join([title, ".param wp=5.28u wn=1.00u", rest])


def read_points(log, points):
    parts = re.split(r"(?m)^point (\S+) (\S+) (\S+)\s*$", log)
    found = {}
    for slew, pmos, nmos, text in zip(parts[1::4], parts[2::4], parts[3::4], parts[4::4]):
        trip = skew_figures.figure(text, "hfo_invhs_4_trip")
        ratio = skew_figures.figure(text, "hfo_invhs_4_rise_over_fall")
        found[(slew, float(pmos), float(nmos))] = (trip, ratio)
    if sorted(found) != sorted(set(points)):
        raise ValueError(f"the run printed {len(found)} of {len(points)} points")
    return found


def run_corner(corner, points, out):
    bench = (ROOT / "benches" / "skew.sp").read_text()
    deck = spice_run.compose(sweep_deck(bench, points), corner, spice_run.spice_subcircuit(CELL))
    log = spice_run.run(deck, out / corner.name)
    return {(corner.name, *key): value for key, value in read_points(log, points).items()}


def table(results, corner, slew):
    head = "NMOS \\ PMOS  " + "  ".join(f"{pmos:>11.2f}" for pmos in PMOS_TOTALS)
    lines = [f"{corner} at slew {slew}: trip / rise over fall", head]
    for nmos in NMOS_TOTALS:
        cells = [results[(corner, slew, pmos, nmos)] for pmos in PMOS_TOTALS]
        lines.append(f"{nmos:>11.2f}  " + "  ".join(f"{trip:.3f} / {ratio:.3f}" for trip, ratio in cells))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "skew_work" / "sizing"))
    out = pathlib.Path(parser.parse_args().out)

    sizes = list(dict.fromkeys([(pmos, nmos) for nmos in NMOS_TOTALS for pmos in PMOS_TOTALS] + [KIT_INV_4]))
    points = [(slew, pmos, nmos) for slew in SLEWS for pmos, nmos in sizes]
    corners = list(spice_run.CORNERS.values())
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as pool:
        results = {}
        for found in pool.map(lambda corner: run_corner(corner, points, out), corners):
            results.update(found)

    for corner in spice_run.CORNERS:
        for slew in SLEWS:
            print(table(results, corner, slew), end="\n\n")
    print("kit inv_4 4.48/2.96 um")
    for corner in spice_run.CORNERS:
        for slew in SLEWS:
            trip, ratio = results[(corner, slew, *KIT_INV_4)]
            print(f"  {corner} slew {slew}: trip {trip:.4f}  rise over fall {ratio:.4f}")

    rows = worst(results, sizes)
    chosen = choose(rows)
    print(f"\nchosen PMOS {chosen['pmos']:.2f} um / NMOS {chosen['nmos']:.2f} um: "
          f"worst trip {chosen['trip']:.4f}, worst rise over fall {chosen['ratio']:.4f}")
    for corner in spice_run.CORNERS:
        for slew in SLEWS:
            trip, ratio = results[(corner, slew, chosen["pmos"], chosen["nmos"])]
            print(f"  {corner} slew {slew}: trip {trip:.4f}  rise over fall {ratio:.4f}")
    with open(out / "results.csv", "w") as csv:
        csv.write("corner,slew,pmos_um,nmos_um,trip,rise_over_fall\n")
        for (corner, slew, pmos, nmos), (trip, ratio) in sorted(results.items()):
            csv.write(f"{corner},{slew},{pmos:.2f},{nmos:.2f},{trip:.6f},{ratio:.6f}\n")


if __name__ == "__main__":
    main()
