from types import SimpleNamespace

import numpy as np
import pytest

from zinc_pins.summation import Summation
from zinc_pins.tables import BiasError, DeviceTable, GeometryError

# per-width coefficients in fC/um as (constant, per 1/W, per L) for the terms 1, vg, vd, vs, vg*vd*vs
COEFFICIENTS = [
    [(1.0, 0.2, 0.5), (2.0, -0.3, 1.5), (-0.4, 0.1, 0.2), (-0.3, 0.05, -0.1), (0.25, -0.02, 0.03)],
    [(-0.5, 0.1, -0.2), (-0.8, 0.05, -0.6), (1.1, -0.2, 0.4), (0.05, 0.01, 0.02), (-0.1, 0.03, -0.04)],
    [(-0.5, -0.3, -0.3), (-1.2, 0.25, -0.9), (-0.7, 0.1, -0.6), (0.25, -0.06, 0.08), (-0.15, -0.01, 0.01)],
]
BINS = [(0.5, 1.0, 0.15, 1.0), (1.0, 2.0, 0.35, 1.0)]
# below 1 um the model stops short of the table's longest L, and no bin holds 1.2 to 1.4 um
SPLIT_BINS = [(0.5, 1.0, 0.15, 0.8), (1.0, 1.2, 0.35, 1.0), (1.4, 2.0, 0.35, 1.0)]


def exact(w, l, vg, vd, vs):
    terms = [1.0, vg, vd, vs, vg * vd * vs]
    return [1e-15 * w * sum((constant + inverse / w + length * l) * term
                            for (constant, inverse, length), term in zip(component, terms))
            for component in COEFFICIENTS]


def make_table(bins=BINS):
    w, l = np.array([0.5, 1.0, 2.0]), np.array([0.15, 0.5, 1.0])
    vg, vd, vs = np.array([0.0, 0.9, 1.8]), np.array([0.0, 0.9, 1.8]), np.array([0.0, 0.6, 1.8])
    charge = np.zeros((3, 3, 3, 3, 3, 3))
    for index in np.ndindex(charge.shape[:5]):
        charge[index] = exact(w[index[0]], l[index[1]], vg[index[2]], vd[index[3]], vs[index[4]])
    return DeviceTable("nfet_01v8", "tt_nom_27", vg, vd, vs, w, l, charge, bins)


# interpolation

@pytest.mark.parametrize("point, expected", [
    ((0.8, 0.3, 0.5, 1.2, 0.3), [1.713096e-15, 0.221912e-15, -1.935008e-15]),
    ((1.5, 0.8, 1.5, 1.7, 1.0), [9.08505e-15, -0.7334e-15, -8.35165e-15]),
])
def test_off_grid_values(point, expected):
    assert make_table().charges(*point) == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("index", [(0, 0, 0, 0, 0), (2, 2, 2, 2, 2), (1, 1, 1, 1, 1), (1, 0, 2, 0, 1)])
def test_grid_points_return_stored_values(index):
    table = make_table()
    point = [table.w[index[0]], table.l[index[1]], table.vg[index[2]], table.vd[index[3]], table.vs[index[4]]]
    assert np.array_equal(table.charges(*point), table.charge[index])


# limits

@pytest.mark.parametrize("point, error, match", [
    ((0.4999, 0.3, 0.9, 0.9, 0.6), GeometryError, "w = 0.4999 um is below the table's minimum of 0.5 um"),
    ((2.0001, 0.5, 0.9, 0.9, 0.6), GeometryError, "w = 2.0001 um is above the table's maximum of 2 um"),
    ((0.8, 0.1499, 0.9, 0.9, 0.6), GeometryError, "l = 0.1499 um is below the table's minimum of 0.15 um"),
    ((0.8, 1.0001, 0.9, 0.9, 0.6), GeometryError, "l = 1.0001 um is above the table's maximum of 1 um"),
    ((0.8, 0.3, -1e-6, 0.9, 0.6), BiasError, "vg"),
    ((0.8, 0.3, 1.800001, 0.9, 0.6), BiasError, "vg"),
    ((0.8, 0.3, 0.9, -1e-6, 0.6), BiasError, "vd"),
    ((0.8, 0.3, 0.9, 1.800001, 0.6), BiasError, "vd"),
    ((0.8, 0.3, 0.9, 0.9, -1e-6), BiasError, "vs"),
    ((0.8, 0.3, 0.9, 0.9, 1.800001), BiasError, "vs"),
    ((0.8, 0.3, np.nan, 0.9, 0.6), BiasError, "vg"),
])
def test_just_outside_grid_raises(point, error, match):
    with pytest.raises(error, match=match):
        make_table().charges(*point)


def test_size_in_no_bin_names_minimum():
    with pytest.raises(GeometryError, match="nfet_01v8: l = 0.2 um is below the model's minimum of 0.35 um"):
        make_table().charges(1.5, 0.2, 0.9, 0.9, 0.6)


