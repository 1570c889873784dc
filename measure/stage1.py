import math

from measure import sinc2

SOURCE = 1e3


def resistance(voltage_step, current_step):
    """Resistance from a voltage step and the current step it caused."""
    for value in (voltage_step, current_step):
        if not math.isfinite(value):
            raise ValueError("a step is not a finite number")
    if current_step == 0:
        raise ValueError("the current did not move")
    result = voltage_step / current_step
    if result <= 0:
        raise ValueError(f"a step of {voltage_step:g} V drove {current_step:g} A, which is no resistor")
    return result


def average_code(vsource, offset, rin, rd1, roff1, rx, vcm=0.9, vrefp=1.5, vrefn=0.3, rsource=SOURCE):
    """Average stage-1 code for a DC source voltage, from the current balance at the virtual ground.

    The virtual ground sits at vcm + offset. The input node is loaded by Rin and by Rx into the
    second integrator's virtual ground (taken at vcm). The DAC pulse of code k holds the DAC port
    at vrefn for k/4 of a period and at vrefp for the rest.
    """
    values = (vsource, offset, rin, rd1, roff1, rx, vcm, vrefp, vrefn, rsource)
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a stage-1 parameter is not a finite number")
    if min(rin, rd1, roff1, rx, rsource) <= 0:
        raise ValueError("a resistance is not positive")
    if vrefp <= vrefn:
        raise ValueError("vrefp must lie above vrefn")
    ground = vcm + offset
    node = (vsource / rsource + ground / rin + vcm / rx) / (1 / rsource + 1 / rin + 1 / rx)
    dac = ground - rd1 * ((node - ground) / rin + (vrefn - ground) / roff1)
    return 4 * (vrefp - dac) / (vrefp - vrefn)


def error_pct(vsource, offset, rin, rd1, roff1, rx, vcm=0.9, vrefp=1.5, vrefn=0.3, rsource=SOURCE):
    """Signed stage-1 static error against the ideal transfer, in percent of full scale."""
    code = average_code(vsource, offset, rin, rd1, roff1, rx, vcm, vrefp, vrefn, rsource)
    return 100 * (code - sinc2.ideal_code(vsource, vcm)) / sinc2.FULL_SCALE_CODES
