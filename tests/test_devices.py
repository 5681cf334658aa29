import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import CASES, run_fresh, zinc_pins
from zinc_pins import cards, corners, irsim, kit, kit_prm
from zinc_pins.charge import MeasurementError
from zinc_pins.resistance import crossing, extrapolate_half, t50

VDD = 1.8


# exception rule on analytic waveforms

def exponential(rising, tau=1e-9, origin=0.5e-9, span=30):
    time = np.concatenate([[0.0], origin + np.linspace(0, span * tau, 200001)])
    shape = 1 - np.exp(-(time - origin) / tau)
    shape[0] = 0.0
    return time, (VDD * shape if rising else VDD * (1 - shape))


@pytest.mark.parametrize("rising", [True, False])
def test_exponential_gives_tau_ln5(rising):
    tau = 1e-9
    time, volts = exponential(rising, tau)
    expected = tau * math.log(5) * (VDD / 2) / (0.8 * VDD)
    assert extrapolate_half(time, volts, 0.5e-9, VDD) == pytest.approx(expected, rel=1e-4, abs=0)


def test_pfet_like_fall_works_on_distance():
    # starts at the supply and ends near 0.71 V, never near 0.8 of its final voltage
    tau, final = 5e-9, 0.711
    time = np.linspace(0, 100e-9, 100001)
    volts = final + (VDD - final) * np.exp(-time / tau)
    swing = (VDD - final) * (1 - math.exp(-100e-9 / tau))
    t80 = -tau * math.log(1 - 0.8 * swing / (VDD - final))
    assert extrapolate_half(time, volts, 0.0, VDD) == pytest.approx(t80 * (VDD / 2) / (0.8 * swing), rel=1e-4, abs=0)


def test_linear_ramp_is_exact():
    time = np.linspace(0, 100e-9, 1001)
    slope = 0.6 / 100e-9
    assert extrapolate_half(time, slope * time, 0.0, VDD) == pytest.approx(VDD / 2 / slope, rel=1e-9, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_t80_inside_an_uneven_interval(rising):
    # 0.8 of the 1 V swing falls 0.6 / 0.8 of the way through the 1 to 4 ns step, at 3.25 ns,
    # so t_half = (3.25 - 0.5) ns * 0.9 V / 0.8 V = 3.09375 ns
    time = [0.0, 1e-9, 4e-9, 6e-9]
    distance = np.array([0.0, 0.2, 1.0, 1.0])
    volts = distance if rising else VDD - distance
    assert extrapolate_half(time, volts, 0.5e-9, VDD) == pytest.approx(3.09375e-9, rel=1e-12, abs=0)


def test_short_of_80_percent_raises():
    # 79.9 % of the final distance until the window's last point
    time = np.linspace(0, 100e-9, 101)
    volts = np.linspace(0, 0.799, 101)
    volts[-1] = 1.0
    with pytest.raises(MeasurementError, match="never covers 80 %"):
        extrapolate_half(time, volts, 1e-9, VDD)


@pytest.mark.parametrize("time, volts, match", [
    ([], [], "shape"),
    ([0.0, 2e-9, 1e-9, 3e-9], [0.0, 0.5, 0.7, 0.9], "not strictly increasing"),
    ([0.0, 1e-9, 2e-9], [0.0, float("nan"), 0.9], "not finite"),
    ([0.0, 1e-9, 2e-9], [0.4, 0.4, 0.4], "does not move"),
])
def test_garbled_waveform_raises(time, volts, match):
    with pytest.raises(MeasurementError, match=match):
        extrapolate_half(time, volts, 0.0, VDD)


def test_origin_past_the_waveform_raises():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError, match="origin"):
        extrapolate_half(time, time * 1e9, 2e-9, VDD)


def test_t50_on_both_senses():
    time = np.linspace(0, 10e-9, 10001)
    gate = np.clip((time - 1e-9) / 1e-12, 0, 1) * VDD
    falling = VDD * np.exp(-np.clip(time - 1e-9, 0, None) / 2e-9)
    rising = VDD - falling
    gate_50 = 1e-9 + 0.5e-12
    assert t50(time, gate, falling, VDD) == pytest.approx(1e-9 + 2e-9 * math.log(2) - gate_50, rel=1e-4, abs=0)
    assert t50(time, VDD - gate, rising, VDD) == pytest.approx(1e-9 + 2e-9 * math.log(2) - gate_50, rel=1e-4, abs=0)


def test_crossing_never_reached_raises():
    with pytest.raises(MeasurementError, match="never reaches"):
        crossing([0.0, 1.0], [0.0, 0.5], 0.9)


