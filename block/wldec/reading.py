"""Numbers, files and the error of the block's parasitics readers."""

import re
from pathlib import Path

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.I)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

SUPPLY_USES = ("POWER", "GROUND")


class ParasiticsError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ParasiticsError(f"cannot read {path}: {error.strerror}")


def value_of(token, where):
    found = NUMBER.match(token)
    if not found:
        raise ParasiticsError(f"{where}: not a number: {token}")
    return float(found.group(1)) * SCALE[found.group(2).lower() if found.group(2) else None]
