"""Input capacitance of cell pins from Liberty files."""

import re

from block.wldec.reading import SCALE, ParasiticsError, read_text


def read_liberty_pins(paths):
    """Input capacitance in F of every cell pin that states one."""
    found = {}
    for path in paths:
        text = read_text(path)
        unit = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*(\w+)\s*\)", text)
        if not unit:
            raise ParasiticsError(f"{path}: no capacitive_load_unit")
        scale = float(unit.group(1)) * SCALE[unit.group(2).lower()[0]]
        for cell in re.finditer(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text, re.M):
            body = braced(text, cell.end(), path)
            for pin in re.finditer(r"^\s*pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body, re.M):
                pin_body = braced(body, pin.end(), path)
                nested = pin_body
                while "{" in nested:
                    nested = re.sub(r"\{[^{}]*\}", "", nested)
                value = re.search(r"^\s*capacitance\s*:\s*([\d.eE+-]+)\s*;", nested, re.M)
                if value:
                    found[(cell.group(1), pin.group(1))] = float(value.group(1)) * scale
    return found


def braced(text, start, path, error=ParasiticsError):
    """The text of a Liberty group from just past its opening brace to its closing one."""
    depth = 1
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index]
    raise error(f"{path}: unbalanced braces")
