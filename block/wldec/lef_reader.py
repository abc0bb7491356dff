"""LEF macros: size and the direction and use of each pin."""

import dataclasses
import re

from block.wldec.reading import SUPPLY_USES, ParasiticsError, read_text, value_of


@dataclasses.dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: dict

    def signal_pins(self):
        return {pin: direction for pin, (direction, use) in self.pins.items() if use not in SUPPLY_USES}


def read_lef(paths):
    macros = {}
    for path in paths:
        text = read_text(path)
        found = list(re.finditer(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.M | re.S))
        if not found:
            raise ParasiticsError(f"{path}: no MACRO")
        for macro in found:
            name, body = macro.group(1), macro.group(2)
            size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
            if not size:
                raise ParasiticsError(f"{path}: {name} has no SIZE")
            pins = {}
            for pin in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", body, re.M | re.S):
                direction = re.search(r"^\s*DIRECTION\s+(\w+)", pin.group(2), re.M)
                use = re.search(r"^\s*USE\s+(\w+)", pin.group(2), re.M)
                if not direction:
                    raise ParasiticsError(f"{path}: {name} pin {pin.group(1)} has no DIRECTION")
                pins[pin.group(1)] = (direction.group(1).upper(), use.group(1).upper() if use else "SIGNAL")
            macros[name] = Macro(name, value_of(size.group(1), path), value_of(size.group(2), path), pins)
    return macros
