from dataclasses import dataclass
from pathlib import Path

import numpy as np


def _key(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


@dataclass
class Waveforms:
    time: np.ndarray
    columns: dict
    source: str = "waveform"

    def __post_init__(self):
        self.time = np.asarray(self.time, dtype=float)
        self.columns = {_key(name): np.asarray(values, dtype=float) for name, values in self.columns.items()}
        if self.time.ndim != 1 or self.time.size < 2:
            raise ValueError(f"{self.source}: fewer than two time points")
        if np.any(np.diff(self.time) < 0):
            raise ValueError(f"{self.source}: time goes backwards")
        for name, values in self.columns.items():
            if values.shape != self.time.shape:
                raise ValueError(f"{self.source}: column {name} has {values.size} points, time has {self.time.size}")

    def __getitem__(self, name):
        try:
            return self.columns[_key(name)]
        except KeyError:
            raise ValueError(f"{self.source}: no column {name} (has {', '.join(self.columns)})") from None

    def sample(self, name, instants):
        values = self[name]
        instants = np.asarray(instants, dtype=float)
        if instants.size == 0:
            raise ValueError(f"{self.source}: no instants to sample {name} at")
        if not np.all(np.isfinite(instants)):
            raise ValueError(f"{self.source}: instants to sample {name} at are not finite")
        if instants.max() > self.time[-1]:
            raise ValueError(f"{self.source}: truncated waveform, {name} ends at {self.time[-1]:.6g} s "
                             f"before the instant {instants.max():.6g} s")
        if instants.min() < self.time[0]:
            raise ValueError(f"{self.source}: {name} starts at {self.time[0]:.6g} s "
                             f"after the instant {instants.min():.6g} s")
        return np.interp(instants, self.time, values)

    def edges(self, name, level, rising=True):
        offset = self[name] - level
        above = offset > 0
        if rising:
            index = np.flatnonzero(~above[:-1] & above[1:])
        else:
            index = np.flatnonzero(above[:-1] & ~above[1:])
        if index.size == 0:
            direction = "rising" if rising else "falling"
            raise ValueError(f"{self.source}: no {direction} edge of {name} through {level:.6g}")
        before, after = offset[index], offset[index + 1]
        start, stop = self.time[index], self.time[index + 1]
        return start + (stop - start) * before / (before - after)


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file.

    A file written with wr_vecnames names its own columns, and names (if
    given) selects among them. A file without that header needs names, in
    the order the vectors were written. Lines starting with '#' are skipped.
    """
    path = Path(path)
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ValueError(f"{path}: empty waveform file")

    # HEADER
    header = lines[0].split()
    try:
        [float(token) for token in header]
        header = None
    except ValueError:
        lines = lines[1:]
        if not lines:
            raise ValueError(f"{path}: empty waveform file (header only)")

    # DATA
    try:
        table = np.loadtxt(lines, dtype=float, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    width = table.shape[1]

    # LAYOUT
    if header is not None:
        if len(header) != width:
            raise ValueError(f"{path}: header names {len(header)} columns, data has {width}")
        scale = header[0]
        paired = width % 2 == 0 and all(token == scale for token in header[0::2])
        found = header[1::2] if paired else header[1:]
    else:
        if not names:
            raise ValueError(f"{path}: no header, so the vector names must be given")
        if width == 2 * len(names):
            paired = True
        elif width == len(names) + 1:
            paired = False
        else:
            raise ValueError(f"{path}: {width} columns do not hold the {len(names)} vectors {', '.join(names)}")
        found = list(names)

    # COLUMNS
    if paired:
        scales = table[:, 0::2]
        if not np.all(scales == scales[:, :1]):
            raise ValueError(f"{path}: the time columns of the vectors differ")
        values = table[:, 1::2]
    else:
        values = table[:, 1:]
    waves = Waveforms(table[:, 0], dict(zip(found, values.T)), str(path))
    if names:
        waves = Waveforms(waves.time, {name: waves[name] for name in names}, str(path))
    return waves


def read_timing(path, required):
    """Read the name and value pairs that a deck echoes into its timing file."""
    path = Path(path)
    timing = {}
    for line in path.read_text().splitlines():
        if line.strip():
            fields = line.split()
            if len(fields) != 2:
                raise ValueError(f"{path}: cannot read the line '{line}'")
            timing[fields[0]] = float(fields[1])
    for name in required:
        if name not in timing:
            raise ValueError(f"{path}: no {name}")
    return timing
