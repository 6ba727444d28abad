#!/usr/bin/env python3
"""Print the figures of `make crossings` as one Markdown table a bench."""
import csv
import sys
from pathlib import Path

FOLDER = Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossings")
CORNERS = ("ss_hot_low", "ff_hot_low", "ff_cold_high", "ss_cold_passives_low", "ff_hot_passives_high")


def main():
    files = sorted(FOLDER.glob("*.csv"))
    if not files:
        sys.exit(f"no crossing figures in {FOLDER}")
    table = {}
    for path in files:
        bench, corner = path.stem.split(".", 1)
        if corner not in CORNERS:
            sys.exit(f"unknown crossing {corner} in {path}")
        with path.open() as handle:
            for row in csv.DictReader(handle):
                key = (bench, row["row"], row["unit"])
                table.setdefault(key, {}).setdefault(corner, []).append(row["value"])
    current = None
    for (bench, row, unit), values in sorted(table.items()):
        if bench != current:
            current = bench
            print(f"\n### {bench}\n")
            print("| Row | Unit | " + " | ".join(CORNERS) + " |")
            print("|---|---|" + "---|" * len(CORNERS))
        cells = [", ".join(values.get(corner, ["not run"])) for corner in CORNERS]
        print(f"| {row} | {unit} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
