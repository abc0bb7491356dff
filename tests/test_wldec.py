import os
import pathlib
import re
import subprocess
import sys

import pytest

from block.wldec import floorplan, netlist, wordline

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wldec"
BLOCK = ROOT / "block" / "wldec"

CENTRAL = {"hfo_inv_3", "hfo_buf_6", "hfo_clkbuf_6", "hfo_invhs_4"}
FACTS = CASES / "wordline.toml"
TEMPLATE = ROOT / "tech" / "sg13g2_template.toml"
SRAM = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.ref", "sg13g2_sram")


def run(script, *args):
    return subprocess.run([sys.executable, "-m", f"block.wldec.{script}", *map(str, args)], capture_output=True, text=True,
                          cwd=ROOT)


def cells_of(text):
    return re.findall(r"^\s*(\w+)\s+\w+\s*\(", text, re.M)


def generated(plan):
    return netlist.netlist(netlist.drawn_cells((CASES / plan).read_text()))


# netlist from the plan

def test_central_plan_uses_exactly_the_four_cells():
    cells = cells_of(generated("plan_central.toml"))
    assert {cell for cell in cells if cell.startswith("hfo_")} == CENTRAL
    assert cells.count("hfo_invhs_4") == 8
    assert cells.count("sg13g2_nand4_1") == 8


def test_central_roles():
    text = generated("plan_central.toml")
    assert "hfo_buf_6 pre_t0 (.A(A[0]), .X(a_t0));" in text
    assert "hfo_inv_3 pre_c2 (.A(A[2]), .Y(a_c2));" in text
    assert "hfo_clkbuf_6 en_buf1 (.A(EN), .X(en_1));" in text
    assert "hfo_invhs_4 drv5 (.A(sel_n5), .Y(WL[5]));" in text
    assert "sg13g2_nand4_1 sel5 (.A(a_t0), .B(a_c1), .C(a_t2), .D(en_1), .Y(sel_n5));" in text


def test_one_more_drawn_cell_takes_its_role():
    text = generated("plan_clkbuf_3.toml")
    assert "hfo_clkbuf_3 en_buf1 (.A(EN), .X(en_1));" in text
    assert "hfo_clkbuf_6 en_buf2 (.A(en_1), .X(en_2));" in text
    assert ".D(en_2)" in text and ".D(en_1)" not in text
    assert {cell for cell in cells_of(text) if cell.startswith("hfo_")} == CENTRAL | {"hfo_clkbuf_3"}


def test_drawn_cell_without_a_role_fails():
    with pytest.raises(netlist.PlanError, match="hfo_inv_6"):
        generated("plan_inv_6.toml")


def test_garbled_plan_fails():
    result = run("netlist", "--plan", CASES / "plan_garbled.toml", "--out", "/dev/null")
    assert result.returncode != 0


def test_project_plan_gives_its_drawn_cells():
    drawn = netlist.drawn_cells((ROOT / "cells" / "plan.toml").read_text())
    text = netlist.netlist(drawn)
    assert {cell for cell in cells_of(text) if cell.startswith("hfo_")} == set(drawn)


def variant(name, plan="plan_central.toml"):
    text = (CASES / plan).read_text()
    return netlist.netlist(netlist.drawn_cells(text), name, netlist.neighbours(text))


@pytest.mark.parametrize("name, cells", [
    ("kit_low", {"pre_t0": "sg13g2_buf_4", "pre_c0": "sg13g2_inv_2", "en_buf1": "sg13g2_buf_4", "drv0": "sg13g2_inv_4"}),
    ("kit_high", {"pre_t0": "sg13g2_buf_8", "pre_c0": "sg13g2_inv_4", "en_buf1": "sg13g2_buf_8", "drv0": "sg13g2_inv_4"}),
])
def test_kit_variants_take_the_neighbours(name, cells):
    text = variant(name)
    for instance, cell in cells.items():
        assert re.search(rf"^\s*{cell} {instance} \(", text, re.M), (instance, cell)
    assert not any(cell.startswith("hfo_") for cell in cells_of(text))


def test_kit_variant_keeps_the_netlist():
    strip = lambda text: [re.sub(r"^\s*\w+ ", "", line) for line in text.splitlines()[1:]]
    assert strip(variant("kit_low")) == strip(variant("hfo")) == strip(variant("kit_high"))


