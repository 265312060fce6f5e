"""Trim search of the first stage's current DAC, as the controller runs it."""

BITS = 6
CODES = 1 << BITS
MID = CODES // 2


def closed_loop_error(start_mv, code, step_mv):
    """vout - vref in closed loop with the code held, start_mv being the error at code 32."""
    return start_mv + step_mv * (code - MID)


def search_error(start_mv, code, step_mv):
    """Error that the comparator sees while trim is high.

    The extra half unit, on only during the search, moves every trial level down by
    half a step, so the search ends on the code nearest to zero error.
    """
    return closed_loop_error(start_mv, code, step_mv) - step_mv / 2


def search(error_at):
    """Code that the successive approximation ends on.

    error_at(code) is the comparator's input in mV at a trial code; cmp is high when it
    is above zero, and a high cmp clears the bit under test.
    """
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        cmp = error_at(trial) > 0
        if not cmp:
            code = trial
    return code


def trimmed_error(start_mv, step_mv):
    """Closed-loop error left after an ideal search with a uniform step."""
    code = search(lambda trial: search_error(start_mv, trial, step_mv))
    return code, closed_loop_error(start_mv, code, step_mv)


def trim_range(step_mv):
    """Start error that the search still trims to within half a step, either sign."""
    return step_mv * (CODES - 1) / 2 + step_mv / 2
