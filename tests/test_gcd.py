import pathlib
import re
import subprocess
import sys

import pytest

from flow.gcd import report
from flow.gcd.report import ReportError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gcd"
RUN = CASES / "run"
LOGS = RUN / "logs" / "ihp-sg13g2" / "gcd" / "base"
RESULTS = RUN / "results" / "ihp-sg13g2" / "gcd" / "base"


def text(name):
    return (CASES / name).read_text()


def report_run(*names):
    return subprocess.run([sys.executable, "-m", "flow.gcd.report", "--runs", str(CASES), "--ours", "hfo_inv_3", "hfo_buf_6",
                           "hfo_clkbuf_6", "hfo_invhs_4", "--kit-lef", str(CASES / "kit_macros.lef"), *names],
                          capture_output=True, text=True, cwd=ROOT)


# one whole run

def test_run_figures():
    run = report.read_run(RUN)
    assert run["commit"] == "ec83e6db5027"
    assert run["period"] == 1.96 and run["abc_period"] == 1960
    assert run["area"] == pytest.approx(6197.99)
    assert run["total"] == pytest.approx(0.00252244)
    assert run["leakage"] == pytest.approx(1.02541e-06)
    assert run["slack"] == pytest.approx(-0.0152623)
    assert run["violations"] == 0
    assert run["repair"] == {"repair_design": 19, "repair_timing": 47}
    assert run["cts_list"] == ["hfo_clkbuf_6"]


def test_run_cells_through_the_hierarchy():
    run = report.read_run(RUN)
    assert run["cells"]["hfo_clkbuf_6"] == 6
    assert run["cells"]["hfo_buf_6"] == 1
    assert run["cells"]["sg13g2_inv_1"] == 3
    assert run["cells"]["sg13g2_buf_2"] == 2
    assert run["cells"]["hfo_inv_3"] == 0
    assert run["clock_buffers"] == {"hfo_clkbuf_6": 5}
    assert run["clock_loads"] == {"sg13g2_inv_1": 1, "sg13g2_inv_2": 2}


def test_report_prints_the_run():
    result = report_run("run")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "at commit ec83e6db5027" in lines[0]
    assert any("noise" in line for line in lines)
    rows = {}
    for line in lines:
        fields = re.split(r"\s{2,}", line.strip())
        rows[fields[0]] = fields[1:]
    assert rows["hfo_clkbuf_6"] == ["6"]
    assert rows["sg13g2_buf_16"] == ["0"]
    assert rows["total power (mW)"] == ["2.5224"]
    assert rows["worst setup slack (ns)"] == ["-0.015"]
    assert rows["repair_timing buffers"] == ["47"]
    assert rows["clkbuf_* hfo_clkbuf_6"] == ["5"]
    assert "sg13g2_nand2_1" not in rows


# missing and garbled inputs

def test_missing_run_file_is_named():
    with pytest.raises(ReportError, match=r"partial/results/.*/6_final.sdc: missing"):
        report.read_run(CASES / "partial")


def test_report_fails_on_a_missing_run():
    result = report_run("run", "partial")
    assert result.returncode != 0
    assert "6_final.sdc: missing" in result.stderr
    assert result.stdout == ""


def test_missing_kit_lef_fails():
    result = subprocess.run([sys.executable, "-m", "flow.gcd.report", "--runs", str(CASES), "--ours", "hfo_inv_3",
                             "--kit-lef", str(CASES / "nokit.lef"), "run"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0 and "nokit.lef: missing" in result.stderr


@pytest.mark.parametrize("name, message", [
    ("report_without_power.json", "no number for finish__power__total"),
    ("report_text_slack.json", "no number for finish__timing__setup__ws"),
    ("report_cut.json", "not JSON"),
])
def test_garbled_metrics_fail(name, message):
    with pytest.raises(ReportError, match=f"{name}: {message}"):
        report.metrics(CASES / name, report.FINISH_METRICS)


def test_two_clocks_fail():
    with pytest.raises(ReportError, match="2 create_clock"):
        report.clock_period(text("two_clocks.sdc"), "two_clocks.sdc")


def test_cts_log_without_list_fails():
    with pytest.raises(ReportError, match="no CTS buffer list"):
        report.cts_buffer_list(text("cts_without_list.txt"), "cts_without_list.txt")


# netlist

def test_module_instantiated_twice_counts_twice():
    netlist = (RESULTS / "6_final.v").read_text()
    start = netlist.index(" \\ALU_16_0_16_0_16_unused_CO[14:0]_X_KOGGE_STONE  _165_ (")
    end = netlist.index(");\n", start) + 3
    twice = netlist[:end] + netlist[start:end].replace(" _165_ (", " _166_ (") + netlist[end:]
    cells = report.of_kind(report.flat_instances(twice, "twice.v"), {"cell"})
    assert cells["hfo_buf_6"] == 2
    assert cells["sg13g2_buf_2"] == 3
    assert cells["sg13g2_inv_1"] == 3


def test_netlist_cut_off_fails():
    cut = "".join((RESULTS / "6_final.v").read_text().splitlines(keepends=True)[:120])
    with pytest.raises(ReportError, match="ends inside a module"):
        report.flat_instances(cut, "cut.v")


# resizer logs

def test_repair_tables_add_up():
    assert report.repair_buffers((LOGS / "5_1_grt.log").read_text(), LOGS / "5_1_grt.log") == \
        {"repair_design": 0, "repair_timing": 30}


def test_hold_buffers_count_with_repair_timing():
    assert report.repair_buffers(text("grt_hold.txt"), "5_1_grt.log") == {"repair_design": 0, "repair_timing": 34}


def test_virtual_placement_iteration_does_not_count():
    assert report.repair_buffers((LOGS / "3_3_place_gp.log").read_text(), "3_3_place_gp.log")["repair_design"] == 19
    assert report.repair_buffers(text("place_virtual.txt"), "3_3_place_gp.log")["repair_design"] == 0


def test_repair_without_result_fails():
    with pytest.raises(ReportError, match="repair_timing without its result"):
        report.repair_buffers(text("grt_cut_off.txt"), "5_1_grt.log")


def test_stage_without_its_repair_fails():
    with pytest.raises(ReportError, match="no result of repair_timing"):
        report.repair_buffers(text("cts_without_repair.txt"), "4_1_cts.log")


def test_garbled_final_row_fails():
    with pytest.raises(ReportError, match="unreadable final row of repair_design"):
        report.repair_buffers(text("resized_garbled.txt"), "3_4_place_resized.log")
