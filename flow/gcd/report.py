# Side-by-side summary of the gcd runs of make gcd

import argparse
import collections
import json
import math
import re
import sys
from pathlib import Path

STAGE = Path("ihp-sg13g2") / "gcd" / "base"
REPAIR_LOGS = ("2_1_floorplan.log", "3_3_place_gp.log", "3_4_place_resized.log", "4_1_cts.log", "5_1_grt.log")
REQUIRED_REPAIRS = {
    "3_4_place_resized.log": {"repair_design"},
    "4_1_cts.log": {"repair_timing"},
    "5_1_grt.log": {"repair_design", "repair_timing"},
}
FINISH_METRICS = {
    "area": "finish__design__instance__area__stdcell",
    "internal": "finish__power__internal__total",
    "switching": "finish__power__switching__total",
    "leakage": "finish__power__leakage__total",
    "total": "finish__power__total",
    "slack": "finish__timing__setup__ws",
    "tns": "finish__timing__setup__tns",
    "skew_setup": "finish__clock__skew__setup",
    "skew_hold": "finish__clock__skew__hold",
}
POWERS = ("internal", "switching", "leakage", "total")
ROUTE_METRIC = "detailedroute__route__drc_errors"

# OpenROAD writes each metric to six significant digits, so the power parts may miss their
# total by half a unit in the sixth digit of each.
METRIC_DIGITS = 6

RUN_NAME = re.compile(r"(hfo|kit)_(cts|buf4)_(\d+)p(\d\d)")
BUF4_LIST = ["sg13g2_buf_4"]
OUR_PREFIX = "hfo_"
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1", "tri"}
IDENTIFIER = r"(\\\S+|[A-Za-z_][\w$]*)"


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text()


def metrics(path, keys):
    try:
        data = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    values = {}
    for name, key in keys.items():
        value = data.get(key) if isinstance(data, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"{path}: no number for {key}")
        values[name] = value
    return values


def metric_rounding(value):
    if value == 0:
        return 0.0
    return 0.5 * 10 ** (math.floor(math.log10(abs(value))) - METRIC_DIGITS + 1)


def check_finish(run, path):
    for name, key in FINISH_METRICS.items():
        if not math.isfinite(run[name]):
            raise ReportError(f"{path}: {key} is {run[name]}, not a finite number")
    for name in POWERS:
        if math.copysign(1.0, run[name]) < 0:
            raise ReportError(f"{path}: {FINISH_METRICS[name]} is negative ({run[name]!r} W)")

    parts = run["internal"] + run["switching"] + run["leakage"]
    allowed = sum(metric_rounding(run[name]) for name in POWERS)
    if abs(parts - run["total"]) > allowed:
        raise ReportError(f"{path}: internal, switching and leakage power add up to {parts!r} W, not to "
                          f"finish__power__total {run['total']!r} W within its rounding of {allowed:.3g} W")


def violation_count(value, path):
    if not isinstance(value, int) or value < 0:
        raise ReportError(f"{path}: {ROUTE_METRIC} is {value!r}, not a count")
    return value


def instance_kind(name):
    for prefix, kind in (("clkbuf_", "clock buffer"), ("clkload", "clock load")):
        if name.startswith(prefix):
            return kind
    return "cell"


def flat_instances(text, path):
    """Leaf cells of the netlist, counted through every level of hierarchy by cell and by kind.

    CTS names its buffers clkbuf_* and its dummy loads clkload*.
    """
    modules = {}
    current = None
    statement = ""
    for line in text.splitlines():
        statement = f"{statement} {line.strip()}" if statement else line.strip()
        if not statement.endswith(";") and not statement.startswith("endmodule"):
            continue
        words = statement.split()
        statement = ""
        if words[0] == "module":
            name = re.match(r"module\s+" + IDENTIFIER, " ".join(words))
            current = modules.setdefault(name.group(1), collections.Counter())
        elif words[0] == "endmodule":
            current = None
        elif words[0] not in KEYWORDS and current is not None:
            found = re.match(IDENTIFIER + r"\s+" + IDENTIFIER + r"\s*\(", " ".join(words))
            if found is None:
                raise ReportError(f"{path}: unreadable statement {' '.join(words)[:60]}")
            current[(found.group(1), instance_kind(found.group(2)))] += 1
    if current is not None or statement:
        raise ReportError(f"{path}: netlist ends inside a module")
    used = {master for counts in modules.values() for master, _ in counts}
    tops = [name for name in modules if name not in used]
    if len(tops) != 1:
        raise ReportError(f"{path}: {len(tops)} top modules")

    def flatten(name, seen):
        if name in seen:
            raise ReportError(f"{path}: module {name} instantiates itself")
        cells = collections.Counter()
        for (master, kind), count in modules[name].items():
            if master in modules:
                for leaf, number in flatten(master, seen | {name}).items():
                    cells[leaf] += count * number
            else:
                cells[(master, kind)] += count
        return cells

    cells = flatten(tops[0], set())
    if not cells:
        raise ReportError(f"{path}: no cell instances")
    return cells


