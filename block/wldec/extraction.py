"""Magic's flat extraction of the block: its SPICE subcircuit and the box of each instance."""

import dataclasses
import re

from block.wldec.reading import ParasiticsError, read_text, value_of


@dataclasses.dataclass
class Extraction:
    name: str
    ports: list
    devices: list
    resistors: list
    capacitors: list

    def nodes(self):
        found = set(self.ports)
        for _, terminals, _ in self.devices:
            found.update(terminals)
        for _, first, second, _ in self.resistors:
            found.update((first, second))
        for _, first, second, _, _ in self.capacitors:
            found.update((first, second))
        return found


def read_extraction(path):
    lines = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise ParasiticsError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line))

    circuit, devices, resistors, capacitors = None, [], [], []
    closed = False
    for number, line in lines:
        where = f"{path}:{number}"
        comment = line.split("$", 1)
        tokens = comment[0].split()
        word = tokens[0].lower()
        if closed and word != ".end":
            raise ParasiticsError(f"{where}: line after .ends: {line.strip()}")
        if word == ".subckt":
            if circuit is not None:
                raise ParasiticsError(f"{where}: a second subcircuit")
            if len(tokens) < 2:
                raise ParasiticsError(f"{where}: subcircuit without a name")
            circuit = (tokens[1], tokens[2:])
        elif circuit is None:
            raise ParasiticsError(f"{where}: line outside a subcircuit: {line.strip()}")
        elif word == ".ends":
            closed = True
        elif word == ".end":
            continue
        elif word.startswith("x"):
            if len(tokens) < 6 or any("=" in token for token in tokens[1:6]):
                raise ParasiticsError(f"{where}: device line unread: {line.strip()}")
            if not all(re.match(r"^\w+=\S+$", token) for token in tokens[6:]):
                raise ParasiticsError(f"{where}: device parameters unread: {line.strip()}")
            devices.append((tokens[0], tuple(tokens[1:5]), tokens[5]))
        elif word.startswith("r"):
            if len(tokens) != 4 or len(comment) > 1:
                raise ParasiticsError(f"{where}: resistor line unread: {line.strip()}")
            resistors.append((tokens[0], tokens[1], tokens[2], value_of(tokens[3], where)))
        elif word.startswith("c"):
            floating = len(comment) > 1 and comment[1].strip() == "**FLOATING"
            if len(tokens) != 4 or (len(comment) > 1 and not floating):
                raise ParasiticsError(f"{where}: capacitor line unread: {line.strip()}")
            capacitors.append((tokens[0], tokens[1], tokens[2], value_of(tokens[3], where), floating))
        else:
            raise ParasiticsError(f"{where}: line unread: {line.strip()}")
    if circuit is None or not closed:
        raise ParasiticsError(f"{path}: no complete subcircuit")
    return Extraction(circuit[0], circuit[1], devices, resistors, capacitors)


def read_instances(path):
    boxes = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != 5:
            raise ParasiticsError(f"{path}:{number}: instance line unread: {line.strip()}")
        x1, y1, x2, y2 = (value_of(token, f"{path}:{number}") for token in tokens[1:])
        if x2 <= x1 or y2 <= y1:
            raise ParasiticsError(f"{path}:{number}: empty box for {tokens[0]}")
        if tokens[0] in boxes:
            raise ParasiticsError(f"{path}:{number}: {tokens[0]} twice")
        boxes[tokens[0]] = (x1, y1, x2, y2)
    if not boxes:
        raise ParasiticsError(f"{path}: no instances")
    return boxes
