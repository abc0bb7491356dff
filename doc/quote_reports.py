#!/usr/bin/env python3
"""Quotes the reports of doc/reports into the documents."""

import argparse
import pathlib
import re
import sys

# A quote is an RST comment naming the report, then a literal block holding it:
#
#   .. quoted from doc/reports/cells.txt
#
#   ::
#
#       <the report, indented>
MARKER = re.compile(r"^\.\. quoted from (\S+)\s*$")
INDENT = "    "


class QuoteError(Exception):
    pass


def quote(text, root, path):
    """The document with every quote taken again from its report."""
    lines = text.splitlines()
    out = []
    index = 0
    while index < len(lines):
        line = lines[index]
        out.append(line)
        index += 1
        if not line.startswith(".. quoted"):
            continue
        found = MARKER.match(line)
        if not found:
            raise QuoteError(f"{path}:{index}: unread quote marker '{line}'")
        report = root / found.group(1)
        try:
            body = report.read_text().rstrip("\n").splitlines()
        except OSError as error:
            raise QuoteError(f"{path}:{index}: cannot read {found.group(1)}: {error.strerror}")
        if not body:
            raise QuoteError(f"{path}:{index}: {found.group(1)} is empty")

        # blank, '::', blank, then the old block up to the first line outside it
        if lines[index:index + 3] != ["", "::", ""]:
            raise QuoteError(f"{path}:{index}: the marker is not followed by a blank line, '::' and a blank line")
        index += 3
        while index < len(lines) and (lines[index].startswith(INDENT) or not lines[index].strip()):
            if not lines[index].strip() and not (index + 1 < len(lines) and lines[index + 1].startswith(INDENT)):
                break
            index += 1
        out += ["", "::", ""]
        out += [(INDENT + row).rstrip() for row in body]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true", help="fail on a stale quote instead of writing")
    parser.add_argument("documents", nargs="+")
    args = parser.parse_args()
    root = pathlib.Path(__file__).resolve().parent.parent
    stale = []
    for name in args.documents:
        path = pathlib.Path(name)
        try:
            text = path.read_text()
            new = quote(text, root, name)
        except (OSError, QuoteError) as error:
            sys.exit(f"quote_reports: {error}")
        if new == text:
            continue
        if args.check:
            stale.append(name)
        else:
            path.write_text(new)
    if stale:
        sys.exit(f"quote_reports: {' '.join(stale)} quote a report other than the committed one; run make views")


if __name__ == "__main__":
    main()
