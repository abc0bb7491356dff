import pathlib
import re
import subprocess
import sys

import pytest

from benches import access, access_report
from block.wldec import access_sta, energy, lef_reader, liberty_reader, matching, parasitics, spef
from block.wldec.reading import ParasiticsError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "access"

TINY_LEF = [CASES / "tiny.lef"]


def tiny(tmp_path=None, spice=None, definition=None, instances=None):
    """The tiny block, with any of its files replaced by text of a test's own."""
    paths = {"def": CASES / "tiny.def", "spice": CASES / "tiny.spice", "instances": CASES / "instances.txt"}
    for key, text in (("def", definition), ("spice", spice), ("instances", instances)):
        if text is not None:
            paths[key] = tmp_path / f"own_{key}"
            paths[key].write_text(text)
    return parasitics.load(paths["def"], paths["spice"], paths["instances"], TINY_LEF)


def tiny_text(name):
    return (CASES / name).read_text()


# grouping

def test_nodes_fall_on_their_nets():
    block = tiny()
    group = block.grouping.group
    assert block.matches == {"inv_0": "u2", "inv_1": "u1"}
    nets = {}
    for node, kind in group.items():
        nets.setdefault(kind, set()).add(node)
    assert nets[("net", "A")] == {"A", "A.n0", "inv_1.A"}
    assert nets[("net", "mid")] == {"inv_1.Y", "inv_0.A", "inv_0.A.t1"}
    assert nets[("net", "Y")] == {"Y", "Y.n0", "inv_0.Y"}
    assert nets[("supply", "VDD")] == {"VDD"}
    assert nets[("supply", "VSS")] == {"VSS"}
    assert nets[("internal", "a_1012_840")] == {"a_1012_840#", "a_1012_840.t0"}
    assert block.grouping.pin_nodes == {"A": ("PIN", "A"), "Y": ("PIN", "Y"), "inv_1.A": ("u1", "A"),
                                        "inv_1.Y": ("u1", "Y"), "inv_0.A": ("u2", "A"), "inv_0.Y": ("u2", "Y")}


@pytest.mark.parametrize("line, says", [
    ("C9 stray VSS 1f", "stray"),
    ("C9 inv_1.Q VSS 1f", "inv_1.Q"),
    ("C9 inv_7.A.t2 VSS 1f", "inv_7.A.t2"),
    ("C9 fill_0.A VSS 1f", "fill_0.A"),
])
def test_unplaceable_node_fails(tmp_path, line, says):
    spice = tiny_text("tiny.spice").replace(".ends", line + "\n.ends")
    with pytest.raises(ParasiticsError, match=re.escape(says)):
        tiny(tmp_path, spice=spice)


def test_resistor_between_nets_fails(tmp_path):
    spice = tiny_text("tiny.spice").replace(".ends", "R9 inv_1.A inv_1.Y 3\n.ends")
    with pytest.raises(ParasiticsError, match="R9"):
        tiny(tmp_path, spice=spice)


# unreadable input

@pytest.mark.parametrize("line", [
    "R9 A A.n0",
    "R9 A A.n0 ten",
    "C9 A VSS 1f $ note",
    "C9 A VSS",
    "X9 A Y VSS sg13_lv_nmos w=1u",
    "X9 A Y VSS VSS sg13_lv_nmos w=1u l",
    "L9 A Y 1n",
    ".include other.spice",
])
def test_garbled_spice_line_fails(tmp_path, line):
    spice = tiny_text("tiny.spice").replace(".ends", line + "\n.ends")
    with pytest.raises(ParasiticsError):
        tiny(tmp_path, spice=spice)


def test_spice_without_subcircuit_end_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="no complete subcircuit"):
        tiny(tmp_path, spice=tiny_text("tiny.spice").replace(".ends", ""))


@pytest.mark.parametrize("old, new", [
    ("- u1 inv + PLACED ( 1000 0 ) N ;", "- u1 inv ;"),
    ("- u1 inv + PLACED ( 1000 0 ) N ;", "- u1 inv + PLACED ( 1000 ) N ;"),
    ("( u2 A )", "( u2 A B )"),
    ("( u2 A )", "( u3 A )"),
    ("- A ( PIN A ) ( u1 A )", "- A ( PIN B ) ( u1 A )"),
    ("- mid ( u1 Y ) ( u2 A )", "- mid u1 Y ( u2 A )"),
    ("COMPONENTS 3 ;", "COMPONENTS 4 ;"),
    ("NETS 3 ;", "NETS 2 ;"),
    ("END NETS", ""),
])
def test_garbled_def_fails(tmp_path, old, new):
    text = tiny_text("tiny.def")
    assert old in text
    with pytest.raises(ParasiticsError):
        tiny(tmp_path, definition=text.replace(old, new))


