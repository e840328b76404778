"""Safe-operating-area count of a bench from its ngspice log."""

import re
from pathlib import Path

from .runlog import read_labelled, run_post

# ngspice's own check of the npn13G2 against the card (.option warn=1)
NPN_WARNING = re.compile(r"^Instance: .* has exceeded \w+_max=")

# sg13_lv gate to any terminal, which the deck measures because the PSP model is not checked
LV_GATE_LIMIT_V = 1.6
LV_TAG = "lv_gate_v"

# A let that names a missing node fails with this line and leaves the vector it
# was to set at its old value, so a measure after it reads the previous node.
FAILED_LET = re.compile(r'^Error: RHS ".*" invalid')


def lv_gate_rows(log) -> list[tuple[str, float]]:
    """Every 'lv_gate_v LABEL VALUE' line as (label, volts); at least one must be there."""
    rows = [(label, value) for label, (value,) in read_labelled(log, LV_TAG, 1)]
    for label, value in rows:
        if value < 0:
            raise ValueError(f"{log}: {LV_TAG} {label} {value:g} is not a magnitude")
    return rows


def soa_figures(log) -> dict[str, float]:
    # A band that runs twice prints its labels twice; its last run stands. The
    # npn lines carry no band, so those of a first run still count.
    gates = dict(lv_gate_rows(log))
    lines = Path(log).read_text(errors="replace").splitlines()
    for number, line in enumerate(lines, 1):
        if FAILED_LET.match(line):
            raise ValueError(f"{log}:{number}: {line.strip()}; the lv gate figures may come from another node")
    npn = sum(1 for line in lines if NPN_WARNING.match(line))
    over = sum(1 for value in gates.values() if value > LV_GATE_LIMIT_V)
    return {
        "soa_warnings": npn + over,
        "npn_soa_warnings": npn,
        "lv_gate_max_v": max(gates.values()),
    }


if __name__ == "__main__":
    run_post(soa_figures)
