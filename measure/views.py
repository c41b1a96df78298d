import argparse
import csv
import math
import sys
from pathlib import Path

# the gain cases that the views are held to, as (row, where) of a mix run's values.csv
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


def gain(values, case, view):
    if case not in values:
        raise ViewError(f"the {view} view has no {case[0]} at {case[1]}")
    return values[case]


def compare(capacitance, whole, cells, limit):
    """Rows of (case, C gain, each cell's share, whole share, whole gain) and whether every share is within limit.

    A cell's share is its gain with resistance on that cell alone less the capacitance-only gain.
    """
    table = []
    for case in CASES:
        c = gain(capacitance, case, "capacitance")
        shares = [gain(values, case, name) - c for name, values in cells.items()]
        rc = gain(whole, case, "whole resistance")
        table.append((case, c, shares, rc - c, rc))
    within = all(abs(share) <= limit for _, _, shares, difference, _ in table for share in shares + [difference])
    return table, within


def cell_argument(text):
    name, separator, path = text.partition("=")
    if not separator or not name or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=values.csv")
    return name, path


def main(argv=None):
    parser = argparse.ArgumentParser(description="gain of the capacitance-only and resistance views, cell by cell")
    parser.add_argument("capacitance", help="values.csv of the run with every drawn cell at parasitics c")
    parser.add_argument("whole", help="values.csv of the run with every drawn cell at parasitics rc")
    parser.add_argument("--cell", type=cell_argument, action="append", default=[],
                        help="NAME=values.csv of the run with that cell alone at rc")
    parser.add_argument("--limit", type=float, default=0.2, help="largest share in dB, of a cell or of the whole")
    parser.add_argument("--floor", type=float, default=6.5, help="least gain of the whole resistance view at the last case")
    arguments = parser.parse_args(argv)
    names = [name for name, _ in arguments.cell]
    if len(set(names)) != len(names):
        sys.exit("views: a cell is given twice")
    try:
        capacitance = read_values(arguments.capacitance)
        whole = read_values(arguments.whole)
        cells = {name: read_values(path) for name, path in arguments.cell}
        table, within = compare(capacitance, whole, cells, arguments.limit)
    except ViewError as error:
        sys.exit(f"views: {error}")

    # TABLE
    columns = ["C (dB)"] + [f"{name} alone" for name in names] + ["all - C", "all (dB)"]
    width = max(10, *(len(column) + 2 for column in columns))
    labels = [f"{row} at {where}" for row, where in CASES]
    first = max(len(label) for label in labels) + 2
    print(f"{'case':<{first}}" + "".join(f"{column:>{width}}" for column in columns))
    for label, (_, c, shares, difference, rc) in zip(labels, table):
        figures = [c, *shares, difference, rc]
        print(f"{label:<{first}}" + "".join(f"{figure:>{width}.3f}" for figure in figures))
    if names:
        print("a cell's share is its gain with resistance on it alone, the other drawn cells capacitance-only, "
              "less the C gain")

    floor = table[-1][4] >= arguments.floor
    print(f"shares {'within' if within else 'beyond'} {arguments.limit} dB; "
          f"last case {'at least' if floor else 'under'} {arguments.floor} dB with resistance on every cell")
    return 0 if within and floor else 1


if __name__ == "__main__":
    sys.exit(main())
