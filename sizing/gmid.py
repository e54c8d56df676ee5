"""gm/ID look-up tables of the SG13G2 low-voltage MOS devices."""

import math
import os
from pathlib import Path

import numpy as np

COLUMNS = (
    "l", "vsb", "vds", "vgs",
    "id", "gm", "gds", "cgg",
    "gm_id", "id_w", "gm_gds", "ft",
    "vdsat", "vth", "gamma", "fknee",
)
AXES = ("l", "vsb", "vds", "vgs")
CORNERS = ("tt", "ss_cold", "ff_hot")
DEVICES = ("nmos", "pmos")

# Quantities interpolated on a log scale, because they run as powers of L or
# exponentially with VGS. The rest are interpolated linearly.
LOG_QUANTITIES = ("id_w", "ft", "gm_gds", "cgg_w", "gamma", "fknee")
LINEAR_QUANTITIES = ("gm_id", "vgs", "vdsat", "vth")
GM_QUANTITIES = ("ft", "gm_gds", "gamma", "fknee")

DEFAULT_DIR = Path(__file__).resolve().parent.parent / "build" / "gmid"
RELATIVE_TOLERANCE = 1e-4


class TableError(ValueError):
    """A table that is missing, garbled, or asked for a point outside its sweep."""


def table_path(device, corner, directory=None):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}, expected one of {DEVICES}")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}, expected one of {CORNERS}")
    if directory is None:
        directory = os.environ.get("GMID_DIR", DEFAULT_DIR)
    return Path(directory) / f"sg13_lv_{device}_{corner}.csv"


def _parse_header(path, line):
    if not line.startswith("#"):
        raise TableError(f"{path}:1: expected a '# ... w=... rows=...' line")
    fields = dict(item.split("=", 1) for item in line[1:].split() if "=" in item)
    try:
        width = float(fields["w"])
        rows = int(fields["rows"])
    except (KeyError, ValueError):
        raise TableError(f"{path}:1: missing or bad w= or rows= in {line.strip()!r}") from None
    if not width > 0 or rows <= 0:
        raise TableError(f"{path}:1: bad w= or rows= in {line.strip()!r}")
    return width, rows


