import pathlib
import re

import pytest

from benches import skew_figures, spice_run
from benches.sizing import sweep_invhs_4 as sizing
from benches.skew_figures import FigureError
from benches.spice_run import SpiceError

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "skew.sp"
TYPICAL = spice_run.CORNERS["typ_1p20V_25C"]
RAMP = 50e-12 / 0.6
LOAD = "60f"

# the schematics that signoff holds the layouts to; the bench instantiates both cells
SCHEMATIC = (ROOT / "cells" / "hfo_invhs_4.cdl").read_text()
BENCH_CELLS = SCHEMATIC + (ROOT / "cells" / "hfo_clkbuf_6.cdl").read_text()

SLOW_RAMP = """\
hfo_invhs_4 trip point from a slow input ramp
.param vdd=1.2
xdut Y A VDD VSS hfo_invhs_4
vdd VDD 0 {vdd}
vss VSS 0 0
vin A 0 pwl(0 0 20u {vdd})
.control
set num_threads=1
tran 10n 20u
wrdata ramp.txt v(a) v(y)
.endc
.end
"""

ONE_EDGE = """\
hfo_invhs_4 one input edge, 60 fF
.param vdd=1.2
xdut Y A VDD VSS hfo_invhs_4
vdd VDD 0 {vdd}
vss VSS 0 0
cload Y 0 LOAD
vin A 0 pwl(0 START 100p START RAMP_END END)
.control
set num_threads=1
tran 0.2p 1.2n
wrdata edge.txt v(a) v(y)
.endc
.end
"""


def simulate(deck, folder, corner=TYPICAL, cells=BENCH_CELLS):
    return spice_run.run(spice_run.compose(deck, corner, spice_run.spice_subcircuit(cells)), folder)


def waveform(path):
    rows = skew_figures.read_columns(path.read_text(), 4)
    return [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]


def edge_delay(folder, rising_input):
    start, end = ("0", "{vdd}") if rising_input else ("{vdd}", "0")
    deck = (ONE_EDGE.replace("START", start).replace("RAMP_END", f"{100e-12 + RAMP:.6e}")
            .replace("END", end).replace("LOAD", LOAD))
    simulate(deck, folder)
    times, inputs, outputs = waveform(folder / "edge.txt")
    half = TYPICAL.vdd / 2
    trigger = skew_figures.crossing(times, inputs, half, "rise" if rising_input else "fall")
    target = skew_figures.crossing(times, outputs, half, "fall" if rising_input else "rise")
    return target - trigger


@pytest.fixture(scope="module")
def bench_log(tmp_path_factory):
    return simulate(BENCH.read_text(), tmp_path_factory.mktemp("bench") / "run")


# bench against a second simulation

def test_trip_matches_slow_ramp(bench_log, tmp_path):
    trip = skew_figures.figure(bench_log, "hfo_invhs_4_trip")
    simulate(SLOW_RAMP, tmp_path / "run")
    _, inputs, outputs = waveform(tmp_path / "run" / "ramp.txt")
    difference = [output - value for value, output in zip(inputs, outputs)]
    crossing = skew_figures.crossing(inputs, difference, 0.0, "fall") / TYPICAL.vdd
    assert abs(trip - crossing) <= 0.01, (trip, crossing)
    assert trip > 0.53


def test_ratio_matches_single_edges(bench_log, tmp_path):
    ratio = skew_figures.figure(bench_log, "hfo_invhs_4_rise_over_fall")
    fall = edge_delay(tmp_path / "rising_input", rising_input=True)
    rise = edge_delay(tmp_path / "falling_input", rising_input=False)
    assert fall > 0 and rise > 0
    assert abs(ratio / (rise / fall) - 1) <= 0.05, (ratio, rise, fall)
    assert ratio < 1


def test_bench_prints_only_its_figures(bench_log):
    names = re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*\S", bench_log)
    assert sorted(names) == ["hfo_clkbuf_6_delay_mismatch", "hfo_clkbuf_6_slew_mismatch",
                             "hfo_invhs_4_rise_over_fall", "hfo_invhs_4_trip"]


def test_bench_fails_without_its_cell(tmp_path):
    other = BENCH_CELLS.replace("hfo_invhs_4", "hfo_other")
    with pytest.raises(SpiceError):
        simulate(BENCH.read_text(), tmp_path / "run", cells=other)


# figure parsing

def test_figure_reads_number():
    assert skew_figures.figure("x\nhfo_invhs_4_trip    =  5.5e-01\n", "hfo_invhs_4_trip") == 0.55


def test_figure_equal_repeats_pass():
    log = "hfo_invhs_4_trip = 0.55\nhfo_invhs_4_trip = 5.5e-01 at= 1\n"
    assert skew_figures.figure(log, "hfo_invhs_4_trip") == 0.55


@pytest.mark.parametrize("log", [
    "hfo_invhs_4_trip = 0.55\nhfo_invhs_4_trip = 0.56\n",
    "hfo_invhs_4_trip = 0.56\nhfo_invhs_4_trip = 0.55\n",
])
def test_figure_unequal_repeats_fail(log):
    with pytest.raises(FigureError):
        skew_figures.figure(log, "hfo_invhs_4_trip")


