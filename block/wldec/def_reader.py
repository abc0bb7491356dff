"""DEF of a routed block: its components, pins and nets, and the routing of each net."""

import dataclasses
import re

ORIENTATIONS = r"N|S|E|W|FN|FS|FE|FW"


class DefError(Exception):
    pass


@dataclasses.dataclass
class Component:
    name: str
    cell: str
    x: float
    y: float
    orientation: str


@dataclasses.dataclass
class Design:
    name: str
    components: dict
    pins: dict
    nets: dict
    special: set
    routing: dict


def def_name(token):
    return token.replace("\\", "")


def scale_of(text):
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not units:
        raise DefError("no UNITS DISTANCE MICRONS")
    return int(units.group(1))


def check_end(text):
    # a DEF cut short may still hold a whole NETS section
    end = re.search(r"^\s*END\s+DESIGN\s*$", text, re.M)
    if not end:
        raise DefError("no END DESIGN")
    if text[end.end():].strip():
        raise DefError("text after END DESIGN")


def section(text, name):
    found = re.search(rf"^\s*{name}\s+(\d+)\s*;(.*?)^\s*END\s+{name}\b", text, re.M | re.S)
    if not found:
        raise DefError(f"no {name} section")
    statements = [statement.strip() for statement in found.group(2).split(";")]
    statements = [statement for statement in statements if statement]
    for statement in statements:
        if not statement.startswith("-"):
            raise DefError(f"{name} statement unread: {statement[:80]}")
    return int(found.group(1)), statements


def check_count(name, stated, held):
    if held != stated:
        raise DefError(f"{name} states {stated} {name.lower()}, the section holds {held}")


# routing

def segment(piece, scale):
    """Layer, wire length in um and vias of one routing statement."""
    piece = re.split(r"\+\s*(?:USE|SHAPE|WEIGHT|SOURCE|PROPERTY)\b", piece)[0]
    tokens = re.findall(r"\([^)]*\)|RECT|VIRTUAL|MASK\s+\d+|\S+", piece)
    if not tokens:
        raise DefError("routing statement without a layer")
    layer = tokens[0]
    vias = []
    length, last, after = 0, None, None
    for token in tokens[1:]:
        if token.startswith("("):
            values = token.strip("()").split()
            # a patch rectangle is relative to the last point and adds no wire
            if after == "RECT":
                if len(values) != 4:
                    raise DefError(f"bad rectangle {token}")
                after = None
                continue
            if len(values) < 2:
                raise DefError(f"bad point {token}")
            if last is None and "*" in values[:2]:
                raise DefError(f"'*' with no point before it on {layer}")
            try:
                x = last[0] if values[0] == "*" else int(values[0])
                y = last[1] if values[1] == "*" else int(values[1])
            except ValueError:
                raise DefError(f"bad point {token}")
            # no wire runs to a virtual point
            if last is not None and after != "VIRTUAL":
                length += abs(x - last[0]) + abs(y - last[1])
            last, after = (x, y), None
        elif token in ("RECT", "VIRTUAL"):
            after = token
        elif not token.startswith("MASK") and re.match(r"^\d+$", token) is None:
            vias.append(token)
    if after:
        raise DefError(f"{after} with nothing after it on {layer}")
    length /= scale
    return layer, length, vias


# nets

def net_of(statement, scale):
    """Name, connections and routing segments of one NETS statement."""
    head = statement.split("+", 1)[0]
    name = head.split()[1] if len(head.split()) > 1 else None
    body = head[head.index(name) + len(name):] if name else ""
    groups = re.findall(r"\(([^()]*)\)", body)
    rest = re.sub(r"\([^()]*\)", "", body).strip()
    if not name or rest:
        raise DefError(f"net unread: {statement[:80]}")
    connections = []
    for group in groups:
        words = group.split()
        if len(words) != 2:
            raise DefError(f"net {name}: connection unread: ({group})")
        connections.append((def_name(words[0]), def_name(words[1])))
    if not connections:
        raise DefError(f"net {name} connects nothing")
    routing = re.split(r"\+\s*(?:ROUTED|FIXED|COVER|NOSHIELD)\s+|\bNEW\s+", statement)[1:]
    try:
        segments = [segment(piece, scale) for piece in routing]
    except DefError as error:
        raise DefError(f"net {name}: {error}")
    return def_name(name), connections, segments


def nets_of(text, scale):
    count, statements = section(text, "NETS")
    nets, routing = {}, {}
    for statement in statements:
        name, connections, segments = net_of(statement, scale)
        if name in nets:
            raise DefError(f"net {name} is stated twice")
        nets[name], routing[name] = connections, segments
    check_count("NETS", count, len(nets))
    return nets, routing


def read_routing(text):
    """Routing segments of every net by name, from a DEF that may hold no more than its nets."""
    scale = scale_of(text)
    check_end(text)
    return nets_of(text, scale)[1]


# whole design

def components_of(text, scale):
    count, statements = section(text, "COMPONENTS")
    components = {}
    for statement in statements:
        found = re.match(
            rf"^-\s+(\S+)\s+(\S+)\s.*?\+\s*(?:PLACED|FIXED|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+({ORIENTATIONS})\b",
            statement, re.S)
        if not found:
            raise DefError(f"component unread or unplaced: {statement[:80]}")
        name = def_name(found.group(1))
        if name in components:
            raise DefError(f"component {name} is stated twice")
        components[name] = Component(name, found.group(2), int(found.group(3)) / scale,
                                     int(found.group(4)) / scale, found.group(5))
    check_count("COMPONENTS", count, len(components))
    return components


def pins_of(text):
    count, statements = section(text, "PINS")
    pins = {}
    for statement in statements:
        found = re.match(r"^-\s+(\S+)\s+\+\s*NET\s+(\S+)", statement)
        direction = re.search(r"\+\s*DIRECTION\s+(\w+)", statement)
        if not found or not direction:
            raise DefError(f"pin unread: {statement[:80]}")
        use = re.search(r"\+\s*USE\s+(\w+)", statement)
        name = def_name(found.group(1))
        if name in pins:
            raise DefError(f"pin {name} is stated twice")
        pins[name] = (direction.group(1).upper(), use.group(1).upper() if use else "SIGNAL")
    check_count("PINS", count, len(pins))
    return pins


def read(text):
    """The whole design, every net naming only components and pins that the DEF places."""
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    if not design:
        raise DefError("no DESIGN")
    scale = scale_of(text)
    check_end(text)
    components = components_of(text, scale)
    pins = pins_of(text)

    special = set()
    if re.search(r"^\s*SPECIALNETS\b", text, re.M):
        _, statements = section(text, "SPECIALNETS")
        for statement in statements:
            if len(statement.split()) < 2:
                raise DefError(f"SPECIALNETS statement unread: {statement[:80]}")
        special = {def_name(statement.split()[1]) for statement in statements}

    nets, routing = nets_of(text, scale)
    for name, connections in nets.items():
        for instance, pin in connections:
            if instance == "PIN":
                if pin not in pins:
                    raise DefError(f"net {name} names no pin {pin}")
            elif instance not in components:
                raise DefError(f"net {name} names no component {instance}")
    return Design(design.group(1), components, pins, nets, special, routing)
