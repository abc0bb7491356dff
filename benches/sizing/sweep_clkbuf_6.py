"""Sizing study of hfo_clkbuf_6 and of the input stage of hfo_buf_6, on the schematic at both corners."""

import argparse
import concurrent.futures
import dataclasses
import math
import pathlib
import re
import shutil

from benches import skew_figures, spice_run
from benches.sizing import frame
from benches.sizing.frame import FINGER_GRID, FINGER_MIN, NMOS_FINGER_MAX, PMOS_FINGER_MAX

ROOT = pathlib.Path(__file__).resolve().parents[2]

BENCH = ROOT / "benches" / "skew.sp"

# Widths are in nm. A kit unit is sg13g2_inv_1: PMOS 1120, NMOS 740.
UNIT = (1120, 740)
OUTPUT_GATE = 6 * sum(UNIT)
INPUT_GATE = OUTPUT_GATE // 4

OUTPUT_RATIOS = (1.5, 1.75, 2.0, 2.25, 2.5)
INPUT_RATIOS = (1.0, 1.5, 2.0, 2.25, 2.5, 3.0)

# The bench's slew is the Liberty 20 to 80 % time. 30p is the row read as a 50 ps rail-to-rail ramp.
SLEWS = ("50p", "30p")

DELAY_LIMIT = 0.10
SLEW_LIMIT = 0.15
DELAY_MARGIN = 0.06
SLEW_MARGIN = 0.10

MOST_COLUMNS = 9

CELL = """\
.SUBCKT {name} X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos m=1 w={wn0} l=130.00n ng={ngn0}
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w={wp0} l=130.00n ng={ngp0}
MN1 X net1 VSS VSS sg13_lv_nmos m=1 w={wn1} l=130.00n ng={ngn1}
MP1 X net1 VDD VDD sg13_lv_pmos m=1 w={wp1} l=130.00n ng={ngp1}
.ENDS
"""

BUF_BENCH = """\
hfo_buf_6 delays and input capacitance, 50 ps slew, 90 fF
.param vdd=1.2
.param slew=50p
.param ramp={slew/0.6}

xbuf X A VDD VSS hfo_buf_6
vdd VDD 0 {vdd}
vss VSS 0 0
cload X 0 90f
vin A 0 pwl(0 0 200p 0 {200p+ramp} {vdd} 1.2n {vdd} {1.2n+ramp} 0)

.control
set num_threads=1
tran 0.5p 2.4n
let half = v(vdd)[0]*0.5
meas tran buf_rise_delay trig v(a) val=$&half rise=1 targ v(x) val=$&half rise=1
meas tran buf_fall_delay trig v(a) val=$&half fall=1 targ v(x) val=$&half fall=1
* input capacitance from the charge of each input edge, Miller charge included
meas tran rise_charge integ i(vin) from=150p to=1.15n
meas tran fall_charge integ i(vin) from=1.15n to=2.35n
let buf_rise_cap = abs(rise_charge)/v(vdd)[0]
let buf_fall_cap = abs(fall_charge)/v(vdd)[0]
print buf_rise_cap
print buf_fall_cap
.endc
.end
"""


@dataclasses.dataclass(frozen=True)
class Stage:
    pmos: int
    nmos: int

    @property
    def ratio(self):
        return self.pmos / self.nmos


@dataclasses.dataclass(frozen=True)
class Buffer:
    input: Stage
    output: Stage


BUF_OUTPUT = Stage(6720, 4440)
BUF_INPUTS = (Stage(1120, 740), Stage(1680, 1110), Stage(2240, 1480))
BUF_CHOSEN = Buffer(Stage(2240, 1480), BUF_OUTPUT)

# what the sweep chose; main() stops if a new sweep chooses otherwise
CHOSEN = Buffer(Stage(1930, 860), Stage(7440, 3720))


def fingers(total, widest):
    return frame.fewest_fingers(total, widest, MOST_COLUMNS)


def drawn(target, widest):
    """A width near target nm in the fewest equal fingers that the limits allow."""
    count = max(1, math.ceil(target / widest))
    finger = max(FINGER_MIN, round(target / count / FINGER_GRID) * FINGER_GRID)
    return count * min(finger, widest)