@pytest.mark.parametrize("line", ["inv_2 1 2 3", "inv_2 1 2 x 4", "inv_2 3 2 1 4"])
def test_garbled_instance_line_fails(tmp_path, line):
    with pytest.raises(ParasiticsError):
        tiny(tmp_path, instances=tiny_text("instances.txt") + line + "\n")


@pytest.mark.parametrize("missing", ["def", "spice", "instances", "lef"])
def test_missing_file_fails(tmp_path, missing):
    paths = {"def": CASES / "tiny.def", "spice": CASES / "tiny.spice", "instances": CASES / "instances.txt",
             "lef": CASES / "tiny.lef"}
    paths[missing] = tmp_path / "absent"
    with pytest.raises(ParasiticsError, match="cannot read"):
        parasitics.load(paths["def"], paths["spice"], paths["instances"], [paths["lef"]])


def test_missing_variant_fails_the_command(tmp_path):
    for command in (["spef", "--out", tmp_path / "x.spef"], ["energy", "--address", "5"]):
        result = subprocess.run([sys.executable, "-m", "block.wldec.parasitics", command[0], "--variant", tmp_path,
                                 *command[1:]], capture_output=True, text=True, cwd=ROOT)
        assert result.returncode != 0
        assert "cannot read" in result.stderr


# matching

TWO_INVERTERS = """DESIGN pair ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 2 ;
{first}
{second}
END COMPONENTS
PINS 0 ;
END PINS
NETS 0 ;
END NETS
END DESIGN
"""
LEFT = "    - left inv + PLACED ( 1000 0 ) N ;"
RIGHT = "    - right inv + PLACED ( 3000 0 ) N ;"


@pytest.mark.parametrize("order", [(LEFT, RIGHT), (RIGHT, LEFT)])
@pytest.mark.parametrize("boxes, expected", [
    ({"inv_0": (0.76, -0.28, 3.24, 4.17), "inv_1": (2.76, -0.28, 5.24, 4.17)}, {"inv_0": "left", "inv_1": "right"}),
    ({"inv_1": (0.76, -0.28, 3.24, 4.17), "inv_0": (2.76, -0.28, 5.24, 4.17)}, {"inv_1": "left", "inv_0": "right"}),
])
def test_matcher_takes_the_nearer_component(tmp_path, order, boxes, expected):
    (tmp_path / "pair.def").write_text(TWO_INVERTERS.format(first=order[0], second=order[1]))
    design = parasitics.read_def(tmp_path / "pair.def")
    assert matching.match_instances(boxes, design, lef_reader.read_lef(TINY_LEF)) == expected


@pytest.mark.parametrize("boxes, says", [
    ({"inv_0": (0.76, -0.28, 3.24, 4.17), "inv_1": (1.06, -0.28, 3.54, 4.17)}, "both fall on left"),
    ({"inv_0": (0.76, -0.28, 3.24, 4.17), "inv_1": (3.96, -0.28, 6.44, 4.17)}, "no inv of the DEF within"),
    ({"inv_0": (0.76, -0.28, 3.24, 4.17)}, "no Magic instance: right"),
    ({"inv_0": (0.76, -0.28, 3.24, 4.17), "inv_1": (2.76, -0.28, 5.24, 4.17), "nand_0": (5, 0, 7, 4)}, "nand_0"),
])
def test_matcher_refuses_a_doubtful_match(tmp_path, boxes, says):
    (tmp_path / "pair.def").write_text(TWO_INVERTERS.format(first=LEFT, second=RIGHT))
    design = parasitics.read_def(tmp_path / "pair.def")
    with pytest.raises(ParasiticsError, match=says):
        matching.match_instances(boxes, design, lef_reader.read_lef(TINY_LEF))


# SPEF

def read_spef(text):
    """Total, summed *CAP and summed *RES of every D_NET, and the *CONN lines."""
    nets = {}
    for found in re.finditer(r"^\*D_NET (\S+) (\S+)\n\*CONN\n(.*?)\*CAP\n(.*?)\*RES\n(.*?)\*END$", text, re.M | re.S):
        caps = [line.split() for line in found.group(4).splitlines()]
        resistors = [line.split() for line in found.group(5).splitlines()]
        assert all(len(cap) in (3, 4) for cap in caps) and all(len(res) == 4 for res in resistors)
        nets[found.group(1)] = (float(found.group(2)), sum(float(cap[-1]) for cap in caps),
                                sum(float(res[-1]) for res in resistors), found.group(3).splitlines())
    return nets


