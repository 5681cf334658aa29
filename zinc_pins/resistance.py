"""Switching resistance of one device from a waveform: t50 over C, and the reference's exception rule."""

import math

import numpy as np

from .charge import MeasurementError

SHARE = 0.8   # exception rule: t80 at this share of the final distance
ROUNDING = 1e-12


def _checked(time, volts):
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    if time.ndim != 1 or volts.shape != time.shape or len(time) < 2:
        raise MeasurementError(f"time has shape {time.shape} and voltage {volts.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasurementError("time or voltage is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return time, volts


def crossing(time, volts, level, after=None):
    """First time at or after `after` that the waveform reaches level, linear between points."""
    time, volts = _checked(time, volts)
    begin = time[0] if after is None else after
    side = np.sign(volts - level)
    for index in range(len(time)):
        if time[index] < begin and (index + 1 == len(time) or time[index + 1] <= begin):
            continue
        if side[index] == 0 and time[index] >= begin:
            return float(time[index])
        if index + 1 < len(time) and side[index] != 0 and side[index + 1] != side[index]:
            v0, v1 = volts[index], volts[index + 1]
            at = float(time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index]))
            # a crossing exactly at begin can come out one rounding step below it
            if at >= begin or math.isclose(at, begin, rel_tol=ROUNDING):
                return max(at, begin)
    where = "" if after is None else f" after {after:g} s"
    raise MeasurementError(f"the waveform never reaches {level:g} V{where}")


def t50(time, gate, output, vdd):
    """From the gate's 50 % crossing to the output's crossing of half the supply."""
    origin = crossing(time, gate, vdd / 2)
    return crossing(time, output, vdd / 2, after=origin) - origin


def extrapolate_half(time, volts, origin, vdd):
    """Time to half the supply, extrapolated from t80 on the distance from the start rail.

    d(t) = |v(t) - v(0)|, d_f is d at the end of the window, and t80 is the first time d reaches 0.8 d_f,
    counted from origin (the gate's 50 % crossing). t_half = t80 (vdd / 2) / (0.8 d_f).
    """
    time, volts = _checked(time, volts)
    if not (np.isfinite(origin) and time[0] <= origin < time[-1]):
        raise MeasurementError(f"origin {origin} s lies outside the waveform, {time[0]:g} to {time[-1]:g} s")
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"vdd = {vdd} V is not a supply")
    distance = np.abs(volts - volts[0])
    final = distance[-1]
    if final <= 0:
        raise MeasurementError("the waveform does not move from its start")
    target = SHARE * final
    # reached only at the window's last point: still moving, so no t80 exists
    reached = np.nonzero(distance[:-1] >= target)[0]
    if len(reached) == 0:
        raise MeasurementError(f"the waveform never covers {100 * SHARE:g} % of its swing ({final:.4g} V) before "
                               f"its window ends")
    index = int(reached[0])
    if index == 0:
        at = time[0]
    else:
        d0, d1 = distance[index - 1], distance[index]
        at = time[index - 1] + (target - d0) / (d1 - d0) * (time[index] - time[index - 1])
    if at <= origin:
        raise MeasurementError(f"the waveform covers {100 * SHARE:g} % of its swing at {at:g} s, before its origin "
                               f"{origin:g} s")
    return float((at - origin) * (vdd / 2) / target)
