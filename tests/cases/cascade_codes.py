"""Writes cascade_codes.txt: k1 and k2 of the ideal cascade for the logic testbench."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.cascade import run, sine  # noqa: E402

A1 = 1.03
A2 = 1.2
# loop gains 2 % below nominal, as the amplifiers' bandwidth leaves them
LOSS = 0.98
COUNT = 600
CYCLES = 6
LEVEL_DBFS = -1.0


def main():
    k1, k2 = run(sine([LEVEL_DBFS], COUNT, CYCLES), A1 * LOSS, A2 * LOSS, a1_nominal=A1)
    lines = [f"# k1 k2 of model/cascade.py, a1 = {A1} and a2 = {A2} less 2 %, a {LEVEL_DBFS:g} dBFS sine of "
             f"{CYCLES} cycles in {COUNT} samples; written by tests/cases/cascade_codes.py"]
    lines += [f"{int(a)} {int(b)}" for a, b in zip(k1[0], k2[0])]
    (Path(__file__).parent / "cascade_codes.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
