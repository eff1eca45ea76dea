#!/usr/bin/env python3
"""Collect the figures that `signoff sim` prints into an RST table for doc/records."""
import argparse
import re
import sys

LINE = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<figures>.*)$")


def parse(text, bench, drop=()):
    rows = []
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match["bench"] != bench or "mismatch" in match["where"]:
            continue
        if any(word in match["where"] for word in drop):
            continue
        figures = {}
        if "=" not in match["figures"]:
            rows.append((match["where"], figures))
            continue
        for item in match["figures"].split(", "):
            name, _, value = item.partition("=")
            figures[name] = value
        rows.append((match["where"], figures))
    return rows


def heading(title, underline="="):
    """Section title, its underline and the blank line after them."""
    return f"{title}\n{underline * len(title)}\n"


def row(cells):
    """One row of a list-table. Trailing blanks are stripped, so an empty cell prints as a bare dash."""
    return "\n".join([f"   * - {cells[0]}"] + [f"     - {cell}".rstrip() for cell in cells[1:]])


def table(headings, rows=(), caption=""):
    """List-table with the headings as its header row."""
    directive = f".. list-table:: {caption}" if caption else ".. list-table::"
    return "\n".join([directive, "   :header-rows: 1", "", row(headings)] + [row(cells) for cells in rows])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--title", required=True)
    parser.add_argument("--run", required=True, help="the command that made the figures")
    parser.add_argument("--figures", nargs="+", required=True)
    parser.add_argument("--drop", nargs="+", default=[], help="leave out the places that name any of these")
    parser.add_argument("--source", default="the schematic", help="what was simulated")
    parser.add_argument("--failed", action="store_true", help="print a place whose run gave no figures as failed")
    arguments = parser.parse_args()

    rows = parse(sys.stdin.read(), arguments.bench, arguments.drop)
    if not rows:
        sys.exit(f"record.py: no figures of bench {arguments.bench} in the input")
    missing = [(where, name) for where, figures in rows for name in arguments.figures
               if name not in figures and not (arguments.failed and not figures)]
    if missing:
        sys.exit(f"record.py: {missing[0][1]} missing at {missing[0][0]}")

    print(heading(arguments.title))
    print(f"Made by ``{arguments.run}`` on {arguments.source}.")
    print()
    print(table(["where"] + arguments.figures,
                [[where] + [figures.get(name, "failed") for name in arguments.figures] for where, figures in rows]))


if __name__ == "__main__":
    main()