@pytest.mark.parametrize("log", [
    "",
    "hfo_invhs_4_trip_in = 0.55\n",
    "hfo_invhs_4_trip = failed\n",
    "hfo_invhs_4_trip =\n",
    "hfo_invhs_4_trip = 0.5.5\n",
    "hfo_invhs_4_trip = nan\n",
])
def test_figure_missing_or_garbled_fails(log):
    with pytest.raises(FigureError):
        skew_figures.figure(log, "hfo_invhs_4_trip")


def test_columns_garbled_fail():
    with pytest.raises(FigureError):
        skew_figures.read_columns("0 1 0 2\n1e-9 1 1e-9\n", 4)
    with pytest.raises(FigureError):
        skew_figures.read_columns("0 1 0 2\n1e-9 1 1e-9 x\n", 4)
    with pytest.raises(FigureError):
        skew_figures.read_columns("0 1 0 2\n", 4)


def test_crossing_first_in_direction():
    xs, ys = [0, 1, 2, 3, 4], [0, 1, 0, 1, 0]
    assert skew_figures.crossing(xs, ys, 0.5, "rise") == 0.5
    assert skew_figures.crossing(xs, ys, 0.5, "fall") == 1.5
    assert skew_figures.crossing(xs, [1, 0, 1, 0, 1], 0.25, "rise") == 1.25
    assert skew_figures.crossing(xs, [1, 0, 1, 0, 1], 0.25, "fall") == 0.75


@pytest.mark.parametrize("xs, ys, direction", [
    ([0, 1, 2], [0, 0.4, 0.2], "rise"),
    ([0, 1, 2], [0, 1, 2], "fall"),
    ([0, 1], [0, 1, 2], "rise"),
    ([0, 1, 2], [0, 1, 2], "up"),
])
def test_crossing_absent_or_garbled_fails(xs, ys, direction):
    with pytest.raises(FigureError):
        skew_figures.crossing(xs, ys, 0.5, direction)


# deck handling

def test_subcircuit_turns_devices_into_instances():
    text = spice_run.spice_subcircuit(SCHEMATIC)
    assert "\nXN0 Y A VSS VSS sg13_lv_nmos" in text and "\nXP0 Y A VDD VDD sg13_lv_pmos" in text


@pytest.mark.parametrize("cdl", [
    "",
    "MN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n\n",
    SCHEMATIC.replace("sg13_lv_nmos", "nfet"),
    SCHEMATIC.replace("MN0 Y A VSS VSS", "MN0 Y A VSS"),
    SCHEMATIC.replace(".ENDS\n", ""),
    SCHEMATIC.replace("MN0", "RN0"),
])
def test_subcircuit_garbled_fails(cdl):
    with pytest.raises(SpiceError):
        spice_run.spice_subcircuit(cdl)


def test_compose_takes_corner_models_and_vdd_last():
    slow = spice_run.CORNERS["slow_1p08V_25C"]
    deck = spice_run.compose(BENCH.read_text(), slow, "* cells\n").splitlines()
    assert deck[0] == BENCH.read_text().splitlines()[0]
    assert [line for line in deck if line.startswith(".lib")] == [".lib cornerMOSlv.lib mos_ss"]
    assert ".temp 25" in deck
    assert [line for line in deck if line.startswith(".param vdd")][-1] == ".param vdd=1.08"
    assert deck[-1] == ".end" and deck.count(".end") == 1


def test_compose_without_title_fails():
    with pytest.raises(SpiceError):
        spice_run.compose(".param vdd=1.2\n.end\n", TYPICAL, "")


def test_run_failed_measure_fails(tmp_path):
    deck = SLOW_RAMP.replace("wrdata ramp.txt v(a) v(y)", "meas tran never when v(y)=5")
    with pytest.raises(SpiceError, match="failed"):
        simulate(deck, tmp_path / "run")


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        simulate(SLOW_RAMP, tmp_path / "run")


def test_run_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        simulate(SLOW_RAMP, tmp_path / "run")


def test_run_in_used_folder_fails(tmp_path):
    (tmp_path / "delays.txt").write_text("fall_delay = 1\n")
    with pytest.raises(SpiceError, match="not empty"):
        simulate(SLOW_RAMP, tmp_path)


# sizing study

@pytest.mark.parametrize("pmos, nmos, fits", [
    (4.96, 0.60, True),
    (4.98, 0.60, False),
    (0.30, 0.30, True),
    (0.29, 0.60, False),
    (4.96, 0.29, False),
    (4.96, 3.84, True),
    (4.96, 3.86, False),
    (4.96, 0.601, False),
    (4.9604, 0.60, False),
])
def test_fits_row(pmos, nmos, fits):
    assert sizing.fits_row(pmos, nmos) is fits


