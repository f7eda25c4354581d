# Recorded spec rows at every corner

import csv
import math
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/obkeep.toml")
LIMITS = Path("signoff/obkeep.limits.toml")


def records(config=CONFIG):
    """Rows that only record a figure: stretch rows with neither min nor max."""
    rows = tomllib.loads(Path(config).read_text()).get("spec", [])
    return [row["name"] for row in rows if row.get("stretch") and "min" not in row and "max" not in row]


def corners(limits=LIMITS):
    return [corner["name"] for corner in tomllib.loads(Path(limits).read_text())["corner"]]


def missing(table, names, wanted):
    """Each row and corner of names x wanted without a finite value in signoff's values.csv."""
    found = set()
    with open(table, newline="") as file:
        for row in csv.DictReader(file):
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                continue
            if math.isfinite(value):
                found.add((row["row"], row["where"]))
    return [f"{name} at {corner}" for name in names for corner in wanted if (name, corner) not in found]


def main(folder):
    # signoff only notes a stretch row that it could not measure, so a lost run is caught here.
    table = Path(folder) / "values.csv"
    if not table.exists():
        print(f"=== recorded rows: {table} is missing")
        return 1
    names, wanted = records(), corners()
    if not names:
        print(f"=== recorded rows: {CONFIG} has none")
        return 1
    lost = missing(table, names, wanted)
    if lost:
        print(f"=== recorded rows: {len(lost)} of {len(names) * len(wanted)} have no value: {', '.join(lost)}")
        return 1
    print(f"=== recorded rows: {len(names)} rows have a value at each of {', '.join(wanted)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/obkeep/spec"))