def test_unknown_variant_fails():
    with pytest.raises(netlist.PlanError, match="nokit"):
        variant("nokit")


def test_cell_without_neighbour_fails():
    text = (CASES / "plan_central.toml").read_text()
    kit = netlist.neighbours(text)
    kit["hfo_inv_3"] = []
    with pytest.raises(netlist.PlanError, match="hfo_inv_3 has no kit neighbour"):
        netlist.netlist(netlist.drawn_cells(text), "kit_low", kit)


# word-line check

def check_wordlines(case, facts=FACTS, template=TEMPLATE):
    return run("check_wordlines", "--def", CASES / case, "--wordline", facts, "--template", template)


@pytest.mark.parametrize("case", ["wordlines_pass.def", "wordlines_exact.def", "wordlines_row_over.def", "wordlines_patch.def"])
def test_wordlines_pass(case):
    result = check_wordlines(case)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("case, says", [
    ("wordlines_short.def", "WL[2]: 359.67 um on Metal2, short of 359.68 um"),
    ("wordlines_long.def", "WL[6]: 363.47 um on Metal2, over"),
    ("wordlines_metal4.def", "WL[3]: 181.60 um on Metal4"),
    ("wordlines_missing.def", "WL[7]: missing"),
    ("wordlines_jogs.def", "WL[3]: 363.84 um on Metal2, over"),
    ("wordlines_virtual.def", "WL[3]: 350.96 um on Metal2, short"),
])
def test_wordlines_fail(case, says):
    result = check_wordlines(case)
    assert result.returncode != 0
    assert says in result.stdout


@pytest.mark.parametrize("case, says", [
    ("wordlines_garbled.def", ""),
    ("no_such.def", "No such file"),
    ("wordlines_twice.def", "net WL[3] is stated twice"),
    ("wordlines_no_end.def", "no END DESIGN"),
    ("wordlines_after_end.def", "text after END DESIGN"),
    ("wordlines_count.def", "NETS states 9 nets, the section holds 8"),
])
def test_wordlines_unreadable_fails(case, says):
    result = check_wordlines(case)
    assert result.returncode != 0
    assert "word-line check fails" in result.stderr and says in result.stderr
    assert str(CASES / case) in result.stderr


def test_wordline_length_comes_from_the_facts():
    result = check_wordlines("wordlines_pass.def", facts=CASES / "wordline_129.toml")
    assert result.returncode != 0
    assert "WL[0]: 360.96 um on Metal2, short of 362.49 um" in result.stdout


def test_row_height_comes_from_the_template():
    # 363.46 um is just within a row of 3.78 um over the length, and just past one of 3.77 um
    result = check_wordlines("wordlines_row_over.def", template=CASES / "template_row_3770.toml")
    assert result.returncode != 0
    assert "WL[6]: 363.46 um on Metal2, over 359.68 um by more than a row" in result.stdout


@pytest.mark.parametrize("facts, template, says", [
    ("wordline_inconsistent.toml", TEMPLATE, "is not 128 bit cells of 2.81 um"),
    ("no_such.toml", TEMPLATE, "No such file"),
    ("wordline.toml", CASES / "template_no_row.toml", "no [row] section"),
])
def test_wordlines_without_facts_fail(facts, template, says):
    result = check_wordlines("wordlines_pass.def", facts=CASES / facts, template=template)
    assert result.returncode != 0
    assert "word-line check fails" in result.stderr and says in result.stderr


# word-line facts

def test_facts_of_the_kit_case():
    facts = wordline.read(FACTS)
    assert (facts.bit_cells, facts.bit_cell_width, facts.length, facts.gate_count) == (128, 2.81, 359.68, 256)
    assert [(gate.model, gate.width, gate.length) for gate in facts.gates] == [("sg13_lv_nmos", 0.3, 0.13)] * 2


def test_facts_written_read_back(tmp_path):
    facts = wordline.measured(129, 2.81, wordline.read(FACTS).gates)
    (tmp_path / "wordline.toml").write_text(wordline.text_of(facts, "a test"))
    assert wordline.read(tmp_path / "wordline.toml") == facts
    assert facts.length == 362.49