def test_crossing_in_the_first_interval():
    # a quarter of the way up the first 1 ns, at 0.25 ns; the fall and rise after it cross at 2.5 and 3.25 ns
    assert crossing([0.0, 1e-9, 3e-9, 4e-9], [0.0, VDD, 0.0, VDD], 0.45) == pytest.approx(0.25e-9, rel=1e-12, abs=0)


def test_crossing_exactly_at_after_inside_an_interval():
    # halfway up the 1 to 4 ns step is 2.5 ns, the search start itself; the fall crosses again at 4.5 ns.
    # These times give 2.5e-9 to the last bit, where 1 to 3 ns would put the midpoint one ulp below 2e-9.
    volts = [0.0, 0.0, VDD, 0.0]
    assert crossing([0.0, 1e-9, 4e-9, 5e-9], volts, 0.9, after=2.5e-9) == pytest.approx(2.5e-9, rel=1e-12, abs=0)


def test_crossing_at_after_rounded_below_it():
    # 1 ns + 0.5 (3 ns - 1 ns) rounds to the double below 2 ns; the crossing is at 2 ns, after = 2 ns
    volts = [0.0, 0.0, VDD, 0.0]
    assert 1e-9 + 0.5 * (3e-9 - 1e-9) < 2e-9
    assert crossing([0.0, 1e-9, 3e-9, 4e-9], volts, 0.9, after=2e-9) == 2e-9


def test_crossing_just_before_after_is_not_taken():
    # after 1e-9 past the crossing at 2 ns, relative; the next crossing, on the fall, is at 3.5 ns
    volts = [0.0, 0.0, VDD, 0.0]
    found = crossing([0.0, 1e-9, 3e-9, 4e-9], volts, 0.9, after=2e-9 * (1 + 1e-9))
    assert found == pytest.approx(3.5e-9, rel=1e-12, abs=0)


def test_crossing_exactly_at_after_on_a_grid_point():
    # the 1 ns sample sits on the level and is the search start; the fall crosses again at 2.5 ns
    volts = [0.0, 0.9, VDD, 0.0]
    assert crossing([0.0, 1e-9, 2e-9, 3e-9], volts, 0.9, after=1e-9) == pytest.approx(1e-9, rel=1e-12, abs=0)


# Cox from the card

CARD = ".model nshort_model.1 nmos\n+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 1E-6 wmax = 3E-6\n+ {toxe}\n"


def test_cox_from_a_number():
    oxide = cards.oxide(CARD.format(toxe="rgatemod = 0 epsrox = 3.9 toxe = 4.148E-9"))
    # 3.9 * 8.8541878128e-12 / 4.148e-9, by hand
    assert oxide.cox == pytest.approx(8.32481e-3, rel=1e-5, abs=0)
    assert oxide.toxe == "4.148E-9"


@pytest.mark.parametrize("line, note", [
    ("toxe = {4.148e-9*toxe_mult}", "expression"),
    ("toxe = 'tox_nom + dtox'", "expression"),
    ("toxm = 4.148E-9", "no toxe"),
])
def test_cox_compared_only(line, note):
    oxide = cards.oxide(CARD.format(toxe=line))
    assert oxide.cox is None
    assert "compared only" in oxide.note and note in oxide.note


def record_with_cox(cox):
    return {"cox": cox, "cox_note": "", "cox_error_pct": 0.0}


def test_table_gives_cox_in_farads_per_square_metre():
    figures = {"capga": 0.00832 * 0.98, "capgp": 2e-4, "capda": 1e-3, "capdp": 1e-4, "cox": 8.32e-3, "cox_note": "",
               "cox_error_pct": 0.0, "capga_over_cox": 0.98, "static": 5e3, "dynamic-high": 4e3, "dynamic-low": 6e3,
               "exception": "dynamic-high", "gate_points": [(1.0, 0.15, 0.0, 0.1)]}
    record = {"corner": "tt_nom_27", "supplies": {"1v8": 1.8}, "temp": 27.0, "models": "combined",
              "devices": {"nfet_01v8": figures}}
    rows = [SimpleNamespace(device="nfet_01v8", figure=figure, kit=5e3)
            for figure in ("static", "dynamic-high", "dynamic-low")]
    lines = irsim.table(record, rows).split("\n")
    assert lines[2].split()[5] == "0.00832"
    assert "Cox in F/m^2;" in lines[3]


