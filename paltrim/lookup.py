# Device table and mismatch lookup

import bisect
import json
import math
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from .errors import PaltrimError
from .kit import MOS_ROLES, QUANTITIES

FORMAT = 1
AXES = ("length", "width", "vsb", "vds", "vgs")
UNITS = {"length": "um", "width": "um", "vsb": "V", "vds": "V", "vgs": "V", "gm_id": "/V", "current": "A"}
PER_WIDTH = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd")
FIGURES = ("sigma_id_pct", "sigma_vgs_mv")

# Finer Vgs steps for the inverse lookups, between the table's own
INVERSE_SUBSTEPS = 8

# Lower and upper edge of a cell along Vgs
EDGES = np.array([[0], [1]])


class TableError(PaltrimError):
    """A table or mismatch file that cannot be used."""


class RangeError(PaltrimError):
    """A lookup outside the tabulated grid."""


def _refuse(axis, value, low, high, where=""):
    unit = UNITS.get(axis, "")
    raise RangeError(f"{axis} = {value:g} {unit} is outside the table's range {low:g} to {high:g} {unit}{where}")


def _within(axis, value, low, high, where=""):
    """VALUE, refused unless it lies within LOW to HIGH."""
    tolerance = 1e-9 * max(1.0, abs(low), abs(high))
    if not low - tolerance <= value <= high + tolerance:
        _refuse(axis, value, low, high, where)
    return min(max(value, low), high)


def _scalar(value):
    return isinstance(value, (int, float)) or np.ndim(value) == 0


def check_arrays(axes, corners, arrays):
    """The first fault of a set of tables, or None."""
    for name in AXES:
        values = axes[name]
        if values.ndim != 1 or values.size < 2 or not np.all(np.diff(values) > 0):
            return f"axis {name} does not rise"
    names = [name for name, _, _ in corners]
    if len(set(names)) != len(names):
        return f"the points {names} repeat a name"
    shape = (len(corners), *(axes[name].size for name in AXES))
    for key in (f"{role}/{quantity}" for role in MOS_ROLES for quantity in QUANTITIES):
        if key not in arrays:
            return f"no table {key}"
        if arrays[key].shape != shape:
            return f"{key} has shape {arrays[key].shape}, not {shape}"
        if not np.all(np.isfinite(arrays[key])):
            return f"{key} holds values that are not finite"
    return None


