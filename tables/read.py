#!/usr/bin/env python3
"""Reader for the device tables that tables/sweep.py writes."""

import bisect
import math
import sys
from pathlib import Path

TABLES = Path(__file__).resolve().parent


class TableError(Exception):
    pass


def _same(a, b):
    return abs(a - b) <= 1e-9 * max(1.0, abs(a), abs(b))


class Table:
    def __init__(self, name, columns, rows):
        self.name = name
        self.columns = tuple(columns)
        self.rows = [tuple(row) for row in rows]

    def __len__(self):
        return len(self.rows)

    def index(self, column):
        try:
            return self.columns.index(column)
        except ValueError:
            raise TableError(f"{self.name}: no column '{column}'") from None

    def column(self, column):
        position = self.index(column)
        return [row[position] for row in self.rows]

    def dicts(self):
        return [dict(zip(self.columns, row)) for row in self.rows]

    def select(self, **match):
        positions = {self.index(column): value for column, value in match.items()}
        rows = [row for row in self.rows
                if all(_same(row[p], value) for p, value in positions.items())]
        if not rows:
            wanted = ", ".join(f"{column}={value}" for column, value in match.items())
            raise TableError(f"{self.name}: no row with {wanted}")
        return Table(self.name, self.columns, rows)

    def value(self, column, **match):
        """The one value of column in the row that match picks."""
        chosen = self.select(**match)
        if len(chosen) != 1:
            raise TableError(f"{self.name}: {len(chosen)} rows match, expected 1")
        return chosen.rows[0][self.index(column)]

    def interpolate(self, x, y, at, log_x=False):
        """Linear interpolation of y against x, which must be unique in the rows."""
        pairs = sorted(zip(self.column(x), self.column(y)))
        xs = [pair[0] for pair in pairs]
        ys = [pair[1] for pair in pairs]
        if any(_same(a, b) for a, b in zip(xs, xs[1:])):
            raise TableError(f"{self.name}: repeated {x}; select rows first")
        if not xs[0] <= at <= xs[-1]:
            raise TableError(f"{self.name}: {x}={at} is outside {xs[0]} to {xs[-1]}")
        if log_x:
            if xs[0] <= 0:
                raise TableError(f"{self.name}: {x} must be positive for log interpolation")
            xs = [math.log(v) for v in xs]
            at = math.log(at)
        upper = min(max(bisect.bisect_left(xs, at), 1), len(xs) - 1)
        x0, x1 = xs[upper - 1], xs[upper]
        y0, y1 = ys[upper - 1], ys[upper]
        return y0 + (y1 - y0) * (at - x0) / (x1 - x0)

    def highest(self, column):
        """The row, as a dict, with the largest value in column."""
        position = self.index(column)
        return dict(zip(self.columns, max(self.rows, key=lambda row: row[position])))


def load(name, folder=TABLES):
    path = Path(name)
    if path.suffix != ".csv":
        path = Path(folder) / f"{name}.csv"
    if not path.is_file():
        raise TableError(f"{path}: no such table (run make tables)")
    lines = path.read_text().splitlines()

    if not lines or not lines[0].startswith("#"):
        raise TableError(f"{path}: first line must be the comment naming its generator")
    if len(lines) < 2 or not lines[1].strip():
        raise TableError(f"{path}: no header")
    columns = [column.strip() for column in lines[1].split(",")]
    if not all(column.isidentifier() for column in columns):
        raise TableError(f"{path}:2: bad column name in '{lines[1]}'")
    if len(set(columns)) != len(columns):
        raise TableError(f"{path}:2: repeated column name")

    rows = []
    for number, line in enumerate(lines[2:], 3):
        fields = line.split(",")
        if len(fields) != len(columns):
            raise TableError(f"{path}:{number}: {len(fields)} fields for {len(columns)} columns")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: not a number in '{line}'") from None
        if not all(math.isfinite(value) for value in row):
            raise TableError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if not rows:
        raise TableError(f"{path}: no rows")
    return Table(path.stem, columns, rows)


def main(arguments):
    if not arguments:
        print("usage: read.py TABLE [column=value ...], e.g. read.py npn13g2_tt nx=8 ic_ma=3",
              file=sys.stderr)
        return 2
    try:
        table = load(arguments[0])
        match = {}
        for argument in arguments[1:]:
            column, _, value = argument.partition("=")
            match[column] = float(value)
        chosen = table.select(**match) if match else table
    except (TableError, ValueError) as error:
        print(f"read.py: {error}", file=sys.stderr)
        return 1
    print(",".join(chosen.columns))
    for row in chosen.rows:
        print(",".join(f"{value:g}" for value in row))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
