import os
import pathlib
import shutil
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
HFO = ROOT / "build" / "target" / "release" / "hfo"
TARGET = "build/tech/sg13g2_template.toml"
BUSY = "another make is building"


def environment():
    """The caller's environment less the make of `make test` around this run, whose lock is exported."""
    return {name: value for name, value in os.environ.items()
            if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "HFO_LOCKED")}


@pytest.fixture
def clone(tmp_path):
    """The committed tree with the built hfo, dated after its sources, so make runs no cargo build."""
    if not HFO.is_file():
        pytest.fail(f"no {HFO}; run make first")
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout.decode().split("\0")
    root = tmp_path / "clone"
    for name in filter(None, files):
        if (ROOT / name).is_file():
            (root / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, root / name)
    (root / HFO.relative_to(ROOT)).parent.mkdir(parents=True)
    shutil.copy2(HFO, root / HFO.relative_to(ROOT))
    os.utime(root / HFO.relative_to(ROOT))
    return root


def make(root, *goals):
    return subprocess.Popen(["make", *goals], cwd=root, env=environment(), stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def test_second_make_stops_while_the_build_is_locked(clone):
    (clone / "build").mkdir(exist_ok=True)
    holder = subprocess.Popen(["flock", str(clone / "build" / ".lock"), "sleep", "30"])
    try:
        for _ in range(100):
            if subprocess.run(["flock", "--nonblock", str(clone / "build" / ".lock"), "true"]).returncode != 0:
                break
            subprocess.run(["sleep", "0.05"])
        run = make(clone, TARGET)
        output, _ = run.communicate(timeout=60)
    finally:
        holder.kill()
        holder.wait()
    assert run.returncode != 0, output
    assert BUSY in output
    assert not (clone / TARGET).exists()


def test_two_builds_at_once_leave_no_broken_output(clone):
    runs = [make(clone, TARGET) for _ in range(2)]
    outputs = [run.communicate(timeout=600)[0] for run in runs]
    codes = [run.returncode for run in runs]
    assert 0 in codes, outputs
    for code, output in zip(codes, outputs):
        assert code == 0 or BUSY in output, output
    tomllib.loads((clone / TARGET).read_text())
    leftovers = [path.name for path in (clone / "build").rglob("*") if "partial" in path.name]
    assert not leftovers


def test_question_after_the_build_finds_nothing_to_do(clone):
    build = make(clone, TARGET)
    output, _ = build.communicate(timeout=600)
    assert build.returncode == 0, output
    question = subprocess.run(["make", "-q", TARGET], cwd=clone, env=environment(), capture_output=True, text=True)
    assert question.returncode == 0, question.stdout + question.stderr


def test_model_runs_once_after_its_schematic_is_touched(clone):
    model = "build/models/hfo_inv_3.txt"
    first = make(clone, model)
    output, _ = first.communicate(timeout=600)
    assert first.returncode == 0, output
    schematic = clone / "cells" / "hfo_inv_3.cdl"
    os.utime(schematic)
    outputs = []
    for _ in range(2):
        run = make(clone, model)
        outputs.append(run.communicate(timeout=600)[0])
        assert run.returncode == 0, outputs[-1]
    assert "hfo model hfo_inv_3" in outputs[0]
    assert "hfo model" not in outputs[1], outputs[1]