class Tables:
    """Device quantities over L, W, Vsb, Vds and Vgs at each tabulated process and temperature point.

    Voltages are magnitudes, so a pmos takes the same positive Vgs, Vds and Vsb as an nmos.
    Lengths and widths are in um, currents in A, conductances in S and capacitances in F, and
    the capacitances include the overlap.
    """

    def __init__(self, kit, axes, corners, arrays):
        self.kit = kit
        self.axes = {name: np.asarray(axes[name], dtype=float) for name in AXES}
        self.corners = [tuple(corner) for corner in corners]
        self.arrays = arrays
        self._names = [name for name, _, _ in self.corners]
        self._grids = {}
        fault = check_arrays(self.axes, self.corners, arrays)
        if fault:
            raise TableError(f"tables of kit {kit}: {fault}")

        # Interpolate in log L and 1/W, with the widths rising
        width = self.axes["width"]
        self.points = (np.log(self.axes["length"]), 1.0 / width[::-1], self.axes["vsb"], self.axes["vds"], self.axes["vgs"])
        self._ranges = {name: (float(values[0]), float(values[-1])) for name, values in self.axes.items()}

        # Keep the inner points, lower edges and widths of the cells on each axis. A search over
        # the inner points alone gives the cell that scipy takes, the last one at the top end.
        self._cells = [(points[1:-1], points[:-1], np.diff(points)) for points in self.points]
        self._cell_lists = [tuple(part.tolist() for part in parts) for parts in self._cells]

    def _corner(self, corner):
        if corner not in self._names:
            raise RangeError(f"no table point '{corner}' (points: {', '.join(self._names)})")
        return self._names.index(corner)

    def grid_values(self, device, quantity, corner):
        """The table of one quantity at one point, on the axes of self.points."""
        key = (device, quantity, corner)
        if key not in self._grids:
            if device not in MOS_ROLES:
                raise RangeError(f"no device '{device}' in the tables (devices: {', '.join(MOS_ROLES)})")
            if quantity not in QUANTITIES:
                raise RangeError(f"no quantity '{quantity}' in the tables (quantities: {', '.join(QUANTITIES)})")
            values = np.asarray(self.arrays[f"{device}/{quantity}"][self._corner(corner)], dtype=float)

            # Interpolate the log of each quantity per width. Where leakage drives the current,
            # gm or gmb can turn negative; those points become NaN, so any lookup that leans on
            # them comes back NaN and is refused.
            if quantity in PER_WIDTH:
                per_width = values / self.axes["width"][None, :, None, None, None]
                values = np.log(np.where(per_width > 0, per_width, np.nan))
            self._grids[key] = np.ascontiguousarray(values[:, ::-1])
        return self._grids[key]

    def _cell(self, length, width, vsb, vds):
        """The cell around one point on the four outer axes, and the weights of its 16 corners."""
        cell = []
        weights = [1.0]
        coordinates = (math.log(length), float(1.0 / width), float(vsb), float(vds))
        for (inner, lower, steps), coordinate in zip(self._cell_lists[:4], coordinates):
            index = bisect.bisect_right(inner, coordinate)
            share = (coordinate - lower[index]) / steps[index]
            cell.append(slice(index, index + 2))
            weights = [weight * factor for weight in weights for factor in (1 - share, share)]
        return tuple(cell), weights

    def curve(self, device, quantity, corner, length, width, vgs, vds, vsb):
        """A quantity along the array VGS, with NaN where the table holds no positive value.

        The interpolation on self.points takes every product and sum in the order of scipy's
        RegularGridInterpolator, which this replaces. Every corner of a cell enters the sum even
        at zero weight, so a NaN corner makes the value NaN.
        """
        if not all(_scalar(value) for value in (length, width, vds, vsb)):
            raise ValueError("only Vgs may be an array in a table lookup")
        values = self.grid_values(device, quantity, corner)
        ranges = self._ranges
        length = _within("length", length, *ranges["length"])
        width = _within("width", width, *ranges["width"])
        vsb = _within("vsb", vsb, *ranges["vsb"])
        vds = _within("vds", vds, *ranges["vds"])
        cell, weights = self._cell(length, width, vsb, vds)
        if isinstance(vgs, (int, float)):
            sums = np.array([self._point(values[cell], weights, _within("vgs", vgs, *ranges["vgs"]))])
        else:
            sums = self._points(values[cell], weights, vgs)
        return np.exp(sums) * width if quantity in PER_WIDTH else sums

    def _point(self, block, weights, vgs):
        """The weighted sum over one cell at a single Vgs, in plain floats."""
        inner, lower, steps = self._cell_lists[4]
        index = bisect.bisect_right(inner, vgs)
        share = (vgs - lower[index]) / steps[index]
        corners = block[..., index:index + 2].ravel().tolist()
        factors = [weight * factor for weight in weights for factor in (1 - share, share)]
        total = 0.0
        for corner, factor in zip(corners, factors):
            total += corner * factor
        return total

    def _points(self, block, weights, vgs):
        """The weighted sums over one cell along an array of Vgs."""
        vgs = np.atleast_1d(np.asarray(vgs, dtype=float))
        if vgs.ndim != 1:
            raise ValueError("Vgs must be a number or a one-dimensional array in a table lookup")
        if vgs.size == 0:
            return vgs
        low, high = self._ranges["vgs"]
        tolerance = 1e-9 * max(1.0, abs(low), abs(high))
        lowest, highest = vgs.min(), vgs.max()
        if not low - tolerance <= lowest <= highest <= high + tolerance:
            inside = (vgs >= low - tolerance) & (vgs <= high + tolerance)
            _refuse("vgs", float(vgs[~inside][0]), low, high)
        if lowest < low or highest > high:
            vgs = np.clip(vgs, low, high)

        # Find the Vgs cell of each point
        inner, lower, steps = self._cells[4]
        index = np.searchsorted(inner, vgs, side="right")
        share = (vgs - lower[index]) / steps[index]

        # Weigh the 32 corners of each cell
        corners = np.take(block.reshape(16, -1), index + EDGES, axis=1)
        factors = np.array(weights)[:, None, None] * np.array((1 - share, share))
        terms = (corners * factors).reshape(32, -1)

        # Add the corners one at a time in scipy's order. A sum down the rows does that, but a
        # single column is summed pairwise, so one Vgs alone is accumulated instead.
        if terms.shape[1] > 1:
            return np.add.reduce(terms, axis=0)
        return np.add.accumulate(terms, axis=0)[-1]

    def value(self, device, quantity, corner, length, width, vgs, vds, vsb):
        """One quantity by interpolation; VGS may be an array. Refuses a point outside the grid."""
        values = self.curve(device, quantity, corner, length, width, vgs, vds, vsb)
        if np.isnan(values).any():
            raise RangeError(f"the {device} {quantity} is not positive near Vgs = {np.atleast_1d(vgs)[np.isnan(values)][0]:g} V "
                             f"at L = {length:g} um, W = {width:g} um, Vds = {vds:g} V, Vsb = {vsb:g} V ({corner}), "
                             f"where leakage drives the current, so the table gives no value there")
        return float(values[0]) if np.ndim(vgs) == 0 else values

    def gm_id(self, device, corner, length, width, vgs, vds, vsb):
        return (self.value(device, "gm", corner, length, width, vgs, vds, vsb)
                / self.value(device, "id", corner, length, width, vgs, vds, vsb))

    def id_w(self, device, corner, length, width, vgs, vds, vsb):
        """Current density in A/um."""
        return self.value(device, "id", corner, length, width, vgs, vds, vsb) / width

    def gm_gds(self, device, corner, length, width, vgs, vds, vsb):
        return (self.value(device, "gm", corner, length, width, vgs, vds, vsb)
                / self.value(device, "gds", corner, length, width, vgs, vds, vsb))

    def ft(self, device, corner, length, width, vgs, vds, vsb):
        """Transit frequency gm / (2 pi cgg) in Hz."""
        return (self.value(device, "gm", corner, length, width, vgs, vds, vsb)
                / (2 * math.pi * self.value(device, "cgg", corner, length, width, vgs, vds, vsb)))

    def _fine_vgs(self):
        axis = self.axes["vgs"]
        return np.linspace(axis[0], axis[-1], (axis.size - 1) * INVERSE_SUBSTEPS + 1)

    def _crossing(self, vgs, curve, target, axis, where, falling, shown=float):
        """The Vgs nearest strong inversion at which CURVE passes TARGET.

        The search runs down from the top of the Vgs axis and stays on the stretch that the table
        fills, which ends where leakage drives the current. A curve that FALLS with Vgs (gm/ID)
        reaches the target from below as the search goes down, a rising one (the current) from above.
        SHOWN turns a value of the curve back into the figure that a refusal names.
        """
        if np.isnan(curve[-1]):
            raise RangeError(f"the table gives no {axis} at Vgs = {vgs[-1]:g} V{where}")
        gaps = np.nonzero(np.isnan(curve))[0]
        start = int(gaps[-1]) + 1 if gaps.size else 0
        stretch = curve[start:]
        low, high = (stretch[-1], stretch.max()) if falling else (stretch.min(), stretch[-1])
        if not low <= target <= high:
            _refuse(axis, shown(target), shown(low), shown(high), where)

        # Take the first crossing met on the way down from the top
        upper, lower = curve[start + 1:], curve[start:-1]
        crossing = (lower >= target) & (target >= upper) if falling else (lower <= target) & (target <= upper)
        found = np.nonzero(crossing)[0]
        if found.size == 0:
            return float(vgs[-1])
        index = start + 1 + int(found[-1])
        upper, lower = curve[index], curve[index - 1]
        if upper == lower:
            return float(vgs[index])
        share = (target - upper) / (lower - upper)
        return float(vgs[index] + share * (vgs[index - 1] - vgs[index]))

    def vgs_for_gm_id(self, device, corner, gm_id, length, width, vds, vsb):
        """The Vgs nearest strong inversion at which the device reaches GM_ID."""
        vgs = self._fine_vgs()
        curve = (self.curve(device, "gm", corner, length, width, vgs, vds, vsb)
                 / self.curve(device, "id", corner, length, width, vgs, vds, vsb))
        where = (f" that the {device} reaches at L = {length:g} um, W = {width:g} um, Vds = {vds:g} V, "
                 f"Vsb = {vsb:g} V ({corner})")
        return self._crossing(vgs, curve, gm_id, "gm_id", where, falling=True)

    def density_for_gm_id(self, device, corner, gm_id, length, width, vds, vsb):
        """The current density in A/um at which the device reaches GM_ID."""
        vgs = self.vgs_for_gm_id(device, corner, gm_id, length, width, vds, vsb)
        return self.id_w(device, corner, length, width, vgs, vds, vsb)

    def vgs_for_current(self, device, corner, current, length, width, vds, vsb):
        """The Vgs nearest strong inversion at which the device carries CURRENT.

        The log of the current is linear in Vgs between the table's own points, so the crossing
        is found on those points alone.
        """
        vgs = self.axes["vgs"]
        currents = self.curve(device, "id", corner, length, width, vgs, vds, vsb)
        where = (f" that the {device} carries at L = {length:g} um, W = {width:g} um, Vds = {vds:g} V, "
                 f"Vsb = {vsb:g} V ({corner})")
        if not current > 0:
            _refuse("current", current, float(np.nanmin(currents)), float(currents[-1]), where)

        # Find the crossing in log(id), which is straight in weak inversion
        return self._crossing(vgs, np.log(currents), math.log(current), "current", where, falling=False, shown=math.exp)


