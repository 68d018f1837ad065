import re
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: array}, with the sweep under 'x'.

    wrdata writes each vector as a pair of columns (sweep, value), so a file of n vectors has 2n columns.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
    if not rows:
        raise SimulationError(f"{path} holds no data")
    widths = {len(row) for row in rows}
    if widths != {2 * len(names)}:
        raise SimulationError(f"{path} has rows of {sorted(widths)} columns, expected {2 * len(names)} for {names}")
    table = np.array(rows)
    sweep = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.allclose(table[:, column], sweep, rtol=0, atol=1e-12 + 1e-9 * np.abs(sweep).max()):
            raise SimulationError(f"{path}: the sweep columns disagree")
    found = {"x": sweep}
    found.update({name: table[:, 2 * index + 1] for index, name in enumerate(names)})
    return found


def read_figures(text):
    """{name: value} from lines 'name = number'; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def figure(figures, name):
    if name not in figures:
        raise SimulationError(f"the simulation printed no {name}")
    value = figures[name]
    if not np.isfinite(value):
        raise SimulationError(f"{name} is {value}")
    return value
