import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
QUOTE = ROOT / "doc" / "quote_reports.py"
DOCUMENTS = sorted(str(path) for path in (ROOT / "doc").glob("*.rst"))


def run(*args):
    return subprocess.run([sys.executable, str(QUOTE), *map(str, args)], capture_output=True, text=True)


def test_committed_documents_quote_the_committed_reports():
    result = run("--check", *DOCUMENTS)
    assert result.returncode == 0, result.stderr


def quoting(tmp_path, body, report="doc/reports/cells.txt"):
    document = tmp_path / "note.rst"
    document.write_text(f"Cells\n=====\n\n.. quoted from {report}\n\n::\n\n{body}\nAfter the quote.\n")
    return document


def test_stale_quote_fails_the_check_and_is_written_again(tmp_path):
    document = quoting(tmp_path, "    cell  sites\n    hfo_inv_3  6\n")
    result = run("--check", document)
    assert result.returncode != 0 and "note.rst" in result.stderr
    assert run(document).returncode == 0
    text = document.read_text()
    assert "    # written by make views (hfo report)" in text
    assert "hfo_inv_3  6" not in text
    assert text.endswith("\nAfter the quote.\n")
    assert run("--check", document).returncode == 0


def test_block_with_a_blank_line_inside_is_replaced_whole(tmp_path):
    document = quoting(tmp_path, "    first part\n\n    second part\n")
    assert run(document).returncode == 0
    assert "part" not in document.read_text()


@pytest.mark.parametrize("text, says", [
    (".. quoted from doc/reports/none.txt\n\n::\n\n    x\n", "cannot read doc/reports/none.txt"),
    (".. quoted from doc/reports/cells.txt\n\n    x\n", "not followed by a blank line, '::'"),
    (".. quoted from\n\n::\n\n    x\n", "unread quote marker"),
    (".. quoted  doc/reports/cells.txt and more\n\n::\n\n    x\n", "unread quote marker"),
])
def test_bad_quote_fails(tmp_path, text, says):
    document = tmp_path / "note.rst"
    document.write_text(text)
    result = run("--check", document)
    assert result.returncode != 0 and says in result.stderr, result.stderr
    assert document.read_text() == text


def test_empty_report_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    result = run("--check", quoting(tmp_path, "    x\n", report=empty))
    assert result.returncode != 0 and "is empty" in result.stderr, result.stderr


def test_missing_document_fails(tmp_path):
    result = run("--check", tmp_path / "none.rst")
    assert result.returncode != 0 and "none.rst" in result.stderr
