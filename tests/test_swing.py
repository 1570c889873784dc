import numpy as np
import pytest

from benches import converter, swing

VECTOR = "v(xadc.v2)"


def write_trace(folder, stop=swing.WINDOW_STOP + 50e-9, points=20000):
    """A 0.2 Vpp sine inside the read window, the 1.84 V rail before it."""
    time = np.linspace(0, stop, points)
    values = 0.9 + 0.1 * np.sin(2 * np.pi * swing.FREQUENCY * time)
    values[time < swing.WINDOW_START - 0.3e-6] = 1.84
    lines = ["time " + VECTOR] + [f"{t:.9e} {v:.9e}" for t, v in zip(time, values)]
    (folder / f"{converter.file_name(VECTOR)}.txt").write_text("\n".join(lines) + "\n")


def test_swing_is_read_inside_the_window(tmp_path):
    write_trace(tmp_path)
    assert swing.peak_to_peak(tmp_path, VECTOR) == pytest.approx(0.2, abs=1e-3)


def test_a_short_or_missing_trace_fails(tmp_path):
    with pytest.raises(converter.RunFailed):
        swing.peak_to_peak(tmp_path, VECTOR)
    write_trace(tmp_path, stop=swing.WINDOW_STOP - 1e-6)
    with pytest.raises(converter.RunFailed):
        swing.peak_to_peak(tmp_path, VECTOR)
