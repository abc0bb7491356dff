import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wldec"
BLOCK = ROOT / "block" / "wldec"
sys.path.insert(0, str(BLOCK))

import netlist  # noqa: E402

CENTRAL = {"hfo_inv_3", "hfo_buf_6", "hfo_clkbuf_6", "hfo_invhs_4"}


def run(script, *args):
    return subprocess.run([sys.executable, str(BLOCK / script), *map(str, args)], capture_output=True, text=True)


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
    result = run("netlist.py", "--plan", CASES / "plan_garbled.toml", "--out", "/dev/null")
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

@pytest.mark.parametrize("case", ["wordlines_pass.def", "wordlines_exact.def", "wordlines_row_over.def", "wordlines_patch.def"])
def test_wordlines_pass(case):
    result = run("check_wordlines.py", "--def", CASES / case)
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
    result = run("check_wordlines.py", "--def", CASES / case)
    assert result.returncode != 0
    assert says in result.stdout


@pytest.mark.parametrize("case", ["wordlines_garbled.def", "no_such.def"])
def test_wordlines_unreadable_fails(case):
    result = run("check_wordlines.py", "--def", CASES / case)
    assert result.returncode != 0
    assert "word-line check fails" in result.stderr


# instance check

def test_instances_pass_with_inserted_listed_apart():
    result = run("check_instances.py", "--netlist", CASES / "wldec.v", "--final", CASES / "final_pass.v")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "inserted by the flow: input1 (sg13g2_buf_2)" in result.stdout


@pytest.mark.parametrize("case, says", [
    ("final_missing.v", "drv6 (hfo_invhs_4): missing"),
    ("final_swapped.v", "pre_c1: sg13g2_inv_4 in place of hfo_inv_3"),
])
def test_instances_fail(case, says):
    result = run("check_instances.py", "--netlist", CASES / "wldec.v", "--final", CASES / case)
    assert result.returncode != 0
    assert says in result.stdout


@pytest.mark.parametrize("case", ["final_unreadable.v", "no_such.v"])
def test_instances_unreadable_fails(case):
    result = run("check_instances.py", "--netlist", CASES / "wldec.v", "--final", CASES / case)
    assert result.returncode != 0
    assert "instance check fails" in result.stderr
