import math
import pathlib
import re

import pytest

from benches import skew_figures, spice_run
from benches.sizing import sweep_clkbuf_6 as sizing
from benches.sizing.sweep_clkbuf_6 import Buffer, Stage
from benches.skew_figures import FigureError
from benches.spice_run import SpiceError

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "skew.sp"
INVHS_4 = (ROOT / "cells" / "hfo_invhs_4.cdl").read_text()
TYPICAL = spice_run.CORNERS["typ_1p20V_25C"]
RAMP = 50e-12 / 0.6

# the schematic that signoff holds the layout to
CHOSEN = (ROOT / "cells" / "hfo_clkbuf_6.cdl").read_text()
# A weak output PMOS parts the edges by about a fifth, so a swapped edge shows in the delays.
SKEWED = sizing.cell_cdl(Buffer(Stage(1400, 1400), Stage(6690, 4475)))

ONE_EDGE = """\
hfo_clkbuf_6 one input edge, 90 fF
.param vdd=1.2
xclk6 X A VDD VSS hfo_clkbuf_6
vdd VDD 0 {vdd}
vss VSS 0 0
cload X 0 90f
vin A 0 pwl(0 START 100p START RAMP_END END)
.control
set num_threads=1
tran 0.2p 1.2n
wrdata edge.txt v(a) v(x)
.endc
.end
"""


def simulate(deck, folder, cells=CHOSEN, corner=TYPICAL):
    # the bench also instantiates hfo_invhs_4
    return spice_run.run(spice_run.compose(deck, corner, spice_run.spice_subcircuit(cells + INVHS_4)), folder)


def one_edge(folder, cells, rising):
    """Delay and 20 to 80 % slew of one output edge, read from the waveform."""
    start, end = ("0", "{vdd}") if rising else ("{vdd}", "0")
    deck = ONE_EDGE.replace("START", start).replace("RAMP_END", f"{100e-12 + RAMP:.6e}").replace("END", end)
    simulate(deck, folder, cells)
    rows = skew_figures.read_columns((folder / "edge.txt").read_text(), 4)
    times, inputs, outputs = [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]
    direction = "rise" if rising else "fall"
    vdd = TYPICAL.vdd
    delay = (skew_figures.crossing(times, outputs, 0.5 * vdd, direction)
             - skew_figures.crossing(times, inputs, 0.5 * vdd, direction))
    low, high = (0.2 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.2 * vdd)
    slew = skew_figures.crossing(times, outputs, high, direction) - skew_figures.crossing(times, outputs, low, direction)
    return delay, slew


def bench_edges(folder):
    found = dict(re.findall(r"(?m)^(clk6_\w+)\s*=\s*(\S+)", (folder / "delays.txt").read_text()))
    return {name: float(found[f"clk6_{name}"]) for name in ("rise_delay", "fall_delay", "rise_slew", "fall_slew")}


@pytest.fixture(scope="module", params=["chosen", "skewed"])
def runs(request, tmp_path_factory):
    cells = {"chosen": CHOSEN, "skewed": SKEWED}[request.param]
    folder = tmp_path_factory.mktemp(request.param)
    log = simulate(BENCH.read_text(), folder / "bench", cells)
    rise = one_edge(folder / "rising", cells, rising=True)
    fall = one_edge(folder / "falling", cells, rising=False)
    return request.param, log, bench_edges(folder / "bench"), rise, fall


# bench against single-edge runs

def test_delay_mismatch_matches_single_edges(runs):
    name, log, _, rise, fall = runs
    printed = skew_figures.figure(log, "hfo_clkbuf_6_delay_mismatch")
    expected = skew_figures.mismatch(rise[0], fall[0])
    print(f"{name} delay mismatch: bench {printed:.4f}, single edges {expected:.4f}")
    assert abs(printed - expected) <= 0.02, (printed, expected)
    if name == "skewed":
        assert expected > 0.15


def test_slew_mismatch_matches_single_edges(runs):
    name, log, _, rise, fall = runs
    printed = skew_figures.figure(log, "hfo_clkbuf_6_slew_mismatch")
    expected = skew_figures.mismatch(rise[1], fall[1])
    print(f"{name} slew mismatch: bench {printed:.4f}, single edges {expected:.4f}")
    assert abs(printed - expected) <= 0.03, (printed, expected)


def test_bench_edges_match_single_edges(runs):
    name, _, edges, rise, fall = runs
    pairs = {"rise_delay": rise[0], "fall_delay": fall[0], "rise_slew": rise[1], "fall_slew": fall[1]}
    for key, single in pairs.items():
        print(f"{name} {key}: bench {edges[key] * 1e12:.2f} ps, single edge {single * 1e12:.2f} ps")
        assert abs(edges[key] / single - 1) <= 0.05, (key, edges[key], single)


