import argparse
import csv
import math
import sys
from pathlib import Path

# the gain cases that the two views are held to, as (row, where) of a mix run's values.csv
CASES = [
    ("conversion_gain", "tt"),
    ("conversion_gain", "ff_hot"),
    ("conversion_gain_fast_hot_low_supply", "ff_hot vdd=1.62"),
]


class ViewError(Exception):
    pass


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise ViewError(f"{path}: no rows with row, where and value columns")
    for row in rows:
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise ViewError(f"{path}: {row['row']} at {row['where']} reads {row['value']!r}") from None
        if not math.isfinite(value):
            raise ViewError(f"{path}: {row['row']} at {row['where']} is {value}")
        values[(row["row"], row["where"])] = value
    return values


def compare(capacitance, resistance, limit):
    """Rows of (case, C view, RC view, difference) and whether every difference is within limit."""
    table = []
    for case in CASES:
        for name, values in (("capacitance", capacitance), ("resistance", resistance)):
            if case not in values:
                raise ViewError(f"the {name} view has no {case[0]} at {case[1]}")
        c, rc = capacitance[case], resistance[case]
        table.append((case, c, rc, rc - c))
    return table, all(abs(difference) <= limit for *_, difference in table)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gain of the capacitance-only and resistance views side by side")
    parser.add_argument("capacitance", help="values.csv of the run with parasitics c")
    parser.add_argument("resistance", help="values.csv of the run with parasitics rc")
    parser.add_argument("--limit", type=float, default=0.2, help="largest difference in dB")
    parser.add_argument("--floor", type=float, default=6.5, help="least gain of the resistance view at the last case")
    arguments = parser.parse_args(argv)
    try:
        table, within = compare(read_values(arguments.capacitance), read_values(arguments.resistance), arguments.limit)
    except ViewError as error:
        sys.exit(f"views: {error}")
    print(f"{'case':<56} {'C (dB)':>8} {'RC (dB)':>8} {'RC - C':>8}")
    for (row, where), c, rc, difference in table:
        print(f"{row + ' at ' + where:<56} {c:8.3f} {rc:8.3f} {difference:8.3f}")
    floor = table[-1][2] >= arguments.floor
    print(f"views {'within' if within else 'apart by more than'} {arguments.limit} dB; "
          f"last case {'at least' if floor else 'under'} {arguments.floor} dB with resistance")
    return 0 if within and floor else 1


if __name__ == "__main__":
    sys.exit(main())
