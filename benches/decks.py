"""Block decks of benches/blocks with a corner's header, netlist and parameters, and their output files."""

import re

import numpy as np

from benches import converter

ROOT = converter.ROOT
FOLDER = ROOT / "benches" / "blocks"

# a failed operating point would leave the loops and the latches in a false state
PROBLEMS = converter.PROBLEMS + "|no such vector|source stepping failed"


def assemble(name, where, parameters=None):
    """The deck benches/blocks/NAME.sp with the corner's header and netlist and one .param line
    for each run parameter after its title line, and $ROOT spelt out."""
    path = FOLDER / f"{name}.sp"
    if not path.is_file():
        raise converter.RunFailed(f"{path} is missing")
    lines = path.read_text().split("\n")
    if not lines[0].strip() or lines[0].startswith((".", "*")):
        raise converter.RunFailed(f"{path} does not begin with a title line")
    if lines.count(".endc") != 1 or ".end" not in lines:
        raise converter.RunFailed(f"{path} does not hold one control section and an end")
    head = [f'.include "{where["header"]}"', f'.include "{where["netlist"]}"']
    for key, value in (parameters or {}).items():
        if not re.fullmatch(r"[a-z_][a-z0-9_]*", key) or not np.isfinite(value):
            raise converter.RunFailed(f"{path}: parameter {key} = {value} cannot be written")
        head.append(f".param {key}={float(value):.17g}")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return "\n".join([lines[0], *head, body])


def operating_point(path, names):
    """The values of one operating point that wrdata wrote, by the names given."""
    if not path.is_file():
        raise converter.RunFailed(f"{path} was not written")
    lines = [line for line in path.read_text().split("\n")[1:] if line.strip()]
    if len(lines) != 1:
        raise converter.RunFailed(f"{path} does not hold one operating point")
    try:
        values = [float(word) for word in lines[0].split()]
    except ValueError:
        raise converter.RunFailed(f"{path} holds a line that is not numbers") from None
    # wrdata puts each vector after a copy of the scale
    if len(values) != 2 * len(names) or not np.all(np.isfinite(values)):
        raise converter.RunFailed(f"{path} does not hold {len(names)} values")
    return dict(zip(names, values[1::2]))


def read_rows(path):
    if not path.is_file():
        raise converter.RunFailed(f"{path} was not written")
    try:
        rows = [[float(word) for word in line.split()] for line in path.read_text().split("\n")[1:] if line.strip()]
    except ValueError:
        raise converter.RunFailed(f"{path} holds a line that is not numbers") from None
    if not rows:
        raise converter.RunFailed(f"{path} holds no data")
    return rows


def complex_row(row, count):
    """The complex values of one ac point of a wrdata file, which writes a real and an imaginary
    column for each vector after the frequency."""
    if len(row) != 1 + 2 * count:
        raise converter.RunFailed(f"an ac row holds {len(row)} columns, not {1 + 2 * count}")
    return [complex(row[1 + 2 * index], row[2 + 2 * index]) for index in range(count)]
