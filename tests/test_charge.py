import dataclasses

import numpy as np
import pytest

import zinc_pins.charge as charge_module
from zinc_pins.charge import (ConvergenceError, MeasurementError, Trace, capacitance, converge, corrected,
                              integrate, settled, started)

BEFORE = 0.1e-9
STEP = 10e-12
SWING = 1.8


def alpha(time, charge, tau):
    after = np.clip(time, 0, None)
    return charge * after / tau**2 * np.exp(-after / tau)


def triangle(time, charge, width=100e-12):
    return np.interp(time, [0, width / 2, width], [0, 2 * charge / width, 0])


def fake(shapes, swing=SWING):
    calls = []

    def run(window, max_step):
        calls.append((window, max_step))
        count = round((window + BEFORE) / max_step)
        time = np.linspace(-BEFORE, window, count + 1)
        return {name: Trace(time, shape(time, max_step, len(calls) - 1), 0.0, 0.0, 0.0, swing, BEFORE)
                for name, shape in shapes.items()}

    run.calls = calls
    return run


def simple():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    return Trace(time, time.copy(), 1.7, 1.0, 2.0, SWING, 1.2)


# integration

def test_window_ends_and_edge_are_inserted():
    assert integrate(simple(), 1.8) == pytest.approx(1.2, rel=1e-12, abs=0)


def test_corrected_switches_level_at_edge():
    trace = dataclasses.replace(simple(), edge=2.0)
    assert corrected(trace).tolist() == [-1.0, 0.0, 0.0, 1.0, 2.0]


def test_two_sided_subtraction():
    charge, edge, window = 2e-15, 1.0004e-9, 10e-9
    time = np.linspace(0, 12e-9, 12001)
    current = 25e-9 * (time < edge) + alpha(time - edge, charge, 50e-12)
    trace = Trace(time, current, edge, 25e-9, 0.0, SWING, 0.5e-9)
    assert integrate(trace, window) == pytest.approx(charge, rel=1e-3, abs=0)

    one_sided = integrate(dataclasses.replace(trace, i_end=25e-9), window)
    assert abs(one_sided - charge) > 0.1 * charge


# settling

@pytest.mark.parametrize("level, charge, expected", [
    (2e-9, 2.01e-15, True),
    (2e-9, 1.99e-15, False),
    (2e-9, -2.01e-15, True),
    (-2e-9, 2.01e-15, True),
    (-2e-9, 1.99e-15, False),
    (0.99e-9, 1e-16, True),
    (1.01e-9, 1e-16, False),
])
def test_settled_limits(level, charge, expected):
    time = np.linspace(-1e-9, 12e-9, 1301)
    trace = Trace(time, level * (time >= 0), 0.0, 0.0, 0.0, SWING, 1e-9)
    assert settled(trace, 10e-9, charge) is expected


def test_tail_equal_to_its_bound_is_not_settled():
    time = np.linspace(-1e-9, 12e-9, 1301)
    trace = Trace(time, 2e-9 * (time >= 0), 0.0, 0.0, 0.0, SWING, 1e-9)
    tail = abs(charge_module._area(trace, 0.9 * 10e-9, 10e-9))
    assert tail > charge_module.SETTLE_FLOOR
    # the charge whose fraction is the tail itself, in floating point
    equal = [value for value in (tail / charge_module.SETTLE_FRACTION * (1 + k * 2.0 ** -52) for k in range(-8, 9))
             if charge_module.SETTLE_FRACTION * value == tail]
    assert equal
    assert all(settled(trace, 10e-9, value) is False for value in equal)
    assert settled(trace, 10e-9, float(np.nextafter(equal[-1], np.inf))) is True


def test_tail_equal_to_the_floor_is_not_settled(monkeypatch):
    time = np.linspace(-1e-9, 12e-9, 1301)
    trace = Trace(time, 1e-9 * (time >= 0), 0.0, 0.0, 0.0, SWING, 1e-9)
    tail = abs(charge_module._area(trace, 0.9 * 10e-9, 10e-9))
    monkeypatch.setattr(charge_module, "SETTLE_FLOOR", tail)
    assert settled(trace, 10e-9, 0.0) is False
    monkeypatch.setattr(charge_module, "SETTLE_FLOOR", float(np.nextafter(tail, np.inf)))
    assert settled(trace, 10e-9, 0.0) is True


# settled start

def lead_trace(level):
    """A current at level over the second before the edge, then none."""
    time = np.linspace(-2e-9, 12e-9, 1401)
    return Trace(time, level * (time < 0), 0.0, 0.0, 0.0, SWING, 1e-9)