def test_spef_keeps_the_extracted_totals(tmp_path):
    text = spef.write_spef(tiny(), tmp_path / "tiny.spef")
    assert "*C_UNIT 1 FF" in text and "*R_UNIT 1 OHM" in text
    nets = read_spef(text)
    assert set(nets) == {"A", "mid", "Y"}
    # caps in fF: A holds C0, C1, C5 (to an internal node, so ground); mid C2 (coupling) and C3; Y C2 and C6
    for net, cap, res in (("A", 2.0625, 30.5), ("mid", 2.25, 5), ("Y", 3.25, 150)):
        total, summed, resistance, _ = nets[net]
        assert total == pytest.approx(cap) and summed == pytest.approx(cap)
        assert resistance == pytest.approx(res)
    assert "2 inv_0.A Y.n0" not in text
    assert re.search(r"^\d+ u2:A Y:\d+ 0\.25$", text, re.M)
    assert re.search(r"^\d+ Y:\d+ u2:A 0\.25$", text, re.M)
    assert nets["mid"][3] == ["*I u1:Y O *D inv", "*I u2:A I *D inv"]
    assert nets["Y"][3] == ["*P Y O", "*I u2:Y O *D inv"]


def test_spef_into_a_missing_folder(tmp_path):
    out = tmp_path / "new" / "tiny.spef"
    text = spef.write_spef(tiny(), out)
    assert out.read_text() == text


def test_spef_that_cannot_be_written_fails(tmp_path):
    (tmp_path / "plain").write_text("")
    out = tmp_path / "plain" / "tiny.spef"
    with pytest.raises(ParasiticsError, match=re.escape(f"cannot write {out}")):
        spef.write_spef(tiny(), out)


def test_spef_refuses_a_pin_without_a_node(tmp_path):
    spice = tiny_text("tiny.spice").replace("inv_0.Y", "Y.n1")
    with pytest.raises(ParasiticsError, match="u2 Y has no node"):
        spef.write_spef(tiny(tmp_path, spice=spice), tmp_path / "tiny.spef")


def test_net_capacitance_adds_pins_and_port_load():
    block = tiny()
    liberty = {("inv", "A"): 3e-15}
    assert energy.net_capacitance(block, "mid", liberty, 0) == pytest.approx((2.25e-15, 3e-15))
    assert energy.net_capacitance(block, "Y", liberty, 100e-15) == pytest.approx((3.25e-15, 100e-15))
    with pytest.raises(ParasiticsError, match="no Liberty capacitance"):
        energy.net_capacitance(block, "A", {}, 0)


def test_sta_report_without_arrival_fails():
    report = (CASES / "sta_report.txt").read_text()
    assert access_sta.parse_report(report, 5) == {"delay_rise_ps": pytest.approx(581.8),
                                                  "delay_fall_ps": pytest.approx(696.5)}
    for cut in ("             0.6965   data arrival time\n", "Found 0 unannotated drivers.\n"):
        with pytest.raises(ParasiticsError):
            access_sta.parse_report(report.replace(cut, ""), 5)
    with pytest.raises(ParasiticsError):
        access_sta.parse_report(report.replace("v WL[5] (out)", "^ WL[5] (out)"), 5)
    with pytest.raises(ParasiticsError):
        access_sta.parse_report(report + "Warning: sta.tcl line 9, pin not found.\n", 5)


def test_sta_takes_the_transition_of_the_bench():
    assert access_sta.transition() == access.input_transition(access.SDC)
    assert access_sta.transition() == pytest.approx(100e-12)


# one access of the routed block against its simulation

VARIANT, CORNER, ADDRESS = "hfo", "typ_1p20V_25C", 5
ROUTED = ROOT / "build" / "wldec" / VARIANT
ACCESS = ROOT / "build" / "access"
RUN = ACCESS / VARIANT / CORNER / str(ADDRESS)


def simulated(address=ADDRESS):
    """The access run's figures; a missing run or figure fails, so make builds it first."""
    return access_report.read_run(ACCESS, VARIANT, CORNER, address)


@pytest.fixture(scope="module")
def routed():
    return parasitics.load_variant(ROUTED, parasitics.lef_files(ROOT))


# At address 3 the simulated fall is only 8 % slower than the rise, and OpenSTA's fall lies
# nearer the simulated rise, so the edge test cannot tell the edges apart there. It stays as a
# listed miss (plan:miss:access_sta_address_3).
@pytest.mark.parametrize("address", [
    ADDRESS,
    pytest.param(3, marks=pytest.mark.xfail(strict=True, reason="listed miss: edges 8 % apart at address 3")),
])
def test_sta_delays_match_the_access_simulation(routed, tmp_path, address):
    run = ACCESS / VARIANT / CORNER / str(address)
    sim = simulated(address)
    spef.write_spef(routed, tmp_path / "wldec.spef")
    sta = access_sta.run(ROUTED / "6_final.v", tmp_path / "wldec.spef", parasitics.liberty_files(ROOT, CORNER),
                         address, energy.wordline_load(run / "deck.sp", CORNER), tmp_path)
    # On the hfo variant OpenSTA runs 5 to 11 % under ngspice, most of it in our clkbuf and
    # invhs stages (the kit variants agree within 3 %), so the band is -15/+8 %. The word line
    # falls about 20 % slower than it rises (hfo_invhs_4 pulls down weakly), and each STA edge
    # must also lie nearer its own simulated edge than the other one, so a swapped edge fails.
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        mine, theirs = sta[f"delay_{edge}_ps"], sim[f"delay_{edge}_ps"]
        assert 0.85 <= mine / theirs <= 1.08, f"{edge}: STA {mine:.1f} ps, ngspice {theirs:.1f} ps"
        assert abs(mine - theirs) < abs(mine - sim[f"delay_{other}_ps"]), f"{edge}: nearer the {other} edge"
    assert sim["delay_fall_ps"] / sim["delay_rise_ps"] > 1.1, "the edges are too close to tell apart"


