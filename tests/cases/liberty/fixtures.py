# Writes the stand-in characterisation tables under good/char: python3 tests/cases/liberty/fixtures.py
"""Made-up tables in the format of hfo char, for the Liberty and Verilog writers' tests.

The figures come from a plain RC sketch of each cell, not from a simulation. They only need
to be plausible and unequal where a test swaps two of them.
"""

import json
import math
import pathlib

HERE = pathlib.Path(__file__).resolve().parent

SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074]

CORNERS = {
    "typ_1p20V_25C": {"vdd": 1.2, "delay": 1.0, "leakage": 1.0},
    "slow_1p08V_25C": {"vdd": 1.08, "delay": 1.32, "leakage": 0.62},
}

# output, inverting, drive resistance (kohm), intrinsic delay (ns), input pF, leakage pW (low, high)
CELLS = {
    "hfo_inv_3": ("Y", True, 0.86, 0.008, 0.00846, (130.6, 247.2)),
    "hfo_invhs_4": ("Y", True, 0.58, 0.009, 0.01183, (201.4, 288.9)),
    "hfo_buf_6": ("X", False, 0.41, 0.052, 0.00412, (402.7, 351.3)),
    "hfo_clkbuf_6": ("X", False, 0.43, 0.057, 0.00451, (398.1, 361.5)),
}


def rounded(value):
    return float(f"{value:.6g}")


def loads(maximum):
    # geometric from 1 fF to the cell's largest load
    return [rounded(0.001 * (maximum / 0.001) ** (k / 7)) for k in range(8)]


def table(function, slews, loads_pf):
    return [[rounded(function(s, c)) for c in loads_pf] for s in slews]


def tables(cell, corner):
    output, inverting, resistance, intrinsic, capacitance, leakage = CELLS[cell]
    settings = CORNERS[corner]
    scale = settings["delay"]
    energy = (settings["vdd"] / 1.2) ** 2
    maximum = rounded(0.6 / resistance)
    load_index = loads(maximum)
    load_index[-1] = maximum
    # the buffers' output edge barely follows the input slew
    follow = 0.2 if inverting else 0.06

    def delay(skew, share):
        return lambda s, c: scale * (intrinsic + share * follow * s + skew * resistance * c * (1 + 0.08 * math.sqrt(s)))

    def transition(skew):
        return lambda s, c: scale * (0.010 + 0.4 * follow * s + 1.3 * skew * resistance * c)

    def rise_energy(s, c):
        return energy * (0.0018 / resistance + 0.02 * s / resistance + 0.0009 * c)

    def fall_energy(s, c):
        return energy * (0.0012 / resistance + 0.016 * s / resistance - 0.004 * c / maximum)

    return {
        "cell": cell,
        "corner": corner,
        "vdd": settings["vdd"],
        "temperature": 25.0,
        "input": "A",
        "output": output,
        "inverting": inverting,
        "max_transition_ns": SLEWS[-1],
        "max_capacitance_pf": maximum,
        "slew_index_ns": SLEWS,
        "load_index_pf": load_index,
        "cell_rise_ns": table(delay(1.12, 0.55), SLEWS, load_index),
        "cell_fall_ns": table(delay(0.91, 0.45), SLEWS, load_index),
        "rise_transition_ns": table(transition(1.12), SLEWS, load_index),
        "fall_transition_ns": table(transition(0.91), SLEWS, load_index),
        "rise_energy_pj": table(rise_energy, SLEWS, load_index),
        "fall_energy_pj": table(fall_energy, SLEWS, load_index),
        "input_capacitance_pf": {"rise": rounded(capacitance * 1.03), "fall": rounded(capacitance * 0.97)},
        "leakage_pw": {
            "low": rounded(leakage[0] * settings["leakage"]),
            "high": rounded(leakage[1] * settings["leakage"]),
        },
    }


def text(fields):
    # one table row a line
    lines = []
    for key, value in fields.items():
        if isinstance(value, list) and isinstance(value[0], list):
            rows = ",\n  ".join(json.dumps(row) for row in value)
            lines.append(f' "{key}": [\n  {rows}\n ]')
        else:
            lines.append(f" {json.dumps(key)}: {json.dumps(value)}")
    return "{\n" + ",\n".join(lines) + "\n}\n"


def main():
    for corner in CORNERS:
        for cell in CELLS:
            path = HERE / "good" / "char" / corner / cell / "tables.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text(tables(cell, corner)))


if __name__ == "__main__":
    main()
