import pathlib
import re

import pytest

from benches import inbetween_figures as figures
from benches import spice_run
from benches.inbetween_figures import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "inbetween.sp"
RECORDED = ROOT / "tests" / "cases" / "inbetween" / "measures.txt"
LIBERTY = ROOT / "lib" / "hfo_stdcell_typ_1p20V_25C.lib"
NETLISTS = ["hfo_inv_3", "hfo_buf_6", "hfo_clkbuf_6", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_buf_4", "sg13g2_buf_8"]
DEVICES = ("inv3", "kinv2", "kinv4", "buf6", "clk6", "kbuf4", "kbuf8")
INVERTERS = ("inv3", "kinv2", "kinv4")


# made-up measures

def synthetic(rise=None, fall=None, energy=None, vdd=1.2):
    """Measures as the deck writes them: every device 100 ps on both edges and 10 fJ a toggle unless given."""
    rise, fall, energy = rise or {}, fall or {}, energy or {}
    input_rise, input_fall, load = 1e-9, 6e-9, 90e-15
    lines = [f"inbetween_vdd = {vdd}", f"input_rise_at = {input_rise}", f"input_fall_at = {input_fall}"]
    for device in DEVICES:
        rises_first = device not in INVERTERS
        rise_at = (input_rise if rises_first else input_fall) + rise.get(device, 100e-12)
        fall_at = (input_fall if rises_first else input_rise) + fall.get(device, 100e-12)
        charge = energy.get(device, 10e-15) / vdd
        load_charge = load * vdd
        # the edge that charges the load draws that charge from VDD as well
        first, second = (charge + load_charge, charge) if rises_first else (charge, charge + load_charge)
        first_load, second_load = (load_charge, -load_charge) if rises_first else (-load_charge, load_charge)
        lines += [
            f"{device}_rise_at = {rise_at}",
            f"{device}_fall_at = {fall_at}",
            f"{device}_first_charge = {-first} from= 5.0e-10 to= 5.5e-09",
            f"{device}_second_charge = {-second} from= 5.5e-09 to= 1.05e-08",
            f"{device}_first_load = {first_load} from= 5.0e-10 to= 5.5e-09",
            f"{device}_second_load = {second_load} from= 5.5e-09 to= 1.05e-08",
            f"{device}_low_leak = 0 from= 1.0e-10 to= 9.0e-10",
            f"{device}_high_leak = 0 from= 4.9e-09 to= 5.9e-09",
        ]
    return "\n".join(lines) + "\n"


def printed(text):
    return figures.figures(figures.read_measures(text))


def test_equal_devices_give_ratios_of_one():
    result = printed(synthetic())
    for cell in figures.CELLS:
        assert result[f"{cell}_delay_ratio"] == pytest.approx(1.0)
        assert result[f"{cell}_energy_ratio"] == pytest.approx(1.0)
    assert result["hfo_buf_6_energy_fj"] == pytest.approx(10.0)


@pytest.mark.parametrize("ours, passes", [(99.9e-12, True), (100.1e-12, False)])
def test_delay_ratio_either_side_of_one(ours, passes):
    ratio = printed(synthetic(rise={"buf6": ours}, fall={"buf6": ours}))["hfo_buf_6_delay_ratio"]
    assert (ratio <= 1.0) == passes, ratio


@pytest.mark.parametrize("ours, passes", [(8.49e-15, True), (8.51e-15, False)])
def test_energy_ratio_either_side_of_limit(ours, passes):
    ratio = printed(synthetic(energy={"inv3": ours}))["hfo_inv_3_energy_ratio"]
    assert (ratio <= 0.85) == passes, ratio


def test_energy_ratio_uses_the_larger_neighbour():
    result = printed(synthetic(energy={"kbuf4": 5e-15, "kbuf8": 20e-15}))
    assert result["hfo_clkbuf_6_energy_ratio"] == pytest.approx(0.5)


def test_delay_ratio_uses_the_smaller_neighbour():
    result = printed(synthetic(rise={"kinv2": 200e-12, "kinv4": 50e-12}, fall={"kinv2": 200e-12, "kinv4": 50e-12}))
    assert result["hfo_inv_3_delay_ratio"] == pytest.approx(0.5)


# slower edge, both orders, ours and the neighbour's

@pytest.mark.parametrize("rise, fall", [(120e-12, 80e-12), (80e-12, 120e-12)])
def test_our_slower_edge_counts(rise, fall):
    assert printed(synthetic(rise={"inv3": rise}, fall={"inv3": fall}))["hfo_inv_3_delay_ratio"] == pytest.approx(1.2)


@pytest.mark.parametrize("rise, fall", [(150e-12, 60e-12), (60e-12, 150e-12)])
def test_neighbour_slower_edge_counts(rise, fall):
    result = printed(synthetic(rise={"kbuf4": rise}, fall={"kbuf4": fall}))
    assert result["hfo_buf_6_delay_ratio"] == pytest.approx(100 / 150)


def test_each_edge_is_timed_from_its_own_input_edge():
    result = printed(synthetic(rise={"inv3": 70e-12}, fall={"inv3": 130e-12}))
    assert result["hfo_inv_3_rise_delay_ps"] == pytest.approx(70)
    assert result["hfo_inv_3_fall_delay_ps"] == pytest.approx(130)


def test_leakage_is_left_out():
    text = synthetic()
    leaking = text.replace("buf6_low_leak = 0", "buf6_low_leak = -1e-6").replace("buf6_high_leak = 0", "buf6_high_leak = -1e-6")
    # 1 uA over both 5 ns windows, drawn on top of the switching charge
    for order in ("first", "second"):
        match = re.search(rf"buf6_{order}_charge = (\S+)", leaking)
        leaking = leaking.replace(match[0], f"buf6_{order}_charge = {float(match[1]) - 5e-15}")
    assert printed(leaking)["hfo_buf_6_energy_fj"] == pytest.approx(10.0)


# missing or garbled output

def test_missing_measures_file_fails(tmp_path, capsys):
    assert figures.main([str(tmp_path)]) == 1
    assert "measures.txt" in capsys.readouterr().err


def test_missing_measure_fails():
    text = "\n".join(line for line in synthetic().splitlines() if not line.startswith("kbuf8_fall_at"))
    with pytest.raises(MeasureError, match="kbuf8_fall_at"):
        printed(text)


@pytest.mark.parametrize("garbled", ["buf6_rise_at = failed", "buf6_rise_at =", "buf6_rise_at = nan", "buf6_rise_at 1.2e-9"])
def test_garbled_measure_fails(garbled):
    text = re.sub(r"(?m)^buf6_rise_at = .*$", garbled, synthetic())
    with pytest.raises(MeasureError):
        printed(text)


def test_repeated_measure_fails():
    text = synthetic()
    with pytest.raises(MeasureError, match="twice"):
        printed(text + text.splitlines()[5] + "\n")


def test_window_without_an_output_edge_fails():
    text = re.sub(r"(?m)^(buf6_rise_at) = .*$", r"\1 = 5.7e-9", synthetic())
    with pytest.raises(MeasureError, match="crossings"):
        printed(text)


def test_main_prints_every_figure_once(tmp_path, capsys):
    (tmp_path / "measures.txt").write_text(synthetic())
    assert figures.main([str(tmp_path)]) == 0
    names = re.findall(r"(?m)^(\w+) = \S+$", capsys.readouterr().out)
    assert len(names) == len(set(names)) == 6 + 3 * 7


def test_recorded_run_reads():
    result = printed(RECORDED.read_text())
    assert 0.5 < result["hfo_buf_6_delay_ratio"] < 1.5


# the bench against our typical Liberty

def liberty_table(text, cell, name):
    body = text.split(f"cell ({cell})", 1)[1].split("\n    cell (", 1)[0]
    match = re.search(rf"{name} \(\w+\) \{{\s*index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);\s*values \((.*?)\);", body, re.S)
    if not match:
        raise AssertionError(f"no {name} table for {cell}")
    slews = [float(word) for word in match[1].split(",")]
    loads = [float(word) for word in match[2].split(",")]
    rows = [[float(word) for word in row.split(",")] for row in re.findall(r"\"([^\"]*)\"", match[3])]
    return slews, loads, rows


def interpolate(table, slew, load):
    slews, loads, rows = table

    def bracket(index, point):
        assert index[0] <= point <= index[-1], (point, index)
        low = max(position for position in range(len(index) - 1) if index[position] <= point)
        return low, (point - index[low]) / (index[low + 1] - index[low])

    row, across = bracket(slews, slew)
    column, along = bracket(loads, load)
    near = rows[row][column] + along * (rows[row][column + 1] - rows[row][column])
    far = rows[row + 1][column] + along * (rows[row + 1][column + 1] - rows[row + 1][column])
    return near + across * (far - near)


@pytest.fixture(scope="module")
def typical_run(tmp_path_factory):
    paths = [ROOT / "build" / "extracted" / f"{name}.spice" for name in NETLISTS]
    missing = [str(path) for path in paths if not path.is_file()]
    assert not missing, f"extract first (make): {missing}"
    folder = tmp_path_factory.mktemp("inbetween")
    cells = "\n".join(f".include {path}" for path in paths)
    spice_run.run(spice_run.compose(BENCH.read_text(), spice_run.CORNERS["typ_1p20V_25C"], cells), folder)
    return figures.read_measures((folder / "measures.txt").read_text())


@pytest.mark.xfail(strict=True, reason="listed miss: the bench keeps the 50 ps ramp of its locked rows, while the Liberty is "
                   "characterised behind the driver waveform; at 50 ps and 45 fF hfo_inv_3 rises in 71.70 ps on the bench "
                   "against 77.31 ps in the Liberty (7.3 %), and falls in 63.06 against 70.88 ps")
def test_inv_3_ratios_agree_with_liberty(typical_run):
    text = LIBERTY.read_text()
    slew, load = 0.05, 0.045
    rise = interpolate(liberty_table(text, "hfo_inv_3", "cell_rise"), slew, load) * 1e-9
    fall = interpolate(liberty_table(text, "hfo_inv_3", "cell_fall"), slew, load) * 1e-9
    energy = (interpolate(liberty_table(text, "hfo_inv_3", "rise_power"), slew, load)
              + interpolate(liberty_table(text, "hfo_inv_3", "fall_power"), slew, load)) / 2 * 1e-12

    bench = figures.figures(typical_run)
    delays = figures.edge_delays(typical_run, "inv3")
    delay_ratio = max(rise, fall) / figures.slower_delay(typical_run, "kinv2")
    energy_ratio = energy / figures.toggle_energy(typical_run, "kinv4")
    print(f"hfo_inv_3 rise {delays['rise'] * 1e12:.2f} / {rise * 1e12:.2f} ps, fall {delays['fall'] * 1e12:.2f} / "
          f"{fall * 1e12:.2f} ps (bench / Liberty)")
    print(f"hfo_inv_3 delay ratio {bench['hfo_inv_3_delay_ratio']:.4f} / {delay_ratio:.4f}, "
          f"energy ratio {bench['hfo_inv_3_energy_ratio']:.4f} / {energy_ratio:.4f} (bench / Liberty)")

    # the edges differ by more than a tenth, so a swap fails here
    assert abs(delays["rise"] / rise - 1) <= 0.03
    assert abs(delays["fall"] / fall - 1) <= 0.03
    assert abs(bench["hfo_inv_3_delay_ratio"] / delay_ratio - 1) <= 0.03
    assert abs(bench["hfo_inv_3_energy_ratio"] / energy_ratio - 1) <= 0.05
