import dataclasses
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from benches import access, access_report, spice_run, wordline_load
from block.wldec import wordline

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "access_runs"

TEMPLATE = access.DECK.read_text()
NETLIST = "build/wldec/hfo/extracted/wldec.spice"
TYP = spice_run.CORNERS["typ_1p20V_25C"]
SLOW = spice_run.CORNERS["slow_1p08V_25C"]
RAMP = 100e-12

LOG = """delay_rise          =  3.120000e-10 targ=  9.0e-10 trig=  5.8e-10
delay_fall          =  2.500000e-10 targ=  3.3e-09 trig=  3.08e-09
charge              =  -3.660000e-13 from=  2.5e-10 to=  5.5e-09
selected_high       =  1.199000e+00 at=  2.9e-09
selected_end        =  1.000000e-03
others_max          =  4.000000e-03 at=  1.7e-09
"""


# deck

def test_deck_fills_the_selected_line_and_address():
    text = access.deck(TEMPLATE, NETLIST, TYP, 5, RAMP)
    assert ".param a0=1 a1=0 a2=1" in text
    assert "let selected = v(wl5)" in text
    assert "v(wl5)" not in text.split("let others =")[1].splitlines()[0]
    assert "val=0.6 rise=1" in text
    assert "@" not in text


def test_deck_at_slow_takes_half_its_vdd():
    text = access.deck(TEMPLATE, NETLIST, SLOW, 0, RAMP)
    assert "val=0.54 fall=1" in text
    assert ".lib cornerMOSlv.lib mos_ss" in text


@pytest.mark.parametrize("address", [-1, 8])
def test_deck_refuses_an_address_outside_the_block(address):
    with pytest.raises(access.AccessError):
        access.deck(TEMPLATE, NETLIST, TYP, address, RAMP)


def test_deck_with_an_unknown_field_fails():
    with pytest.raises(access.AccessError, match="field"):
        access.deck(TEMPLATE + "* @LOAD@\n", NETLIST, TYP, 0, RAMP)


# input transition

def test_transition_of_the_block_sdc():
    assert access.input_transition(access.SDC) == pytest.approx(100e-12)


def test_deck_ramps_en_by_the_transition():
    text = access.deck(TEMPLATE, NETLIST, TYP, 0, access.input_transition(access.SDC))
    assert ".param ramp={1e-10/0.6}" in text


@pytest.mark.parametrize("old, new, says", [
    ("set_input_transition 0.1 [all_inputs]", "", "0 set_input_transition statements"),
    ("set_input_transition 0.1 [all_inputs]", "set_input_transition 0.1 [all_inputs]\nset_input_transition 0.2 [all_inputs]",
     "2 set_input_transition statements"),
    ("set_input_transition 0.1 [all_inputs]", "set_input_transition 0.1 [get_ports EN]", "unread"),
    ("set_input_transition 0.1 [all_inputs]", "set_input_transition 0.1x [all_inputs]", "not a number"),
    ("set_input_transition 0.1 [all_inputs]", "set_input_transition 0 [all_inputs]", "not a positive time"),
    ("set_input_transition 0.1 [all_inputs]", "set_input_transition -0.1 [all_inputs]", "not a positive time"),
    ("set_input_transition 0.1 [all_inputs]", "set_input_transition nan [all_inputs]", "not a positive time"),
])
def test_garbled_sdc_fails(tmp_path, old, new, says):
    text = access.SDC.read_text()
    assert old in text
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text(text.replace(old, new))
    with pytest.raises(access.AccessError, match=re.escape(str(sdc)) + ".*" + re.escape(says)):
        access.input_transition(sdc)


def test_missing_sdc_fails(tmp_path):
    with pytest.raises(access.AccessError, match=re.escape(str(tmp_path / "none.sdc")) + ": cannot read"):
        access.input_transition(tmp_path / "none.sdc")


# measures and figures

def test_figures_in_ps_and_fj():
    result = access.figures(access.measures(LOG), 1.2)
    assert result["delay_rise_ps"] == pytest.approx(312.0)
    assert result["delay_fall_ps"] == pytest.approx(250.0)
    # 0.366 pC from 1.2 V
    assert result["energy_fj"] == pytest.approx(439.2)


def test_missing_measure_fails():
    with pytest.raises(access.AccessError, match="others_max"):
        access.measures(LOG.replace("others_max", "other_max"))