def of_kind(cells, kinds):
    counts = collections.Counter()
    for (master, kind), count in cells.items():
        if kind in kinds:
            counts[master] += count
    return counts


def clock_period(text, path):
    periods = re.findall(r"^create_clock\s.*-period\s+([0-9.]+)", text, re.M)
    if len(periods) != 1:
        raise ReportError(f"{path}: {len(periods)} create_clock periods")
    return float(periods[0])


def abc_period(text, path):
    if not re.fullmatch(r"\s*[0-9]+(\.[0-9]+)?\s*", text):
        raise ReportError(f"{path}: no clock period")
    return float(text)


def cts_buffer_list(text, path):
    """The clock buffers CTS says it will use."""
    found = re.search(r"CTS-0052\] The following clock buffers will be used for CTS:\n((?:[ \t]+\S+\n)+)", text)
    if found is None:
        raise ReportError(f"{path}: no CTS buffer list")
    return found.group(1).split()


def cts_option_list(text, path):
    """The -buf_list given to clock_tree_synthesis, or None without one."""
    commands = re.findall(r"^clock_tree_synthesis\b.*$", text, re.M)
    if len(commands) != 1:
        raise ReportError(f"{path}: {len(commands)} clock_tree_synthesis commands")
    if "-buf_list" not in commands[0].split():
        return None
    found = re.search(r"\s-buf_list\s+(\{[^{}]*\}|[^\s{}]+)", commands[0])
    if found is None:
        raise ReportError(f"{path}: unreadable -buf_list in {commands[0]}")
    return found.group(1).strip("{}").split()


def liberty_files(text, path):
    files = []
    for line in re.findall(r"^read_liberty\b.*$", text, re.M):
        found = re.fullmatch(r"read_liberty\s+(?:-\S+\s+)*([^\s-]\S*)\s*", line)
        if found is None:
            raise ReportError(f"{path}: unreadable line {line[:60]}")
        files.append(found.group(1))
    if not files:
        raise ReportError(f"{path}: no read_liberty")
    return files


def lef_files(text, path):
    files = re.findall(r"^\[INFO ODB-0227\] LEF file: (\S+), created ", text, re.M)
    if not files:
        raise ReportError(f"{path}: no LEF file read")
    return files


def ours(files):
    return [file for file in files if Path(file).name.startswith(OUR_PREFIX)]


def repair_buffers(text, path):
    """Buffers inserted by repair_design, by repair_timing for setup, and for hold in one stage log.

    Placement's timing-driven iterations call repair_design without a command line. A virtual
    iteration's changes are undone, so its table does not count.
    """
    inserted = {"repair_design": 0, "repair_timing": 0, "hold": 0}
    seen = set()
    command = None
    open_call = False
    virtual = False
    table = None
    for line in text.splitlines():
        columns = [column.strip() for column in line.split("|")]
        iteration = re.search(r"Timing-driven iteration \d+/\d+, virtual: (true|false)", line)
        if line.startswith(("repair_design", "repair_timing")) or iteration:
            if open_call:
                raise ReportError(f"{path}: {command} without its result")
            command = "repair_design" if iteration or line.startswith("repair_design") else "repair_timing"
            open_call = not iteration
            virtual = bool(iteration) and iteration.group(1) == "true"
            table = None
        elif columns[:4] == ["Iteration", "Area", "Resized", "Buffers"]:
            table = "repair_design"
        elif columns[:4] == ["Iter", "Removed", "Resized", "Inserted"]:
            table = "repair_timing"
        elif columns[0].startswith("Iter"):
            table = None
        elif columns[0] == "final" and table is not None:
            if table != command:
                raise ReportError(f"{path}: {table} table after {command}")
            try:
                count = int(columns[3])
            except (IndexError, ValueError):
                raise ReportError(f"{path}: unreadable final row of {table}") from None
            if not virtual:
                inserted[table] += count
            seen.add(table)
            open_call = False
            table = None
        elif "RSZ-0098] No setup violations found" in line and command == "repair_timing":
            seen.add(command)
            open_call = False
        elif hold := re.search(r"Inserted (\d+) hold buffers", line):
            inserted["hold"] += int(hold.group(1))
    if open_call:
        raise ReportError(f"{path}: {command} without its result")
    missing = REQUIRED_REPAIRS.get(Path(path).name, set()) - seen
    if missing:
        raise ReportError(f"{path}: no result of {' or '.join(sorted(missing))}")
    return inserted


