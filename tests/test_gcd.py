import json
import math
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from flow.gcd import report
from flow.gcd.report import ReportError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gcd"
RUN = CASES / "hfo_cts_1p96"
STAGE = pathlib.Path("ihp-sg13g2") / "gcd" / "base"
LOGS = RUN / "logs" / STAGE
RESULTS = RUN / "results" / STAGE


def text(name):
    return (CASES / name).read_text()


def report_run(*names, runs=CASES):
    return subprocess.run([sys.executable, "-m", "flow.gcd.report", "--runs", str(runs), "--ours", "hfo_inv_3", "hfo_buf_6",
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
    result = report_run("hfo_cts_1p96")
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
    result = report_run("hfo_cts_1p96", "partial")
    assert result.returncode != 0
    assert "6_final.sdc: missing" in result.stderr
    assert result.stdout == ""


def test_missing_kit_lef_fails():
    result = subprocess.run([sys.executable, "-m", "flow.gcd.report", "--runs", str(CASES), "--ours", "hfo_inv_3",
                             "--kit-lef", str(CASES / "nokit.lef"), "hfo_cts_1p96"], capture_output=True, text=True, cwd=ROOT)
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
        {"repair_design": 0, "repair_timing": 30, "hold": 0}


def test_hold_buffers_count_apart_from_repair_timing():
    assert report.repair_buffers(text("grt_hold.txt"), "5_1_grt.log") == {"repair_design": 0, "repair_timing": 30, "hold": 4}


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


# finish metrics

def copy_run(tmp_path, name="hfo_cts_1p96"):
    folder = tmp_path / name
    shutil.copytree(RUN, folder)
    return folder


def edit(path, old, new):
    content = path.read_text()
    assert old in content
    path.write_text(content.replace(old, new))


def set_metric(path, key, value):
    content, count = re.subn(rf'("{key}": )[^,\n]+', rf"\g<1>{value}", path.read_text())
    assert count == 1
    path.write_text(content)


def table_rows(stdout):
    rows = {}
    for line in stdout.splitlines():
        fields = re.split(r"\s{2,}", line.strip())
        rows[fields[0]] = fields[1:]
    return rows


def finish(internal, switching, leakage, total):
    return {"area": 6197.99, "slack": 0.1, "tns": 0.0, "skew_setup": 0.003, "skew_hold": 0.003,
            "internal": internal, "switching": switching, "leakage": leakage, "total": total}


@pytest.mark.parametrize("key, value, message", [
    ("finish__power__total", "NaN", "finish__power__total is nan"),
    ("finish__power__switching__total", "Infinity", "finish__power__switching__total is inf"),
    ("finish__clock__skew__hold", "-Infinity", "finish__clock__skew__hold is -inf"),
    ("finish__power__leakage__total", "-0.0", "finish__power__leakage__total is negative"),
    ("finish__power__internal__total", "-1e-15", "finish__power__internal__total is negative"),
    ("finish__power__internal__total", '"NaN"', "no number for finish__power__internal__total"),
    ("finish__clock__skew__setup", '"0.003"', "no number for finish__clock__skew__setup"),
])
def test_bad_power_or_skew_fails_naming_run_and_metric(tmp_path, key, value, message):
    folder = copy_run(tmp_path)
    set_metric(folder / "logs" / STAGE / "6_report.json", key, value)
    with pytest.raises(ReportError, match=rf"hfo_cts_1p96/logs/.*/6_report.json: {message}"):
        report.read_run(folder)


def test_report_refuses_nan_total_power(tmp_path):
    folder = copy_run(tmp_path)
    set_metric(folder / "logs" / STAGE / "6_report.json", "finish__power__total", "NaN")
    result = report_run("hfo_cts_1p96", runs=tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "hfo_cts_1p96/logs/ihp-sg13g2/gcd/base/6_report.json: finish__power__total is nan" in result.stderr


def test_missing_skew_fails(tmp_path):
    folder = copy_run(tmp_path)
    edit(folder / "logs" / STAGE / "6_report.json", '\t"finish__clock__skew__setup": 0.00327799,\n', "")
    with pytest.raises(ReportError, match="6_report.json: no number for finish__clock__skew__setup"):
        report.read_run(folder)


def test_metric_rounding_is_half_the_sixth_digit():
    assert report.metric_rounding(0.00252244) == pytest.approx(5e-9)
    assert report.metric_rounding(0.001) == pytest.approx(5e-9)
    assert report.metric_rounding(1.02541e-06) == pytest.approx(5e-12)
    assert report.metric_rounding(-0.5) == pytest.approx(5e-7)
    assert report.metric_rounding(0) == 0


@pytest.mark.parametrize("total", ["0.00150101", "0.00150099"])
def test_power_parts_off_by_the_last_digit_pass(total):
    report.check_finish(finish(0.001, 0.0005, 1e-06, float(total)), "6_report.json")


@pytest.mark.parametrize("total", ["0.00150102", "0.00150098"])
def test_power_parts_off_by_two_in_the_last_digit_fail(total):
    with pytest.raises(ReportError, match="6_report.json: internal, switching and leakage power add up to"):
        report.check_finish(finish(0.001, 0.0005, 1e-06, float(total)), "6_report.json")


@pytest.mark.parametrize("share, passes", [(0.98, True), (-0.98, True), (1.02, False), (-1.02, False)])
def test_power_sum_at_the_rounding(tmp_path, share, passes):
    parts = 0.00179929 + 0.000722128 + 1.02541e-06
    allowed = 5e-9 + 5e-10 + 5e-12 + 5e-9
    folder = copy_run(tmp_path)
    set_metric(folder / "logs" / STAGE / "6_report.json", "finish__power__total", repr(parts + share * allowed))
    if passes:
        assert report.read_run(folder)["total"] == pytest.approx(parts, abs=allowed)
    else:
        with pytest.raises(ReportError, match=r"hfo_cts_1p96/.*6_report.json: .* not to finish__power__total"):
            report.read_run(folder)


@pytest.mark.parametrize("value, message", [
    ("-1", "is -1, not a count"),
    ("1.5", "is 1.5, not a count"),
    ("NaN", "is nan, not a count"),
    ('"0"', "no number for detailedroute__route__drc_errors"),
])
def test_bad_violation_count_fails(tmp_path, value, message):
    folder = copy_run(tmp_path)
    set_metric(folder / "logs" / STAGE / "5_2_route.json", "detailedroute__route__drc_errors", value)
    with pytest.raises(ReportError, match=rf"hfo_cts_1p96/logs/.*/5_2_route.json: .*{message}"):
        report.read_run(folder)


def test_violation_counts_from_zero_pass():
    assert report.violation_count(0, "5_2_route.json") == 0
    assert report.violation_count(1, "5_2_route.json") == 1


# skew and hold rows

def test_skew_and_hold_rows(tmp_path):
    folder = copy_run(tmp_path)
    shutil.copy(CASES / "grt_hold.txt", folder / "logs" / STAGE / "5_1_grt.log")
    set_metric(folder / "logs" / STAGE / "6_report.json", "finish__clock__skew__setup", "0.0123456")
    set_metric(folder / "logs" / STAGE / "6_report.json", "finish__clock__skew__hold", "0.00234")
    result = report_run("hfo_cts_1p96", runs=tmp_path)
    assert result.returncode == 0, result.stderr
    rows = table_rows(result.stdout)
    assert rows["clock skew, setup (ps)"] == ["12.3"]
    assert rows["clock skew, hold (ps)"] == ["2.3"]
    assert rows["hold buffers"] == ["4"]
    assert rows["repair_timing buffers"] == ["47"]


def test_fixture_skew_and_hold_rows():
    rows = table_rows(report_run("hfo_cts_1p96").stdout)
    assert rows["clock skew, setup (ps)"] == ["3.3"]
    assert rows["clock skew, hold (ps)"] == ["3.3"]
    assert rows["hold buffers"] == ["0"]


# run names

CTS_COMMAND = "clock_tree_synthesis -sink_clustering_enable -repair_clock_nets"
CTS_LIST = "                    hfo_clkbuf_6\n"
OUR_LIBERTY = "read_liberty /work/gcd/lib/hfo_stdcell_typ_1p20V_25C.lib\n"


def without_our_lefs(folder):
    path = folder / "logs" / STAGE / "1_synth.log"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if "/hfo_" not in line))


def as_buf4(folder, option="sg13g2_buf_4", used="sg13g2_buf_4"):
    cts_log = folder / "logs" / STAGE / "4_1_cts.log"
    edit(cts_log, CTS_COMMAND, f"{CTS_COMMAND} -buf_list {option}")
    edit(cts_log, CTS_LIST, f"                    {used}\n")


def test_run_named_for_its_facts_passes(tmp_path):
    assert report.read_run(RUN)["cts_option"] is None
    as_buf4(copy_run(tmp_path, "hfo_buf4_1p96"))
    assert report.read_run(tmp_path / "hfo_buf4_1p96")["cts_option"] == ["sg13g2_buf_4"]
    kit = copy_run(tmp_path, "kit_cts_1p96")
    edit(kit / "logs" / STAGE / "4_1_cts.log", OUR_LIBERTY, "")
    without_our_lefs(kit)
    assert report.read_run(kit)["our_lef"] == []


def test_renamed_run_fails_on_its_period(tmp_path):
    with pytest.raises(ReportError, match=r"hfo_cts_2p80/results/.*/6_final.sdc: clock period 1.96 ns, "
                                          r"but the run is named for 2.80 ns"):
        report.read_run(copy_run(tmp_path, "hfo_cts_2p80"))


def test_period_just_off_its_name_fails(tmp_path):
    folder = copy_run(tmp_path)
    edit(folder / "results" / STAGE / "6_final.sdc", "-period 1.9600 ", "-period 1.9610 ")
    with pytest.raises(ReportError, match=r"6_final.sdc: clock period 1.961 ns, but the run is named for 1.96 ns"):
        report.read_run(folder)


def test_renamed_run_fails_on_its_cts_list(tmp_path):
    with pytest.raises(ReportError, match=r"hfo_buf4_1p96/logs/.*/4_1_cts.log: CTS had no -buf_list and used "
                                          r"hfo_clkbuf_6, but the run is named buf4"):
        report.read_run(copy_run(tmp_path, "hfo_buf4_1p96"))


@pytest.mark.parametrize("option, used", [
    ("sg13g2_buf_4", "hfo_clkbuf_6"),
    ("{sg13g2_buf_4 sg13g2_buf_8}", "sg13g2_buf_4"),
    ("sg13g2_buf_8", "sg13g2_buf_8"),
])
def test_buf4_run_with_another_list_fails(tmp_path, option, used):
    folder = copy_run(tmp_path, "hfo_buf4_1p96")
    as_buf4(folder, option, used)
    with pytest.raises(ReportError, match=r"4_1_cts.log: CTS had -buf_list .*, but the run is named buf4"):
        report.read_run(folder)


def test_cts_run_given_a_list_fails(tmp_path):
    folder = copy_run(tmp_path)
    edit(folder / "logs" / STAGE / "4_1_cts.log", CTS_COMMAND, f"{CTS_COMMAND} -buf_list hfo_clkbuf_6")
    with pytest.raises(ReportError, match=r"4_1_cts.log: CTS had -buf_list hfo_clkbuf_6, but the run is named cts"):
        report.read_run(folder)


def test_renamed_run_fails_on_its_library(tmp_path):
    with pytest.raises(ReportError, match=r"kit_cts_1p96/logs/.*/4_1_cts.log: reads our Liberty "
                                          r"/work/gcd/lib/hfo_stdcell_typ_1p20V_25C.lib, but the run is named kit"):
        report.read_run(copy_run(tmp_path, "kit_cts_1p96"))


def test_kit_run_with_our_lefs_fails(tmp_path):
    folder = copy_run(tmp_path, "kit_cts_1p96")
    edit(folder / "logs" / STAGE / "4_1_cts.log", OUR_LIBERTY, "")
    with pytest.raises(ReportError, match=r"1_synth.log: reads our LEF .*/hfo_buf_6.lef, but the run is named kit"):
        report.read_run(folder)


def test_hfo_run_without_our_liberty_fails(tmp_path):
    folder = copy_run(tmp_path)
    edit(folder / "logs" / STAGE / "4_1_cts.log", OUR_LIBERTY, "")
    with pytest.raises(ReportError, match=r"4_1_cts.log: reads no Liberty of ours, but the run is named hfo"):
        report.read_run(folder)


def test_hfo_run_without_our_lefs_fails(tmp_path):
    folder = copy_run(tmp_path)
    without_our_lefs(folder)
    with pytest.raises(ReportError, match=r"1_synth.log: reads no LEF of ours, but the run is named hfo"):
        report.read_run(folder)


def test_report_refuses_a_run_renamed_on_all_three(tmp_path):
    copy_run(tmp_path, "kit_buf4_2p80")
    result = report_run("kit_buf4_2p80", runs=tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "kit_buf4_2p80/results/ihp-sg13g2/gcd/base/6_final.sdc: clock period 1.96 ns" in result.stderr


@pytest.mark.parametrize("name", ["run", "hfo_cts_2p8", "nokit_cts_2p80", "hfo_clk_2p80", "hfo_cts_1p96_old"])
def test_garbled_run_name_fails(tmp_path, name):
    with pytest.raises(ReportError, match=rf"{name}: run name {name} is not LIBRARY_CTS_PERIOD"):
        report.read_run(copy_run(tmp_path, name))


# logs behind the run's name

def test_missing_synth_log_fails(tmp_path):
    folder = copy_run(tmp_path)
    (folder / "logs" / STAGE / "1_synth.log").unlink()
    with pytest.raises(ReportError, match=r"hfo_cts_1p96/logs/.*/1_synth.log: missing"):
        report.read_run(folder)


def test_synth_log_without_lefs_fails():
    with pytest.raises(ReportError, match="1_synth.log: no LEF file read"):
        report.lef_files(text("cts_without_list.txt"), "1_synth.log")


@pytest.mark.parametrize("old, new, message", [
    (CTS_COMMAND + "\n", "", "0 clock_tree_synthesis commands"),
    (CTS_COMMAND + "\n", CTS_COMMAND + "\n" + CTS_COMMAND + "\n", "2 clock_tree_synthesis commands"),
    (CTS_COMMAND, CTS_COMMAND + " -buf_list", "unreadable -buf_list"),
    (OUR_LIBERTY, "read_liberty\n", "unreadable line read_liberty"),
])
def test_garbled_cts_log_fails(tmp_path, old, new, message):
    folder = copy_run(tmp_path)
    edit(folder / "logs" / STAGE / "4_1_cts.log", old, new)
    with pytest.raises(ReportError, match=rf"4_1_cts.log: {message}"):
        report.read_run(folder)


def test_cts_log_without_liberty_fails():
    with pytest.raises(ReportError, match="4_1_cts.log: no read_liberty"):
        report.liberty_files(CTS_COMMAND + "\n", "4_1_cts.log")
