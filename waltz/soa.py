"""Safe-operating-area count of a bench from its ngspice log."""

import math
import re
from pathlib import Path

from .runlog import run_post

# ngspice's own check of the npn13G2 against the card (.option warn=1)
NPN_WARNING = re.compile(r"^Instance: .* has exceeded \w+_max=")

# sg13_lv gate to any terminal, which the deck measures because the PSP model is not checked
LV_GATE_LIMIT_V = 1.6
LV_TAG = "lv_gate_v"


def lv_gate_rows(text: str, name: str) -> list[tuple[str, float]]:
    """Every 'lv_gate_v LABEL VALUE' line; at least one must be there."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != LV_TAG:
            continue
        if len(words) != 3:
            raise ValueError(f"{name}:{number}: {LV_TAG} needs a label and one value: {line.strip()}")
        try:
            value = float(words[2])
        except ValueError:
            raise ValueError(f"{name}:{number}: {LV_TAG} value is not a number: {line.strip()}") from None
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{name}:{number}: {LV_TAG} value is not a finite magnitude: {line.strip()}")
        rows.append((words[1], value))
    if not rows:
        raise ValueError(f"{name}: no {LV_TAG} line, so the lv devices were not checked")
    return rows


def soa_figures(log) -> dict[str, float]:
    path = Path(log)
    if not path.is_file():
        raise ValueError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    npn = sum(1 for line in text.splitlines() if NPN_WARNING.match(line))
    lv = lv_gate_rows(text, str(path))
    over = sum(1 for _, value in lv if value > LV_GATE_LIMIT_V)
    return {
        "soa_warnings": npn + over,
        "npn_soa_warnings": npn,
        "lv_gate_max_v": max(value for _, value in lv),
    }


if __name__ == "__main__":
    run_post(soa_figures)
