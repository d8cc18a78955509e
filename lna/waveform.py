# ngspice wrdata reader

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


@dataclass
class Waveform:
    path: Path
    scale: str
    vectors: dict

    def __len__(self):
        return len(self.vectors[self.scale])

    def __contains__(self, name):
        return name.lower() in self.vectors

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            known = ", ".join(self.vectors)
            raise WaveformError(f"{self.path}: no vector '{name}' in the header (found {known})")
        return self.vectors[key]


def _columns(path, header):
    # Pair repeated names: wrdata writes a complex vector as two columns of the same name.
    names = [token.lower() for token in header]
    scale = names[0]
    layout = []
    index = 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            layout.append((name, index, True))
            index += 2
        else:
            layout.append((name, index, False))
            index += 1

    seen = {scale}
    for name, _, _ in layout:
        if name in seen:
            raise WaveformError(
                f"{path}:1: vector '{name}' appears twice in the header; write with 'set wr_singlescale' "
                "and name each vector once")
        seen.add(name)
    return scale, layout


def _number(token):
    try:
        return float(token)
    except ValueError:
        return None


def read(path, required=(), min_rows=2):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into named arrays."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file; the simulation did not write it") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read ({error})") from None

    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise WaveformError(f"{path}:1: empty file or blank first line, expected the header of vector names")

    # Check header
    header = lines[0].split()
    if all(_number(token) is not None for token in header):
        raise WaveformError(f"{path}:1: no header of vector names; write with 'set wr_vecnames'")
    if len(header) < 2:
        raise WaveformError(f"{path}:1: header names no vector after the scale '{header[0]}'")
    scale, layout = _columns(path, header)

    # Parse rows
    rows = []
    blank_line = None
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if not tokens:
            blank_line = blank_line or number
            continue
        if blank_line is not None:
            raise WaveformError(
                f"{path}:{number}: data continues after the blank line {blank_line}; one block per file is expected")
        if len(tokens) != len(header):
            raise WaveformError(
                f"{path}:{number}: {len(tokens)} columns where the header has {len(header)}: '{line.strip()}'")
        values = []
        for token in tokens:
            value = _number(token)
            if value is None:
                raise WaveformError(f"{path}:{number}: '{token}' is not a number")
            if not np.isfinite(value):
                raise WaveformError(f"{path}:{number}: value '{token}' is not finite")
            values.append(value)
        rows.append(values)

    if len(rows) < min_rows:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    # Collect vectors
    table = np.array(rows, dtype=float).reshape(len(rows), len(header))
    vectors = {scale: table[:, 0]}
    for name, column, is_complex in layout:
        if is_complex:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column]

    missing = [name for name in required if name.lower() not in vectors]
    if missing:
        raise WaveformError(
            f"{path}: no vector {', '.join(repr(name) for name in missing)} in the header "
            f"(found {', '.join(vectors)})")
    return Waveform(path=path, scale=scale, vectors=vectors)