def test_cox_just_past_half_percent_is_outside():
    assert "outside 0.5 %" in irsim.cox_status(record_with_cox(8.32e-3 * 1.0051))
    assert "outside 0.5 %" in irsim.cox_status(record_with_cox(8.32e-3 * 0.9949))
    assert "within 0.5 %" in irsim.cox_status(record_with_cox(8.32e-3 * 1.0049))
    assert "within 0.5 %" in irsim.cox_status(record_with_cox(8.32e-3 * 0.9951))


def test_nfet_01v8_card_at_the_resistance_size():
    card = cards.selected("nfet_01v8", 1.0, 0.15)
    assert re.search(r"lmin\s*=\s*1\.5E-7", card, re.I) and re.search(r"wmin\s*=\s*1E-6", card, re.I)
    assert cards.oxide(card).cox == pytest.approx(8.32481e-3, rel=1e-5, abs=0)


def test_size_outside_every_card_raises():
    with pytest.raises(cards.GeometryError):
        cards.selected("pfet_01v8_lvt", 1.0, 0.15)


# fits

def known_points():
    area, edge = 6e-15, 0.2e-15
    return [(w, l, area * w * l + edge * 2 * w) for w in (1, 2, 4) for l in (0.15, 0.3, 0.6)]


def relative_worst(points, area, edge):
    w, l, c = np.array(points).T
    return float(np.max(np.abs((area * w * l + edge * 2 * w) / c - 1)))


def test_gate_fit_recovers_known_figures():
    area, edge = 6e-15, 0.2e-15
    points = known_points()
    fitted_area, fitted_edge, misfits = irsim.fit_gate(points)
    assert fitted_area == pytest.approx(area, rel=1e-9, abs=0)
    assert fitted_edge == pytest.approx(edge, rel=1e-9, abs=0)
    assert len(misfits) == 9 and max(map(abs, misfits)) < 1e-9


def test_gate_fit_bounds_the_worst_relative_misfit():
    # the 1 by 0.15 um point 3 % high and the 4 by 0.6 um point 2 % low; the worst misfit is convex in the two
    # figures, so no small step from the fit may lower it
    points = known_points()
    points[0] = (1, 0.15, points[0][2] * 1.03)
    points[8] = (4, 0.6, points[8][2] * 0.98)
    fitted_area, fitted_edge, misfits = irsim.fit_gate(points)
    worst = max(map(abs, misfits))
    assert worst == pytest.approx(relative_worst(points, fitted_area, fitted_edge), rel=1e-12, abs=0)
    for angle in np.linspace(0, 2 * np.pi, 360, endpoint=False):
        area, edge = fitted_area * (1 + 1e-4 * np.cos(angle)), fitted_edge * (1 + 1e-4 * np.sin(angle))
        assert relative_worst(points, area, edge) > worst - 1e-12, angle
    w, l, c = np.array(points).T
    (plain_area, plain_edge), *_ = np.linalg.lstsq(np.column_stack([w * l, 2 * w]) / c[:, None], np.ones_like(c),
                                                   rcond=None)
    assert relative_worst(points, plain_area, plain_edge) > worst + 1e-4


def test_gate_fit_takes_least_squares_among_equal_bounds():
    # with only the 1 by 0.15 um point 3 % high, the spread of C/W at 0.15 um sets the bound alone, and every fit on
    # the line of fixed capga 0.15 + capgp 2 meets it; the fit is the one of least squares along that line
    points = known_points()
    points[0] = (1, 0.15, points[0][2] * 1.03)
    fitted_area, fitted_edge, misfits = irsim.fit_gate(points)
    assert max(map(abs, misfits)) == pytest.approx(0.03 / 2.03, rel=1e-9, abs=0)

    def squares(area, edge):
        w, l, c = np.array(points).T
        return float(np.sum(((area * w * l + edge * 2 * w) / c - 1) ** 2))

    for step in (-1e-3, 1e-3):
        area, edge = fitted_area * (1 + step), fitted_edge - fitted_area * step * 0.15 / 2
        assert relative_worst(points, area, edge) == pytest.approx(0.03 / 2.03, rel=1e-9, abs=0)
        assert squares(area, edge) > squares(fitted_area, fitted_edge)


@pytest.mark.parametrize("misfits, worst", [([-0.03, 0.02], -0.03), ([0.02, -0.03], -0.03),
                                            ([0.031, -0.03], 0.031), ([-0.03, 0.031], 0.031)])
def test_worst_misfit_in_both_orders(misfits, worst):
    assert irsim.worst_misfit(misfits) == worst


