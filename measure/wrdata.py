"""Reader for files that ngspice writes with wrdata, wr_singlescale and wr_vecnames set."""

import math
import sys
from pathlib import Path

import numpy as np


class DataError(ValueError):
    pass


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise DataError(f"{path}: not a text file") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")
    header = lines[0][1]
    if all(map(is_number, header)):
        raise DataError(f"{path}: the first line holds no column names (wr_vecnames unset)")
    names = [name.lower() for name in header]
    if len(set(names)) != len(names):
        raise DataError(f"{path}: a column name repeats in {' '.join(header)}")
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise DataError(f"{path}:{number}: {len(words)} columns, the header has {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {' '.join(words)}") from None
        if not all(map(math.isfinite, values)):
            raise DataError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    table = np.array(rows)
    return {name: table[:, column] for column, name in enumerate(names)}


def column(data, name, path="data"):
    try:
        return data[name.lower()]
    except KeyError:
        raise DataError(f"{path}: no column {name}; there are {', '.join(data)}") from None


def write(path, columns):
    """Write columns (a dict of equal-length arrays) in the same layout as ngspice's wrdata."""
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def report(program, compute):
    """Prints the figures of compute() as name = value lines, or the problem and 1 on a DataError."""
    try:
        figures = compute()
    except DataError as problem:
        print(f"{program}: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
