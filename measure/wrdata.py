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
    body = [line for line in lines[1:] if line.strip()]
    if not body:
        raise BadData(f"{path}: no data rows")
    try:
        data = np.array(" ".join(body).split(), dtype=float)
    except ValueError:
        data = None
    if data is None or data.size != len(body) * len(names):
        # slow path, only to name the bad line
        for number, line in enumerate(lines[1:], start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                [float(field) for field in fields]
            except ValueError:
                raise BadData(f"{path}:{number}: not a number in '{line.strip()}'") from None
            if len(fields) != len(names):
                raise BadData(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        raise BadData(f"{path}: unreadable table")
    data = data.reshape(len(body), len(names))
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