def test_repeated_measure_fails():
    with pytest.raises(access.AccessError, match="charge stands 2 times"):
        access.measures(LOG + "charge              =  -1.000000e-13\n")


def test_garbled_measure_fails():
    with pytest.raises(access.AccessError, match="not a number"):
        access.measures(LOG.replace("3.120000e-10", "3.12x-10"))


@pytest.mark.parametrize("name, value, says", [
    ("selected_high", "1.07", "reaches only"),
    ("selected_end", "0.13", "still at"),
    ("others_max", "0.13", "other word lines"),
])
def test_wrong_word_line_behaviour_fails(name, value, says):
    found = access.measures(LOG)
    found[name] = float(value)
    with pytest.raises(access.AccessError, match=says):
        access.figures(found, 1.2)


def test_just_inside_the_margin_passes():
    found = access.measures(LOG)
    found.update(selected_high=1.081, selected_end=0.119, others_max=0.119)
    access.figures(found, 1.2)


def with_measure(name, value):
    return re.sub(rf"(?m)^({name}\s*=\s*)\S+", lambda found: found.group(1) + value, LOG)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
@pytest.mark.parametrize("name", access.MEASURES)
def test_measure_that_is_not_finite_fails(name, value):
    log = with_measure(name, value)
    assert log != LOG
    with pytest.raises(access.AccessError, match=f"{name} is not a finite number"):
        access.measures(log)


@pytest.mark.parametrize("name", access.MEASURES)
def test_figures_refuse_a_nan(name):
    found = access.measures(LOG)
    found[name] = float("nan")
    with pytest.raises(access.AccessError, match=f"{name} is not a finite number"):
        access.figures(found, 1.2)


def test_others_just_below_zero_fail():
    found = access.measures(LOG)
    found["others_max"] = -0.0011
    with pytest.raises(access.AccessError, match="below 0 V"):
        access.figures(found, 1.2)
    found["others_max"] = -0.0009
    access.figures(found, 1.2)


def test_bad_measure_fails_the_run_naming_its_log(tmp_path, monkeypatch):
    netlist = tmp_path / "wldec.spice"
    netlist.write_text("* stands in for the extraction\n")
    out = tmp_path / "run"
    monkeypatch.setattr(access.spice_run, "run", lambda deck, folder: with_measure("others_max", "nan"))
    monkeypatch.setattr(sys, "argv", ["access.py", "--netlist", str(netlist), "--variant", "hfo",
                                      "--corner", "typ_1p20V_25C", "--address", "0", "--out", str(out)])
    with pytest.raises(SystemExit) as failed:
        access.main()
    assert f"{out / 'run.log'}: others_max is not a finite number" in str(failed.value.code)
    assert not (out / "access.txt").exists()


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "benches.access", "--netlist", str(tmp_path / "none.spice"), "--variant", "hfo",
         "--corner", "typ_1p20V_25C", "--address", "0", "--out", str(tmp_path / "run")],
        capture_output=True, text=True, cwd=ROOT,
    )
    assert result.returncode != 0
    assert "no extracted netlist" in result.stderr


# report

def runs_with(delays):
    return {address: {"delay_rise_ps": rise, "delay_fall_ps": fall, "energy_fj": 100.0} for address, (rise, fall) in delays.items()}


@pytest.mark.parametrize("delays, rise, fall", [
    ({0: (300.0, 200.0), 1: (310.0, 190.0)}, 1, 0),
    ({0: (310.0, 190.0), 1: (300.0, 200.0)}, 0, 1),
])
def test_slowest_access_in_both_orders(delays, rise, fall):
    runs = runs_with(delays)
    assert access_report.slowest(runs, "delay_rise_ps")[0] == rise
    assert access_report.slowest(runs, "delay_fall_ps")[0] == fall


def test_mean_of_two_accesses():
    assert access_report.mean(runs_with({0: (300.0, 200.0), 1: (310.0, 190.0)}), "delay_rise_ps") == pytest.approx(305.0)


def report(folder, *options):
    return subprocess.run(
        [sys.executable, "-m", "benches.access_report", "--runs", str(folder), "--variants", "hfo",
         "--corners", "typ_1p20V_25C", "--addresses", "2", *options],
        capture_output=True, text=True, cwd=ROOT,
    )