def test_spef_command_into_a_missing_folder(tmp_path):
    out = tmp_path / "new" / "wldec.spef"
    result = subprocess.run([sys.executable, "-m", "block.wldec.parasitics", "spef", "--variant", ROUTED,
                             "--out", out], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert out.read_text().startswith('*SPEF "IEEE 1481-1998"')


def test_spef_command_that_cannot_write_fails(tmp_path):
    (tmp_path / "plain").write_text("")
    out = tmp_path / "plain" / "wldec.spef"
    result = subprocess.run([sys.executable, "-m", "block.wldec.parasitics", "spef", "--variant", ROUTED,
                             "--out", out], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert f"parasitics: cannot write {out}" in result.stderr
    assert "Traceback" not in result.stderr


def test_energy_matches_the_switched_charge(routed):
    sim = simulated()
    liberty = liberty_reader.read_liberty_pins(parasitics.liberty_files(ROOT, CORNER))
    nets = energy.switched_nets(routed, ADDRESS, liberty, energy.wordline_load(RUN / "deck.sp", CORNER))
    assert list(nets) == ["en_1", f"sel_n{ADDRESS}", f"WL[{ADDRESS}]"]
    hand = energy.switched_energy(nets, energy.corner_vdd(CORNER)) * 1e15
    # The sum leaves out what the cells spend inside (the enable buffer's first stage, drain
    # junctions, the NAND stack, crossover current), which puts ngspice 21 to 35 % above it over
    # every variant and address. Both a factor of 2 and a missing word-line load fall outside.
    ratio = sim["energy_fj"] / hand
    assert 1.15 <= ratio <= 1.4, f"ngspice {sim['energy_fj']:.1f} fJ, C V^2 {hand:.1f} fJ"


def test_switched_energy_by_hand():
    # 10 fF of wire and 5 fF of pins on one net, 2 fF and 1 fF on another, at 1.2 V
    nets = {"a": (10e-15, 5e-15), "b": (2e-15, 1e-15)}
    assert energy.switched_energy(nets, 1.2) == pytest.approx(18e-15 * 1.44)


def test_unknown_corner_fails():
    assert energy.corner_vdd("slow_1p08V_25C") == pytest.approx(1.08)
    with pytest.raises(ParasiticsError, match="nokit_1p20V_25C"):
        energy.corner_vdd("nokit_1p20V_25C")


# word-line load of the access bench

BENCH = ROOT / "benches" / "access.sp"


def test_word_line_load_per_corner():
    typical = energy.wordline_load(BENCH, "typ_1p20V_25C")
    slow = energy.wordline_load(BENCH, "slow_1p08V_25C")
    stated = dict(re.findall(r"(?m)^\.param wl_load_(\w+)=([\d.]+)f$", BENCH.read_text()))
    assert (typical, slow) == (pytest.approx(float(stated["typ_1p20V_25C"]) * 1e-15),
                               pytest.approx(float(stated["slow_1p08V_25C"]) * 1e-15))
    assert typical != slow


@pytest.mark.parametrize("text, says", [
    (".param wl_load_typ_1p20V_25C=105f\n", "0 lines .param wl_load_slow_1p08V_25C"),
    (".param wl_load_slow_1p08V_25C=101f\n.param wl_load_slow_1p08V_25C=99f\n", "2 lines"),
    (".param wl_load_slow_1p08V_25C=101x\n", "not a number"),
])
def test_word_line_load_missing_twice_or_garbled_fails(tmp_path, text, says):
    (tmp_path / "deck.sp").write_text("title\n" + text)
    with pytest.raises(ParasiticsError, match=says):
        energy.wordline_load(tmp_path / "deck.sp", "slow_1p08V_25C")


def test_word_line_load_of_an_unknown_corner_fails():
    with pytest.raises(ParasiticsError, match="nokit_1p20V_25C"):
        energy.wordline_load(BENCH, "nokit_1p20V_25C")