def test_bin_edge_is_inside():
    expected = exact(1.5, 0.35, 0.9, 0.9, 0.6)
    assert make_table().charges(1.5, 0.35, 0.9, 0.9, 0.6) == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("w, l, match", [
    (0.8, 0.8001, "l = 0.8001 um is above the model's maximum of 0.8 um"),
    (0.5, 0.9, "l = 0.9 um is above the model's maximum of 0.8 um"),
    (1.2001, 0.5, "w = 1.2001 um falls between the model's bins, which end at 1.2 um and start again at 1.4 um"),
    (1.3999, 0.5, "w = 1.3999 um falls between the model's bins, which end at 1.2 um and start again at 1.4 um"),
])
def test_size_past_split_bins_raises(w, l, match):
    table = make_table(SPLIT_BINS)
    assert table.l[-1] > 0.8 and table.w[0] < 1.2 < 1.4 < table.w[-1]
    with pytest.raises(GeometryError, match=match):
        table.charges(w, l, 0.9, 0.9, 0.6)


@pytest.mark.parametrize("w, l", [(0.8, 0.8), (1.0, 0.9), (1.2, 0.5), (1.4, 0.5)])
def test_size_on_split_bin_edges_is_inside(w, l):
    expected = exact(w, l, 0.9, 0.9, 0.6)
    assert make_table(SPLIT_BINS).charges(w, l, 0.9, 0.9, 0.6) == pytest.approx(expected, rel=1e-9, abs=0)


# storage

def test_save_load_round_trip(tmp_path):
    table = make_table()
    path = tmp_path / "nfet_01v8.npz"
    table.save(path)
    loaded = DeviceTable.load(path)
    assert (loaded.device, loaded.corner, loaded.bins) == (table.device, table.corner, table.bins)
    for name in ("vg", "vd", "vs", "w", "l", "charge"):
        assert np.array_equal(getattr(loaded, name), getattr(table, name))
    assert np.array_equal(loaded.charges(0.8, 0.3, 0.5, 1.2, 0.3), table.charges(0.8, 0.3, 0.5, 1.2, 0.3))


def test_load_garbled_raises(tmp_path):
    path = tmp_path / "broken.npz"
    np.savez(path, device=np.array("nfet_01v8"), vg=np.zeros(3))
    with pytest.raises(ValueError):
        DeviceTable.load(path)


# threshold

# (w, l, vd) corners around w = 1.6, l = 0.8, vd = 1.5 with vg = 1.8 and vs = 0
THRESHOLD_CORNERS = {(1.0, 0.5, 0.9): 0.41, (1.0, 0.5, 1.8): 0.37, (1.0, 1.0, 0.9): 0.45, (1.0, 1.0, 1.8): 0.43,
                     (2.0, 0.5, 0.9): 0.47, (2.0, 0.5, 1.8): 0.40, (2.0, 1.0, 0.9): 0.52, (2.0, 1.0, 1.8): 0.49}


def threshold_table(vth=None):
    table = make_table()
    if vth is None:
        # every grid point distinct, below the corners above
        vth = 0.2 + 0.000613 * np.arange(table.charge[..., 0].size).reshape(table.charge.shape[:-1])
        for (w, l, vd), value in THRESHOLD_CORNERS.items():
            vth[list(table.w).index(w), list(table.l).index(l), 2, list(table.vd).index(vd), 0] = value
    return DeviceTable(table.device, table.corner, table.vg, table.vd, table.vs, table.w, table.l, table.charge,
                       table.bins, vth)


def test_threshold_off_grid_in_last_intervals():
    # 1/W share 0.75 toward 2 um, L share 0.6 toward 1 um, vd share 2/3 toward 1.8 V:
    # W 1: 0.4 (0.41 + 2 * 0.37) / 3 + 0.6 (0.45 + 2 * 0.43) / 3 = 0.415333
    # W 2: 0.4 (0.47 + 2 * 0.40) / 3 + 0.6 (0.52 + 2 * 0.49) / 3 = 0.469333
    # 0.25 * 0.415333 + 0.75 * 0.469333 = 547 / 1200
    table = threshold_table()
    assert len(set(table.vth.flat)) == table.vth.size
    assert table.threshold(1.6, 0.8, 1.8, 1.5, 0.0) == pytest.approx(547 / 1200, rel=1e-12, abs=0)


def test_threshold_on_grid_returns_stored_value():
    table = threshold_table()
    assert table.threshold(2.0, 1.0, 1.8, 0.9, 0.0) == 0.52


def test_threshold_is_not_scaled_by_width():
    # a flat 0.5 V table came back as W times 0.5 V through the charge path
    table = threshold_table(np.full(make_table().charge.shape[:-1], 0.5))
    cell = SimpleNamespace(name="zp_test")
    summation = Summation(cell, {"nfet_01v8": table}, 1.8)
    volts = {"g": 1.8, "d": 0.9, "s": 0.0}
    for w in (0.5, 0.65, 1.6, 2.0):
        device = SimpleNamespace(name="XM", device="nfet_01v8", w=w, l=0.5, g="g", d="d", s="s")
        assert summation.threshold(device, volts) == pytest.approx(0.5, rel=1e-12, abs=0)


def test_threshold_without_vth_fails():
    with pytest.raises(ValueError, match="no threshold"):
        make_table().threshold(1.6, 0.8, 1.8, 1.5, 0.0)


def test_threshold_round_trip(tmp_path):
    table = threshold_table()
    table.save(tmp_path / "nfet_01v8.npz")
    assert np.array_equal(DeviceTable.load(tmp_path / "nfet_01v8.npz").vth, table.vth)
