"""Reference-step figures: settling, overshoot and the capacitance seen in the charge."""

import numpy as np

from .wrdata import MeasurementError


def level(time, values, t_start, t_end):
    """Mean of a waveform between two times, weighted by the time step."""
    inside = (time >= t_start) & (time <= t_end)
    if inside.sum() < 2:
        raise MeasurementError(f"fewer than two points between {t_start:g} and {t_end:g} s")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settle_time(time, values, t_step, final, band):
    """Time from t_step to the last exit of values from final +/- band."""
    after = time >= t_step
    outside = np.abs(values[after] - final) > band
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == outside.size - 1:
        raise MeasurementError("waveform has not settled by the end of the run")
    return float(time[after][last + 1] - t_step)


def overshoot_pct(values, initial, final):
    """Greatest excursion beyond the final value, in percent of the step."""
    step = final - initial
    if step == 0:
        raise MeasurementError("zero step")
    beyond = (values - final) / step
    return float(max(beyond.max(), 0.0) * 100)


def capacitive_charge(time, voltage, current, window_before, window_after):
    """Charge taken by the capacitive part of a load between two settled states.

    The load current is split into a conductance and a capacitance. Before and after
    the step the current is resistive only, so the two settled levels give the
    conductance G and the offset; G (v - v0) is then taken off the current over the
    step, and what remains integrates to the capacitive charge. Both windows are
    (start, end) pairs in seconds, and current flows into the load.
    """
    v0 = level(time, voltage, *window_before)
    i0 = level(time, current, *window_before)
    v1 = level(time, voltage, *window_after)
    i1 = level(time, current, *window_after)
    if v1 == v0:
        raise MeasurementError("the load voltage did not move")
    conductance = (i1 - i0) / (v1 - v0)

    span = (time >= window_before[1]) & (time <= window_after[0])
    capacitive = current[span] - (i0 + conductance * (voltage[span] - v0))
    charge = float(np.trapezoid(capacitive, time[span]))
    return charge, v1 - v0, conductance


def k_tran(time, voltage, current, window_before, window_after, c1):
    """Capacitance of the plate over the step, in units of C1."""
    if c1 <= 0:
        raise MeasurementError("C1 must be positive")
    charge, swing, _ = capacitive_charge(time, voltage, current, window_before, window_after)
    return charge / swing / c1
