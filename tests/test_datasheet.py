import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.codes import BadInput
from measure.datasheet import read_figure, read_sweep


def test_sweep_rows_are_sorted_by_level(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("# combiner cycles dbfs sndr_db\nweighted 171 0 59.1\nweighted 171 -3 56.0\nplain 171 -3 55.5\n")
    sweep = read_sweep(path)
    levels, figures = sweep["weighted", 171]
    assert list(levels) == [-3.0, 0.0]
    assert list(figures) == [56.0, 59.1]
    assert np.array_equal(sweep["plain", 171][1], [55.5])


@pytest.mark.parametrize("text", ["", "weighted 171 0\n", "other 171 0 59\n", "weighted 171 zero 59\n", "weighted 171 0 59 1\n"])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(BadInput):
        read_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(BadInput):
        read_sweep(tmp_path / "sweep.txt")


def test_figure_is_read_by_its_whole_name(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("static_error_pct = 0.5\nerror_pct = -0.25\n")
    assert read_figure(path, "error_pct") == -0.25


@pytest.mark.parametrize("text", ["", "error_pct = 1\nerror_pct = 2\n", "error_pct = high\n"])
def test_missing_doubled_or_garbled_figure_fails(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(BadInput):
        read_figure(path, "error_pct")


def test_plots_without_a_run_name_the_run_to_make(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.datasheet", str(tmp_path / "spec")], capture_output=True,
                          text=True, cwd=Path(__file__).resolve().parents[1], timeout=60)
    assert done.returncode != 0
    assert "signoff run signoff/adc.toml" in done.stderr
