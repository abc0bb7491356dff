import pathlib
import re

import pytest

from block.wldec import def_reader
from block.wldec.def_reader import DefError

ROOT = pathlib.Path(__file__).resolve().parent.parent
TINY = (ROOT / "tests" / "cases" / "access" / "tiny.def").read_text()
WORDLINES = (ROOT / "tests" / "cases" / "wldec" / "wordlines_pass.def").read_text()


def test_whole_design():
    design = def_reader.read(TINY)
    assert design.name == "tiny"
    assert sorted(design.components) == ["f1", "u1", "u2"]
    assert design.components["u2"].orientation == "FS" and design.components["u2"].y == 3.78
    assert design.pins["Y"] == ("OUTPUT", "SIGNAL") and design.special == {"VDD", "VSS"}
    assert design.nets["mid"] == [("u1", "Y"), ("u2", "A")]
    assert design.routing["mid"] == [("Metal2", 2.8, [])]


def test_routing_of_a_nets_only_def():
    routing = def_reader.read_routing(WORDLINES)
    assert len(routing) == 8
    assert routing["WL[0]"] == [("Metal2", 360.96, []), ("Metal1", 0.0, ["Via1_YY"])]


@pytest.mark.parametrize("old, new, says", [
    ("NETS 3 ;", "NETS 4 ;", "NETS states 4 nets, the section holds 3"),
    ("NETS 3 ;", "NETS 2 ;", "NETS states 2 nets, the section holds 3"),
    ("COMPONENTS 3 ;", "COMPONENTS 2 ;", "COMPONENTS states 2 components, the section holds 3"),
    ("- mid ( u1 Y )", "- A ( u1 Y )", "net A is stated twice"),
    ("- u2 inv", "- u1 inv", "component u1 is stated twice"),
    ("END DESIGN", "", "no END DESIGN"),
    ("END DESIGN", "END DESIGN\nNETS 0 ;", "text after END DESIGN"),
    ("( 2500 1890 ) ( 5300 * )", "( 2500 x ) ( 5300 * )", "net mid: bad point ( 2500 x )"),
    ("( 2500 1890 ) ( 5300 * )", "( * 1890 ) ( 5300 * )", "net mid: '*' with no point before it on Metal2"),
    ("( u1 Y ) ( u2 A )", "( u1 Y ) ( u2 A B )", "net mid: connection unread"),
    ("( u1 Y ) ( u2 A )", "( u1 Y ) ( u3 A )", "net mid names no component u3"),
    ("DESIGN tiny ;", "", "no DESIGN"),
    ("UNITS DISTANCE MICRONS 1000 ;", "", "no UNITS"),
])
def test_garbled_design_fails(old, new, says):
    assert old in TINY
    with pytest.raises(DefError, match=rf"^{re.escape(says)}"):
        def_reader.read(TINY.replace(old, new, 1))


@pytest.mark.parametrize("old, new, says", [
    ("NETS 8 ;", "NETS 9 ;", "NETS states 9 nets, the section holds 8"),
    ("END NETS", "", "no NETS section"),
    ("( * 381600 0 )", "( * 381600 0 ) RECT", "RECT with nothing after it on Metal2"),
    ("- WL[1] ( PIN WL[1] ) ( drv1 Y )", "- WL[1] + USE SIGNAL", "net WL[1] connects nothing"),
])
def test_garbled_routing_fails(old, new, says):
    assert old in WORDLINES
    with pytest.raises(DefError, match=re.escape(says)):
        def_reader.read_routing(WORDLINES.replace(old, new, 1))
