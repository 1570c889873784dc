import re

import numpy as np
import pytest

from benches import blocks, converter, decks

VDD = 1.8
TAPS = {"t9": 0.75, "t11": 0.85, "t12": 0.9, "t13": 0.95, "t15": 1.05}
TRIPS = [2.3e-3, -4.1e-3, 0.7e-3, -1.2e-3, 5.6e-3, -0.2e-3, 1.6e-3, -3.3e-3]


def write_ramp(path, trips=TRIPS, undefined=None, undefined_count=3):
    """A wrdata file of one fine ramp run, each latch deciding high while its input lies below its trip."""
    window, decisions = blocks.FINE
    start, stop = blocks.ramp_times(decisions)
    period = converter.PERIOD
    edges = blocks.CLOCK_START + period * np.arange(blocks.SETTLE_DECISIONS + decisions + 1)
    time = np.arange(0, stop + period, period / 200)
    clock = np.where(np.mod(time - blocks.CLOCK_START, period) < period / 2, VDD, 0.0)
    clock[time < blocks.CLOCK_START] = 0.0
    ramp = np.interp(time, [0, start, stop], [-window, -window, window])
    columns = [clock]
    for index, ((_, _, tap), trip) in enumerate(zip(blocks.LATCHES, trips)):
        source = TAPS[tap] + ramp
        decided = (np.interp(edges, time, source) - TAPS[tap] < trip).astype(float)
        latest = np.searchsorted(edges + 5e-9, time) - 1
        q = np.where(latest >= 0, decided[np.maximum(latest, 0)], 1.0) * VDD
        if undefined == index:
            q[(latest >= 10) & (latest < 10 + undefined_count)] = VDD / 2
        columns += [source, q]
    lines = ["time v(clkq) ..."]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack([time, *columns])]
    path.write_text("\n".join(lines) + "\n")


def test_trips_of_eight_latches_within_half_a_step(tmp_path):
    write_ramp(tmp_path / "ramp.txt")
    found = blocks.trips(tmp_path / "ramp.txt", VDD, TAPS)
    step = 2 * blocks.FINE[0] / blocks.FINE[1]
    assert np.allclose(found, TRIPS, atol=step / 2 + 1e-6)


def test_three_unresolved_decisions_fail(tmp_path):
    write_ramp(tmp_path / "ramp.txt", undefined=2)
    with pytest.raises(converter.RunFailed):
        blocks.trips(tmp_path / "ramp.txt", VDD, TAPS)


def test_trip_outside_the_ramp_fails(tmp_path):
    write_ramp(tmp_path / "ramp.txt", trips=[*TRIPS[:7], 0.02])
    with pytest.raises(converter.RunFailed):
        blocks.trips(tmp_path / "ramp.txt", VDD, TAPS)


def test_operating_point_is_read_by_name(tmp_path):
    path = tmp_path / "rest.txt"
    path.write_text(" vdd v(a) vdd i(b)\n 1.8 0.9 1.8 -2e-6\n")
    assert decks.operating_point(path, ["a", "b"]) == {"a": 0.9, "b": -2e-6}


@pytest.mark.parametrize("text", [
    " vdd v(a) vdd i(b)\n 1.8 0.9 1.8\n",
    " vdd v(a) vdd i(b)\n 1.8 0.9 1.8 oops\n",
    " vdd v(a) vdd i(b)\n 1.8 0.9 1.8 -2e-6\n 1.8 0.9 1.8 -2e-6\n",
    " vdd v(a) vdd i(b)\n",
    " vdd v(a) vdd i(b)\n 1.8 nan 1.8 -2e-6\n",
])
def test_garbled_operating_point_fails(tmp_path, text):
    path = tmp_path / "rest.txt"
    path.write_text(text)
    with pytest.raises(converter.RunFailed):
        decks.operating_point(path, ["a", "b"])


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(converter.RunFailed):
        decks.operating_point(tmp_path / "absent.txt", ["a"])


WHERE = {"header": "/corner/header.spice", "netlist": "/corner/cells.spice", "vdd": 1.8, "vcm": 0.9, "vrefp": 1.5, "vrefn": 0.3}
HEADER = {"vdd", "vcm", "vrefp", "vrefn"}
RUNS = {
    "stage1": {},
    "stage2": {},
    "noise": {},
    "latch": blocks.latch_parameters([0.75, 0.9, 1.05, 0.85, 0.9, 0.95, 0.75, 1.05], blocks.COARSE),
    "quantizer": {f"trip{index}": 0.9 for index in range(1, 9)},
    "dac": {"start": blocks.DAC_START, "width": blocks.DAC_WIDTH},
}


@pytest.mark.parametrize("name", RUNS)
def test_every_deck_parameter_is_given(name):
    text = decks.assemble(name, WHERE, RUNS[name])
    lines = text.split("\n")
    assert lines[0] == (decks.FOLDER / f"{name}.sp").read_text().split("\n")[0]
    assert lines[1:3] == ['.include "/corner/header.spice"', '.include "/corner/cells.spice"']
    assert "$ROOT" not in text
    defined = HEADER | {name for line in text.split("\n") if line.startswith((".param ", ".csparam "))
                        for name in re.findall(r"(\w+)=", line)}
    used = {word for expression in re.findall(r"\{([^}$]*)\}", text) for word in re.findall(r"[a-z_]\w*", expression)}
    assert used - defined - {"p", "n", "meg"} == set()


def test_parameters_follow_the_title():
    text = decks.assemble("dac", WHERE, {"start": 5e-9, "width": 15e-9})
    written = [line.split("=") for line in text.split("\n")[3:5]]
    assert [name for name, _ in written] == [".param start", ".param width"]
    assert [float(value) for _, value in written] == [5e-9, 15e-9]


def test_latch_ramp_spans_its_decisions():
    values = blocks.latch_parameters([0.7500004] * 6, blocks.FINE)
    assert values["ramp_end"] - values["ramp_start"] == pytest.approx(32 * converter.PERIOD)
    assert values["ramp_start"] == pytest.approx(20e-9 + 2 * converter.PERIOD)
    assert values["center1"] == 0.75


@pytest.mark.parametrize("parameters", [{"Start": 1.0}, {"start": float("nan")}, {"start time": 1.0}])
def test_unwritable_parameters_fail(parameters):
    with pytest.raises(converter.RunFailed):
        decks.assemble("dac", WHERE, parameters)


def test_missing_deck_fails():
    with pytest.raises(converter.RunFailed):
        decks.assemble("absent", WHERE)
