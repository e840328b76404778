"""Tagged rows that a bench echoes into its ngspice log."""

import math
from pathlib import Path


def read_rows(path, tag: str, columns: int) -> list[tuple[float, ...]]:
    """Every line 'TAG v1 v2 ...' of the log, as floats; at least one must be there."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such log")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != columns + 1:
            raise ValueError(f"{path}:{number}: {tag} has {len(words) - 1} values, expected {columns}")
        try:
            values = tuple(float(word) for word in words[1:])
        except ValueError:
            raise ValueError(f"{path}:{number}: {tag} holds a value that is not a number: {line.strip()}") from None
        if not all(map(math.isfinite, values)):
            raise ValueError(f"{path}:{number}: {tag} holds a value that is not finite: {line.strip()}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no {tag} line; the deck did not finish")
    return rows