def stage_with_ratio(gate, ratio):
    return Stage(drawn(gate * ratio / (1 + ratio), PMOS_FINGER_MAX), drawn(gate / (1 + ratio), NMOS_FINGER_MAX))


def columns(stage):
    counts = (fingers(stage.pmos, PMOS_FINGER_MAX), fingers(stage.nmos, NMOS_FINGER_MAX))
    return None if None in counts else max(counts)


def fits_cell(buffer):
    counts = [columns(buffer.input), columns(buffer.output)]
    return None not in counts and sum(counts) <= MOST_COLUMNS


def micrometres(width):
    return f"{width / 1000:g}u"


def cell_cdl(buffer, name="hfo_clkbuf_6"):
    if not fits_cell(buffer):
        raise ValueError(f"{buffer} fits no fingering within {MOST_COLUMNS} columns")
    return CELL.format(name=name, **{key: str(value) for key, value in parameters(buffer).items()})


def parameters(buffer):
    found = {}
    for index, stage in enumerate((buffer.input, buffer.output)):
        found[f"wp{index}"] = micrometres(stage.pmos)
        found[f"wn{index}"] = micrometres(stage.nmos)
        found[f"ngp{index}"] = fingers(stage.pmos, PMOS_FINGER_MAX)
        found[f"ngn{index}"] = fingers(stage.nmos, NMOS_FINGER_MAX)
    return found


def sweep_cell(name):
    """The cell with its sizes as parameters, so that alterparam and reset change them."""
    template = CELL
    for key in ("wn0", "wp0", "ngn0", "ngp0", "wn1", "wp1", "ngn1", "ngp1"):
        template = template.replace(f"{{{key}}}", f"{{{{{key}}}}}")
    return template.format(name=name)


def meets_margins(row):
    """row holds the worst of both corners and both slew readings."""
    return 0 <= row["delay"] <= DELAY_MARGIN and 0 <= row["slew"] <= SLEW_MARGIN


def share_of_limits(row):
    return max(row["delay"] / DELAY_LIMIT, row["slew"] / SLEW_LIMIT)


def choose(rows):
    """Of the sizes that fit the cell and meet the margins, the one that uses the least of its rows' limits."""
    good = [row for row in rows if fits_cell(row["buffer"]) and meets_margins(row)]
    if not good:
        raise ValueError("no size meets the margins and fits the cell")
    return min(good, key=lambda row: (share_of_limits(row), columns(row["buffer"].input) + columns(row["buffer"].output)))


def worst(results, buffers):
    """results[(corner, slew, buffer)] = Point; the greatest mismatches of each buffer."""
    rows = []
    for buffer in buffers:
        points = [value for key, value in results.items() if key[2] == buffer]
        if len(points) != len(spice_run.CORNERS) * len(SLEWS):
            raise ValueError(f"{buffer} has {len(points)} results")
        rows.append({"buffer": buffer, "delay": max(p.delay_mismatch for p in points),
                     "slew": max(p.slew_mismatch for p in points)})
    return rows


@dataclasses.dataclass(frozen=True)
class Point:
    delay_mismatch: float
    slew_mismatch: float
    rise_delay: float
    fall_delay: float
    rise_slew: float
    fall_slew: float


def sweep_deck(bench, points):
    """The bench's hfo_clkbuf_6 blocks once per point in one ngspice run."""
    own = spice_run.bench_for(bench, "hfo_clkbuf_6", spice_run.SKEW_CELLS)
    return spice_run.sweep_deck(own, points, parameters(CHOSEN))


def read_edges(text, count):
    """delays.txt holds rise and fall delay, then rise and fall slew, for each point in the order of the run."""
    names = ["clk6_rise_delay", "clk6_fall_delay", "clk6_rise_slew", "clk6_fall_slew"]
    found = re.findall(r"(?m)^(clk6_\w+)\s*=\s*(\S+)", text)
    if [name for name, _ in found] != names * count:
        raise ValueError(f"delays.txt holds {len(found)} values for {count} points")
    values = []
    for _, value in found:
        if not skew_figures.NUMBER.fullmatch(value):
            raise ValueError(f"delays.txt holds {value!r}")
        values.append(float(value))
    return [values[4 * index:4 * index + 4] for index in range(count)]


