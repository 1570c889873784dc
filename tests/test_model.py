import stat
from pathlib import Path

import numpy as np
import pytest

from measure import sinc2
from measure.combine import combine
from measure.sndr import sndr_db
from model import cascade, run

NOMINAL = Path(__file__).parent / "cases" / "model_tt.params"
COUNT = 4096
CYCLES = 11
SETTLE = 64


@pytest.fixture(scope="module")
def nominal():
    return run.read_parameters(NOMINAL)


@pytest.mark.parametrize("level", [0.2, -0.2])
def test_dc_at_half_scale(tmp_path, nominal, level):
    codes = run.run(tmp_path, nominal, sinc2.SETTLE + sinc2.COUNT, dc=level)
    assert abs(sinc2.error_pct(codes["y"], nominal["vcm"] + level)) < 0.5


def cascade_sndr(weight):
    x = cascade.sine(-3.0, COUNT, CYCLES, SETTLE + COUNT + 1)
    k1, k2 = cascade.run(x, 1.03, 1.2)
    return sndr_db(combine(k1[0], k2[0], weight)[-COUNT:])


@pytest.mark.parametrize("plain", [True, False])
def test_sine_sndr_follows_the_cascade(tmp_path, nominal, plain):
    codes = run.run(tmp_path, nominal, COUNT, amplitude=run.amplitude_volts(-3.0), cycles=CYCLES, count=COUNT, plain=plain)
    expected = cascade_sndr(1.0 if plain else 1 / 1.03)
    assert sndr_db(codes["y"]) == pytest.approx(expected, abs=3.0)


def test_each_row_holds_the_codes_of_its_y(tmp_path, nominal):
    codes = run.run(tmp_path, nominal, 256, amplitude=run.amplitude_volts(-1.0), cycles=5, count=256)
    expected = codes["k1"][:-1] - codes["weight"][1:] * np.diff(codes["k2"])
    assert np.array_equal(codes["y"][1:], expected)
    assert np.ptp(codes["k2"]) > 1


@pytest.mark.parametrize("change", ["missing", "unknown", "infinite"])
def test_a_bad_parameter_fails(tmp_path, nominal, change):
    parameters = dict(nominal)
    if change == "missing":
        del parameters["c1"]
    elif change == "unknown":
        parameters["c3"] = 1e-12
    else:
        parameters["rd1"] = float("inf")
    with pytest.raises(run.ModelFailed):
        run.run(tmp_path, parameters, 16, dc=0.0)


def test_a_garbled_parameter_file_fails(tmp_path, nominal, monkeypatch):
    text = NOMINAL.read_text().replace("rd1 98.03e3", "rd1 98.03k")
    monkeypatch.setattr(run, "write_parameters", lambda path, parameters: Path(path).write_text(text))
    with pytest.raises(run.ModelFailed):
        run.run(tmp_path, nominal, 16, dc=0.0)


def test_seed_sets_the_noise(tmp_path, nominal):
    def record(folder, seed):
        return run.run(tmp_path / folder, nominal, 512, amplitude=run.amplitude_volts(-6.0), cycles=7, count=512, seed=seed)["y"]

    first, again, other = record("first", 1), record("again", 1), record("other", 2)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def stand_in(folder, script):
    """An executable that stands in for the model binary."""
    path = folder / "stand_in"
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


@pytest.mark.parametrize("script", [
    "exit 0",
    "printf '# y weight k1 k2\\n256 254 1 1\\n' > codes.txt",
    "printf '256 254 1 1\\n256 254 one 1\\n' > codes.txt",
    "printf '256 254 1 1\\n256 254 1\\n' > codes.txt",
    "printf '256 254 1 1\\n256 254 1 1\\n' > codes.txt; exit 1",
])
def test_a_failed_run_or_short_output_fails(tmp_path, nominal, script):
    binary = stand_in(tmp_path, script)
    with pytest.raises(run.ModelFailed):
        run.run(tmp_path / "run", nominal, 2, dc=0.0, binary=binary)


def test_a_missing_binary_fails(tmp_path, nominal):
    with pytest.raises(run.ModelFailed):
        run.run(tmp_path, nominal, 2, dc=0.0, binary=tmp_path / "nothing")


def test_the_stand_in_reads_back(tmp_path, nominal):
    binary = stand_in(tmp_path, "printf '# y weight k1 k2 u1\\n-8192 3977 1 3 1.25\\n4096 3977 1 1 0.5\\n' > codes.txt")
    codes = run.run(tmp_path / "run", nominal, 2, dc=0.0, binary=binary)
    assert codes["y"].tolist() == [-2.0, 1.0]
    assert codes["weight"][0] == pytest.approx(3977 / 4096)
    assert codes["k2"].tolist() == [3.0, 1.0]
    assert codes["u1"].tolist() == [1.25, 0.5]


@pytest.mark.parametrize("name, value", [("rd1", -98e3), ("c2", 0.0), ("dac_ron_low", -5.0), ("timer_tau", 0.0),
                                          ("quantizer_delay", -1e-9), ("vrefn", 1.6)])