def test_chosen_meets_rows_on_schematic(runs):
    name, log, *_ = runs
    delay = skew_figures.figure(log, "hfo_clkbuf_6_delay_mismatch")
    print(f"{name} delay mismatch {delay:.4f}, margin {sizing.DELAY_MARGIN}")
    if name == "chosen":
        assert delay <= sizing.DELAY_MARGIN
        assert skew_figures.figure(log, "hfo_clkbuf_6_slew_mismatch") <= sizing.SLEW_MARGIN
    else:
        # the row must tell the skewed sizing from the chosen one
        assert delay > sizing.DELAY_MARGIN


def test_bench_prints_its_two_figures_once(runs):
    names = re.findall(r"(?m)^\s*(hfo_clkbuf_6\w*)\s*=\s*\S", runs[1])
    assert sorted(names) == ["hfo_clkbuf_6_delay_mismatch", "hfo_clkbuf_6_slew_mismatch"]


def test_bench_fails_without_its_cell(tmp_path):
    with pytest.raises(SpiceError):
        simulate(BENCH.read_text(), tmp_path / "run", CHOSEN.replace("hfo_clkbuf_6", "hfo_other"))


def test_bench_fails_when_an_edge_is_missing(tmp_path):
    stuck = "\n".join(line for line in CHOSEN.splitlines() if not line.startswith("MP1")) + "\n"
    with pytest.raises(SpiceError, match="failed"):
        simulate(BENCH.read_text(), tmp_path / "run", stuck)


def test_committed_cdl_is_the_chosen_size():
    devices = [line for line in CHOSEN.splitlines() if line.startswith("M")]
    assert devices == [line for line in sizing.cell_cdl(sizing.CHOSEN).splitlines() if line.startswith("M")]


# mismatch arithmetic

def test_mismatch_same_in_either_order():
    assert skew_figures.mismatch(1.2e-10, 1.0e-10) == pytest.approx(0.2 / 1.1)
    assert skew_figures.mismatch(1.0e-10, 1.2e-10) == skew_figures.mismatch(1.2e-10, 1.0e-10)


def test_mismatch_equal_is_zero():
    assert skew_figures.mismatch(1.25e-10, 1.25e-10) == 0


@pytest.mark.parametrize("rise, fall", [
    (0.0, 1e-10), (1e-10, 0.0), (-1e-10, 1e-10), (1e-10, -1e-10),
    (None, 1e-10), (1e-10, None), ("1e-10", 1e-10), (1e-10, "1e-1O"),
    (math.nan, 1e-10), (1e-10, math.inf), (True, 1e-10),
])
def test_mismatch_bad_value_fails(rise, fall):
    with pytest.raises(FigureError):
        skew_figures.mismatch(rise, fall)


# fingers and columns

@pytest.mark.parametrize("total, widest, count", [
    (1240, sizing.PMOS_FINGER_MAX, 1),
    (1250, sizing.PMOS_FINGER_MAX, 2),
    (960, sizing.NMOS_FINGER_MAX, 1),
    (970, sizing.NMOS_FINGER_MAX, 2),
    (300, sizing.NMOS_FINGER_MAX, 1),
    (295, sizing.NMOS_FINGER_MAX, None),
    (302, sizing.PMOS_FINGER_MAX, None),
    (4440, sizing.NMOS_FINGER_MAX, 6),
    (11160, sizing.PMOS_FINGER_MAX, 9),
    (11170, sizing.PMOS_FINGER_MAX, None),
    (1.68, sizing.PMOS_FINGER_MAX, None),
    (0, sizing.PMOS_FINGER_MAX, None),
])
def test_fingers(total, widest, count):
    assert sizing.fingers(total, widest) == count


@pytest.mark.parametrize("buffer, fits", [
    (Buffer(Stage(2480, 1920), Stage(8680, 3720)), True),
    (Buffer(Stage(3720, 1920), Stage(8680, 3720)), False),
    (Buffer(Stage(2480, 2880), Stage(8680, 3720)), False),
    (Buffer(Stage(2480, 1920), Stage(8680, 6720)), True),
    (Buffer(Stage(2480, 1920), Stage(8680, 6760)), False),
    (Buffer(Stage(1930, 295), Stage(7440, 3720)), False),
])
def test_fits_cell(buffer, fits):
    assert sizing.fits_cell(buffer) is fits


def test_drawn_widths_fit_and_stay_near_target():
    for gate, ratios in ((sizing.INPUT_GATE, sizing.INPUT_RATIOS), (sizing.OUTPUT_GATE, sizing.OUTPUT_RATIOS)):
        for ratio in ratios:
            stage = sizing.stage_with_ratio(gate, ratio)
            assert sizing.columns(stage) is not None
            assert abs(stage.pmos + stage.nmos - gate) <= 0.01 * gate
            assert abs(stage.ratio / ratio - 1) <= 0.03


