import pathlib
import re

import pytest

from benches import driver_waveform, spice_run
from benches.driver_waveform import WaveformError

ROOT = pathlib.Path(__file__).resolve().parents[1]
TABLE = ROOT / "char" / "driver_waveform.toml"
LOG = ROOT / "tests" / "cases" / "driver_waveform" / "run.out"


def test_the_committed_table_is_the_reduction_of_the_recorded_run():
    assert TABLE.read_text() == driver_waveform.table_text(LOG.read_text())


def test_the_deck_measures_every_share_of_both_edges_of_each_capture():
    deck = driver_waveform.deck(driver_waveform.DECK.read_text(), "nokit_inv_1.spice", spice_run.CORNERS["typ_1p20V_25C"])
    shares = len(driver_waveform.SHARES)
    assert len(re.findall(r"(?m)^meas tran ", deck)) == 3 * 2 * (shares + 1)
    assert "meas tran middle_rise_00 when v(middle)=0.0012 rise=last from=20n to=$&middle_rise_middle" in deck
    assert "meas tran heavy_fall_30 when v(heavy)=0.0012 fall=1 from=$&heavy_fall_middle" in deck
    assert "@" not in deck.replace("$&", "")


def test_a_missing_measure_fails():
    log = re.sub(r"(?m)^heavy_fall_07 .*\n", "", LOG.read_text())
    with pytest.raises(WaveformError, match="0 lines of heavy_fall_07"):
        driver_waveform.reduce(log)


def test_a_repeated_measure_fails():
    log = LOG.read_text() + "light_rise_12       =  4.0e-08\n"
    with pytest.raises(WaveformError, match="2 lines of light_rise_12"):
        driver_waveform.reduce(log)


def test_a_garbled_measure_fails():
    log = re.sub(r"(?m)^(middle_rise_05\s*=\s*)\S+", r"\g<1>4.0x-08", LOG.read_text())
    with pytest.raises(WaveformError, match="middle_rise_05 is not a number: 4.0x-08"):
        driver_waveform.reduce(log)
    log = re.sub(r"(?m)^(middle_rise_05\s*=\s*)\S+", r"\g<1>nan", LOG.read_text())
    with pytest.raises(WaveformError, match="middle_rise_05 is not a finite time"):
        driver_waveform.reduce(log)


def test_an_edge_that_turns_back_fails():
    times = [float(index) for index in range(len(driver_waveform.SHARES))]
    assert driver_waveform.normalised(times, "an edge")[driver_waveform.UPPER] == 1.0
    times[20] = times[19]
    with pytest.raises(WaveformError, match="an edge reaches 0.75 of the swing at 19 s, not after 19 s"):
        driver_waveform.normalised(times, "an edge")
    with pytest.raises(WaveformError, match="3 crossings"):
        driver_waveform.normalised([1.0, 2.0, 3.0], "an edge")


def test_the_spread_is_the_greatest_difference_in_either_order():
    assert driver_waveform.spread([[0.0, 1.0, 2.0], [0.1, 1.0, 2.3]]) == pytest.approx(0.3)
    assert driver_waveform.spread([[0.1, 1.0, 2.3], [0.0, 1.0, 2.0]]) == pytest.approx(0.3)
    assert driver_waveform.spread([[0.0, 1.0], [0.2, 1.0], [-0.1, 1.0]]) == pytest.approx(0.3)
    with pytest.raises(WaveformError, match="1 captures"):
        driver_waveform.spread([[0.0, 1.0]])
