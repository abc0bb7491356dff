"""Reads the figures that a bench prints, and the crossings of a written waveform."""

import math
import re

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class FigureError(ValueError):
    pass


def figure(log, name):
    """The value printed as "name = number". Missing, garbled or two unequal values raise."""
    line = re.compile(rf"(?im)^\s*{re.escape(name)}\s*=(.*)$")
    values = []
    for match in line.finditer(log):
        words = match[1].split()
        if not words or not NUMBER.fullmatch(words[0]):
            raise FigureError(f"{name} is printed without a number: {match[0].strip()}")
        values.append(float(words[0]))
    if not values:
        raise FigureError(f"{name} is not printed")
    if any(not math.isfinite(value) for value in values):
        raise FigureError(f"{name} is not finite: {values}")
    if any(value != values[0] for value in values):
        raise FigureError(f"{name} is printed with unequal values {values}")
    return values[0]


def read_columns(text, count):
    """Rows of numbers as wrdata writes them. A short, long or garbled row raises."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != count or not all(NUMBER.fullmatch(word) for word in words):
            raise FigureError(f"line {number} is not {count} numbers: {line.strip()}")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise FigureError("fewer than two rows of data")
    return rows


def crossing(xs, ys, level, direction):
    """The first x where y passes level in the direction "rise" or "fall", by linear interpolation."""
    if direction not in ("rise", "fall"):
        raise FigureError(f"direction {direction!r} is neither rise nor fall")
    if len(xs) != len(ys) or len(xs) < 2:
        raise FigureError("x and y differ in length or hold fewer than two points")
    sign = 1 if direction == "rise" else -1
    for index in range(1, len(xs)):
        before, after = sign * (ys[index - 1] - level), sign * (ys[index] - level)
        if before < 0 <= after:
            share = -before / (after - before)
            return xs[index - 1] + share * (xs[index] - xs[index - 1])
    raise FigureError(f"y never passes {level:g} in a {direction}")


def mismatch(rise, fall):
    """|rise - fall| over their mean. Both must be positive finite numbers."""
    for name, value in (("rise", rise), ("fall", fall)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FigureError(f"{name} is not a number: {value!r}")
        if not math.isfinite(value) or value <= 0:
            raise FigureError(f"{name} is not a positive finite number: {value!r}")
    return abs(rise - fall) / ((rise + fall) / 2)