def read_run(folder):
    folder = Path(folder)
    logs = folder / "logs" / STAGE
    results = folder / "results" / STAGE
    run = {"commit": read(folder / "commit.txt").strip()}
    if not run["commit"]:
        raise ReportError(f"{folder / 'commit.txt'}: empty")
    run["period"] = clock_period(read(results / "6_final.sdc"), results / "6_final.sdc")
    run["abc_period"] = abc_period(read(results / "clock_period.txt"), results / "clock_period.txt")
    cells = flat_instances(read(results / "6_final.v"), results / "6_final.v")
    run["cells"] = of_kind(cells, {"cell", "clock buffer", "clock load"})
    run["clock_buffers"] = of_kind(cells, {"clock buffer"})
    run["clock_loads"] = of_kind(cells, {"clock load"})
    if not run["clock_buffers"]:
        raise ReportError(f"{results / '6_final.v'}: no clkbuf_ instances")

    cts_log = read(logs / "4_1_cts.log")
    run["cts_list"] = cts_buffer_list(cts_log, logs / "4_1_cts.log")
    run["cts_option"] = cts_option_list(cts_log, logs / "4_1_cts.log")
    run["our_liberty"] = ours(liberty_files(cts_log, logs / "4_1_cts.log"))
    run["our_lef"] = ours(lef_files(read(logs / "1_synth.log"), logs / "1_synth.log"))

    run.update(metrics(logs / "6_report.json", FINISH_METRICS))
    check_finish(run, logs / "6_report.json")
    route = metrics(logs / "5_2_route.json", {"violations": ROUTE_METRIC})
    run["violations"] = violation_count(route["violations"], logs / "5_2_route.json")

    run["repair"] = {"repair_design": 0, "repair_timing": 0}
    run["hold"] = 0
    for name in REPAIR_LOGS:
        inserted = repair_buffers(read(logs / name), logs / name)
        run["hold"] += inserted.pop("hold")
        for command, count in inserted.items():
            run["repair"][command] += count

    check_name(folder, run)
    return run


def check_name(folder, run):
    """The run's name against its clock period, CTS's list and the libraries it read."""
    folder = Path(folder)
    found = RUN_NAME.fullmatch(folder.name)
    if found is None:
        raise ReportError(f"{folder}: run name {folder.name} is not LIBRARY_CTS_PERIOD (hfo or kit, cts or buf4, "
                          "a period such as 2p80)")
    library, cts, units, hundredths = found.groups()
    logs = folder / "logs" / STAGE
    sdc = folder / "results" / STAGE / "6_final.sdc"

    period = int(units) + int(hundredths) / 100
    if not math.isclose(run["period"], period, rel_tol=0, abs_tol=1e-9):
        raise ReportError(f"{sdc}: clock period {run['period']} ns, but the run is named for {period:.2f} ns")

    option = "no -buf_list" if run["cts_option"] is None else f"-buf_list {' '.join(run['cts_option'])}"
    if cts == "buf4" and (run["cts_option"] != BUF4_LIST or run["cts_list"] != BUF4_LIST):
        raise ReportError(f"{logs / '4_1_cts.log'}: CTS had {option} and used {' '.join(run['cts_list'])}, "
                          f"but the run is named buf4")
    if cts == "cts" and run["cts_option"] is not None:
        raise ReportError(f"{logs / '4_1_cts.log'}: CTS had {option}, but the run is named cts")

    for kind, log, files in (("Liberty", "4_1_cts.log", run["our_liberty"]), ("LEF", "1_synth.log", run["our_lef"])):
        if library == "hfo" and not files:
            raise ReportError(f"{logs / log}: reads no {kind} of ours, but the run is named hfo")
        if library == "kit" and files:
            raise ReportError(f"{logs / log}: reads our {kind} {files[0]}, but the run is named kit")


def kit_drives(lef_text, path):
    names = re.findall(r"^MACRO\s+(sg13g2_(?:inv|buf)_\d+)\s*$", lef_text, re.M)
    if not names:
        raise ReportError(f"{path}: no inverter or buffer macros")
    return sorted(set(names), key=lambda name: (name.split("_")[1], int(name.split("_")[2])))


