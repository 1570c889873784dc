import numpy as np
import pytest

from benches import converter, mismatch

VDD = 1.8
TAPS = {"t9": 0.75, "t11": 0.85, "t12": 0.9, "t13": 0.95, "t15": 1.05}
TRIPS = [2.3e-3, -4.1e-3, 0.7e-3, -1.2e-3, 5.6e-3, -0.2e-3]


def write_ramp(path, trips=TRIPS, undefined=None, undefined_count=3):
    """A wrdata file of one fine ramp run, each latch deciding high while its input lies below its trip."""
    window, decisions = mismatch.FINE
    start, stop = mismatch.ramp_times(decisions)
    period = converter.PERIOD
    edges = mismatch.CLOCK_START + period * np.arange(mismatch.SETTLE_DECISIONS + decisions + 1)
    time = np.arange(0, stop + period, period / 200)
    clock = np.where(np.mod(time - mismatch.CLOCK_START, period) < period / 2, VDD, 0.0)
    clock[time < mismatch.CLOCK_START] = 0.0
    ramp = np.interp(time, [0, start, stop], [-window, -window, window])
    columns = [clock]
    for index, ((_, _, tap), trip) in enumerate(zip(mismatch.LATCHES, trips)):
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


def test_trips_of_six_latches_within_half_a_step(tmp_path):
    write_ramp(tmp_path / "ramp.txt")
    found = mismatch.trips(tmp_path / "ramp.txt", VDD, TAPS)
    step = 2 * mismatch.FINE[0] / mismatch.FINE[1]
    assert np.allclose(found, TRIPS, atol=step / 2 + 1e-6)


def test_three_unresolved_decisions_fail(tmp_path):
    write_ramp(tmp_path / "ramp.txt", undefined=2)
    with pytest.raises(converter.RunFailed):
        mismatch.trips(tmp_path / "ramp.txt", VDD, TAPS)


def test_trip_outside_the_ramp_fails(tmp_path):
    write_ramp(tmp_path / "ramp.txt", trips=[*TRIPS[:5], 0.02])
    with pytest.raises(converter.RunFailed):
        mismatch.trips(tmp_path / "ramp.txt", VDD, TAPS)


def test_operating_point_is_read_by_name(tmp_path):
    path = tmp_path / "rest.txt"
    path.write_text(" vdd v(a) vdd i(b)\n 1.8 0.9 1.8 -2e-6\n")
    assert mismatch.operating_point(path, ["a", "b"]) == {"a": 0.9, "b": -2e-6}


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
        mismatch.operating_point(path, ["a", "b"])


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(converter.RunFailed):
        mismatch.operating_point(tmp_path / "absent.txt", ["a"])