def test_report_of_two_accesses():
    result = report(CASES / "pass")
    assert result.returncode == 0, result.stderr
    assert re.search(r"^mean\s+305\.0\s+195\.0\s+420\.0$", result.stdout, re.M)
    assert "slowest hfo: rise at address 1 (310.0 ps), fall at address 0 (200.0 ps)" in result.stdout
    assert "decap" not in result.stdout


@pytest.mark.parametrize("case, says", [("missing", "No such file"), ("garbled", "is not a number"), ("short", "no energy_fj")])
def test_report_with_a_bad_run_fails(case, says):
    result = report(CASES / case)
    assert result.returncode != 0
    assert says in result.stderr


# one run replaced by a file of tests/cases/access_runs/single, each of hfo at typ_1p20V_25C, address 0
SINGLE = [
    ("nan_delay", "delay_rise_ps is not a finite number: nan"),
    ("inf_energy", "energy_fj is not a finite number: inf"),
    ("negative_delay", "delay_fall_ps is not positive: -5.0"),
    ("negative_energy", "energy_fj is not positive: -400.0"),
    ("zero_delay", "delay_rise_ps is not positive: 0.00"),
    ("repeated", ":8: delay_rise_ps a second time"),
    ("unknown", ":8: unknown line 'energy_pj 0.4'"),
    ("no_corner", ": no corner"),
    ("other_variant", "variant kit_low in a run folder of variant hfo"),
    ("other_corner", "corner slow_1p08V_25C in a run folder of corner typ_1p20V_25C"),
    ("other_address", "address 1 in a run folder of address 0"),
]


def with_single(tmp_path, source, case):
    folder = tmp_path / source.name
    shutil.copytree(source, folder)
    run = folder / "hfo" / "typ_1p20V_25C" / "0" / "access.txt"
    shutil.copy(CASES / "single" / f"{case}.txt", run)
    return folder, run


@pytest.mark.parametrize("case, says", SINGLE)
def test_report_with_a_corrupt_run_fails(tmp_path, case, says):
    runs, run = with_single(tmp_path, CASES / "pass", case)
    result = report(runs)
    assert result.returncode != 0
    assert f"access report: {run}" in result.stderr
    assert says in result.stderr
    assert "Traceback" not in result.stderr


def test_report_takes_a_delay_just_above_zero(tmp_path):
    runs, _ = with_single(tmp_path, CASES / "pass", "smallest_delay")
    result = report(runs)
    assert result.returncode == 0, result.stderr
    assert re.search(r"^0\s+0\.0\s+200\.0\s+400\.0$", result.stdout, re.M)


def test_read_result_names_the_run_it_expects():
    run = CASES / "pass" / "hfo" / "typ_1p20V_25C" / "1" / "access.txt"
    assert access_report.read_result(run, "hfo", "typ_1p20V_25C", 1)["energy_fj"] == pytest.approx(440.0)
    for variant, corner, address in (("kit_low", "typ_1p20V_25C", 1), ("hfo", "nokit_1p20V_25C", 1),
                                     ("hfo", "typ_1p20V_25C", 0)):
        with pytest.raises(access_report.ReportError, match="in a run folder of"):
            access_report.read_result(run, variant, corner, address)


# decap and fill cells

