"""The rows of signoff sim logs, as one table."""

import re
import sys
from pathlib import Path

from .spice import BenchError

ROW = re.compile(
    r"^row (?P<name>\w+), (?P<status>[^:]+): (?P<figure>\S+)(?: (?P<unit>[^():]+?))?"
    r" \((?P<limit>[^()]+)\) at (?P<corner>[^\s,]+),?\s*(?P<conditions>.*)$"
)
TRAILER = re.compile(r"^Not a sign-off\. (?P<netlists>.+?); runs in ")
FAILURE = re.compile(r"^SIGNOFF (ERROR|FAIL)\b")
HEADINGS = ("row", "limit", "figure", "status", "source")


def core_source(netlists):
    if netlists == "Configured netlists":
        return "extracted core"
    if netlists.startswith("Schematic of "):
        cells = netlists.removeprefix("Schematic of ").split(", ")
        return "schematic core" if "core" in cells else "extracted core"
    return None


def read_rows(path, text):
    rows = []
    source = None
    for line in text.splitlines():
        if FAILURE.match(line):
            raise BenchError(f"{path}: signoff sim failed: {line}")

        trailer = TRAILER.match(line)
        if trailer:
            source = core_source(trailer.group("netlists"))
            if source is None:
                raise BenchError(f"{path}: no core named in {line!r}")

        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match:
            raise BenchError(f"{path}: row line not understood: {line!r}")
        try:
            float(match.group("figure"))
        except ValueError:
            raise BenchError(f"{path}: figure is not a number: {line!r}") from None
        rows.append(match.groupdict())

    if not rows:
        raise BenchError(f"{path}: no row printed")

    # signoff prints its trailer after the rows, so a log cut short has none
    if source is None:
        raise BenchError(f"{path}: no closing 'Not a sign-off.' line, so signoff sim did not finish")
    for row in rows:
        row["source"] = source
    return rows


def read_log(path):
    if path == "-":
        return read_rows("standard input", sys.stdin.read())
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    return read_rows(path, path.read_text(errors="replace"))


def cells(row):
    name = row["name"]
    if row["conditions"]:
        name += f" ({row['conditions']})"
    figure = row["figure"] if row["unit"] is None else f"{row['figure']} {row['unit']}"
    return (name, row["limit"], figure, row["status"], row["source"])


def table(rows):
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    lines = [cells(row) for row in rows]
    widths = [max(len(line[k]) for line in [HEADINGS, *lines]) for k in range(len(HEADINGS))]
    text = [f"Rows at {', '.join(corners)}. The source is the core simulated, and tgate is always its schematic.", ""]
    for line in [HEADINGS, tuple("-" * width for width in widths), *lines]:
        text.append("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())

    unmet = [line[0] for line, row in zip(lines, rows) if row["status"].split()[0] != "met"]
    text.append("")
    if unmet:
        text.append(f"Not every row was met ({len(unmet)} of {len(rows)} not met: {', '.join(unmet)}).")
    else:
        text.append(f"Every row was met ({len(rows)} of {len(rows)}).")
    return "\n".join(text)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    paths = argv or ["-"]
    try:
        rows = [row for path in paths for row in read_log(path)]
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