@pytest.mark.parametrize("points", [[(1, 0.15, 1e-15)], [(1, 0.15, 1e-15), (2, 0.3, -1e-15)],
                                    [(1, 0.15, 1e-15), (2, 0.3, float("nan"))], [(1, 0.15), (2, 0.3)],
                                    [(1, 0.15, 1e-15), (2, 0.15, 2e-15), (4, 0.15, 4.1e-15)]])
def test_garbled_gate_points_raise(points):
    with pytest.raises(MeasurementError):
        irsim.fit_gate(points)


def test_junction_solve_recovers_known_figures():
    area, perimeter = 0.9e-15, 0.1e-15
    pair = [area * ad + perimeter * pd for ad, pd in irsim.junction_sets()]
    assert irsim.solve_junction(pair) == pytest.approx((area, perimeter), rel=1e-9, abs=0)


def test_junction_sets_are_on_the_diffusion_rule():
    # 1 and 4 um wide, 0.29 um of diffusion beyond the gate, perimeter counting the gate edge
    assert irsim.junction_sets() == [(0.29, 2.58), (1.16, 8.58)]


# devices and corners

def test_devices_not_run_are_refused_with_the_reference():
    assert len(irsim.NOT_RUN) == 8 and len(irsim.DEVICES) == 8
    with pytest.raises(irsim.DeviceError, match="NOTES"):
        irsim.chosen(["nfet_20v0"])
    with pytest.raises(irsim.DeviceError, match="not a device"):
        irsim.chosen(["nfet_99v9"])


def test_each_class_runs_at_its_own_level():
    assert irsim.DEVICES["nfet_g5v0d10v5"].vdd("low") == pytest.approx(2.97)
    assert irsim.DEVICES["nfet_01v8"].vdd("high") == pytest.approx(1.98)
    assert irsim.corner_of("ss", "1.62", "125").level == "low"
    with pytest.raises(corners.CornerError, match="none of"):
        irsim.corner_of("tt", "1.7", "27")


def test_all_corners_are_the_reference_set():
    names = {corner.name for corner in irsim.all_corners()}
    assert len(names) == 27
    assert {path.stem.removeprefix("sky130A_") for path in (kit.kit_root() / "libs.tech" / "irsim").glob("*.prm")} == names


# kit parameter files

def row(device, figure, ours, shipped=1000.0, corner="tt_nom_27"):
    return kit_prm.Row(corner, device, figure, ours, shipped, kit_prm.well_defined(device, figure))


def test_median_ignores_exception_rule_and_order():
    rows = [row("nfet_01v8", "static", 1010.0), row("nfet_01v8", "dynamic-low", 1100.0),
            row("pfet_01v8", "dynamic-high", 970.0), row("nfet_01v8", "dynamic-high", 5000.0)]
    assert kit_prm.median_error(rows) == pytest.approx(3.0)
    assert kit_prm.median_error(rows[::-1]) == pytest.approx(3.0)


def test_worst_picks_largest_magnitude_in_both_orders():
    rows = [row("nfet_01v8", "static", 1040.0), row("pfet_01v8", "static", 940.0)]
    assert kit_prm.worst(rows).device == "pfet_01v8"
    assert kit_prm.worst(rows[::-1]).device == "pfet_01v8"


def test_empty_comparison_fails():
    with pytest.raises(ValueError):
        kit_prm.median_error([row("nfet_01v8", "dynamic-high", 1000.0)])
    with pytest.raises(ValueError):
        kit_prm.worst([])


def test_one_error_by_hand():
    assert row("nfet_01v8", "static", 3785.08, 3649.577).error_pct == pytest.approx(3.7128, abs=1e-3)


def test_kit_file_is_read():
    shipped = kit_prm.read(kit_prm.prm_path("tt_nom_27"))
    assert set(irsim.DEVICES) <= set(shipped)
    for name, device in irsim.DEVICES.items():
        assert shipped[name]["static"][:2] == (irsim.WIDTH, device.length)


def test_missing_kit_file_names_its_path():
    record = {"corner": "tt_nom_30", "devices": {}}
    with pytest.raises(kit.KitError, match=r"sky130A_tt_nom_30\.prm not found"):
        kit_prm.compare(record)


def test_garbled_kit_line_fails():
    with pytest.raises(kit.KitError, match=":4: resistance line not understood"):
        kit_prm.read(CASES / "garbled_prm" / "sky130A_tt_nom_27.prm")


# sign-off figures