def test_a_parameter_no_circuit_has_is_refused_by_name(tmp_path, nominal, name, value):
    parameters = dict(nominal, **{name: value})
    with pytest.raises(run.ModelFailed, match=name):
        run.run(tmp_path, parameters, 16, dc=0.0)
    assert not (tmp_path / run.OUTPUT).exists()


def test_a_refused_parameter_cites_the_users_file_and_line(tmp_path):
    lines = NOMINAL.read_text().splitlines()
    number = next(index for index, line in enumerate(lines, 1) if line.split()[:1] == ["c1"])
    lines[number - 1] = "c1 0"
    path = tmp_path / "mine.params"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(run.ModelFailed, match=rf"mine\.params:{number}: c1 = 0"):
        run.read_parameters(path)


def test_a_parameter_given_twice_is_refused(tmp_path):
    path = tmp_path / "twice.params"
    path.write_text(NOMINAL.read_text() + "rd1 1e5\n")
    with pytest.raises(run.ModelFailed, match="rd1 is given again"):
        run.read_parameters(path)


def test_start_phase_and_state_move_the_record_but_not_its_figure(tmp_path, nominal):
    arguments = dict(amplitude=run.amplitude_volts(-3.0), cycles=CYCLES, count=COUNT)
    first = run.run(tmp_path / "first", nominal, COUNT, **arguments)
    moved = run.run(tmp_path / "moved", nominal, COUNT, phase=2.0, start=(0.1, -0.05), **arguments)
    assert not np.array_equal(first["y"], moved["y"])
    assert sndr_db(moved["y"]) == pytest.approx(sndr_db(first["y"]), abs=3.0)


def test_half_a_turn_inverts_the_sine(tmp_path, nominal):
    arguments = dict(amplitude=run.amplitude_volts(-6.0), cycles=1, count=64)
    first = run.run(tmp_path / "first", nominal, 64, **arguments)
    turned = run.run(tmp_path / "turned", nominal, 64, phase=np.pi, **arguments)
    fundamental = [np.fft.rfft(codes["y"] - np.mean(codes["y"]))[1] for codes in (first, turned)]
    assert abs(fundamental[0] + fundamental[1]) < 0.2 * abs(fundamental[0])


@pytest.mark.parametrize("level", [0.2, -0.2])
def test_pulse_edges_move_the_average_by_their_charge(tmp_path, nominal, level):
    # a pulse of k1 > 0 that starts 1 ns later carries 4 ns / T of a code less
    base = run.run(tmp_path / "base", nominal, sinc2.SETTLE + sinc2.COUNT, dc=level)
    expected = 4 * 1e-9 * 6.144e6 * np.mean(base["k1"] != 0)
    for name, sign in (("dac_delay_low", 1), ("dac_delay_high", -1)):
        parameters = dict(nominal)
        parameters[name] += 1e-9
        late = run.run(tmp_path / name, parameters, sinc2.SETTLE + sinc2.COUNT, dc=level)
        shift = sinc2.average(late["y"]) - sinc2.average(base["y"])
        assert sign * shift == pytest.approx(expected, rel=0.1)


@pytest.fixture(scope="module")
def nominal4(nominal):
    parameters = dict(nominal)
    parameters.update(run.read_parameters(NOMINAL.with_name("model4_tt.params")))
    return parameters


def test_order4_lowers_the_floor_below_order2(tmp_path, nominal4):
    figures = {}
    for order in (0, 1):
        codes = run.run(tmp_path / str(order), nominal4, COUNT * 4, amplitude=run.amplitude_volts(-3.0), cycles=CYCLES * 4 + 1,
                        count=COUNT * 4, order4=order)
        figures[order] = sndr_db(codes["y"])
    assert figures[1] > figures[0] + 10


@pytest.mark.parametrize("level", [0.2, -0.2])
def test_order4_dc_at_half_scale(tmp_path, nominal4, level):
    codes = run.run(tmp_path, nominal4, sinc2.SETTLE + sinc2.COUNT, dc=level, order4=1)
    assert abs(sinc2.error_pct(codes["y"], nominal4["vcm"] + level)) < 0.5


def test_order4_codes_follow_the_reference_combiner(tmp_path, nominal4):
    from model.combiner4 import DESIGN, combine as combine4
    codes = run.run(tmp_path, nominal4, 1024, amplitude=run.amplitude_volts(-1.0), cycles=31, count=1024, order4=1)
    words = np.rint(codes["weight"] * run.FRACTION).astype(np.int64)
    assert np.ptp(words) == 0
    ks = np.array([codes[f"k{stage}"] for stage in (1, 2, 3, 4)], dtype=np.int64)[:, None, :]
    expected = combine4(ks, words, DESIGN)[0] / run.FRACTION
    # each order-4 code closes the sample before the one whose codes share its line
    assert np.array_equal(codes["y"][65:], expected[64:-1])
    assert np.ptp(codes["k4"]) > 0 and np.ptp(codes["k1"]) > 1


def test_order4_without_a_pair_b_parameter_fails(tmp_path, nominal4):
    parameters = dict(nominal4)
    del parameters["r3_v1"]
    with pytest.raises(run.ModelFailed):
        run.run(tmp_path, parameters, 16, dc=0.0, order4=1)
