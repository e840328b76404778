"""Tagged rows that a bench echoes into its ngspice log."""

import math
import os
import sys
from pathlib import Path


def read_rows(path, tag: str, columns: int) -> list[tuple[float, ...]]:
    """Every line 'TAG v1 v2 ...' of the log, as floats; at least one must be there."""
    return [values for _, values in read_tagged(path, {tag: columns})]


def run_post(figures) -> None:
    """Print the figures of a post step from the run.log named on the command line or in SIGNOFF_DIR."""
    log = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    for name, value in figures(log).items():
        print(f"{name} = {value:.6g}")


def read_tagged(path, columns: dict[str, int]) -> list[tuple[str, tuple[float, ...]]]:
    """Lines whose first word is one of the tags, in log order, as (tag, floats); at least one."""
    return [(tag, values) for tag, _, values in _tagged_lines(path, columns, labelled=False)]


def read_labelled(path, tag: str, columns: int) -> list[tuple[str, tuple[float, ...]]]:
    """Every line 'TAG LABEL v1 v2 ...' of the log, as (label, floats); at least one must be there."""
    return [(label, values) for _, label, values in _tagged_lines(path, {tag: columns}, labelled=True)]


def _tagged_lines(path, columns: dict[str, int], labelled: bool) -> list[tuple[str, str | None, tuple[float, ...]]]:
    """(tag, label, floats) of every tagged line; the label is the word after the tag, or None."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such log")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0] not in columns:
            continue
        tag = words[0]
        label, numbers = None, words[1:]
        if labelled:
            if len(words) < 2:
                raise ValueError(f"{path}:{number}: {tag} has no label")
            label, numbers = words[1], words[2:]
        if len(numbers) != columns[tag]:
            raise ValueError(f"{path}:{number}: {tag} has {len(numbers)} values, expected {columns[tag]}")
        try:
            values = tuple(float(word) for word in numbers)
        except ValueError:
            raise ValueError(f"{path}:{number}: {tag} holds a value that is not a number: {line.strip()}") from None
        if not all(map(math.isfinite, values)):
            raise ValueError(f"{path}:{number}: {tag} holds a value that is not finite: {line.strip()}")
        rows.append((tag, label, values))
    if not rows:
        raise ValueError(f"{path}: no {', '.join(columns)} line; the deck did not finish")
    return rows
