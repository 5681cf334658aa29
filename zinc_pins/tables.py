import bisect
from dataclasses import dataclass

import numpy as np

BIAS = ("vg", "vd", "vs")
GEOMETRY = ("w", "l")


class GeometryError(ValueError):
    pass


class BiasError(ValueError):
    pass


def _interval(grid, value):
    """The interval of a sorted list of floats that holds value (the end ones past the grid), and the share along it.

    A list and bisect rather than numpy, since the summation makes over a million of these scalar lookups.
    """
    index = min(max(bisect.bisect_right(grid, value) - 1, 0), len(grid) - 2)
    return index, (value - grid[index]) / (grid[index + 1] - grid[index])


def check_bins(device, bins, w, l):
    """Raises GeometryError naming the valid range where no model bin holds a w by l (um) device."""
    # width first, then length among the bins that hold the width
    wide = [size for size in bins if size[0] <= w <= size[1]]
    if not wide:
        _outside(device, "w", w, [(size[0], size[1]) for size in bins])
    if not any(size[2] <= l <= size[3] for size in wide):
        _outside(device, "l", l, [(size[2], size[3]) for size in wide])


def _outside(device, name, value, ranges):
    low = min(start for start, _ in ranges)
    high = max(stop for _, stop in ranges)
    if value < low:
        raise GeometryError(f"{device}: {name} = {value:g} um is below the model's minimum of {low:g} um")
    if value > high:
        raise GeometryError(f"{device}: {name} = {value:g} um is above the model's maximum of {high:g} um")
    below = max(stop for _, stop in ranges if stop < value)
    above = min(start for start, _ in ranges if start > value)
    raise GeometryError(
        f"{device}: {name} = {value:g} um falls between the model's bins, which end at {below:g} um "
        f"and start again at {above:g} um")