@pytest.mark.parametrize("trip, ratio, meets", [
    (0.54, 0.70, True),
    (0.5399, 0.70, False),
    (0.54, 0.7001, False),
    (0.60, -0.5, False),
])
def test_margins(trip, ratio, meets):
    assert sizing.meets_margins({"trip": trip, "ratio": ratio}) is meets


def row(pmos, nmos, trip=0.55, ratio=0.5):
    return {"pmos": pmos, "nmos": nmos, "trip": trip, "ratio": ratio}


def test_choose_strongest_nmos_in_either_order():
    rows = [row(4.96, 0.80), row(4.96, 1.00)]
    assert sizing.choose(rows)["nmos"] == 1.00
    assert sizing.choose(rows[::-1])["nmos"] == 1.00


def test_choose_nearest_kit_gate_width_in_either_order():
    rows = [row(4.48, 1.00), row(4.96, 1.00)]
    assert sizing.choose(rows)["pmos"] == 4.96
    assert sizing.choose(rows[::-1])["pmos"] == 4.96


def test_choose_skips_sizes_past_margins_or_row():
    rows = [row(4.96, 0.80), row(4.96, 1.20, trip=0.536), row(4.96, 1.60, ratio=0.71), row(5.00, 2.00)]
    assert sizing.choose(rows)["nmos"] == 0.80
    with pytest.raises(ValueError):
        sizing.choose(rows[1:])


def test_worst_over_corners_in_either_order():
    first, second = (0.55, 0.40), (0.54, 0.45)
    for a, b in ((first, second), (second, first)):
        results = {("typ", "50p", 5.28, 1.0): a, ("slow", "50p", 5.28, 1.0): b,
                   ("typ", "30p", 5.28, 1.0): a, ("slow", "30p", 5.28, 1.0): b}
        assert sizing.worst(results, [(5.28, 1.0)]) == [row(5.28, 1.0, 0.54, 0.45)]
    with pytest.raises(ValueError):
        sizing.worst({("typ", "50p", 5.28, 1.0): first}, [(5.28, 1.0)])


def test_sweep_log_missing_point_fails():
    points = [("50p", 4.96, 0.6), ("50p", 4.88, 0.6)]
    log = "point 0\nhfo_invhs_4_trip = 0.55\nhfo_invhs_4_rise_over_fall = 0.47\n"
    with pytest.raises(SpiceError):
        sizing.read_points(log, points)
    with pytest.raises(FigureError):
        sizing.read_points(log + "point 1\nhfo_invhs_4_trip = 0.55\n", points)
    full = log + "point 1\nhfo_invhs_4_trip = 0.55\nhfo_invhs_4_rise_over_fall = 0.48\n"
    assert sizing.read_points(full, points)[("50p", 4.88, 0.6)] == (0.55, 0.48)


def test_points_out_of_order_fail():
    with pytest.raises(SpiceError):
        spice_run.split_points("point 1\nx = 1\npoint 0\nx = 2\n", 2)


def test_bench_for_keeps_one_cell():
    deck = BENCH.read_text()
    own = spice_run.bench_for(deck, "hfo_invhs_4", ("hfo_invhs_4", "hfo_clkbuf_6"))
    assert "xdut" in own and "xclk6" not in own and "clk6_rise_delay" not in own
    assert ".control" in own and ".endc" in own
    other = spice_run.bench_for(deck, "hfo_clkbuf_6", ("hfo_invhs_4", "hfo_clkbuf_6"))
    assert "xclk6" in other and "xdut" not in other and "hfo_invhs_4_trip" not in other


def test_bench_for_keeps_blank_blocks():
    deck = "title\n\n\n  \n\n* hfo_invhs_4\nx1 a b hfo_invhs_4\n\n* hfo_clkbuf_6\nx2 c d hfo_clkbuf_6\n\n.end\n"
    own = spice_run.bench_for(deck, "hfo_invhs_4", ("hfo_invhs_4", "hfo_clkbuf_6"))
    assert "x1" in own and "x2" not in own and ".end" in own


def test_bench_for_unknown_cell_fails():
    with pytest.raises(SpiceError):
        spice_run.bench_for(BENCH.read_text(), "hfo_invls_4", ("hfo_invhs_4", "hfo_clkbuf_6"))
    with pytest.raises(SpiceError):
        spice_run.bench_for("title\n.control\n.endc\n", "hfo_invhs_4", ("hfo_invhs_4",))


def test_sweep_deck_without_control_fails():
    with pytest.raises(SpiceError):
        spice_run.sweep_deck("title\nx1 a b cell\n.end\n", [{"w": 1}], {"w": 1})


def test_sweep_delays_miscounted_fail():
    points = [("50p", 5.28, 1.0)]
    good = "fall_delay = 1.3e-10 targ= 1\nrise_delay = 6.2e-11 targ= 1\n"
    assert sizing.read_delays(good, points) == {points[0]: (1.3e-10, 6.2e-11)}
    for text in ("", good.split("\n")[0], "\n".join(good.split("\n")[::-1])):
        with pytest.raises(ValueError):
            sizing.read_delays(text, points)
