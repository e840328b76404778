"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


@dataclass(frozen=True)
class Waveform:
    path: Path
    scale_name: str
    scale: np.ndarray
    vectors: dict[str, np.ndarray]

    @property
    def names(self) -> list[str]:
        return list(self.vectors)

    def column(self, name: str) -> np.ndarray:
        key = name.strip().lower()
        if key == self.scale_name:
            return self.scale
        if key not in self.vectors:
            raise ValueError(
                f"{self.path}: no column {name!r}; columns are "
                f"{', '.join([self.scale_name, *self.vectors])}"
            )
        return self.vectors[key]

    def __getitem__(self, name: str) -> np.ndarray:
        return self.column(name)

    def differential(self, plus: str, minus: str) -> np.ndarray:
        return self.column(plus) - self.column(minus)


def read_wrdata(path, required: tuple[str, ...] | list[str] = ()) -> Waveform:
    """Read a wrdata file. A name written twice in a row is one complex vector (real, imaginary)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: waveform file not found")
    lines = path.read_text().splitlines()

    # header
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise ValueError(f"{path}: waveform file is empty")
    header_line, header = numbered[0]
    if _is_number(header[0]):
        raise ValueError(
            f"{path}:{header_line}: first line is numeric; write the file with 'set wr_vecnames'"
        )
    names = [name.lower() for name in header]
    if len(numbered) < 2:
        raise ValueError(f"{path}: header only, no data rows")

    # rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise ValueError(
                f"{path}:{number}: {len(fields)} fields where the header names {len(names)}"
            )
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in {' '.join(fields)!r}") from None
        if not all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: non-finite value in {' '.join(fields)!r}")
        rows.append(values)
    data = np.array(rows)

    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        step = int(np.argmax(np.diff(scale) < 0)) + 1
        raise ValueError(
            f"{path}: {names[0]} decreases at data row {step + 1}; "
            "a second plot or sweep was probably appended"
        )

    # pair complex columns
    vectors: dict[str, np.ndarray] = {}
    index = 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            vectors[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            if name in vectors or name == names[0]:
                raise ValueError(f"{path}: column {name!r} appears twice")
            vectors[name] = data[:, index]
            index += 1

    waveform = Waveform(path=path, scale_name=names[0], scale=scale, vectors=vectors)
    for name in required:
        waveform.column(name)
    return waveform


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True
