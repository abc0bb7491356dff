"""Compare one cell's probe answer and drawing with its seed-1 answer and drawing."""

import argparse
import json
import pathlib
import sys

import klayout.db as db


class Failure(Exception):
    pass


def load_answer(path):
    try:
        answer = json.loads(path.read_text(encoding="utf-8"))
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}")
    except ValueError:
        raise Failure(f"{path}: not a solver answer")
    if not isinstance(answer, dict) or not isinstance(answer.get("values"), dict):
        raise Failure(f"{path}: not a solver answer")
    if answer.get("status") != "OPTIMAL":
        raise Failure(f"{path}: status {answer.get('status')}, not OPTIMAL")
    if not answer.get("model_sha256"):
        raise Failure(f"{path}: no model_sha256")
    return answer


def moved_values(reference, probe):
    if probe["model_sha256"] != reference["model_sha256"]:
        raise Failure("the two answers come from different models")
    if probe["objective"] != reference["objective"]:
        raise Failure(f"objective {probe['objective']} against {reference['objective']} at seed 1")
    if probe["values"].keys() != reference["values"].keys():
        raise Failure("the two answers name different variables")
    moved = sum(probe["values"][name] != value for name, value in reference["values"].items())
    return moved, len(reference["values"])


def load_layout(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Failure(f"{path}: {error}")
    if layout.cells() == 0:
        raise Failure(f"{path}: no cell")
    return layout


def same_drawing(reference, probe):
    # shapes only, so the comparison does not hang on GDS record order
    flags = db.LayoutDiff.Silent | db.LayoutDiff.BoxesAsPolygons | db.LayoutDiff.PathsAsPolygons
    return db.LayoutDiff().compare(reference, probe, flags)


def main():
    parser = argparse.ArgumentParser(prog="seed_compare")
    parser.add_argument("cell")
    parser.add_argument("reference", type=pathlib.Path, help="build folder of the seed-1 answer")
    parser.add_argument("probe", type=pathlib.Path, help="build folder of the probe")
    arguments = parser.parse_args()
    cell = arguments.cell

    try:
        moved, count = moved_values(
            load_answer(arguments.reference / "solutions" / f"{cell}.json"),
            load_answer(arguments.probe / "solutions" / f"{cell}.json"),
        )
        same = same_drawing(
            load_layout(arguments.reference / "gds" / f"{cell}.gds"),
            load_layout(arguments.probe / "gds" / f"{cell}.gds"),
        )
    except Failure as failure:
        print(f"{cell}: ERROR {failure}")
        return 1

    drawing = "drawing equals seed 1" if same else "drawing differs"
    verdict = "FAIL" if same else "PASS"
    print(f"{cell}: {verdict} {moved} of {count} values moved, {drawing}")
    return 1 if same else 0


if __name__ == "__main__":
    sys.exit(main())
