"""Solve one CP-SAT model in protobuf text format and write the result as JSON."""

import argparse
import hashlib
import json
import math
import os
import pathlib
import sys

from ortools.sat.python import cp_model


class Failure(Exception):
    pass


def parse_arguments():
    parser = argparse.ArgumentParser(prog="cpsat")
    parser.add_argument("model", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--conflicts", type=int, default=100000)
    parser.add_argument("--randomize", action="store_true")
    arguments = parser.parse_args()
    if not 0 <= arguments.seed < 2**31:
        parser.error(f"--seed {arguments.seed} is outside 0 to 2^31 - 1")
    if arguments.conflicts < 0:
        parser.error(f"--conflicts {arguments.conflicts} is negative")
    return arguments


def load_model(path):
    try:
        data = path.read_bytes()
        text = data.decode("utf-8")
    except UnicodeDecodeError:
        raise Failure(f"{path}: not UTF-8 text")
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}")

    # parse and check
    model = cp_model.CpModel()
    if not model.proto.parse_text_format(text):
        raise Failure(f"{path}: not a CpModelProto in protobuf text format")
    if not model.proto.variables:
        raise Failure(f"{path}: model has no variables")

    # Without an objective CP-SAT stops at the first answer and reports a bound of 0.
    if not model.has_objective():
        raise Failure(f"{path}: model has no objective")

    problem = model.validate()
    if problem:
        raise Failure(f"MODEL_INVALID: {path}: {problem}")
    return model, hashlib.sha256(data).hexdigest()


def variable_names(path, model):
    first_index = {}
    for index, variable in enumerate(model.proto.variables):
        if not variable.name:
            raise Failure(f"{path}: variable #{index} has no name")
        if variable.name in first_index:
            raise Failure(
                f"{path}: variable name {variable.name!r} is used by "
                f"#{first_index[variable.name]} and #{index}"
            )
        first_index[variable.name] = index
    return list(first_index)


def whole(value):
    if math.isfinite(value) and value.is_integer():
        return round(value)
    return value


def solve(model, seed, conflicts, randomize):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_number_of_conflicts = conflicts

    # With one worker the seed alone leaves the answer as it is, so the seed probe
    # also shuffles the search and the variable and presolve order.
    if randomize:
        solver.parameters.randomize_search = True
        solver.parameters.permute_variable_randomly = True
        solver.parameters.permute_presolve_constraint_order = True
    status = solver.solve(model)
    return solver, solver.status_name(status)


def result(path, digest, names, solver, status, arguments):
    report = {
        "status": status,
        "objective": None,
        "best_bound": None,
        "conflicts": arguments.conflicts,
        "conflicts_used": solver.num_conflicts,
        "seed": arguments.seed,
        "randomize": arguments.randomize,
        "model_sha256": digest,
        "values": {},
    }
    if status not in ("OPTIMAL", "FEASIBLE"):
        return report

    # No cell is 0 sites wide, and a bound of 0 is what a model with its objective lost gives.
    report["objective"] = whole(solver.objective_value)
    report["best_bound"] = whole(solver.best_objective_bound)
    if report["best_bound"] == 0:
        raise Failure(f"{path}: {status} with a best bound of 0")

    solution = solver.response_proto.solution
    if len(solution) != len(names):
        raise Failure(f"{status} with {len(solution)} values for {len(names)} variables")
    report["values"] = dict(zip(names, solution))
    return report


def remove(path):
    try:
        path.unlink(missing_ok=True)
    except OSError as error:
        raise Failure(f"cannot remove {path}: {error.strerror}")


def write(path, report):
    # A run stopped halfway must not leave a partial answer under the real name.
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        with open(temporary, "x", encoding="utf-8") as stream:
            json.dump(report, stream, indent=2, allow_nan=False)
            stream.write("\n")
        os.replace(temporary, path)
    except OSError as error:
        temporary.unlink(missing_ok=True)
        raise Failure(f"cannot write {path}: {error.strerror}")
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


def verdict(status, conflicts):
    if status == "OPTIMAL":
        return None
    if status == "FEASIBLE":
        return f"FEASIBLE after the conflict budget of {conflicts}: not proven optimal"
    if status == "UNKNOWN":
        return f"UNKNOWN after the conflict budget of {conflicts}: no solution found"
    if status == "INFEASIBLE":
        return "INFEASIBLE: the model has no solution"
    return f"{status}: rejected by the solver"


def main():
    arguments = parse_arguments()

    try:
        # A stale result must not outlive a failed run.
        remove(arguments.out)

        # model
        model, digest = load_model(arguments.model)
        names = variable_names(arguments.model, model)

        # search
        solver, status = solve(model, arguments.seed, arguments.conflicts, arguments.randomize)
        report = result(arguments.model, digest, names, solver, status, arguments)
        write(arguments.out, report)
    except Failure as failure:
        print(f"cpsat: {failure}", file=sys.stderr)
        return 1

    message = verdict(status, arguments.conflicts)
    if message:
        print(f"cpsat: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