@pytest.mark.parametrize("case, says", [
    ("wordline_inconsistent.toml", "wordline_length 359.679 um is not 128 bit cells of 2.81 um"),
    ("wordline_negative.toml", "gate 1: width = -0.3 is not a positive number"),
    ("wordline_nan_width.toml", "bit_cell_width = nan is not a positive number"),
    ("wordline_gate_count.toml", "gate_count 128 is not 128 bit cells of 2 gates"),
    ("wordline_no_length.toml", "no wordline_length"),
    ("wordline_garbled.toml", "wordline_garbled.toml"),
    ("wordline_text_cells.toml", "bit_cells = '128' is not a positive whole number"),
    ("wordline_unknown_key.toml", "unknown keys bit_cel_width"),
    ("wordline_no_gate.toml", "no [[gate]] table"),
    ("no_such.toml", "No such file"),
])
def test_bad_facts_fail(case, says):
    with pytest.raises(wordline.FactsError, match=re.escape(says)):
        wordline.read(CASES / case)


@pytest.mark.parametrize("case, says", [
    ("template_no_row.toml", "no [row] section"),
    ("template_text_row.toml", "row_height = '3780' is not a positive whole number"),
    ("template_nokit.toml", "kit 'nokit' is not ihp-sg13g2"),
    ("template_without_kit.toml", "kit None is not ihp-sg13g2"),
    ("no_such.toml", "No such file"),
])
def test_bad_template_fails(case, says):
    with pytest.raises(wordline.FactsError, match=re.escape(says)):
        wordline.row(CASES / case)


def test_template_row():
    assert wordline.row(TEMPLATE) == (480, 3780)


@pytest.mark.parametrize("nanometres, text", [(381780, "381.78"), (18900, "18.9"), (0, "0"), (120960, "120.96"), (1001, "1.001")])
def test_microns(nanometres, text):
    assert wordline.microns(nanometres) == text


def bitcell(*args):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python with KLayout"
    return subprocess.run([python, "-m", "block.wldec.bitcell", *map(str, args)], capture_output=True, text=True, cwd=ROOT)


def test_kit_facts_are_the_case(tmp_path):
    result = bitcell("--kit", SRAM, "--facts", tmp_path / "wordline.toml")
    assert result.returncode == 0, result.stderr
    assert wordline.read(tmp_path / "wordline.toml") == wordline.read(FACTS)
    assert "word line of 128 bit cells: 359.68 um, 256 gates" in result.stdout


def test_bitcell_without_the_kit_leaves_no_facts(tmp_path):
    (tmp_path / "wordline.toml").write_text("stale\n")
    result = bitcell("--kit", tmp_path / "nokit", "--facts", tmp_path / "wordline.toml")
    assert result.returncode != 0
    assert "bit cell:" in result.stderr and "nokit" in result.stderr
    assert not (tmp_path / "wordline.toml").exists()


# floorplan

def test_floorplan_of_today():
    text = floorplan.fragment(wordline.read(FACTS), *wordline.row(TEMPLATE))
    assert "export DIE_AREA = 0 0 120.96 381.78\n" in text
    assert "export CORE_AREA = 17.28 18.9 103.68 94.5\n" in text


@pytest.mark.parametrize("length, top", [(359100, 378000), (359101, 381780)])
def test_die_top_just_past_a_row(length, top):
    # 5 rows under the word line and 95 rows of it make 100 rows exactly; a nanometre more takes a row more
    die, core = floorplan.areas(length, 480, 3780)
    assert die == (0, 0, 120960, top)
    assert core == (17280, 18900, 103680, 94500)


def floorplan_run(facts, template, out):
    return run("floorplan", "--wordline", facts, "--template", template, "--out", out)


def test_floorplan_fragment_written(tmp_path):
    result = floorplan_run(FACTS, TEMPLATE, tmp_path / "floorplan.mk")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "floorplan.mk").read_text() == floorplan.fragment(wordline.read(FACTS), 480, 3780)


def test_unchanged_floorplan_keeps_its_date(tmp_path):
    out = tmp_path / "floorplan.mk"
    out.write_text(floorplan.fragment(wordline.read(FACTS), 480, 3780))
    os.utime(out, (1_000_000, 1_000_000))
    assert floorplan_run(FACTS, TEMPLATE, out).returncode == 0
    assert out.stat().st_mtime == 1_000_000
    assert floorplan_run(CASES / "wordline_129.toml", TEMPLATE, out).returncode == 0
    assert out.stat().st_mtime > 1_000_000
    assert "# word line of 129 bit cells, 362.49 um" in out.read_text()


