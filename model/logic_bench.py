"""Self-checking testbench of the conversion logic around the real-number model."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import run  # noqa: E402

BINARY = ROOT / "build/model/logic_bench"
NOMINAL = ROOT / "tests/cases/model_tt.params"
FOLDER = ROOT / "build/model/logic_bench_runs"
# two averages of the timer, the first at about 2050 samples
CODES = 4300
# -1 dBFS, so that every code of both quantizers occurs
AMPLITUDE = run.amplitude_volts(-1.0)
# both combiners at the nominal parameters, and a replica 25 % slow so that the timer counts another value
CASES = (
    ("weighted", {}, 0),
    ("plain", {}, 1),
    ("slow_replica", {"timer_tau": 1.25}, 0),
)


def run_case(name, scaling, plain):
    parameters = run.read_parameters(NOMINAL)
    for key, factor in scaling.items():
        parameters[key] *= factor
    folder = FOLDER / name
    folder.mkdir(parents=True, exist_ok=True)
    run.write_parameters(folder / "model.params", parameters)
    command = [str(BINARY), "+params=model.params", "+out=codes.txt", f"+codes={CODES}",
               f"+amplitude={AMPLITUDE:.17g}", "+cycles=11", "+count=1024", "+seed=1", f"+plain={plain}"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "bench.log").write_text(log)
    if done.returncode:
        raise run.ModelFailed(f"{name}: the bench exited with {done.returncode}; see {folder / 'bench.log'}")
    figures = {}
    for key in ("failures", "checks", "measurements"):
        found = re.findall(rf"^{key} = (\d+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise run.ModelFailed(f"{name}: the bench printed no single '{key} = N'; see {folder / 'bench.log'}")
        figures[key] = int(found[0])
    for line in log.splitlines():
        if line.startswith("fail at"):
            print(f"{name}: {line}")
    return figures


def main():
    if not BINARY.is_file():
        raise run.ModelFailed(f"{BINARY} is missing; run make model first")
    totals = {"failures": 0, "checks": 0}
    for name, scaling, plain in CASES:
        figures = run_case(name, scaling, plain)
        if figures["checks"] == 0 or figures["measurements"] == 0:
            raise run.ModelFailed(f"{name}: the bench checked nothing")
        for key in totals:
            totals[key] += figures[key]
    print(f"failures = {totals['failures']}")
    print(f"checks = {totals['checks']}")


if __name__ == "__main__":
    try:
        main()
    except (run.ModelFailed, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
