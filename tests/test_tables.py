import numpy as np
import pytest

from zinc_pins.tables import BiasError, DeviceTable, GeometryError

# per-width coefficients in fC/um as (constant, per 1/W, per L) for the terms 1, vg, vd, vs, vg*vd*vs
COEFFICIENTS = [
    [(1.0, 0.2, 0.5), (2.0, -0.3, 1.5), (-0.4, 0.1, 0.2), (-0.3, 0.05, -0.1), (0.25, -0.02, 0.03)],
    [(-0.5, 0.1, -0.2), (-0.8, 0.05, -0.6), (1.1, -0.2, 0.4), (0.05, 0.01, 0.02), (-0.1, 0.03, -0.04)],
    [(-0.5, -0.3, -0.3), (-1.2, 0.25, -0.9), (-0.7, 0.1, -0.6), (0.25, -0.06, 0.08), (-0.15, -0.01, 0.01)],
]
BINS = [(0.5, 1.0, 0.15, 1.0), (1.0, 2.0, 0.35, 1.0)]


def exact(w, l, vg, vd, vs):
    terms = [1.0, vg, vd, vs, vg * vd * vs]
    return [1e-15 * w * sum((constant + inverse / w + length * l) * term
                            for (constant, inverse, length), term in zip(component, terms))
            for component in COEFFICIENTS]


def make_table():
    w, l = np.array([0.5, 1.0, 2.0]), np.array([0.15, 0.5, 1.0])
    vg, vd, vs = np.array([0.0, 0.9, 1.8]), np.array([0.0, 0.9, 1.8]), np.array([0.0, 0.6, 1.8])
    charge = np.zeros((3, 3, 3, 3, 3, 3))
    for index in np.ndindex(charge.shape[:5]):
        charge[index] = exact(w[index[0]], l[index[1]], vg[index[2]], vd[index[3]], vs[index[4]])
    return DeviceTable("nfet_01v8", "tt_nom_27", vg, vd, vs, w, l, charge, BINS)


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
