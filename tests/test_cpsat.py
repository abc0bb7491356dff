import json
import pathlib
import subprocess
import sys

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
