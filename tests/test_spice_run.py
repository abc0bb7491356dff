import pathlib

import pytest

from benches import spice_run
from benches.spice_run import Corner, SpiceError, load_corners

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "hfo.limits.toml"


def written(tmp_path, text):
    path = tmp_path / "hfo.limits.toml"
    path.write_text(text)
    return path


def test_the_corners_are_those_of_the_limits_file():
    assert spice_run.LIMITS == LIMITS
    assert list(spice_run.CORNERS) == ["typ_1p20V_25C", "slow_1p08V_25C"]
    assert spice_run.CORNERS["typ_1p20V_25C"] == Corner("typ_1p20V_25C", "tt", 1.2, 25)
    assert spice_run.CORNERS["slow_1p08V_25C"] == Corner("slow_1p08V_25C", "ss", 1.08, 25)


def test_the_deck_takes_the_corner_of_the_file():
    deck = spice_run.compose("* title\nv1 a 0 1\n.end\n", spice_run.CORNERS["slow_1p08V_25C"], ".include cell.spice")
    lines = deck.splitlines()
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".temp 25" in lines
    assert lines[-2] == ".param vdd=1.08"


def test_a_missing_limits_file_fails(tmp_path):
    path = tmp_path / "nokit.limits.toml"
    with pytest.raises(SpiceError, match="cannot read the corners of .*nokit.limits.toml"):
        load_corners(path)


@pytest.mark.parametrize(
    "old, new, words",
    [
        ('vdd = 1.08', 'vdd = 1.08\nvdd = 1.2', "cannot read the corners"),
        ('[[corner]]', '[corner]', "cannot read the corners"),
        ('process = "ss"', 'process = "SS"', "process 'SS'"),
        ('process = "ss"', 'process = "ss"\nmodel = "mos"', "not exactly name, process, vdd and temp"),
        ('vdd = 1.08', 'vdd = "1.08"', "vdd '1.08', not a number"),
        ('vdd = 1.08', 'vdd = -1.08', "vdd -1.08, which must be positive"),
        ('vdd = 1.08', 'vdd = 0', "vdd 0, which must be positive"),
        ('temp = 25\n\n# skewed', 'temp = nan\n\n# skewed', "temp nan, not a number"),
        ('name = "slow_1p08V_25C"', 'name = "TYP_1p20V_25C"', "names corner TYP_1p20V_25C twice"),
        ('name = "slow_1p08V_25C"', 'name = "slow 1p08V"', "is not a word"),
    ],
)
def test_a_garbled_limits_file_fails(tmp_path, old, new, words):
    text = LIMITS.read_text()
    assert old in text
    path = written(tmp_path, text.replace(old, new, 1))
    with pytest.raises(SpiceError, match=words) as error:
        load_corners(path)
    assert str(path) in str(error.value)


def test_a_limits_file_without_corners_fails(tmp_path):
    text = LIMITS.read_text()
    body = text[text.index("# skewed"):]
    with pytest.raises(SpiceError, match="names no \\[\\[corner\\]\\]"):
        load_corners(written(tmp_path, 'kind = "cells"\n' + body))


def test_the_smallest_positive_vdd_passes(tmp_path):
    text = LIMITS.read_text().replace("vdd = 1.08", "vdd = 0.001", 1)
    assert load_corners(written(tmp_path, text))["slow_1p08V_25C"].vdd == 0.001