def test_chosen_cdl_has_drawn_fingers():
    lines = [line.split() for line in CHOSEN.splitlines() if line.startswith("M")]
    assert {words[0]: (words[7], words[9]) for words in lines} == {
        "MN0": ("w=0.86u", "ng=1"), "MP0": ("w=1.93u", "ng=2"),
        "MN1": ("w=3.72u", "ng=4"), "MP1": ("w=7.44u", "ng=6"),
    }
    with pytest.raises(ValueError):
        sizing.cell_cdl(Buffer(Stage(3720, 1920), Stage(8680, 3720)))


# choice

def row(input_stage, delay=0.02, slew=0.05, output=Stage(7440, 3720)):
    return {"buffer": Buffer(input_stage, output), "delay": delay, "slew": slew}


@pytest.mark.parametrize("delay, slew, meets", [
    (0.06, 0.10, True),
    (0.0601, 0.10, False),
    (0.06, 0.1001, False),
    (-0.01, 0.05, False),
])
def test_margins(delay, slew, meets):
    assert sizing.meets_margins({"delay": delay, "slew": slew}) is meets


def test_choose_least_share_in_either_order():
    rows = [row(Stage(1930, 860), delay=0.01, slew=0.03), row(Stage(1860, 930), delay=0.01, slew=0.06)]
    assert sizing.choose(rows)["buffer"].input == Stage(1930, 860)
    assert sizing.choose(rows[::-1])["buffer"].input == Stage(1930, 860)
    rows = [row(Stage(1930, 860), delay=0.05, slew=0.03), row(Stage(1860, 930), delay=0.01, slew=0.03)]
    assert sizing.choose(rows)["buffer"].input == Stage(1860, 930)
    assert sizing.choose(rows[::-1])["buffer"].input == Stage(1860, 930)


def test_choose_fewer_columns_on_equal_share_in_either_order():
    rows = [row(Stage(1930, 860)), row(Stage(2480, 1920), output=Stage(8680, 3720))]
    assert sizing.choose(rows)["buffer"].input == Stage(1930, 860)
    assert sizing.choose(rows[::-1])["buffer"].input == Stage(1930, 860)


def test_choose_skips_sizes_past_margins_or_cell():
    rows = [row(Stage(1930, 860), slew=0.09), row(Stage(1860, 930), delay=0.061, slew=0.01),
            row(Stage(1990, 795), slew=0.101, delay=0.0), row(Stage(1930, 295), slew=0.0, delay=0.0)]
    assert sizing.choose(rows)["buffer"].input == Stage(1930, 860)
    with pytest.raises(ValueError):
        sizing.choose(rows[1:])


def point(delay, slew):
    return sizing.Point(delay, slew, 1e-10, 1e-10, 6e-11, 6e-11)


def test_worst_over_corners_and_slews_in_either_order():
    buffer = sizing.CHOSEN
    first, second = point(0.01, 0.04), point(0.02, 0.03)
    for a, b in ((first, second), (second, first)):
        results = {("typ", "50p", buffer): a, ("slow", "50p", buffer): b,
                   ("typ", "30p", buffer): a, ("slow", "30p", buffer): a}
        assert sizing.worst(results, [buffer]) == [{"buffer": buffer, "delay": 0.02, "slew": 0.04}]
    with pytest.raises(ValueError):
        sizing.worst({("typ", "50p", buffer): first}, [buffer])


# reading a sweep run

EDGES = ("clk6_rise_delay = 1.10e-10 targ= 1\nclk6_fall_delay = 1.00e-10 targ= 1\n"
         "clk6_rise_slew = 6.0e-11 targ= 1\nclk6_fall_slew = 6.0e-11 targ= 1\n")
LOG = "point 0\nhfo_clkbuf_6_delay_mismatch = 9.523810e-02\nhfo_clkbuf_6_slew_mismatch = 0.000000e+00\n"


def test_sweep_reads_point():
    [found] = sizing.read_sweep(LOG, EDGES, 1)
    assert found.delay_mismatch == pytest.approx(0.0952381) and found.slew_mismatch == 0
    assert (found.rise_delay, found.fall_delay, found.rise_slew, found.fall_slew) == (1.1e-10, 1.0e-10, 6e-11, 6e-11)


@pytest.mark.parametrize("log, edges, count", [
    (LOG, EDGES, 2),
    (LOG + "point 1\n", EDGES * 2, 2),
    (LOG.replace("point 0", "point 1"), EDGES, 1),
    (LOG, EDGES.replace("1.10e-10", "1.1x-10"), 1),
    (LOG, "\n".join(EDGES.split("\n")[::-1]), 1),
    (LOG, EDGES.replace("clk6_rise_delay", "clk6_fall_delay", 1), 1),
    (LOG.replace("9.523810e-02", "4.761905e-02"), EDGES, 1),
    (LOG.replace("0.000000e+00", "failed"), EDGES, 1),
])
def test_sweep_missing_or_garbled_fails(log, edges, count):
    with pytest.raises((ValueError, FigureError, SpiceError)):
        sizing.read_sweep(log, edges, count)