def _read_csv(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read gm/ID table {path}: {error}") from None
    lines = text.splitlines()
    if len(lines) < 3:
        raise TableError(f"{path}: too short to be a table")
    width, expected_rows = _parse_header(path, lines[0])

    names = [name.strip() for name in lines[1].split(",")]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise TableError(f"{path}:2: missing columns {missing}")
    if len(set(names)) != len(names):
        raise TableError(f"{path}:2: repeated column names")

    values = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(names):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise TableError(f"{path}:{number}: non-finite value in {line!r}")
        values.append(row)
    if len(values) != expected_rows:
        raise TableError(f"{path}: {len(values)} rows, header says {expected_rows} (truncated?)")

    data = np.array(values)
    return width, {name: data[:, names.index(name)] for name in COLUMNS}


def _check_consistency(path, width, columns):
    """Derived columns must match the raw ones, which catches swapped columns."""
    if np.any(columns["id"] <= 0) or np.any(columns["cgg"] <= 0):
        raise TableError(f"{path}: id and cgg must be positive")
    if np.any(columns["gds"] == 0):
        raise TableError(f"{path}: gds must not be zero")
    expected = {
        "gm_id": columns["gm"] / columns["id"],
        "id_w": columns["id"] / width,
        "gm_gds": columns["gm"] / columns["gds"],
        "ft": columns["gm"] / (2 * math.pi * columns["cgg"]),
    }
    for name, value in expected.items():
        error = np.abs(columns[name] / value - 1)
        if np.max(error) > RELATIVE_TOLERANCE:
            row = int(np.argmax(error)) + 3
            raise TableError(f"{path}:{row}: column {name} does not match the raw columns")


def _bracket(path, axis, values, x, log=False):
    """Neighbouring grid indices of x and their linear weights."""
    low, high = values[0], values[-1]
    margin = 1e-9 * max(abs(low), abs(high), 1e-12)
    if not (low - margin <= x <= high + margin):
        raise TableError(f"{path}: {axis}={x:g} outside the swept range {low:g} to {high:g}")
    if len(values) == 1:
        return [(0, 1.0)]
    upper = int(np.searchsorted(values, x, side="left"))
    upper = min(max(upper, 1), len(values) - 1)
    lower = upper - 1
    if log:
        position = (math.log(x) - math.log(values[lower])) / (math.log(values[upper]) - math.log(values[lower]))
    else:
        position = (x - values[lower]) / (values[upper] - values[lower])
    position = min(max(position, 0.0), 1.0)
    return [(lower, 1.0 - position), (upper, position)]


class Table:
    def __init__(self, path, width, axes, grid):
        self.path = Path(path)
        self.width = width
        self.axes = axes
        self.grid = grid

    @classmethod
    def load(cls, device, corner, directory=None):
        return cls.from_csv(table_path(device, corner, directory))

    @classmethod
    def from_csv(cls, path):
        width, columns = _read_csv(path)
        _check_consistency(path, width, columns)

        axes = {name: np.unique(columns[name]) for name in AXES}
        shape = tuple(len(axes[name]) for name in AXES)
        if math.prod(shape) != len(columns["l"]):
            raise TableError(f"{path}: rows do not form a complete l, vsb, vds, vgs grid")
        mesh = np.meshgrid(*(axes[name] for name in AXES), indexing="ij")
        for name, expected in zip(AXES, mesh):
            if not np.array_equal(columns[name], expected.ravel()):
                raise TableError(f"{path}: rows are not in l, vsb, vds, vgs order")
        if np.any(axes["l"] <= 0):
            raise TableError(f"{path}: lengths must be positive")

        grid = {name: columns[name].reshape(shape) for name in COLUMNS if name not in AXES}
        grid["vgs"] = mesh[3]
        grid["cgg_w"] = grid["cgg"] / width
        # GIDL makes gm negative near VGS = 0 at short L and high VDS, and such
        # points cannot be used for sizing
        grid["usable"] = (grid["gm"] > 0) & (grid["gds"] > 0) & (grid["gamma"] > 0) & (grid["fknee"] > 0)
        return cls(path, width, axes, grid)

    def _outer(self, l, vds, vsb):
        brackets = [
            _bracket(self.path, "l", self.axes["l"], l, log=True),
            _bracket(self.path, "vsb", self.axes["vsb"], vsb),
            _bracket(self.path, "vds", self.axes["vds"], vds),
        ]
        for il, wl in brackets[0]:
            for ib, wb in brackets[1]:
                for idd, wd in brackets[2]:
                    yield (il, ib, idd), wl * wb * wd

    @staticmethod
    def _blend(samples):
        """Weighted mix of per-grid-point results, log quantities in the log domain."""
        result = {}
        for name in LOG_QUANTITIES + LINEAR_QUANTITIES:
            if name in LOG_QUANTITIES:
                result[name] = math.exp(sum(weight * math.log(point[name]) for point, weight in samples))
            else:
                result[name] = float(sum(weight * point[name] for point, weight in samples))
        return result

    def _at_vgs_index(self, index, lower, position):
        usable = self.grid["usable"][index]
        if not (usable[lower] and usable[lower + 1]):
            vgs = self.axes["vgs"][lower]
            raise TableError(f"{self.path}: gm or gds not positive near vgs={vgs:g}, outside the usable sweep")
        point = {}
        for name in LOG_QUANTITIES + LINEAR_QUANTITIES:
            curve = self.grid[name][index]
            if name in LOG_QUANTITIES:
                a, b = math.log(curve[lower]), math.log(curve[lower + 1])
                point[name] = math.exp(a + position * (b - a))
            else:
                point[name] = float(curve[lower] + position * (curve[lower + 1] - curve[lower]))
        return point

    def _solve_gm_id(self, index, gm_id):
        """Position on the falling branch of gm/ID against VGS where it equals gm_id."""
        curve = self.grid["gm_id"][index]
        peak = int(np.argmax(curve))
        if gm_id > curve[peak]:
            raise TableError(
                f"{self.path}: gm_id={gm_id:g} above the largest swept value {curve[peak]:.4g} at this bias")
        if gm_id < curve[-1]:
            raise TableError(
                f"{self.path}: gm_id={gm_id:g} below the smallest swept value {curve[-1]:.4g} at this bias")
        for lower in range(max(peak, 0), len(curve) - 1):
            high, low = curve[lower], curve[lower + 1]
            if high >= gm_id >= low:
                position = 0.0 if high == low else (high - gm_id) / (high - low)
                return lower, position
        raise TableError(f"{self.path}: gm_id={gm_id:g} not reached on the falling branch")

    def lookup(self, gm_id, l, vds, vsb=0.0):
        """Device figures at a given gm/ID (1/V), length (m), |VDS| and |VSB| (V)."""
        samples = []
        for index, weight in self._outer(l, vds, vsb):
            if weight == 0.0:
                continue
            lower, position = self._solve_gm_id(index, gm_id)
            samples.append((self._at_vgs_index(index, lower, position), weight))
        result = self._blend(samples)
        result["gm_id"] = float(gm_id)
        return result

    def _vgs_position(self, vgs):
        bracket = _bracket(self.path, "vgs", self.axes["vgs"], vgs)
        if len(bracket) == 1:
            return 0, 0.0
        return bracket[0][0], bracket[1][1]

    def lookup_vgs(self, vgs, l, vds, vsb=0.0):
        """Device figures at a given |VGS|, length, |VDS| and |VSB|."""
        outer = [(index, weight) for index, weight in self._outer(l, vds, vsb) if weight != 0.0]

        # Grid points are compared at equal overdrive rather than equal VGS,
        # so that the body effect and DIBL between grid points are not smeared.
        lower, position = self._vgs_position(vgs)
        thresholds = [self._at_vgs_index(index, lower, position)["vth"] for index, _ in outer]
        target = sum(weight * vth for (_, weight), vth in zip(outer, thresholds))

        # the shift may step just past the ends of the sweep, where we hold the end
        low, high = self.axes["vgs"][0], self.axes["vgs"][-1]
        samples = []
        for (index, weight), vth in zip(outer, thresholds):
            lower, position = self._vgs_position(min(max(vgs + vth - target, low), high))
            samples.append((self._at_vgs_index(index, lower, position), weight))
        result = self._blend(samples)
        result["vgs"] = float(vgs)
        return result

    def _axis_weights(self, axis, values, log=False):
        """Vectorised bracket: lower indices and upper weights for an array of values."""
        grid = self.axes[axis]
        low, high = grid[0], grid[-1]
        margin = 1e-9 * max(abs(low), abs(high), 1e-12)
        if np.any(values < low - margin) or np.any(values > high + margin):
            raise TableError(
                f"{self.path}: {axis} from {np.min(values):g} to {np.max(values):g} "
                f"outside the swept range {low:g} to {high:g}")
        if len(grid) == 1:
            return np.zeros(values.shape, dtype=int), np.zeros(values.shape)
        lower = np.clip(np.searchsorted(grid, values, side="left") - 1, 0, len(grid) - 2)
        if log:
            position = (np.log(values) - np.log(grid[lower])) / (np.log(grid[lower + 1]) - np.log(grid[lower]))
        else:
            position = (values - grid[lower]) / (grid[lower + 1] - grid[lower])
        return lower, np.clip(position, 0.0, 1.0)

    def _vgs_curve(self, name, index, vgs):
        """Interpolate column name along VGS at outer grid points index (arrays)."""
        lower, position = self._axis_weights("vgs", vgs)
        il, ib, idd = index
        a = self.grid[name][il, ib, idd, lower]
        b = self.grid[name][il, ib, idd, lower + 1]
        if name in LOG_QUANTITIES:
            usable = self.grid["usable"][il, ib, idd, lower] & self.grid["usable"][il, ib, idd, lower + 1]
            if name in GM_QUANTITIES and not np.all(usable):
                raise TableError(f"{self.path}: gm or gds not positive in the requested range")
            return np.exp(np.log(a) + position * (np.log(b) - np.log(a)))
        return a + position * (b - a)

    def id_w(self, vgs, l, vds, vsb=0.0):
        """ID/W (A/m) for arrays of |VGS|, |VDS| and |VSB| at one length, as lookup_vgs()."""
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
        length = np.full(vgs.shape, float(l))
        outer = []
        for axis, values, log in (("l", length, True), ("vsb", vsb, False), ("vds", vds, False)):
            lower, position = self._axis_weights(axis, values, log)
            outer.append(((lower, 1.0 - position), (lower + 1, position)))
        corners = []
        for il, wl in outer[0]:
            for ib, wb in outer[1]:
                for idd, wd in outer[2]:
                    index = (np.minimum(il, len(self.axes["l"]) - 1),
                             np.minimum(ib, len(self.axes["vsb"]) - 1),
                             np.minimum(idd, len(self.axes["vds"]) - 1))
                    corners.append((index, wl * wb * wd))
        thresholds = [self._vgs_curve("vth", index, vgs) for index, _ in corners]
        target = sum(weight * vth for (_, weight), vth in zip(corners, thresholds))
        low, high = self.axes["vgs"][0], self.axes["vgs"][-1]
        log_current = sum(
            weight * np.log(self._vgs_curve("id_w", index, np.clip(vgs + vth - target, low, high)))
            for (index, weight), vth in zip(corners, thresholds)
        )
        return np.exp(log_current)

    def size(self, current, gm_id, l, vds, vsb=0.0):
        """lookup() plus the width that carries the current, and its gm."""
        result = self.lookup(gm_id=gm_id, l=l, vds=vds, vsb=vsb)
        result["w"] = current / result["id_w"]
        result["gm"] = gm_id * current
        result["id"] = current
        return result
