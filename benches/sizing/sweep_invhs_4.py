"""Sizing study of hfo_invhs_4: benches/skew.sp over a grid of PMOS and NMOS total widths."""

import argparse
import concurrent.futures
import pathlib
import re
import shutil

from benches import skew_figures, spice_run
from benches.sizing import frame
from benches.sizing.frame import NMOS_FINGER_MAX, PMOS_FINGER_MAX

ROOT = pathlib.Path(__file__).resolve().parents[2]

PMOS_TOTALS = (4.48, 4.68, 4.88, 4.96)
NMOS_TOTALS = (0.60, 0.80, 1.00, 1.20, 1.60, 2.00, 2.40, 2.96)
KIT_INV_4 = (4.48, 2.96)

# The bench's slew is the Liberty 20 to 80 % time. 30p is the row read as a 50 ps rail-to-rail ramp.
SLEWS = ("50p", "30p")

TRIP_MARGIN = 0.54
RATIO_MARGIN = 0.70

MOST_FINGERS = 4

# The models take the finger width from w / ng, so each size runs with the fingers it is drawn with.
CELL = """\
.SUBCKT hfo_invhs_4 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w={wn} l=130.00n ng={ngn}
MP0 Y A VDD VDD sg13_lv_pmos m=1 w={wp} l=130.00n ng={ngp}
.ENDS
"""


def nanometres(total_um):
    value = round(total_um * 1000)
    if abs(value - total_um * 1000) > 1e-6:
        return None
    return value


def fingers(total_um, widest):
    """The fewest fingers, at most four, that put a total width in um on the grid within the finger limits."""
    return frame.fewest_fingers(nanometres(total_um), widest, MOST_FINGERS)


def fits_row(pmos_um, nmos_um):
    return fingers(pmos_um, PMOS_FINGER_MAX) is not None and fingers(nmos_um, NMOS_FINGER_MAX) is not None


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
        points = [value[:2] for key, value in results.items() if key[2:] == (pmos, nmos)]
        if len(points) != len(spice_run.CORNERS) * len(SLEWS):
            raise ValueError(f"size {pmos}/{nmos} has {len(points)} results")
        rows.append({"pmos": pmos, "nmos": nmos, "trip": min(p[0] for p in points), "ratio": max(p[1] for p in points)})
    return rows


def point_values(point):
    slew, pmos, nmos = point
    return {"wp": f"{pmos:.2f}u", "wn": f"{nmos:.2f}u", "ngp": fingers(pmos, PMOS_FINGER_MAX),
            "ngn": fingers(nmos, NMOS_FINGER_MAX), "slew": slew}


def sweep_deck(bench, points):
    """The bench's hfo_invhs_4 blocks once per point in one ngspice run."""
    own = spice_run.bench_for(bench, "hfo_invhs_4", spice_run.SKEW_CELLS)
    return spice_run.sweep_deck(own, [point_values(point) for point in points], point_values(("50p", 4.96, 0.60)))


def read_points(log, points):
    found = {}
    for point, text in zip(points, spice_run.split_points(log, len(points))):
        found[point] = (skew_figures.figure(text, "hfo_invhs_4_trip"), skew_figures.figure(text, "hfo_invhs_4_rise_over_fall"))
    return found


def read_delays(text, points):
    """delays.txt holds fall_delay then rise_delay for each point, in the order of the run."""
    found = re.findall(r"(?m)^(fall_delay|rise_delay)\s*=\s*(\S+)", text)
    if [name for name, _ in found] != ["fall_delay", "rise_delay"] * len(points):
        raise ValueError(f"delays.txt holds {len(found)} delays for {len(points)} points")
    values = [float(value) for _, value in found]
    return {point: (values[2 * index], values[2 * index + 1]) for index, point in enumerate(points)}


def run_corner(corner, points, out):
    bench = (ROOT / "benches" / "skew.sp").read_text()
    deck = spice_run.compose(sweep_deck(bench, points), corner, spice_run.spice_subcircuit(CELL))
    folder = out / corner.name
    if folder.exists():
        shutil.rmtree(folder)
    log = spice_run.run(deck, folder)
    figures = read_points(log, points)
    delays = read_delays((folder / "delays.txt").read_text(), points)
    return {(corner.name, *key): (*value, *delays[key]) for key, value in figures.items()}


def table(results, corner, slew):
    head = "NMOS \\ PMOS  " + "  ".join(f"{pmos:>11.2f}" for pmos in PMOS_TOTALS)
    lines = [f"{corner} at slew {slew}: trip / rise over fall", head]
    for nmos in NMOS_TOTALS:
        cells = [results[(corner, slew, pmos, nmos)][:2] for pmos in PMOS_TOTALS]
        lines.append(f"{nmos:>11.2f}  " + "  ".join(f"{trip:.3f} / {ratio:.3f}" for trip, ratio in cells))
    return "\n".join(lines)


def print_size(results, pmos, nmos):
    for corner in spice_run.CORNERS:
        for slew in SLEWS:
            trip, ratio, fall, rise = results[(corner, slew, pmos, nmos)]
            print(f"  {corner} slew {slew}: trip {trip:.4f}  rise over fall {ratio:.4f}  "
                  f"fall {fall * 1e12:.1f} ps  rise {rise * 1e12:.1f} ps")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "skew_work" / "sizing"))
    out = pathlib.Path(parser.parse_args().out)

    sizes = list(dict.fromkeys([(pmos, nmos) for nmos in NMOS_TOTALS for pmos in PMOS_TOTALS] + [KIT_INV_4]))
    unfit = [size for size in sizes if not fits_row(*size)]
    if unfit:
        raise SystemExit(f"sizes that fit no fingering of the row: {unfit}")
    points = [(slew, pmos, nmos) for slew in SLEWS for pmos, nmos in sizes]
    # one ngspice process per corner
    corners = list(spice_run.CORNERS.values())
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as pool:
        results = {}
        for found in pool.map(lambda corner: run_corner(corner, points, out), corners):
            results.update(found)

    # tables and reference
    for corner in spice_run.CORNERS:
        for slew in SLEWS:
            print(table(results, corner, slew), end="\n\n")
    print("kit inv_4 4.48/2.96 um")
    print_size(results, *KIT_INV_4)

    # choice
    rows = worst(results, sizes)
    chosen = choose(rows)
    print(f"\nchosen PMOS {chosen['pmos']:.2f} um / NMOS {chosen['nmos']:.2f} um: "
          f"worst trip {chosen['trip']:.4f}, worst rise over fall {chosen['ratio']:.4f}")
    print_size(results, chosen["pmos"], chosen["nmos"])
    with open(out / "results.csv", "w") as csv:
        csv.write("corner,slew,pmos_um,nmos_um,trip,rise_over_fall,fall_delay_s,rise_delay_s\n")
        for (corner, slew, pmos, nmos), (trip, ratio, fall, rise) in sorted(results.items()):
            csv.write(f"{corner},{slew},{pmos:.2f},{nmos:.2f},{trip:.6f},{ratio:.6f},{fall:.4e},{rise:.4e}\n")


if __name__ == "__main__":
    main()
