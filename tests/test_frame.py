import json
import pathlib

import pytest

from benches.sizing import frame

ROOT = pathlib.Path(__file__).resolve().parent.parent


def built_frame():
    # make builds the models before the tests run; a missing one fails here
    meta = json.loads((ROOT / "build" / "models" / "hfo_inv_3.meta.json").read_text())
    return meta["frame"], meta["rules"]


def test_limits_are_the_generators():
    built, rules = built_frame()
    assert frame.PMOS_FINGER_MAX == built["pmos_ceiling"] - built["pmos_floor"]
    assert frame.NMOS_FINGER_MAX == built["nmos_ceiling"] - built["nmos_floor"]
    assert frame.FINGER_MIN == max(rules["cnt_a"] + 2 * rules["cnt_c"], rules["act_a"])
    assert frame.FINGER_GRID == rules["grid"]


@pytest.mark.parametrize("total, widest, most, count", [
    (1240, frame.PMOS_FINGER_MAX, 4, 1),
    (1245, frame.PMOS_FINGER_MAX, 1, None),
    (1245, frame.PMOS_FINGER_MAX, 4, 3),
    (4960, frame.PMOS_FINGER_MAX, 4, 4),
    (4980, frame.PMOS_FINGER_MAX, 4, None),
    (300, frame.NMOS_FINGER_MAX, 4, 1),
    (295, frame.NMOS_FINGER_MAX, 4, None),
    (1920, frame.NMOS_FINGER_MAX, 1, None),
    (1920, frame.NMOS_FINGER_MAX, 2, 2),
    (None, frame.NMOS_FINGER_MAX, 4, None),
    (True, frame.NMOS_FINGER_MAX, 4, None),
    (0.6, frame.NMOS_FINGER_MAX, 4, None),
])
def test_fewest_fingers(total, widest, most, count):
    assert frame.fewest_fingers(total, widest, most) == count
