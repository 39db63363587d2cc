"""Reader for the tables that ngspice's wrdata writes with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


class BadData(ValueError):
    pass


def read(path):
    """Return {name: array}; complex vectors (AC) come back as complex arrays."""
    path = Path(path)
    if not path.is_file():
        raise BadData(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise BadData(f"{path}: empty")
    # ngspice names are case-insensitive; the table keeps them in lower case
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] not in ("time", "frequency", "v-sweep", "i-sweep", "temp-sweep", "res-sweep"):
        raise BadData(f"{path}: no wr_vecnames header with a single scale")
    rows = [(number, line.split()) for number, line in enumerate(lines[1:], start=2) if line.strip()]
    if not rows:
        raise BadData(f"{path}: no data rows")
    for number, fields in rows:
        if len(fields) != len(names):
            raise BadData(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            try:
                [float(field) for field in fields]
            except ValueError:
                raise BadData(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
        raise
    if not np.all(np.isfinite(data)):
        raise BadData(f"{path}: nan or inf in the data")

    table = {names[0]: data[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        # ac tables repeat a name for its real and imaginary part
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def need(table, *names):
    missing = [name for name in names if name.lower() not in table]
    if missing:
        raise BadData(f"missing vectors: {', '.join(missing)}")
    return [table[name.lower()] for name in names]