def test_signoff_figures_need_cox():
    figures = {"cox": None, "cox_note": "compared only: the card gives no toxe", "capga_over_cox": None}
    record = {"devices": {"nfet_01v8": figures}}
    with pytest.raises(MeasurementError, match="no toxe"):
        irsim.signoff_figures(record, [row("nfet_01v8", "static", 1000.0)])


# command line

def test_device_not_run_fails_on_the_command_line(tmp_path):
    done = zinc_pins(["devices", "--devices", "esd_nfet_g5v0d10v5", "--build", str(tmp_path / "build")], tmp_path)
    assert done.returncode == 2
    assert "not run" in done.stderr and "NOTES" in done.stderr


def test_vdd_off_the_levels_fails_on_the_command_line(tmp_path):
    done = zinc_pins(["devices", "--vdd", "1.70", "--build", str(tmp_path / "build")], tmp_path)
    assert done.returncode == 2
    assert "1.62, 1.8, 1.98" in done.stderr


# Python interface

def open_session(build):
    import zinc_pins as api
    from zinc_pins.tables import GeometryError
    session = api.open(pdk="sky130A", corner="tt", vdd="nom", temp=27, build=build, jobs=2)
    try:
        session.gate_cap("pfet_01v8_lvt", w=1.0, l=0.15, vds=0.9)
        refused = None
    except GeometryError as error:
        refused = str(error)
    table = session.tables["nfet_01v8"]
    by_hand = (table.charges(1.0, 0.15, 1.8, 0.9, 0.0)[0] - table.charges(1.0, 0.15, 0.0, 0.9, 0.0)[0]) / 1.8
    return {"loads": session.loads, "refused": refused, "by_hand": by_hand,
            "n": session.gate_cap("nfet_01v8", w=1.0, l=0.15, vds=0.9),
            "p": session.gate_cap("pfet_01v8", w=1.0, l=0.15, vds=0.9)}


def test_unknown_kit_fails_to_open():
    import zinc_pins as api
    with pytest.raises(kit.KitError, match="nokit"):
        api.open(pdk="nokit", corner="tt", vdd="nom", temp=27)


def test_gate_cap_from_cached_tables(inverter_build):
    found = run_fresh(open_session, [str(inverter_build.folder / "build")])[0]
    assert found["loads"] == 0
    assert found["refused"] is not None and "minimum of 0.35 um" in found["refused"]
    assert found["n"] == pytest.approx(found["by_hand"], rel=1e-12, abs=0)
    # about 1 fF each for a 1 by 0.15 um device, positive in both senses
    assert 0.5e-15 < found["n"] < 2e-15 and 0.5e-15 < found["p"] < 2e-15


def test_crossing_before_after_is_not_taken():
    # the level is met exactly at 1 ns, before the search starts at 1.5 ns
    time, volts = [0.0, 1e-9, 2e-9, 3e-9], [0.0, 0.9, 0.0, 1.8]
    assert crossing(time, volts, 0.9, after=1.5e-9) == pytest.approx(2.5e-9, abs=0)
    assert crossing(time, volts, 0.9) == pytest.approx(1e-9, abs=0)


def test_unknown_model_set_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.model_library("sky130A", "nokit")


def test_unknown_model_set_fails_on_the_command_line(tmp_path):
    done = zinc_pins(["devices", "--models", "combined,nokit", "--build", str(tmp_path / "build")], tmp_path)
    assert done.returncode == 2 and "nokit" in done.stderr


def test_report_puts_the_sets_side_by_side():
    # combined +10 and -20 %: median -5 %, median abs 15 %; ngspice -2 and -4 %: median -3 %, median abs 3 %
    every = {"combined": [row("pfet_01v8", "dynamic-high", 1100.0), row("pfet_01v8_hvt", "dynamic-high", 800.0)],
             "ngspice": [row("pfet_01v8", "dynamic-high", 980.0), row("pfet_01v8_hvt", "dynamic-high", 960.0)]}
    text = kit_prm.report(every, ["tt_nom_27"], {"combined": "run a", "ngspice": "run b"})
    assert "| dynamic-high, p-type | yes | 2 | -5.0 % | -3.0 % | 15.0 % | 3.0 % |" in text
    assert "- combined: run a" in text and "- ngspice: run b" in text
    with pytest.raises(ValueError):
        kit_prm.report({"combined": every["combined"], "ngspice": []}, ["tt_nom_27"], {"combined": "", "ngspice": ""})
    with pytest.raises(ValueError, match="missing"):
        kit_prm.report({"combined": every["combined"], "ngspice": [row("pfet_01v8", "static", 1000.0)]},
                       ["tt_nom_27"], {"combined": "", "ngspice": ""})
