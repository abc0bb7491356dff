"""Word-line facts of the kit's SRAM bit cell as block/wldec/bitcell.py writes them, and the template's row."""

import dataclasses
import math
import tomllib
from pathlib import Path

KIT = "ihp-sg13g2"

# facts file layout
KEYS = {"bit_cells", "bit_cell_width", "wordline_length", "gate_count", "gate"}
GATE_KEYS = {"name", "model", "width", "length"}


class FactsError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Gate:
    name: str
    model: str
    width: float
    length: float


@dataclasses.dataclass(frozen=True)
class Wordline:
    bit_cells: int
    bit_cell_width: float
    length: float
    gates: tuple

    @property
    def gate_count(self):
        return self.bit_cells * len(self.gates)


def nanometres(microns):
    return round(microns * 1000)


def microns(nanometres):
    """Nanometres as a micron figure without trailing zeros, e.g. 381780 as 381.78."""
    whole, part = divmod(nanometres, 1000)
    return f"{whole}.{part:03d}".rstrip("0").rstrip(".")


def measured(bit_cells, bit_cell_width, gates):
    """Facts of a word line of bit_cells cells; its length is taken to the nanometre."""
    length = nanometres(bit_cells * bit_cell_width) / 1000
    return Wordline(bit_cells, bit_cell_width, length, tuple(gates))


def text_of(facts, source):
    lines = [
        f"# written by block/wldec/bitcell.py from {source}; lengths in um",
        f"bit_cells = {facts.bit_cells}",
        f"bit_cell_width = {facts.bit_cell_width!r}",
        f"wordline_length = {facts.length!r}",
        f"gate_count = {facts.gate_count}",
    ]
    for gate in facts.gates:
        lines += ["", "[[gate]]", f'name = "{gate.name}"', f'model = "{gate.model}"',
                  f"width = {gate.width!r}", f"length = {gate.length!r}"]
    return "\n".join(lines) + "\n"


def positive(table, key, where, whole=False):
    value = table.get(key)
    if value is None:
        raise FactsError(f"{where}: no {key}")
    kind = int if whole else (int, float)
    if isinstance(value, bool) or not isinstance(value, kind) or not math.isfinite(value) or value <= 0:
        raise FactsError(f"{where}: {key} = {value!r} is not a positive {'whole ' if whole else ''}number")
    return value


def read(path):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise FactsError(f"{path}: {error}")
    unknown = sorted(set(table) - KEYS)
    if unknown:
        raise FactsError(f"{path}: unknown keys {', '.join(unknown)}")

    bit_cells = positive(table, "bit_cells", path, whole=True)
    width = float(positive(table, "bit_cell_width", path))
    length = float(positive(table, "wordline_length", path))
    count = positive(table, "gate_count", path, whole=True)

    gates = []
    rows = table.get("gate")
    if not isinstance(rows, list) or not rows:
        raise FactsError(f"{path}: no [[gate]] table")
    for index, row in enumerate(rows):
        where = f"{path}: gate {index + 1}"
        if not isinstance(row, dict) or set(row) != GATE_KEYS:
            raise FactsError(f"{where}: needs exactly {', '.join(sorted(GATE_KEYS))}")
        for key in ("name", "model"):
            if not isinstance(row[key], str) or not row[key]:
                raise FactsError(f"{where}: {key} is not a name")
        gates.append(Gate(row["name"], row["model"], float(positive(row, "width", where)),
                          float(positive(row, "length", where))))

    facts = Wordline(bit_cells, width, length, tuple(gates))
    if nanometres(length) != nanometres(bit_cells * width):
        raise FactsError(f"{path}: wordline_length {length} um is not {bit_cells} bit cells of {width} um")
    if count != facts.gate_count:
        raise FactsError(f"{path}: gate_count {count} is not {bit_cells} bit cells of {len(gates)} gates")
    return facts


def row(template):
    """Site width and row height of the template in nm."""
    try:
        table = tomllib.loads(Path(template).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise FactsError(f"{template}: {error}")
    if table.get("kit") != KIT:
        raise FactsError(f"{template}: kit {table.get('kit')!r} is not {KIT}")
    section = table.get("row")
    if not isinstance(section, dict):
        raise FactsError(f"{template}: no [row] section")
    return (positive(section, "site_width", f"{template} [row]", whole=True),
            positive(section, "row_height", f"{template} [row]", whole=True))