def _garbled(path, kit, detail):
    return TableError(f"{path} is not a complete table file of kit {kit} ({detail}); "
                      f"rebuild it with python -m paltrim tables --kit {kit}")


def load_tables(path, kit):
    """Read build/KIT/tables.npz for KIT and check it whole, against the grid of the kit file too."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"there are no tables at {path}; build them with python -m paltrim tables --kit {kit.name}")
    try:
        with np.load(path, allow_pickle=False) as data:
            contents = {key: data[key] for key in data.files}
    except (zipfile.BadZipFile, ValueError, OSError, EOFError) as error:
        raise _garbled(path, kit.name, error) from None

    # Format, kit and every array in its place
    needed = ["format", "kit", "corners", "process", "temp", *(f"axis/{name}" for name in AXES)]
    missing = [key for key in needed if key not in contents]
    if missing:
        raise _garbled(path, kit.name, f"missing {', '.join(missing[:4])}")
    if contents["format"].shape != () or contents["format"].dtype.kind not in "iu" or int(contents["format"]) != FORMAT:
        raise _garbled(path, kit.name, f"format {contents['format']!r}, not {FORMAT}")
    if str(contents["kit"]) != kit.name:
        raise TableError(f"{path} holds the tables of kit {contents['kit']}, not {kit.name}")
    try:
        axes = {name: np.asarray(contents[f"axis/{name}"], dtype=float) for name in AXES}
        corners = list(zip(contents["corners"].tolist(), contents["process"].tolist(),
                           [float(temp) for temp in contents["temp"].tolist()]))
    except (TypeError, ValueError) as error:
        raise _garbled(path, kit.name, error) from None
    arrays = {key[len("table/"):]: values for key, values in contents.items() if key.startswith("table/")}
    fault = check_arrays(axes, corners, arrays)
    if fault:
        raise _garbled(path, kit.name, fault)

    # The grid of the kit file, which make would rebuild from
    grid = kit.tables
    for name, values in grid.axes().items():
        if axes[name].shape != (len(values),) or not np.allclose(axes[name], values):
            raise TableError(f"{path} was built on another {name} axis than {kit.path} gives; "
                             f"rebuild it with python -m paltrim tables --kit {kit.name}")
    if corners != [(name, *point) for name, point in grid.points.items()]:
        raise TableError(f"{path} holds other points than {kit.path} gives; rebuild it with python -m paltrim tables --kit {kit.name}")
    return Tables(kit.name, axes, corners, arrays)


class MismatchData:
    """Sigma of single devices against W, L and gm/ID, read from mismatch.json."""

    def __init__(self, data):
        self.data = data
        self.points = data["points"]
        self._interpolators = {}

    def _interpolator(self, device, figure):
        key = (device, figure)
        if key not in self._interpolators:
            points = [point for point in self.points if point["device"] == device]
            if not points:
                raise RangeError(f"no mismatch data for device '{device}'")
            widths = sorted({point["w"] for point in points})
            lengths = sorted({point["l"] for point in points})
            levels = sorted({point["gm_id"] for point in points})
            values = np.full((len(widths), len(lengths), len(levels)), np.nan)

            # Sigma times sqrt(W L) is nearly flat, so it interpolates well
            for point in points:
                index = (widths.index(point["w"]), lengths.index(point["l"]), levels.index(point["gm_id"]))
                values[index] = point[figure]["value"] * math.sqrt(point["w"] * point["l"])
            if np.isnan(values).any():
                raise RangeError(f"the mismatch data of {device} do not fill a grid of W, L and gm/ID")
            self._interpolators[key] = (RegularGridInterpolator(
                (np.log(widths), np.log(lengths), np.array(levels)), values), widths, lengths, levels)
        return self._interpolators[key]

    def sigma(self, device, figure, width, length, gm_id):
        """Sigma of one device: FIGURE is sigma_id_pct (%) or sigma_vgs_mv (mV)."""
        if figure not in FIGURES:
            raise RangeError(f"no mismatch figure '{figure}' (figures: {', '.join(FIGURES)})")
        interpolator, widths, lengths, levels = self._interpolator(device, figure)
        where = " of the mismatch data"
        point = [math.log(_within("width", width, widths[0], widths[-1], where)),
                 math.log(_within("length", length, lengths[0], lengths[-1], where)),
                 _within("gm_id", gm_id, levels[0], levels[-1], where)]
        return float(interpolator([point])[0]) / math.sqrt(width * length)

    def sigma_by_area(self, device, figure, width, length, gm_id):
        """Sigma of one device of any size, by the area law of Pelgrom: sigma times sqrt(W L) read at W, L
        and gm/ID held to the data's grid, over sqrt(W L) of the device itself. Past the grid's
        weakest inversion, sigma of Vgs hardly moves with gm/ID (3.4 to 3.7 mV um on SKY130 NMOS
        from gm/ID 14 to 24), and past its strongest it rises slowly."""
        if figure not in FIGURES:
            raise RangeError(f"no mismatch figure '{figure}' (figures: {', '.join(FIGURES)})")
        if not all(value > 0 for value in (width, length, gm_id)):
            raise RangeError(f"no mismatch of a {device} {width:g}/{length:g} um at gm/ID {gm_id:g}")
        _, widths, lengths, levels = self._interpolator(device, figure)
        held = [min(max(value, axis[0]), axis[-1]) for value, axis in ((width, widths), (length, lengths), (gm_id, levels))]
        return self.sigma(device, figure, *held) * math.sqrt(held[0] * held[1] / (width * length))


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _complete(point):
    """Whether one point of mismatch.json holds every entry, each a finite number in order."""
    try:
        return (point["device"] in MOS_ROLES
                and all(_number(point[key]) and point[key] > 0 for key in ("w", "l", "gm_id", "samples"))
                and all(all(_number(point[figure][key]) for key in ("low", "value", "high"))
                        and 0 < point[figure]["low"] <= point[figure]["value"] <= point[figure]["high"]
                        for figure in FIGURES))
    except (KeyError, TypeError):
        return False


def load_mismatch(path, kit):
    """Read build/KIT/mismatch.json for KIT and check it whole, against the kit file's conditions too."""
    path = Path(path)
    rebuild = f"rebuild it with python -m paltrim tables --kit {kit.name}"
    if not path.is_file():
        raise TableError(f"there is no mismatch data at {path}; build it with python -m paltrim tables --kit {kit.name}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path} is not valid JSON ({error}); {rebuild}") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        raise TableError(f"{path} is not a mismatch file of format {FORMAT}; {rebuild}")
    if data.get("kit") != kit.name:
        raise TableError(f"{path} holds the mismatch data of kit {data.get('kit')}, not {kit.name}")
    grid = kit.mismatch
    if (data.get("process"), data.get("temp"), data.get("vds")) != (grid.process, grid.temp, grid.vds):
        raise TableError(f"{path} was taken at {data.get('process')}, {data.get('temp')} C and Vds = {data.get('vds')} V, "
                         f"not at the conditions of {kit.path}; {rebuild}")
    points = data.get("points")
    if not isinstance(points, list) or not points:
        raise TableError(f"{path} lists no mismatch points")
    seen = set()
    for number, point in enumerate(points, 1):
        if not isinstance(point, dict) or not _complete(point):
            raise TableError(f"{path}: mismatch point {number} is incomplete or garbled")
        key = (point["device"], point["w"], point["l"], point["gm_id"])
        if key in seen:
            raise TableError(f"{path}: mismatch point {number} repeats {key}")
        seen.add(key)
    return MismatchData(data)