def read_sweep(log, delays, count):
    """The printed mismatches, each checked against the one worked out from the written edges."""
    points = []
    for text, edges in zip(spice_run.split_points(log, count), read_edges(delays, count)):
        delay = skew_figures.figure(text, "hfo_clkbuf_6_delay_mismatch")
        slew = skew_figures.figure(text, "hfo_clkbuf_6_slew_mismatch")
        expected = (skew_figures.mismatch(edges[0], edges[1]), skew_figures.mismatch(edges[2], edges[3]))
        if abs(delay - expected[0]) > 1e-5 or abs(slew - expected[1]) > 1e-5:
            raise ValueError(f"printed mismatches {delay}, {slew} differ from the edges' {expected}")
        points.append(Point(delay, slew, *edges))
    return points


def fresh(folder):
    if folder.exists():
        shutil.rmtree(folder)
    return folder


def run_corner(corner, points, out):
    values = [{**parameters(buffer), "clk6_slew": slew} for slew, buffer in points]
    cells = spice_run.spice_subcircuit(sweep_cell("hfo_clkbuf_6"))
    deck = spice_run.compose(sweep_deck(BENCH.read_text(), values), corner, cells)
    folder = fresh(out / corner.name)
    log = spice_run.run(deck, folder)
    found = read_sweep(log, (folder / "delays.txt").read_text(), len(points))
    return {(corner.name, *point): value for point, value in zip(points, found)}


def run_buf(corner, out):
    """Delays and input capacitance of hfo_buf_6 for each input stage, one run each."""
    found = {}
    for stage in BUF_INPUTS:
        cells = spice_run.spice_subcircuit(cell_cdl(Buffer(stage, BUF_OUTPUT), "hfo_buf_6"))
        folder = fresh(out / "buf_6" / corner.name / f"{stage.pmos}_{stage.nmos}")
        log = spice_run.run(spice_run.compose(BUF_BENCH, corner, cells), folder)
        found[(corner.name, stage)] = [skew_figures.figure(log, name) for name in
                                       ("buf_rise_delay", "buf_fall_delay", "buf_rise_cap", "buf_fall_cap")]
    return found


def size_label(stage):
    return f"{stage.pmos / 1000:.3f}/{stage.nmos / 1000:.3f} ({stage.ratio:.2f})"


def table(results, corner, inputs, outputs):
    """Worse of both slew readings: delay mismatch / slew mismatch."""
    lines = [f"{corner}, worse of both slew readings: delay mismatch / slew mismatch",
             "input \\ output " + "  ".join(f"{size_label(stage):>24}" for stage in outputs)]
    for stage in inputs:
        cells = []
        for output in outputs:
            buffer = Buffer(stage, output)
            if not fits_cell(buffer):
                cells.append(f"{'over 9 columns':>24}")
                continue
            points = [results[(corner, slew, buffer)] for slew in SLEWS]
            delay = max(point.delay_mismatch for point in points)
            slew = max(point.slew_mismatch for point in points)
            cells.append(f"{delay:>15.3f} / {slew:.3f}")
        lines.append(f"{size_label(stage):>24}  " + "  ".join(cells))
    return "\n".join(lines)


def print_size(results, buffer):
    for corner in spice_run.CORNERS:
        for slew in SLEWS:
            point = results[(corner, slew, buffer)]
            print(f"  {corner} slew {slew}: delay mismatch {point.delay_mismatch:.4f}  "
                  f"slew mismatch {point.slew_mismatch:.4f}  rise {point.rise_delay * 1e12:.1f} ps  "
                  f"fall {point.fall_delay * 1e12:.1f} ps  rise slew {point.rise_slew * 1e12:.1f} ps  "
                  f"fall slew {point.fall_slew * 1e12:.1f} ps")


