import errno
import hashlib
import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DRIVER = ROOT / "solver" / "cpsat.py"
CASES = ROOT / "tests" / "cases" / "solver"


def run(case, out, *options):
    model = CASES / case
    process = subprocess.run(
        [sys.executable, str(DRIVER), str(model), str(out), *options],
        capture_output=True,
        text=True,
    )
    return process.returncode, process.stderr


def load(out):
    return json.loads(out.read_text(encoding="utf-8"))


def test_optimal(tmp_path):
    out = tmp_path / "out.json"
    code, stderr = run("width_flip.txt", out)
    assert code == 0, stderr
    result = load(out)
    assert result["status"] == "OPTIMAL"

    # Both shares need flip_b to differ from flip_a and flip_c, so width is 9 - 2.
    # Area 4 + 3 flip_a + 2 flip_b + 5 flip_c is smaller with flip_b set.
    assert result["objective"] == 1000 * 7 + 6
    assert result["best_bound"] == result["objective"]
    assert isinstance(result["objective"], int)
    assert result["values"] == {
        "flip_a": 0,
        "flip_b": 1,
        "flip_c": 0,
        "share_a_b": 1,
        "share_b_c": 1,
        "width": 7,
        "area": 6,
    }
    assert result["seed"] == 1
    assert result["conflicts"] == 100000
    assert result["randomize"] is False


def test_model_sha256(tmp_path):
    out = tmp_path / "out.json"
    code, stderr = run("width_flip.txt", out)
    assert code == 0, stderr
    expected = hashlib.sha256((CASES / "width_flip.txt").read_bytes()).hexdigest()
    assert load(out)["model_sha256"] == expected
    assert list(tmp_path.iterdir()) == [out]


def test_default_budget_closes_the_ruler(tmp_path):
    out = tmp_path / "out.json"
    code, stderr = run("golomb_ruler_8.txt", out)
    assert code == 0, stderr
    result = load(out)
    assert result["status"] == "OPTIMAL"
    assert result["objective"] == 34
    assert result["best_bound"] == 34


def test_feasible_at_conflict_budget(tmp_path):
    out = tmp_path / "out.json"
    code, stderr = run("golomb_ruler_8.txt", out, "--conflicts", "10")
    assert code != 0
    assert "cpsat: FEASIBLE after the conflict budget of 10: not proven optimal" in stderr
    result = load(out)
    assert result["status"] == "FEASIBLE"
    assert result["conflicts"] == 10
    assert result["best_bound"] < 34 < result["objective"]
    assert result["values"]["mark_7"] == result["objective"]


def test_unknown_without_conflicts(tmp_path):
    out = tmp_path / "out.json"
    code, stderr = run("golomb_ruler_8.txt", out, "--conflicts", "0")
    assert code != 0
    assert "cpsat: UNKNOWN after the conflict budget of 0" in stderr
    result = load(out)
    assert result["status"] == "UNKNOWN"
    assert result["objective"] is None
    assert result["values"] == {}


def test_infeasible(tmp_path):
    out = tmp_path / "out.json"
    code, stderr = run("width_flip_capped.txt", out)
    assert code != 0
    assert "cpsat: INFEASIBLE" in stderr
    assert load(out)["status"] == "INFEASIBLE"


def test_model_invalid(tmp_path):
    out = tmp_path / "out.json"
    code, stderr = run("out_of_range.txt", out)
    assert code != 0
    assert "cpsat: MODEL_INVALID" in stderr
    assert "Out of bound integer variable 3" in stderr
    assert not out.exists()


def test_garbled(tmp_path):
    out = tmp_path / "out.json"
    code, stderr = run("garbled.txt", out)
    assert code != 0
    assert "garbled.txt: not a CpModelProto in protobuf text format" in stderr
    assert not out.exists()


def test_empty(tmp_path):
    out = tmp_path / "out.json"
    code, stderr = run("empty.txt", out)
    assert code != 0
    assert "empty.txt: model has no variables" in stderr
    assert not out.exists()


def test_missing(tmp_path):
    out = tmp_path / "out.json"
    code, stderr = run("absent.txt", out)
    assert code != 0
    assert "cannot read" in stderr
    assert "absent.txt: No such file or directory" in stderr
    assert not out.exists()


def test_unnamed_variable(tmp_path):
    out = tmp_path / "out.json"
    code, stderr = run("unnamed.txt", out)
    assert code != 0
    assert "variable #1 has no name" in stderr
    assert not out.exists()


def test_duplicate_names(tmp_path):
    out = tmp_path / "out.json"
    code, stderr = run("duplicate_names.txt", out)
    assert code != 0
    assert "variable name 'width' is used by #0 and #1" in stderr
    assert not out.exists()


def test_no_objective(tmp_path):
    out = tmp_path / "out.json"
    code, stderr = run("width_flip_no_objective.txt", out)
    assert code != 0
    assert "width_flip_no_objective.txt: model has no objective" in stderr
    assert not out.exists()


def test_zero_bound(tmp_path):
    out = tmp_path / "out.json"
    code, stderr = run("zero_bound.txt", out)
    assert code != 0
    assert "zero_bound.txt: OPTIMAL with a best bound of 0" in stderr
    assert not out.exists()


def test_failed_run_leaves_nothing(tmp_path):
    out = tmp_path / "out.json"
    out.write_text('{"status": "OPTIMAL"}\n', encoding="utf-8")
    code, _ = run("zero_bound.txt", out)
    assert code != 0
    assert list(tmp_path.iterdir()) == []


