import pytest

from zinc_pins.corners import Corner, CornerError, from_name, parse


# supply

@pytest.mark.parametrize("vdd, volts, level", [
    ("5.5", 5.5, None),
    ("0.5", 0.5, None),
    (5.5, 5.5, None),
    ("1.62", 1.62, "low"),
    ("nom", 1.8, "nom"),
    (" HIGH ", 1.98, "high"),
])
def test_vdd_inside_range(vdd, volts, level):
    corner = parse("tt", vdd)
    assert (corner.vdd, corner.level) == (pytest.approx(volts, rel=1e-12), level)


@pytest.mark.parametrize("vdd, match", [
    ("5.51", "vdd 5.51 V lies outside 0.5 to 5.5 V"),
    ("0.49", "vdd 0.49 V lies outside 0.5 to 5.5 V"),
    (5.51, "vdd 5.51 V lies outside 0.5 to 5.5 V"),
    ("1.625", "vdd 1.625 V does not fit in two decimals"),
    ("-1.8", "is not low, nom, high or a number of volts"),
    ("1.8V", "is not low, nom, high or a number of volts"),
    ("", "is not low, nom, high or a number of volts"),
    ("nan", "is not low, nom, high or a number of volts"),
])
def test_vdd_outside_range_raises(vdd, match):
    with pytest.raises(CornerError, match=match):
        parse("tt", vdd)


def test_other_supply_class_sets_levels():
    assert parse("tt", "high", supply_class="3v3").vdd == pytest.approx(3.63, rel=1e-12)


@pytest.mark.parametrize("process, supply_class, match", [
    ("xx", "1v8", "process 'xx' is not one of ss, tt, ff"),
    ("TT", "1v8", "process 'TT'"),
    ("tt", "5v0", "supply class '5v0' is not one of 1v8, 3v3"),
])
def test_unknown_process_or_class_raises(process, supply_class, match):
    with pytest.raises(CornerError, match=match):
        parse(process, "nom", 27, supply_class)


# temperature

@pytest.mark.parametrize("temp", [-60, 175, "-60", "175.0", 0])
def test_temp_inside_range(temp):
    assert parse("ss", "low", temp).temp == float(temp)


@pytest.mark.parametrize("temp, match", [
    (-60.01, "temp -60.01 C lies outside -60 to 175 C"),
    (175.01, "temp 175.01 C lies outside -60 to 175 C"),
    ("nan", "temp nan C lies outside"),
    ("27C", "temp '27C' is not a number of degrees C"),
    (None, "temp None is not a number of degrees C"),
])
def test_temp_outside_range_raises(temp, match):
    with pytest.raises(CornerError, match=match):
        parse("ss", "low", temp)


# names

@pytest.mark.parametrize("name, corner", [
    ("tt_nom_27", Corner("tt", 1.8, 27.0, "nom")),
    ("ss_low_n40", Corner("ss", 1.62, -40.0, "low")),
    ("ff_high_175", Corner("ff", 1.98, 175.0, "high")),
    ("ss_1v60_100", Corner("ss", 1.6, 100.0, None)),
    ("tt_5v50_n60", Corner("tt", 5.5, -60.0, None)),
    ("tt_0v50_27.5", Corner("tt", 0.5, 27.5, None)),
    ("tt_nom_0", Corner("tt", 1.8, 0.0, "nom")),
])
def test_name_round_trip(name, corner):
    assert from_name(name) == corner
    assert corner.name == name


@pytest.mark.parametrize("vdd, temp", [("1.62", 27), ("1.6", -40), ("3.3", 125), ("nom", "-0"), ("0.5", -0.0)])
def test_corner_round_trip(vdd, temp):
    corner = parse("tt", vdd, temp)
    assert from_name(corner.name) == corner


@pytest.mark.parametrize("name, match", [
    ("tt_nom", "is not like tt_nom_27"),
    ("tt_nom_27C", "is not like tt_nom_27"),
    ("tt_typ_27", "is not like tt_nom_27"),
    ("tt_1.8_27", "is not like tt_nom_27"),
    ("tt_nom_-40", "is not like tt_nom_27"),
    ("tt_nom_27 ", "is not like tt_nom_27"),
    ("xx_nom_27", "process 'xx'"),
    ("tt_5v51_27", "vdd 5.51 V lies outside"),
    ("tt_nom_n60.01", "temp -60.01 C lies outside"),
    ("tt_nom_175.01", "temp 175.01 C lies outside"),
])
def test_garbled_name_raises(name, match):
    with pytest.raises(CornerError, match=match):
        from_name(name)