def table(names, runs, ours, kit):
    width = max(14, *(len(name) + 2 for name in names))
    rows = [("clock period (ns)", lambda run: f"{run['period']:.2f}"),
            ("ABC clock period (ps)", lambda run: f"{run['abc_period']:.0f}")]
    rows += [(cell, lambda run, cell=cell: str(run["cells"][cell])) for cell in ours + kit]
    rows += [("standard-cell area (um2)", lambda run: f"{run['area']:.1f}"),
             ("internal power (mW)", lambda run: f"{run['internal'] * 1e3:.4f}"),
             ("switching power (mW)", lambda run: f"{run['switching'] * 1e3:.4f}"),
             ("leakage power (uW)", lambda run: f"{run['leakage'] * 1e6:.4f}"),
             ("total power (mW)", lambda run: f"{run['total'] * 1e3:.4f}"),
             ("worst setup slack (ns)", lambda run: f"{run['slack']:.3f}"),
             ("setup TNS (ns)", lambda run: f"{run['tns']:.3f}"),
             ("clock skew, setup (ps)", lambda run: f"{run['skew_setup'] * 1e3:.1f}"),
             ("clock skew, hold (ps)", lambda run: f"{run['skew_hold'] * 1e3:.1f}"),
             ("repair_design buffers", lambda run: str(run["repair"]["repair_design"])),
             ("repair_timing buffers", lambda run: str(run["repair"]["repair_timing"])),
             ("hold buffers", lambda run: str(run["hold"])),
             ("DRT violations", lambda run: str(run["violations"]))]
    masters = sorted({cell for run in runs for cell in run["clock_buffers"]})
    rows += [(f"clkbuf_* {cell}", lambda run, cell=cell: str(run["clock_buffers"][cell])) for cell in masters]
    loads = sorted({cell for run in runs for cell in run["clock_loads"]})
    rows += [(f"clkload* {cell}", lambda run, cell=cell: str(run["clock_loads"][cell])) for cell in loads]
    label = max(len(row[0]) for row in rows) + 2
    lines = ["".ljust(label) + "".join(name.rjust(width) for name in names)]
    for title, value in rows:
        lines.append(title.ljust(label) + "".join(value(run).rjust(width) for run in runs))
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", required=True, help="folder of the runs' ORFS work homes")
    parser.add_argument("--ours", required=True, nargs="+", help="our cells")
    parser.add_argument("--kit-lef", required=True)
    parser.add_argument("names", nargs="+")
    args = parser.parse_args()
    try:
        kit = kit_drives(read(args.kit_lef), args.kit_lef)
        runs = [read_run(Path(args.runs) / name) for name in args.names]
    except ReportError as error:
        sys.exit(f"gcd report: {error}")

    commits = sorted({run["commit"] for run in runs})
    print(f"ORFS's ihp-sg13g2 design gcd, run by make gcd at commit {', '.join(commits)}, OR_SEED 1, one core a run.")
    print("Each run is its ORFS work folder build/gcd/NAME. The cts runs leave CTS_BUF_LIST empty, so that")
    print("CTS picks its own buffers, and the buf4 runs set it to sg13g2_buf_4. The hfo runs include")
    print("flow/hfo.mk. The 1p96 runs read build/gcd/constraint_1p96.sdc, a copy of gcd's constraint.sdc")
    print("with clk_period 1.96 instead of 2.8. Each name is held to its run: the clock period of its final")
    print("SDC, the -buf_list that 4_1_cts.log gives CTS, and whether 4_1_cts.log and 1_synth.log read our")
    print("Liberty and LEFs.")
    print()
    print("Each column is a single run with one seed on one small design, so a difference of a few percent may be noise.")
    print()
    for line in table(args.names, runs, sorted(args.ours), kit):
        print(line.rstrip())
    print()
    print("Cell counts are of the final netlist, which leaves out physical-only cells but holds the clock")
    print("buffers and loads. Power, slack, TNS and clock skew are ORFS's finish metrics on the extracted")
    print("parasitics, and the routing violations are those left after detailed routing. The repair_design")
    print("and repair_timing rows add the final rows of the resizer's tables in the logs of floorplan,")
    print("placement, CTS and global routing, and the hold row adds the hold buffers those logs report.")
    print("They leave out the rebuffering that timing-driven placement runs after its repair_design.")
    print()
    print("Buffers CTS says it will use (4_1_cts.log):")
    for name, run in zip(args.names, runs):
        print(f"  {name.ljust(16)}{' '.join(run['cts_list'])}")
    if len(commits) > 1:
        print()
        for name, run in zip(args.names, runs):
            print(f"  {name.ljust(16)}commit {run['commit']}")


if __name__ == "__main__":
    main()
