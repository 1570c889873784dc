import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def make(*arguments, **environment):
    return subprocess.run(["make", "-n", *arguments], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, **environment}, timeout=60)


def test_wrong_kit_name_stops_make_with_the_path():
    done = make("netlists", PDK="nokit")
    assert done.returncode != 0
    assert "no SKY130 kit at" in done.stderr and "nokit" in done.stderr


def test_wrong_kit_folder_stops_make(tmp_path):
    done = make("netlists", PDK_ROOT=str(tmp_path))
    assert done.returncode != 0
    assert str(tmp_path) in done.stderr
