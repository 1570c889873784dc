import numpy as np

EDGE_MARGIN = 3


def trip_point(inputs, decisions):
    """Input at which a latch under a rising ramp turns from high to low.

    inputs are the differential inputs at successive decisions, in increasing order, and
    decisions the latch outputs read after each of them, 1 for high and 0 for low, or a fraction
    for a decision still unresolved when read. Each decision stands for the span of input
    halfway to its neighbours, and the trip is the lower end of the ramp plus the spans that read
    high. A clean step gives the midpoint between its last high and first low decisions. A latch
    that dithers near its threshold, since it remembers its last decisions, gives the input at
    which it reads high half the time. The ramp must start and end with at least three decisions
    that are clear of the trip.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if inputs.ndim != 1 or inputs.shape != decisions.shape:
        raise ValueError("inputs and decisions must be two lists of one length")
    if len(inputs) < 2 * EDGE_MARGIN + 1:
        raise ValueError(f"{len(inputs)} decisions are too few for a trip point")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("an input is not a finite number")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("the inputs do not rise")
    if not np.all((decisions >= 0) & (decisions <= 1)):
        raise ValueError("a decision lies outside 0 to 1")
    if np.all(decisions == decisions[0]):
        raise ValueError("the latch never changed its decision within the ramp")
    if np.any(decisions[:EDGE_MARGIN] != 1) or np.any(decisions[-EDGE_MARGIN:] != 0):
        raise ValueError("the ramp does not start high and end low, clear of the trip")
    middles = (inputs[:-1] + inputs[1:]) / 2
    bounds = np.concatenate([[inputs[0] - (middles[0] - inputs[0])], middles, [inputs[-1] + (inputs[-1] - middles[-1])]])
    return float(bounds[0] + np.sum(decisions * np.diff(bounds)))