@pytest.mark.parametrize("level, charge, swing, expected", [
    (10e-9, 1.001e-15, 0.5, True),    # 10 aC against 1 % of the charge, over the 5 aC floor
    (10e-9, 0.999e-15, 0.5, False),
    (-10e-9, 1.001e-15, 0.5, True),
    (10e-9, -0.999e-15, 0.5, False),
    (17.9e-9, 1e-16, 1.8, True),      # against the floor, 0.01 fF of 1.8 V
    (18.1e-9, 1e-16, 1.8, False),
])
def test_started_limits(level, charge, swing, expected):
    assert started(dataclasses.replace(lead_trace(level), swing=swing), charge) is expected


def test_started_takes_the_larger_bound_in_both_orders():
    # 10 aC of lead: past 1 % of 0.8 fC but inside the floor of a 2.5 V swing (25 aC), and the other way round
    trace = lead_trace(10e-9)
    assert started(dataclasses.replace(trace, swing=2.5), 0.8e-15) is True
    assert started(dataclasses.replace(trace, swing=0.5), 1.2e-15) is True
    assert started(dataclasses.replace(trace, swing=0.5), 0.8e-15) is False


def test_started_with_a_garbled_charge_fails():
    with pytest.raises(MeasurementError, match="not finite"):
        started(lead_trace(10e-9), float("nan"))


def test_tail_of_the_opposite_edge_raises():
    # about 270 aC still flowing before an 18 fC edge, as the pad predrive's opposite edge left 280 aC in the
    # direct bench of zp_iobuf_1 A at ss_low_125 when the edges were 1.5 ns apart
    def shape(time, step, call):
        return triangle(time, 18e-15) + 4e-6 * np.exp(-(time + BEFORE) / 0.12e-9) * (time < 0)

    with pytest.raises(ConvergenceError, match="'pin'.*before the edge.*has not settled"):
        converge(fake({"pin": shape}), ["pin"], 1e-9, STEP)


# window doubling

def test_slow_tail_needs_three_doublings():
    run = fake({"fast": lambda time, step, call: triangle(time, 2e-15),
                "slow": lambda time, step, call: alpha(time, 2e-15, 0.5e-9)})
    results = converge(run, ["fast", "slow"], 1e-9, STEP)

    assert [window for window, _ in run.calls] == pytest.approx([1e-9, 2e-9, 4e-9, 8e-9, 8e-9], rel=1e-12, abs=0)
    assert results["fast"].doublings == 0 and results["fast"].window == 1e-9
    assert results["slow"].doublings == 3 and results["slow"].window == pytest.approx(8e-9, rel=1e-12, abs=0)
    assert results["slow"].charge == pytest.approx(2e-15 * (1 - 17 * np.exp(-16)), rel=1e-4, abs=0)


def test_never_settles_after_four_doublings():
    run = fake({"leaky": lambda time, step, call: 100e-9 * (time >= 0)})
    with pytest.raises(ConvergenceError, match="leaky.*1.6e-08 s"):
        converge(run, ["leaky"], 1e-9, STEP)
    assert len(run.calls) == 5


# step halving

def test_step_dependent_charge_needs_two_halvings():
    run = fake({"pin": lambda time, step, call: triangle(time, 10e-15 * (1 + 0.006 * step / STEP))})
    result = converge(run, ["pin"], 1e-9, STEP)["pin"]
    assert result.halvings == 2
    assert result.max_step == pytest.approx(STEP / 4, rel=1e-12, abs=0)
    assert result.charge == pytest.approx(10e-15 * 1.0015, rel=1e-9, abs=0)
    assert result.capacitance == pytest.approx(10e-15 * 1.0015 / SWING, rel=1e-9, abs=0)


def test_never_converges_after_three_halvings():
    run = fake({"pin": lambda time, step, call: triangle(time, 10e-15 * (1 + 0.01 * call))})
    with pytest.raises(ConvergenceError, match="pin"):
        converge(run, ["pin"], 1e-9, STEP)
    assert len(run.calls) == 4


@pytest.mark.parametrize("first, change, halvings", [
    (10e-15, 0.00199, 1),
    (10e-15, 0.00201, 2),
])
def test_step_fraction_limit(first, change, halvings):
    charges = [first, first / (1 + change), first / (1 + change)]
    run = fake({"pin": lambda time, step, call: triangle(time, charges[call])})
    assert converge(run, ["pin"], 1e-9, STEP)["pin"].halvings == halvings


@pytest.mark.parametrize("change, halvings", [
    (8.9e-18, 1),
    (9.1e-18, 2),
])
def test_step_floor_limit(change, halvings):
    charges = [1e-15, 1e-15 - change, 1e-15 - change]
    run = fake({"pin": lambda time, step, call: triangle(time, charges[call])})
    assert converge(run, ["pin"], 1e-9, STEP)["pin"].halvings == halvings


# signs and bad input