def test_write_stopped_halfway_leaves_nothing(tmp_path, monkeypatch):
    from solver import cpsat

    def full_disk(report, stream, **options):
        stream.write('{"status": "OPTI')
        raise OSError(errno.ENOSPC, "No space left on device")

    monkeypatch.setattr(cpsat.json, "dump", full_disk)
    with pytest.raises(cpsat.Failure, match="No space left on device"):
        cpsat.write(tmp_path / "out.json", {"status": "OPTIMAL"})
    assert list(tmp_path.iterdir()) == []


def test_stale_result_removed(tmp_path):
    out = tmp_path / "out.json"
    out.write_text('{"status": "OPTIMAL"}\n', encoding="utf-8")
    code, _ = run("garbled.txt", out)
    assert code != 0
    assert not out.exists()


def test_repeatable(tmp_path):
    for case, options, status in [
        ("width_flip.txt", [], "OPTIMAL"),
        ("golomb_ruler_8.txt", ["--conflicts", "200", "--seed", "7"], "FEASIBLE"),
    ]:
        first = tmp_path / "first.json"
        second = tmp_path / "second.json"
        run(case, first, *options)
        run(case, second, *options)
        assert load(first)["status"] == status, case
        assert first.read_bytes() == second.read_bytes(), case


def test_randomize_moves_an_answer(tmp_path):
    first = tmp_path / "first.json"
    plain = tmp_path / "plain.json"
    shuffled = tmp_path / "shuffled.json"
    assert run("five_slots.txt", first)[0] == 0
    assert run("five_slots.txt", plain, "--seed", "2")[0] == 0
    assert run("five_slots.txt", shuffled, "--seed", "2", "--randomize")[0] == 0
    first, plain, shuffled = load(first), load(plain), load(shuffled)

    # the seed alone moves nothing with one worker
    assert plain["values"] == first["values"]
    assert shuffled["randomize"] is True
    assert shuffled["status"] == "OPTIMAL"
    assert shuffled["objective"] == first["objective"] == 5
    assert shuffled["values"] != first["values"]
    assert shuffled["values"].keys() == first["values"].keys()


# seed probe comparison

COMPARE = ROOT / "tests" / "seed_compare.py"
PROBE = CASES / "probe"


def arrange(folder, answer, drawing):
    (folder / "solutions").mkdir(parents=True)
    (folder / "gds").mkdir()
    text = answer if isinstance(answer, str) else json.dumps(answer)
    (folder / "solutions" / "box.json").write_text(text, encoding="utf-8")
    if drawing is not None:
        (folder / "gds" / "box.gds").write_bytes(drawing.read_bytes())


def compare(tmp_path, probe_answer, probe_drawing):
    arrange(tmp_path / "reference", json.loads((PROBE / "box.json").read_text()), PROBE / "box.gds")
    arrange(tmp_path / "probe", probe_answer, probe_drawing)
    process = subprocess.run(
        [sys.executable, str(COMPARE), "box", str(tmp_path / "reference"), str(tmp_path / "probe")],
        capture_output=True,
        text=True,
    )
    return process.returncode, process.stdout


def moved_answer():
    return json.loads((PROBE / "box_moved.json").read_text())


def test_compare_moved(tmp_path):
    code, stdout = compare(tmp_path, moved_answer(), PROBE / "box_moved.gds")
    assert code == 0, stdout
    assert stdout == "box: PASS 1 of 2 values moved, drawing differs\n"


def test_compare_same_drawing_fails(tmp_path):
    code, stdout = compare(tmp_path, moved_answer(), PROBE / "box.gds")
    assert code != 0
    assert stdout == "box: FAIL 1 of 2 values moved, drawing equals seed 1\n"


@pytest.mark.parametrize("change, message", [
    (lambda answer: answer.pop("model_sha256"), "no model_sha256"),
    (lambda answer: answer.update(model_sha256="0" * 64), "different models"),
    (lambda answer: answer.update(status="FEASIBLE"), "status FEASIBLE, not OPTIMAL"),
    (lambda answer: answer.update(objective=6), "objective 6 against 5"),
    (lambda answer: answer.update(objective=4), "objective 4 against 5"),
    (lambda answer: answer["values"].pop("box_x"), "different variables"),
    (lambda answer: answer.pop("values"), "not a solver answer"),
])
def test_compare_broken_answer_fails(tmp_path, change, message):
    answer = moved_answer()
    change(answer)
    code, stdout = compare(tmp_path, answer, PROBE / "box_moved.gds")
    assert code != 0
    assert stdout.startswith("box: ERROR") and message in stdout, stdout


def test_compare_garbled_answer_fails(tmp_path):
    code, stdout = compare(tmp_path, '{"status": "OPTI', PROBE / "box_moved.gds")
    assert code != 0
    assert stdout == f"box: ERROR {tmp_path / 'probe' / 'solutions' / 'box.json'}: not a solver answer\n"


@pytest.mark.parametrize("drawing, message", [
    (None, "Unable to open file"),
    (CASES / "garbled.txt", "unknown format"),
])
def test_compare_missing_or_garbled_drawing_fails(tmp_path, drawing, message):
    code, stdout = compare(tmp_path, moved_answer(), drawing)
    assert code != 0
    assert stdout.startswith("box: ERROR") and message in stdout, stdout