def describe(buffer):
    words = []
    for label, stage in (("input", buffer.input), ("output", buffer.output)):
        words.append(f"{label} PMOS {stage.pmos / 1000:.3f} um ng={fingers(stage.pmos, PMOS_FINGER_MAX)}, "
                     f"NMOS {stage.nmos / 1000:.3f} um ng={fingers(stage.nmos, NMOS_FINGER_MAX)}")
    return "; ".join(words) + f"; {columns(buffer.input) + columns(buffer.output)} columns"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "clkbuf_work" / "sizing"))
    parser.add_argument("--cdl", help="write the chosen hfo_clkbuf_6 here, in the kit's CDL form")
    arguments = parser.parse_args()
    out = pathlib.Path(arguments.out)

    inputs = list(dict.fromkeys(stage_with_ratio(INPUT_GATE, ratio) for ratio in INPUT_RATIOS))
    outputs = list(dict.fromkeys(stage_with_ratio(OUTPUT_GATE, ratio) for ratio in OUTPUT_RATIOS))
    kit_ratio = Buffer(Stage(1680, 1110), BUF_OUTPUT)
    buffers = [Buffer(stage, output) for stage in inputs for output in outputs]
    buffers = [buffer for buffer in dict.fromkeys([*buffers, kit_ratio, CHOSEN]) if fits_cell(buffer)]
    points = [(slew, buffer) for slew in SLEWS for buffer in buffers]

    # one ngspice process per corner and study
    corners = list(spice_run.CORNERS.values())
    with concurrent.futures.ThreadPoolExecutor(max_workers=2 * len(corners)) as pool:
        sweeps = [pool.submit(run_corner, corner, points, out) for corner in corners]
        bufs = [pool.submit(run_buf, corner, out) for corner in corners]
        results, buf_results = {}, {}
        for job in sweeps:
            results.update(job.result())
        for job in bufs:
            buf_results.update(job.result())

    # hfo_buf_6 input stage
    print("hfo_buf_6, output stage 6.720/4.440, 50 ps slew, 90 fF")
    for (corner, stage), (rise, fall, rise_cap, fall_cap) in buf_results.items():
        print(f"  {corner} input {size_label(stage)}: rise {rise * 1e12:.1f} ps  fall {fall * 1e12:.1f} ps  "
              f"input capacitance rise {rise_cap * 1e15:.2f} fF  fall {fall_cap * 1e15:.2f} fF")
    print(f"hfo_buf_6 drawn: {describe(BUF_CHOSEN)}\n")

    # hfo_clkbuf_6 tables
    for corner in spice_run.CORNERS:
        print(table(results, corner, inputs, outputs), end="\n\n")
    print(f"kit ratio: {describe(kit_ratio)}")
    print_size(results, kit_ratio)

    # choice
    chosen = choose(worst(results, buffers))
    print(f"\nchosen: {describe(chosen['buffer'])}\n  worst delay mismatch {chosen['delay']:.4f}, "
          f"worst slew mismatch {chosen['slew']:.4f}")
    print_size(results, chosen["buffer"])
    with open(out / "results.csv", "w") as csv:
        csv.write("corner,slew,wp0_um,wn0_um,wp1_um,wn1_um,delay_mismatch,slew_mismatch,"
                  "rise_delay_s,fall_delay_s,rise_slew_s,fall_slew_s\n")
        for (corner, slew, buffer), point in results.items():
            widths = ",".join(f"{width / 1000:.3f}" for width in (buffer.input.pmos, buffer.input.nmos,
                                                                  buffer.output.pmos, buffer.output.nmos))
            csv.write(f"{corner},{slew},{widths},{point.delay_mismatch:.6f},{point.slew_mismatch:.6f},"
                      f"{point.rise_delay:.4e},{point.fall_delay:.4e},{point.rise_slew:.4e},{point.fall_slew:.4e}\n")
    if arguments.cdl:
        pathlib.Path(arguments.cdl).write_text(cell_cdl(chosen["buffer"]))
    if chosen["buffer"] != CHOSEN:
        raise SystemExit(f"the sweep chose {chosen['buffer']}, and CHOSEN holds {CHOSEN}")


if __name__ == "__main__":
    main()
