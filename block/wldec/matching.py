"""Magic instances matched to the DEF components they were extracted from."""

import math
import re

from block.wldec.reading import ParasiticsError

# A Magic box reaches past the cell's LEF outline (NWell), and unevenly top and bottom, so
# its centre sits a little off the DEF one. Same-cell neighbours are at least a cell apart.
MATCH_DISTANCE = 0.5


def outline(component, macro):
    if component.orientation in ("E", "W", "FE", "FW"):
        return component.x, component.y, component.x + macro.height, component.y + macro.width
    return component.x, component.y, component.x + macro.width, component.y + macro.height


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def magic_cell(name):
    found = re.match(r"^(.+)_\d+$", name)
    if not found:
        raise ParasiticsError(f"Magic instance {name} is not <cell>_<n>")
    return found.group(1)


def match_instances(boxes, design, macros, distance=MATCH_DISTANCE):
    """DEF component of every Magic instance of a cell with signal pins."""
    for component in design.components.values():
        if component.cell not in macros:
            raise ParasiticsError(f"no LEF macro for {component.cell} ({component.name})")
    candidates = {}
    for component in design.components.values():
        if macros[component.cell].signal_pins():
            candidates.setdefault(component.cell, []).append(
                (component.name, centre(outline(component, macros[component.cell]))))

    matches, taken = {}, {}
    for instance, box in sorted(boxes.items()):
        if instance.startswith("VIA_"):
            continue
        cell = magic_cell(instance)
        if cell not in macros:
            raise ParasiticsError(f"no LEF macro for Magic instance {instance}")
        if not macros[cell].signal_pins():
            continue
        x, y = centre(box)
        ranked = sorted((math.hypot(x - cx, y - cy), name) for name, (cx, cy) in candidates.get(cell, []))
        if not ranked or ranked[0][0] > distance:
            raise ParasiticsError(f"Magic instance {instance} has no {cell} of the DEF within {distance} um")
        name = ranked[0][1]
        if name in taken:
            raise ParasiticsError(f"Magic instances {taken[name]} and {instance} both fall on {name}")
        matches[instance], taken[name] = name, instance
    left = sorted(name for names in candidates.values() for name, _ in names if name not in taken)
    if left:
        raise ParasiticsError(f"DEF components with no Magic instance: {', '.join(left)}")
    return matches