def test_decap_table():
    plain = report(CASES / "pass")
    result = report(CASES / "pass", "--decaps", str(CASES / "decaps"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith(plain.stdout)
    table = result.stdout[len(plain.stdout):].splitlines()
    assert table == [
        "corner typ_1p20V_25C, address 0: without and with ORFS's decap and fill cells",
        "hfo                without     with  change %",
        "delay rise (ps)      300.0    330.0     +10.0",
        "delay fall (ps)      200.0    190.0      -5.0",
        "energy (fJ)          400.0    420.0      +5.0",
        "",
    ]


def test_change_in_percent():
    assert access_report.change(300.0, 330.0) == pytest.approx(10.0)
    assert access_report.change(330.0, 300.0) == pytest.approx(-100 / 11)


@pytest.mark.parametrize("case, says", SINGLE)
def test_corrupt_decap_run_fails(tmp_path, case, says):
    decaps, run = with_single(tmp_path, CASES / "decaps", case)
    result = report(CASES / "pass", "--decaps", str(decaps))
    assert result.returncode != 0
    assert f"access report: {run}" in result.stderr
    assert says in result.stderr


def test_missing_decap_run_fails(tmp_path):
    result = report(CASES / "pass", "--decaps", str(tmp_path))
    assert result.returncode != 0
    assert f"{tmp_path / 'hfo' / 'typ_1p20V_25C' / '0' / 'access.txt'}: No such file" in result.stderr


# word-line load

FACTS = ROOT / "tests" / "cases" / "wldec" / "wordline.toml"


def stated_load(corner):
    found = re.findall(rf"(?m)^\.param wl_load_{corner}=([\d.]+)f$", (BENCHES / "access.sp").read_text())
    assert len(found) == 1, f"access.sp states {len(found)} word-line loads at {corner}"
    return float(found[0])


@pytest.mark.parametrize("corner", sorted(spice_run.CORNERS))
def test_stated_word_line_load_is_the_bench_figure(tmp_path, corner):
    deck = wordline_load.deck(wordline_load.DECK.read_text(), wordline.read(FACTS), spice_run.CORNERS[corner])
    measured = wordline_load.load(spice_run.run(deck, tmp_path / "run"))
    assert stated_load(corner) == pytest.approx(measured, rel=0.02)


def test_word_line_load_by_hand():
    # toxo 2.2404 nm and lov 29.4 nm from the kit's sg13_lv_nmos parameters; threshold taken as 0.4 V
    cox = 3.9 * 8.854e-12 / 2.2404e-9 * 1e3  # fF per um2
    width, length, overlap, vdd, threshold = 0.3, 0.13, 0.0294, 1.2, 0.4
    overlaps = 2 * width * overlap * cox
    # the stored-0 device forms a saturated channel (2/3 of the gate charge) above threshold
    channel = 2 / 3 * width * length * cox * (vdd - threshold) / vdd
    by_hand = 128 * (overlaps + channel) + 128 * overlaps
    assert stated_load("typ_1p20V_25C") == pytest.approx(by_hand, rel=0.25)


def test_deck_takes_the_load_of_its_corner():
    assert ".param wl_load={wl_load_slow_1p08V_25C}" in access.deck(TEMPLATE, NETLIST, SLOW, 0, RAMP)
    assert ".param wl_load={wl_load_typ_1p20V_25C}" in access.deck(TEMPLATE, NETLIST, TYP, 0, RAMP)


def test_word_line_load_deck_of_the_facts():
    facts = wordline.read(FACTS)
    text = wordline_load.deck(wordline_load.DECK.read_text(), facts, SLOW)
    assert "xzero bit line 0 0 sg13_lv_nmos w=0.3u l=0.13u m=128" in text
    assert "xone bit line bit 0 sg13_lv_nmos w=0.3u l=0.13u m=128" in text
    assert ".lib cornerMOSlv.lib mos_ss" in text and text.rstrip().endswith(".param vdd=1.08\n.end")


@pytest.mark.parametrize("gates, says", [(1, "1 word-line gates"), (3, "3 word-line gates")])
def test_word_line_load_deck_needs_two_gates(gates, says):
    facts = wordline.read(FACTS)
    facts = dataclasses.replace(facts, gates=(facts.gates * 2)[:gates])
    with pytest.raises(wordline_load.LoadError, match=says):
        wordline_load.deck(wordline_load.DECK.read_text(), facts, TYP)


def test_word_line_load_deck_refuses_another_model():
    facts = wordline.read(FACTS)
    other = dataclasses.replace(facts.gates[1], model="sg13_hv_nmos")
    with pytest.raises(wordline_load.LoadError, match="sg13_hv_nmos"):
        wordline_load.deck(wordline_load.DECK.read_text(), dataclasses.replace(facts, gates=(facts.gates[0], other)), TYP)


@pytest.mark.parametrize("log, says", [
    ("", "0 load_ff figures"),
    ("load_ff = 1.0e+02\nload_ff = 1.0e+02\n", "2 load_ff figures"),
    ("tran1.load_ff = 1.0x+02\n", "not a number"),
    ("load_ff = -1.0e+02\n", "not positive"),
])
def test_bad_word_line_load_log_fails(log, says):
    with pytest.raises(wordline_load.LoadError, match=says):
        wordline_load.load(log)


def test_word_line_load_log():
    assert wordline_load.load("tran1.load_ff = 1.013737e+02\n") == pytest.approx(101.3737)
