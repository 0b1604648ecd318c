"""Table of the loop's zero and second pole against its crossover, with and without tracking.

Run after make tracking: python3 -m enkolo.tracking build/tracking. Each run
folder is named on.CORNER or off.CORNER and holds the model bench's
command.log; the table goes to standard output as CSV.
"""

import csv
import sys
from pathlib import Path

from .spice import BenchError, read_figures

LEVEL = "090"
CORNERS = ("tt", "slow", "fast", "slow_hot", "fast_cold", "fast_hot_low", "slow_fast_passives", "fast_slow_passives")
COLUMNS = {"crossover_mhz": "crossover", "phase_margin_deg": "phase_margin", "zero_ratio": "zero_ratio",
           "pole_ratio": "pole_ratio"}


def printed(name):
    """The model bench's figure behind a column of the table."""
    stem = COLUMNS[name]
    unit = name.rsplit("_", 1)[1]
    return f"{stem}_{LEVEL}_{unit}" if unit in ("mhz", "deg") else f"{stem}_{LEVEL}"


def rows(folder):
    folder = Path(folder)
    found = []
    for corner in CORNERS:
        for state in ("on", "off"):
            logs = list((folder / f"{state}.{corner}").glob("spec/model/*/command.log"))
            if len(logs) != 1:
                raise BenchError(f"{state}.{corner}: expected one model run, found {len(logs)}")
            figures = read_figures(logs[0], [printed(name) for name in COLUMNS])
            found.append({"corner": corner, "tracking": state,
                          **{name: figures[printed(name)] for name in COLUMNS}})
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m enkolo.tracking FOLDER", file=sys.stderr)
        return 2
    try:
        table = rows(argv[0])
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    writer = csv.DictWriter(sys.stdout, ["corner", "tracking", *COLUMNS], lineterminator="\n")
    writer.writeheader()
    writer.writerows(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
