"""Runs a bench on the schematic at one corner, as signoff does, in a folder of its own."""

import argparse
import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib


class SpiceError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


LIMITS = pathlib.Path(__file__).resolve().parents[1] / "signoff" / "hfo.limits.toml"


def load_corners(path):
    """The [[corner]] entries of a limits file by name, in its order."""
    try:
        limits = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the corners of {path}: {error}") from error
    entries = limits.get("corner")
    if not isinstance(entries, list) or not entries:
        raise SpiceError(f"{path} names no [[corner]]")
    corners = {}
    for entry in entries:
        if not isinstance(entry, dict) or sorted(entry) != ["name", "process", "temp", "vdd"]:
            raise SpiceError(f"{path}: a [[corner]] holds {entry}, not exactly name, process, vdd and temp")
        name, process, vdd, temp = entry["name"], entry["process"], entry["vdd"], entry["temp"]
        if not (isinstance(name, str) and re.fullmatch(r"\w+", name, re.ASCII)):
            raise SpiceError(f"{path}: corner name {name!r} is not a word of letters, digits and underscores")
        if not (isinstance(process, str) and re.fullmatch(r"[a-z]+", process)):
            raise SpiceError(f"{path}: corner {name} has process {process!r}, not a kit process such as tt or ss")
        for key, value in (("vdd", vdd), ("temp", temp)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SpiceError(f"{path}: corner {name} has {key} {value!r}, not a number")
        if vdd <= 0:
            raise SpiceError(f"{path}: corner {name} has vdd {vdd}, which must be positive")
        if name.lower() in (known.lower() for known in corners):
            raise SpiceError(f"{path} names corner {name} twice")
        corners[name] = Corner(name, process, float(vdd), temp)
    return corners


CORNERS = load_corners(LIMITS)

KIT_MODELS = re.compile(r"(?i)^\.lib\s+\S*corner(MOS[lh]v|RES|CAP|HBT|DIO)\.lib\b")
ERRORS = re.compile(
    r"(?im)^\s*(error\b|fatal\b)|failed!|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"could not find|no such vector|no such command|unable to open|undefined parameter|"
    r"^warning: .*(not found|ignored)"
)
DEVICE = re.compile(r"(?i)^M(\S+)(\s+\S+){4}\s+(sg13_lv_[np]mos)(\s.*)?$")


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    folder = pathlib.Path(root, "ihp-sg13g2", "libs.tech", "ngspice")
    if not (folder / ".spiceinit").is_file():
        raise SpiceError(f"no ihp-sg13g2 .spiceinit under PDK_ROOT={root}")
    return folder


def spice_subcircuit(cdl):
    """The kit's MOS models are subcircuits in ngspice, so a CDL M line becomes an X line."""
    lines, inside, devices = [], False, 0
    for line in cdl.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif inside and word and word[0] == "m":
            if not DEVICE.match(line.strip()):
                raise SpiceError(f"unread device line in the CDL: {line.strip()}")
            line, devices = "X" + line.strip()[1:], devices + 1
        elif inside and word and not word.startswith("*"):
            raise SpiceError(f"unread line in the CDL: {line.strip()}")
        lines.append(line)
    if not devices or inside:
        raise SpiceError("the CDL holds no complete subcircuit with devices")
    return "\n".join(lines) + "\n"


def compose(deck, corner, cells):
    """The deck with its title first, then models, temperature and cells, and the corner's vdd last, which wins."""
    lines = deck.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise SpiceError("the deck has no title line")
    body = [line for line in lines[1:] if not KIT_MODELS.match(line.strip()) and line.strip().lower() != ".end"]
    header = [
        f".lib cornerMOSlv.lib mos_{corner.process}",
        ".option seed=1",
        f".temp {corner.temp}",
        cells,
    ]
    return "\n".join([lines[0], *header, *body, f".param vdd={corner.vdd}", ".end", ""])


def run(deck, folder):
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if any(folder.iterdir()):
        raise SpiceError(f"{folder} is not empty, and a bench may append to its files")
    shutil.copy(kit_folder() / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL
    )
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)

    # errors and failed measures
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    if found := ERRORS.search(log):
        line = log[log.rfind("\n", 0, found.start()) + 1 :].split("\n")[0].strip()
        raise SpiceError(f"ngspice: {line}; see {folder / 'run.log'}")
    return log


# the cells of benches/skew.sp
SKEW_CELLS = ("hfo_invhs_4", "hfo_clkbuf_6")


def bench_for(deck, cell, cells):
    """The deck with its shared blocks and the named cell's own: blocks headed by another cell's name are dropped."""
    blocks = re.split(r"\n\s*\n", deck)
    others = [name for name in cells if name != cell]
    if cell not in cells:
        raise SpiceError(f"{cell} is not one of the bench's cells {cells}")
    heads = [(block.strip().splitlines() or [""])[0].strip() for block in blocks]
    kept = [block for block, head in zip(blocks, heads) if head not in [f"* {name}" for name in others]]
    if not any(block.strip().startswith(f"* {cell}") for block in kept):
        raise SpiceError(f"the bench has no block headed * {cell}")
    return "\n\n".join(kept)


def control_lines(deck):
    match = re.search(r"(?ms)^\.control\s*$(.*?)^\.endc\s*$", deck)
    if not match:
        raise SpiceError("the bench has no .control block")
    return [line for line in match[1].splitlines() if line.strip() and not line.startswith("set num_threads")]


def sweep_deck(bench, points, defaults):
    """The bench once per point in one ngspice run: alterparam and reset between points, which echo their index."""
    control = control_lines(bench)
    steps = ["set num_threads=1"]
    for index, values in enumerate(points):
        steps += [f"alterparam {key}={value}" for key, value in values.items()]
        steps += ["reset", f"echo point {index}", *control, "destroy all"]
    title, rest = bench.split("\n", 1)
    rest = re.sub(r"(?ms)^\.control\s*$.*?^\.endc\s*$", lambda _: "\n".join([".control", *steps, ".endc"]), rest)
    return "\n".join([title, ".param " + " ".join(f"{key}={value}" for key, value in defaults.items()), rest])


def split_points(log, count):
    """The log of a sweep deck, one piece for each point in order."""
    parts = re.split(r"(?m)^point (\d+)\s*$", log)
    indices = [int(index) for index in parts[1::2]]
    if indices != list(range(count)):
        raise SpiceError(f"the run printed points {indices[:5]} for {count} points")
    return parts[2::2]


def main():
    parser = argparse.ArgumentParser(description="run a bench with extracted netlists at one corner")
    parser.add_argument("--deck", required=True)
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--out", required=True)
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args()
    try:
        missing = [name for name in args.netlists if not pathlib.Path(name).is_file()]
        if missing:
            raise SpiceError(f"no netlist {' '.join(missing)}")
        cells = "\n".join(".include " + os.path.relpath(name, args.out) for name in args.netlists)
        run(compose(pathlib.Path(args.deck).read_text(), CORNERS[args.corner], cells), args.out)
    except (SpiceError, OSError) as error:
        sys.exit(f"{args.deck}: {error}")


if __name__ == "__main__":
    main()
