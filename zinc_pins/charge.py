from dataclasses import dataclass

import numpy as np

SETTLE_FRACTION = 1e-3
SETTLE_FLOOR = 1e-18
STEP_FRACTION = 2e-3
STEP_FLOOR = 0.005e-15
# a fifth of gate:direct's bound (5 % or 0.05 fF), so that no tail of the opposite edge decides the gate
LEAD_FRACTION = 1e-2
LEAD_FLOOR = 0.01e-15


class ConvergenceError(RuntimeError):
    pass


class MeasurementError(ValueError):
    pass


@dataclass
class Trace:
    time: np.ndarray
    current: np.ndarray
    edge: float
    i_start: float
    i_end: float
    swing: float
    before: float
    ramp: tuple | None = None   # (times, DC currents) along the edge, for a pin with a DC path


@dataclass
class Result:
    charge: float
    capacitance: float
    window: float
    max_step: float
    doublings: int
    halvings: int
    i_start: float
    i_end: float


def _checked(trace):
    time = np.asarray(trace.time, dtype=float)
    current = np.asarray(trace.current, dtype=float)
    if time.ndim != 1 or current.shape != time.shape or len(time) < 2:
        raise MeasurementError(f"time has shape {time.shape} and current {current.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasurementError("time or current is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    for name in ("edge", "i_start", "i_end", "before"):
        if not np.isfinite(getattr(trace, name)):
            raise MeasurementError(f"{name} is not finite")
    if trace.before < 0:
        raise MeasurementError(f"before = {trace.before:g} s is negative")
    return time, current


def _trapezoid(time, current, low, high, level):
    if high <= low:
        return 0.0
    inside = (time > low) & (time < high)
    points = np.concatenate(([low], time[inside], [high]))
    values = np.interp(points, time, current) - level
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1])) / 2)


def _level(trace, points):
    """The DC current to subtract: the start state's before the edge, the end state's after, the ramp's between."""
    level = np.where(points < trace.edge, trace.i_start, trace.i_end)
    times, currents = trace.ramp
    inside = (points >= times[0]) & (points <= times[-1])
    return np.where(inside, np.interp(points, times, currents), level)


def _checked_ramp(trace):
    times, currents = (np.asarray(part, dtype=float) for part in trace.ramp)
    if times.ndim != 1 or currents.shape != times.shape or len(times) < 2:
        raise MeasurementError("the ramp's DC currents are not one value per time")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(currents))) or np.any(np.diff(times) <= 0):
        raise MeasurementError("the ramp's times are not finite and increasing")
    if times[0] < trace.edge:
        raise MeasurementError("the ramp starts before the edge")


def _area(trace, low, high):
    time, current = _checked(trace)
    if low < time[0] or high > time[-1]:
        raise MeasurementError(
            f"window {low:g} to {high:g} s reaches past the data, {time[0]:g} to {time[-1]:g} s")

    if trace.ramp is not None:
        # the DC current follows the pin along its edge, so it is subtracted point by point
        _checked_ramp(trace)
        marks = np.concatenate(([low, high, trace.edge], trace.ramp[0]))
        points = np.unique(np.concatenate((time[(time > low) & (time < high)], marks[(marks >= low) & (marks <= high)])))
        values = np.interp(points, time, current) - _level(trace, points)
        return float(np.sum(np.diff(points) * (values[1:] + values[:-1])) / 2)

    # each side of the edge against its own DC level
    edge = trace.edge
    return (_trapezoid(time, current, low, min(high, edge), trace.i_start)
            + _trapezoid(time, current, max(low, edge), high, trace.i_end))


def _window_ok(window):
    if not (np.isfinite(window) and window > 0):
        raise MeasurementError(f"window = {window} s is not a positive time")


def corrected(trace):
    time, current = _checked(trace)
    if trace.ramp is not None:
        _checked_ramp(trace)
        return current - _level(trace, time)
    return np.where(time < trace.edge, current - trace.i_start, current - trace.i_end)


def integrate(trace, window):
    _window_ok(window)
    return _area(trace, trace.edge - trace.before, trace.edge + window)


def settled(trace, window, charge):
    _window_ok(window)
    if not np.isfinite(charge):
        raise MeasurementError(f"charge = {charge} C is not finite")
    tail = abs(_area(trace, trace.edge + 0.9 * window, trace.edge + window))
    return tail < SETTLE_FRACTION * abs(charge) or tail < SETTLE_FLOOR


def started(trace, charge):
    """Whether the current before the edge sits near the start state's DC level, so that no tail of the opposite
    edge is counted as the edge's charge."""
    if not np.isfinite(charge):
        raise MeasurementError(f"charge = {charge} C is not finite")
    lead = abs(_area(trace, trace.edge - trace.before, trace.edge))
    return lead < max(LEAD_FRACTION * abs(charge), LEAD_FLOOR * abs(trace.swing))


def capacitance(charge, swing):
    if not (np.isfinite(charge) and np.isfinite(swing)):
        raise MeasurementError(f"charge = {charge} C or swing = {swing} V is not finite")
    if swing == 0:
        raise MeasurementError("zero swing")
    return charge / swing


def _trace(traces, name):
    if name not in traces:
        raise MeasurementError(f"bench {name!r}: the run returned no trace")
    return traces[name]


def converge(run, names, window, max_step, doublings=4, halvings=3):
    names = list(dict.fromkeys(names))
    _window_ok(window)
    if not (np.isfinite(max_step) and max_step > 0):
        raise MeasurementError(f"max_step = {max_step} s is not a positive time")
    if doublings < 0 or halvings < 0:
        raise ValueError("doublings and halvings must not be negative")

    # settle
    windows = {name: window for name in names}
    doubled = {name: 0 for name in names}
    charges = {}
    pending = list(names)
    while pending:
        found = run(max(windows[name] for name in pending), max_step)
        still = []
        for name in pending:
            trace = _trace(found, name)
            charge = integrate(trace, windows[name])
            if not started(trace, charge):
                lead = _area(trace, trace.edge - trace.before, trace.edge)
                raise ConvergenceError(f"bench {name!r}: {lead:.4g} C flows in the {trace.before:g} s before the edge, "
                                       f"against {charge:.4g} C over the edge, so the opposite edge has not settled")
            if settled(trace, windows[name], charge):
                charges[name] = charge
            elif doubled[name] == doublings:
                raise ConvergenceError(
                    f"bench {name!r}: not settled within {windows[name]:g} s after {doublings} doublings")
            else:
                windows[name] *= 2
                doubled[name] += 1
                still.append(name)
        pending = still

    # step
    results = {}
    step = max_step
    pending = list(names)
    for count in range(1, halvings + 1):
        if not pending:
            break
        step /= 2
        found = run(max(windows[name] for name in pending), step)
        still = []
        for name in pending:
            trace = _trace(found, name)
            charge = integrate(trace, windows[name])
            limit = max(STEP_FRACTION * abs(charge), STEP_FLOOR * abs(trace.swing))
            if abs(charge - charges[name]) < limit:
                results[name] = Result(charge, capacitance(charge, trace.swing), windows[name], step,
                                       doubled[name], count, trace.i_start, trace.i_end)
            else:
                still.append(name)
            charges[name] = charge
        pending = still
    if pending:
        benches = ", ".join(repr(name) for name in pending)
        raise ConvergenceError(
            f"{'bench' if len(pending) == 1 else 'benches'} {benches}: charge still moving "
            f"at max_step {step:g} s after {halvings} halvings")
    return {name: results[name] for name in names}