@pytest.mark.parametrize("facts, template, says", [
    ("no_such.toml", TEMPLATE, "No such file"),
    ("wordline_garbled.toml", TEMPLATE, "wordline_garbled.toml"),
    ("wordline_inconsistent.toml", TEMPLATE, "is not 128 bit cells"),
    ("wordline.toml", CASES / "template_no_row.toml", "no [row] section"),
])
def test_floorplan_of_bad_facts_fails_and_leaves_none(tmp_path, facts, template, says):
    (tmp_path / "floorplan.mk").write_text("export DIE_AREA = 0 0 1 1\n")
    result = floorplan_run(CASES / facts, template, tmp_path / "floorplan.mk")
    assert result.returncode != 0
    assert "floorplan:" in result.stderr and says in result.stderr
    assert not (tmp_path / "floorplan.mk").exists()


# instance check

def test_instances_pass_with_inserted_listed_apart():
    result = run("check_instances", "--netlist", CASES / "wldec.v", "--final", CASES / "final_pass.v")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "inserted by the flow: input1 (sg13g2_buf_2)" in result.stdout


@pytest.mark.parametrize("case, says", [
    ("final_missing.v", "drv6 (hfo_invhs_4): missing"),
    ("final_swapped.v", "pre_c1: sg13g2_inv_4 in place of hfo_inv_3"),
])
def test_instances_fail(case, says):
    result = run("check_instances", "--netlist", CASES / "wldec.v", "--final", CASES / case)
    assert result.returncode != 0
    assert says in result.stdout


@pytest.mark.parametrize("case", ["final_unreadable.v", "no_such.v"])
def test_instances_unreadable_fails(case):
    result = run("check_instances", "--netlist", CASES / "wldec.v", "--final", CASES / case)
    assert result.returncode != 0
    assert "instance check fails" in result.stderr
# pin-access report

TINY_ODB = """import sys
import odb
db = odb.dbDatabase.create()
odb.read_lef(db, sys.argv[1])
odb.dbBlock_create(odb.dbChip_create(db, db.getTech()), "tiny")
odb.write_db(db, sys.argv[2])
"""


def openroad(script, *args):
    return subprocess.run(["openroad", "-python", "-no_init", str(script), *map(str, args)], capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, timeout=300)


@pytest.fixture(scope="module")
def odbs(tmp_path_factory):
    """A design without instances, half of it, and an empty file."""
    folder = tmp_path_factory.mktemp("odb")
    (folder / "tiny.py").write_text(TINY_ODB)
    tech = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef",
                        "sg13g2_tech.lef")
    made = openroad(folder / "tiny.py", tech, folder / "tiny.odb")
    assert made.returncode == 0, made.stdout + made.stderr
    data = (folder / "tiny.odb").read_bytes()
    (folder / "truncated.odb").write_bytes(data[: len(data) // 2])
    (folder / "empty.odb").write_bytes(b"")
    return folder


def pin_access(odb_file, log, out):
    out.write_text("stale report\n")
    return openroad(BLOCK / "pin_access.py", "--odb", odb_file, "--log", log, "--out", out)


@pytest.mark.parametrize("case, says", [
    ("missing.odb", "no odb file"),
    ("empty.odb", "is empty"),
    ("truncated.odb", "which may be truncated"),
    ("tiny.odb", "no access points in"),
])
def test_pin_access_of_a_bad_odb_fails_and_leaves_no_report(odbs, tmp_path, case, says):
    result = pin_access(odbs / case, CASES / "route_log.txt", tmp_path / "report.txt")
    assert result.returncode != 0
    assert result.stderr.count("access report:") == 1 and str(odbs / case) in result.stderr
    assert says in result.stderr and "Traceback" not in result.stderr
    assert not (tmp_path / "report.txt").exists()


@pytest.mark.parametrize("log, says", [("no_such.log", "No such file"), ("wldec.v", "no pin-access or iteration figures")])
def test_pin_access_without_the_route_log_fails(odbs, tmp_path, log, says):
    result = pin_access(odbs / "tiny.odb", CASES / log, tmp_path / "report.txt")
    assert result.returncode != 0
    assert f"access report: {CASES / log}" in result.stderr and says in result.stderr
    assert not (tmp_path / "report.txt").exists()