@dataclass
class DeviceTable:
    device: str
    corner: str
    vg: np.ndarray
    vd: np.ndarray
    vs: np.ndarray
    w: np.ndarray
    l: np.ndarray
    charge: np.ndarray
    bins: list
    vth: np.ndarray | None = None
    bare: np.ndarray | None = None    # charge with no ad, as, pd or ps given

    def __post_init__(self):
        for name in GEOMETRY + BIAS:
            grid = np.asarray(getattr(self, name), dtype=float)
            if grid.ndim != 1 or len(grid) < 2:
                raise ValueError(f"{self.device}: {name} grid needs at least two points, got shape {grid.shape}")
            if not np.all(np.isfinite(grid)) or np.any(np.diff(grid) <= 0):
                raise ValueError(f"{self.device}: {name} grid is not finite and strictly increasing")
            setattr(self, name, grid)
        self.lists = {name: [float(value) for value in getattr(self, name)] for name in GEOMETRY + BIAS}
        self.sizes_checked = set()
        if self.w[0] <= 0 or self.l[0] <= 0:
            raise ValueError(f"{self.device}: sizes must be positive")

        self.charge = np.asarray(self.charge, dtype=float)
        shape = (len(self.w), len(self.l), len(self.vg), len(self.vd), len(self.vs), 3)
        if self.charge.shape != shape:
            raise ValueError(f"{self.device}: charge has shape {self.charge.shape}, the grids need {shape}")
        if not np.all(np.isfinite(self.charge)):
            raise ValueError(f"{self.device}: charge is not finite")
        if self.bare is not None:
            self.bare = np.asarray(self.bare, dtype=float)
            if self.bare.shape != shape:
                raise ValueError(f"{self.device}: bare charge has shape {self.bare.shape}, the grids need {shape}")
            if not np.all(np.isfinite(self.bare)):
                raise ValueError(f"{self.device}: bare charge is not finite")
        if self.vth is not None:
            self.vth = np.asarray(self.vth, dtype=float)
            if self.vth.shape != shape[:-1]:
                raise ValueError(f"{self.device}: vth has shape {self.vth.shape}, the grids need {shape[:-1]}")
            if not np.all(np.isfinite(self.vth)):
                raise ValueError(f"{self.device}: vth is not finite")

        self.bins = [tuple(float(value) for value in size) for size in self.bins]
        if not self.bins or any(len(size) != 4 for size in self.bins):
            raise ValueError(f"{self.device}: bins must be (wmin, wmax, lmin, lmax) and at least one")
        for wmin, wmax, lmin, lmax in self.bins:
            if not (np.isfinite([wmin, wmax, lmin, lmax]).all() and 0 < wmin <= wmax and 0 < lmin <= lmax):
                raise ValueError(f"{self.device}: bin {(wmin, wmax, lmin, lmax)} is not a size range")

    def _check_size(self, w, l):
        if (w, l) in self.sizes_checked:
            return
        for name, value in (("w", w), ("l", l)):
            grid = getattr(self, name)
            if not np.isfinite(value):
                raise GeometryError(f"{self.device}: {name} = {value} is not a size")
            if value < grid[0]:
                raise GeometryError(f"{self.device}: {name} = {value:g} um is below the table's minimum of {grid[0]:g} um")
            if value > grid[-1]:
                raise GeometryError(f"{self.device}: {name} = {value:g} um is above the table's maximum of {grid[-1]:g} um")

        check_bins(self.device, self.bins, w, l)
        self.sizes_checked.add((w, l))

    def _check_bias(self, name, value):
        grid = getattr(self, name)
        if not np.isfinite(value):
            raise BiasError(f"{self.device}: {name} = {value} is not a voltage")
        if value < grid[0]:
            raise BiasError(f"{self.device}: {name} = {value:g} V is below the table's minimum of {grid[0]:g} V")
        if value > grid[-1]:
            raise BiasError(f"{self.device}: {name} = {value:g} V is above the table's maximum of {grid[-1]:g} V")

    def _locate(self, w, l, vg, vd, vs):
        """The grid cell around a point: its slices, the 1/W share across it, and the L and bias weights."""
        self._check_size(w, l)
        bias = {"vg": float(vg), "vd": float(vd), "vs": float(vs)}
        for name in BIAS:
            self._check_bias(name, bias[name])

        # linear in each bias axis
        starts, weights = [], []
        for name in BIAS:
            index, fraction = _interval(self.lists[name], bias[name])
            starts.append(index)
            weights.append(np.array([1 - fraction, fraction]))

        column, _ = _interval(self.lists["w"], w)
        across = (1 / w - 1 / self.w[column]) / (1 / self.w[column + 1] - 1 / self.w[column])
        row, along = _interval(self.lists["l"], l)
        cell = tuple(slice(start, start + 2) for start in [column, row] + starts)
        return cell, column, across, [np.array([1 - along, along])] + weights

    def charges(self, w, l, vg, vd, vs, bare=False):
        """Gate, drain and source charge (C) of one device: per unit width, linear in 1/W and L.

        bare takes the junctions of a device drawn with no ad, as, pd or ps, as the kit's cell netlists are.
        """
        w, l = float(w), float(l)
        cell, column, across, weights = self._locate(w, l, vg, vd, vs)
        if bare and self.bare is None:
            raise ValueError(f"{self.device}: the table holds no bare junctions")
        charge = self.bare if bare else self.charge

        # The width weights carry w / w_j, which is exactly 1 on a grid width, so stored values come back unrounded.
        width = np.array([(1 - across) * w / self.w[column], across * w / self.w[column + 1]])
        return np.einsum("abcdeq,a,b,c,d,e->q", charge[cell], width, *weights)

    def threshold(self, w, l, vg, vd, vs):
        """Threshold voltage (V) of one device, linear in 1/W and L; a per-device figure, never scaled by W."""
        if self.vth is None:
            raise ValueError(f"{self.device}: the table holds no threshold")
        w, l = float(w), float(l)
        cell, column, across, weights = self._locate(w, l, vg, vd, vs)
        return float(np.einsum("abcde,a,b,c,d,e->", self.vth[cell], np.array([1 - across, across]), *weights))

    def save(self, path):
        with open(path, "wb") as file:
            extra = {} if self.vth is None else {"vth": self.vth}
            if self.bare is not None:
                extra["bare"] = self.bare
            np.savez(file, device=np.array(self.device), corner=np.array(self.corner),
                     vg=self.vg, vd=self.vd, vs=self.vs, w=self.w, l=self.l,
                     charge=self.charge, bins=np.array(self.bins, dtype=float), **extra)

    @classmethod
    def load(cls, path):
        with np.load(path, allow_pickle=False) as data:
            missing = {"device", "corner", "charge", "bins", *BIAS, *GEOMETRY} - set(data.files)
            if missing:
                raise ValueError(f"{path}: no {', '.join(sorted(missing))} in the table")
            return cls(device=str(data["device"]), corner=str(data["corner"]),
                       vg=data["vg"], vd=data["vd"], vs=data["vs"], w=data["w"], l=data["l"],
                       charge=data["charge"], bins=[tuple(size) for size in data["bins"].tolist()],
                       vth=data["vth"] if "vth" in data.files else None,
                       bare=data["bare"] if "bare" in data.files else None)
