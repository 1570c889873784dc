import math

import numpy as np

from measure import stage1


def _finite(*values):
    for value in values:
        if not np.all(np.isfinite(np.asarray(value, dtype=complex))):
            raise ValueError("an input is not a finite number")


# highest loop gain accepted at the top of the sweep
TOP_DB = -20.0


def unity_gain_frequency(frequency, gain_db):
    """The one falling 0 dB crossing of a loop gain in dB, interpolated on a log frequency axis.

    A loop with an integrator also rises through 0 dB at low frequency, which is allowed. A
    second falling crossing, or a gain above TOP_DB at the last point, means that the loop
    gain was not measured, and the table is refused.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.ndim != 1 or frequency.shape != gain_db.shape or len(frequency) < 2:
        raise ValueError("frequency and gain must be two lists of one length")
    _finite(frequency, gain_db)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies do not rise from above zero")
    falling = np.flatnonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))
    if not len(falling):
        raise ValueError("the loop gain has no falling 0 dB crossing")
    if len(falling) > 1:
        raise ValueError(f"the loop gain falls through 0 dB {len(falling)} times, between "
                         f"{frequency[falling[0]]:.3g} and {frequency[falling[-1] + 1]:.3g} Hz")
    if gain_db[-1] > TOP_DB:
        raise ValueError(f"the loop gain reads {gain_db[-1]:.1f} dB at {frequency[-1]:.3g} Hz, above {TOP_DB:g} dB")
    above = falling[0]
    fraction = gain_db[above] / (gain_db[above] - gain_db[above + 1])
    return float(frequency[above] * (frequency[above + 1] / frequency[above]) ** fraction)


def dc_gain(output, ground):
    """Amplifier gain from its output and its inverting input (the virtual ground) at one low frequency."""
    _finite(output, ground)
    if ground == 0:
        raise ValueError("the virtual ground did not move")
    gain = abs(complex(output) / complex(ground))
    if gain <= 1:
        raise ValueError(f"a gain of {gain:g} is no amplifier's")
    return gain


def offset(ground, vcm):
    """Input offset: where the virtual ground settles against the + input in a dc loop."""
    _finite(ground, vcm)
    return float(ground - vcm)


def port_resistance(port_step, ground_step, current_step):
    """Resistor between a port and the virtual ground, from one operating-point step."""
    return stage1.resistance(port_step - ground_step, current_step)


def capacitance(current, ground, output, frequency):
    """Feedback capacitor from the ac current that the input resistors carry into the virtual
    ground and the ac voltage across it, both measured, so a finite amplifier gain does not bias it.

    The current must lead the voltage (ground less output) by 90 degrees within 2 degrees; anything
    else points at a current that did not pass the capacitor. In the extracted integrator the
    resistor bodies couple to the output by a few fF, and with the output swinging about 10^4
    times the virtual ground that current reaches the port sensors: mismatch samples read up to
    1.4 degrees and a capacitor 0.7 % apart.
    """
    _finite(current, ground, output, frequency)
    if frequency <= 0:
        raise ValueError("the frequency is not positive")
    across = complex(ground) - complex(output)
    if across == 0:
        raise ValueError("there is no voltage across the capacitor")
    admittance = complex(current) / across / (2 * math.pi * frequency)
    if admittance.imag <= 0:
        raise ValueError("the current does not lead the voltage, so it is no capacitor's")
    if abs(admittance.real) > 0.035 * admittance.imag:
        raise ValueError(f"the current is {math.degrees(math.atan2(admittance.real, admittance.imag)):.2f} degrees off a capacitor's")
    return admittance.imag


def time_constant(t_low, t_high, rail, tap_low, tap_high):
    """Time constant of an rc charging toward rail, from its crossings of two levels."""
    _finite(t_low, t_high, rail, tap_low, tap_high)
    if not rail > tap_high > tap_low:
        raise ValueError("the levels must lie below the rail, the high one above the low one")
    if t_high <= t_low:
        raise ValueError("the high level must be crossed after the low one")
    return (t_high - t_low) / math.log((rail - tap_low) / (rail - tap_high))


def output_limits(inputs, outputs, flat=0.1):
    """Lowest and highest output of a dc sweep that drives an amplifier into both of its limits.

    Each end of the sweep must have flattened to flat times the steepest slope of the sweep.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or len(inputs) < 5:
        raise ValueError("inputs and outputs must be two lists of one length, five or more")
    _finite(inputs, outputs)
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("the inputs do not rise")
    slopes = np.abs(np.diff(outputs) / np.diff(inputs))
    if slopes[0] > flat * slopes.max() or slopes[-1] > flat * slopes.max():
        raise ValueError("the sweep does not reach a limit at both ends")
    return float(outputs.min()), float(outputs.max())


def crossing(time, values, level, start, rising):
    """First time after start at which values cross level in the given direction, interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise ValueError("time and values must be two lists of one length")
    _finite(time, values, level, start)
    if np.any(np.diff(time) < 0):
        raise ValueError("the time does not rise")
    if rising:
        found = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    else:
        found = np.flatnonzero((values[:-1] > level) & (values[1:] <= level))
    fraction = (level - values[found]) / (values[found + 1] - values[found])
    times = time[found] + fraction * (time[found + 1] - time[found])
    times = times[times > start]
    if not len(times):
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {start:g} s")
    return float(times[0])


def decision_delays(time, clock, outputs, level):
    """Delay from each rising clock edge to each output that changes state before the next one.

    Edges and output changes are taken where the waveforms cross level. An output's state at an
    edge is the previous decision, and its state at the next edge (or at the end of the run
    after the last edge) is the new one.
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    edges = []
    start = float(time[0]) if len(time) else 0.0
    while True:
        try:
            edges.append(crossing(time, clock, level, start, True))
        except ValueError:
            break
        start = edges[-1]
    if not edges:
        raise ValueError("the clock has no rising edge")
    delays = []
    for index, at in enumerate(edges):
        end = edges[index + 1] if index + 1 < len(edges) else float(time[-1])
        for output in outputs:
            output = np.asarray(output, dtype=float)
            if output.shape != time.shape:
                raise ValueError("an output does not match the time axis")
            before = np.interp(at, time, output) > level
            after = np.interp(end, time, output) > level
            if before != after:
                delays.append(crossing(time, output, level, at, not before) - at)
    return delays


def edge(time, values, start, low, high):
    """Delay reference and duration of one transition between low and high after start.

    Returns the mid-swing crossing and the full duration of a linear ramp with the same 10 to
    90 % time. The direction follows from the level at start.
    """
    _finite(low, high)
    if high <= low:
        raise ValueError("the high level must lie above the low one")
    swing = high - low
    rising = np.interp(start, time, values) < low + swing / 2
    marks = [crossing(time, values, low + fraction * swing, start, rising) for fraction in (0.1, 0.5, 0.9)]
    return marks[1], abs(marks[2] - marks[0]) / 0.8


def noise_density(total_rms, bandwidth):
    """Mean white density over a band from the integrated rms noise in it."""
    _finite(total_rms, bandwidth)
    if bandwidth <= 0 or total_rms <= 0:
        raise ValueError("noise and bandwidth must be positive")
    return total_rms / math.sqrt(bandwidth)