def test_exchanged_window_gives_negative_capacitance():
    run = fake({"a_rise": lambda time, step, call: triangle(time, -2e-15)}, swing=SWING)
    result = converge(run, ["a_rise"], 1e-9, STEP)["a_rise"]
    assert result.charge < 0
    assert result.capacitance == pytest.approx(-2e-15 / SWING, rel=1e-9, abs=0)


def garbled(name):
    trace = simple()
    time, current = trace.time.copy(), trace.current.copy()
    if name == "nan current":
        current[2] = np.nan
    elif name == "nan time":
        time[3] = np.nan
    elif name == "repeated time":
        time[2] = time[1]
    elif name == "decreasing time":
        time[2] = 0.5
    elif name == "short current":
        current = current[:-1]
    return dataclasses.replace(trace, time=time, current=current)


@pytest.mark.parametrize("name", ["nan current", "nan time", "repeated time", "decreasing time", "short current"])
def test_garbled_trace_raises(name):
    with pytest.raises(MeasurementError):
        integrate(garbled(name), 1.8)


def test_window_past_data_raises():
    with pytest.raises(MeasurementError):
        integrate(simple(), 2.4)
    with pytest.raises(MeasurementError):
        integrate(dataclasses.replace(simple(), before=1.8), 1.0)


def test_zero_swing_raises():
    with pytest.raises(MeasurementError):
        capacitance(1e-15, 0.0)
    run = fake({"pin": lambda time, step, call: triangle(time, 1e-15)}, swing=0.0)
    with pytest.raises(MeasurementError):
        converge(run, ["pin"], 1e-9, STEP)


def test_missing_bench_raises():
    run = fake({"pin": lambda time, step, call: triangle(time, 1e-15)})
    with pytest.raises(MeasurementError, match="other"):
        converge(run, ["pin", "other"], 1e-9, STEP)


def ramp_trace(with_ramp):
    # a pin whose DC current follows its own voltage along a 100 ps edge, plus a 2 fC pulse
    time = np.linspace(0, 3e-9, 30001)
    edge, ramp = 1e-9, 100e-12
    share = np.clip((time - edge) / ramp, 0, 1)
    conduction = 400e-6 * share
    pulse = np.where(time >= edge, 2e-15 / 50e-12 * np.exp(-(time - edge) / 50e-12), 0.0)
    samples = np.linspace(edge, edge + ramp, 33)
    along = (samples, 400e-6 * (samples - edge) / ramp) if with_ramp else None
    return Trace(time, conduction + pulse, edge, 0.0, 400e-6, 1.8, 0.5e-9, along)


def test_dc_current_along_the_edge():
    # the ramp's DC current is subtracted point by point; a step at the edge would take 20 fC too many
    assert integrate(ramp_trace(True), 1.5e-9) == pytest.approx(2e-15, rel=2e-3, abs=0)
    stepped = integrate(ramp_trace(False), 1.5e-9)
    assert stepped == pytest.approx(2e-15 - 20e-15, rel=2e-3, abs=0)


def test_ramp_ends_are_marks_on_a_coarse_grid():
    # The samples rise I over 1 to 2 ns (0.5 I ns), while the level takes 0.05 I ns on the ramp and 0.9 I ns after it,
    # so Q = (0.5 - 0.95) * 400 uA * 1 ns = -1.8e-13 C. Read only at the samples, the level would also give 0.5 I ns.
    level = 400e-6
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    current = np.array([0.0, 0.0, level, level, level])
    samples = np.linspace(1e-9, 1.1e-9, 5)
    ramp = (samples, level * (samples - 1e-9) / 0.1e-9)
    trace = Trace(time, current, 1e-9, 0.0, level, SWING, 1e-9, ramp)
    assert integrate(trace, 2e-9) == pytest.approx(-1.8e-13, rel=1e-9, abs=0)


def test_garbled_ramp_raises():
    trace = ramp_trace(True)
    times, currents = trace.ramp
    for ramp in ((times[::-1], currents), (times, currents[:-1]), (times - 1e-9, currents), (times, currents * np.nan)):
        with pytest.raises(MeasurementError):
            integrate(dataclasses.replace(trace, ramp=ramp), 1.5e-9)


def test_repeated_ramp_time_raises():
    # the coarse ramp above with 1.05 ns sampled twice
    level = 400e-6
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    current = np.array([0.0, 0.0, level, level, level])
    samples = np.array([1e-9, 1.05e-9, 1.05e-9, 1.1e-9])
    trace = Trace(time, current, 1e-9, 0.0, level, SWING, 1e-9, (samples, level * (samples - 1e-9) / 0.1e-9))
    with pytest.raises(MeasurementError, match="increasing"):
        integrate(trace, 2e-9)
