# Device table and mismatch lookup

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


class TableError(PaltrimError):
    """A table or mismatch file that cannot be used."""


class RangeError(PaltrimError):
    """A lookup outside the tabulated grid."""


def _refuse(axis, value, low, high, where=""):
    unit = UNITS.get(axis, "")
    raise RangeError(f"{axis} = {value:g} {unit} is outside the table's range {low:g} to {high:g} {unit}{where}")


class Tables:
    """Device quantities over L, W, Vsb, Vds and Vgs at each tabulated process and temperature point.

    Voltages are magnitudes, so a pmos takes the same positive Vgs, Vds and Vsb as an nmos.
    Lengths and widths are in um, currents in A, conductances in S and capacitances in F.
    """

    def __init__(self, kit, axes, corners, arrays):
        self.kit = kit
        self.axes = {name: np.asarray(axes[name], dtype=float) for name in AXES}
        self.corners = [tuple(corner) for corner in corners]
        self.arrays = arrays
        self._names = [name for name, _, _ in self.corners]
        self._interpolators = {}

    def _corner(self, corner):
        if corner not in self._names:
            raise RangeError(f"no table point '{corner}' (points: {', '.join(self._names)})")
        return self._names.index(corner)

    def _check(self, axis, values):
        values = np.atleast_1d(np.asarray(values, dtype=float))
        low, high = self.axes[axis][0], self.axes[axis][-1]
        tolerance = 1e-9 * max(1.0, abs(high))
        for value in values:
            if not (low - tolerance <= value <= high + tolerance):
                _refuse(axis, value, low, high)
        return np.clip(values, low, high)

    def _interpolator(self, device, quantity, corner):
        key = (device, quantity, corner)
        if key not in self._interpolators:
            if device not in MOS_ROLES:
                raise RangeError(f"no device '{device}' in the tables (devices: {', '.join(MOS_ROLES)})")
            if quantity not in QUANTITIES:
                raise RangeError(f"no quantity '{quantity}' in the tables (quantities: {', '.join(QUANTITIES)})")
            values = np.asarray(self.arrays[f"{device}/{quantity}"][self._corner(corner)], dtype=float)

            # Interpolate the log of each quantity per width, in 1/W and in log L
            width = self.axes["width"]
            if quantity in PER_WIDTH:
                values = np.log(np.maximum(values / width[None, :, None, None, None], 1e-30))
            points = (np.log(self.axes["length"]), 1.0 / width[::-1], self.axes["vsb"], self.axes["vds"], self.axes["vgs"])
            self._interpolators[key] = RegularGridInterpolator(points, values[:, ::-1])
        return self._interpolators[key]

    def value(self, device, quantity, corner, length, width, vgs, vds, vsb=0.0):
        """One quantity by interpolation; VGS may be an array. Refuses a point outside the grid."""
        interpolator = self._interpolator(device, quantity, corner)
        length = self._check("length", length)[0]
        width = self._check("width", width)[0]
        vsb = self._check("vsb", vsb)[0]
        vds = self._check("vds", vds)[0]
        scalar = np.ndim(vgs) == 0
        vgs = self._check("vgs", vgs)
        points = np.column_stack([np.full(vgs.size, math.log(length)), np.full(vgs.size, 1.0 / width),
                                  np.full(vgs.size, vsb), np.full(vgs.size, vds), vgs])
        values = interpolator(points)
        if quantity in PER_WIDTH:
            values = np.exp(values) * width
        return float(values[0]) if scalar else values

    def gm_id(self, device, corner, length, width, vgs, vds, vsb=0.0):
        return (self.value(device, "gm", corner, length, width, vgs, vds, vsb)
                / self.value(device, "id", corner, length, width, vgs, vds, vsb))

    def id_w(self, device, corner, length, width, vgs, vds, vsb=0.0):
        """Current density in A/um."""
        return self.value(device, "id", corner, length, width, vgs, vds, vsb) / width

    def gm_gds(self, device, corner, length, width, vgs, vds, vsb=0.0):
        return (self.value(device, "gm", corner, length, width, vgs, vds, vsb)
                / self.value(device, "gds", corner, length, width, vgs, vds, vsb))

    def ft(self, device, corner, length, width, vgs, vds, vsb=0.0):
        """Transit frequency gm / (2 pi cgg) in Hz."""
        return (self.value(device, "gm", corner, length, width, vgs, vds, vsb)
                / (2 * math.pi * self.value(device, "cgg", corner, length, width, vgs, vds, vsb)))

    def _fine_vgs(self):
        axis = self.axes["vgs"]
        return np.linspace(axis[0], axis[-1], (axis.size - 1) * INVERSE_SUBSTEPS + 1)

    def vgs_for_gm_id(self, device, corner, gm_id, length, width, vds, vsb=0.0):
        """The Vgs at which the device reaches GM_ID, on the side of the gm/ID peak toward strong inversion."""
        vgs = self._fine_vgs()
        curve = self.gm_id(device, corner, length, width, vgs, vds, vsb)
        peak = int(np.argmax(curve))
        branch_vgs, branch = vgs[peak:], curve[peak:]
        if not branch[-1] <= gm_id <= branch[0]:
            where = f" that the {device} reaches at L = {length:g} um, W = {width:g} um, Vds = {vds:g} V, Vsb = {vsb:g} V ({corner})"
            _refuse("gm_id", gm_id, branch[-1], branch[0], where)
        # gm/ID falls along the branch, so interpolate on the reversed arrays
        return float(np.interp(gm_id, branch[::-1], branch_vgs[::-1]))

    def density_for_gm_id(self, device, corner, gm_id, length, width, vds, vsb=0.0):
        """The current density in A/um at which the device reaches GM_ID."""
        vgs = self.vgs_for_gm_id(device, corner, gm_id, length, width, vds, vsb)
        return self.id_w(device, corner, length, width, vgs, vds, vsb)

    def vgs_for_current(self, device, corner, current, length, width, vds, vsb=0.0):
        """The Vgs at which the device carries CURRENT."""
        vgs = self._fine_vgs()
        currents = self.value(device, "id", corner, length, width, vgs, vds, vsb)
        if not currents[0] <= current <= currents[-1]:
            where = f" that the {device} carries at L = {length:g} um, W = {width:g} um, Vds = {vds:g} V, Vsb = {vsb:g} V ({corner})"
            _refuse("current", current, currents[0], currents[-1], where)
        return float(np.interp(math.log(current), np.log(currents), vgs))


def _garbled(path, kit, detail):
    return TableError(f"{path} is not a complete table file of kit {kit} ({detail}); "
                      f"rebuild it with python -m paltrim tables --kit {kit}")


def load_tables(path, kit):
    """Read build/KIT/tables.npz for kit KIT and check it whole."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"there are no tables at {path}; build them with python -m paltrim tables --kit {kit}")
    try:
        with np.load(path, allow_pickle=False) as data:
            contents = {key: data[key] for key in data.files}
    except (zipfile.BadZipFile, ValueError, OSError, EOFError) as error:
        raise _garbled(path, kit, error) from None

    # Format, kit and every array in its place
    needed = ["format", "kit", "corners", "process", "temp", *(f"axis/{name}" for name in AXES),
              *(f"table/{role}/{quantity}" for role in MOS_ROLES for quantity in QUANTITIES)]
    missing = [key for key in needed if key not in contents]
    if missing:
        raise _garbled(path, kit, f"missing {', '.join(missing[:4])}")
    if int(contents["format"]) != FORMAT:
        raise _garbled(path, kit, f"format {int(contents['format'])}, not {FORMAT}")
    if str(contents["kit"]) != kit:
        raise TableError(f"{path} holds the tables of kit {contents['kit']}, not {kit}")
    axes = {name: contents[f"axis/{name}"] for name in AXES}
    for name, values in axes.items():
        if values.ndim != 1 or values.size < 2 or np.any(np.diff(values) <= 0):
            raise _garbled(path, kit, f"axis {name} does not rise")
    corners = list(zip(contents["corners"].tolist(), contents["process"].tolist(), contents["temp"].tolist()))
    shape = (len(corners), *(axes[name].size for name in AXES))
    arrays = {}
    for role in MOS_ROLES:
        for quantity in QUANTITIES:
            values = contents[f"table/{role}/{quantity}"]
            if values.shape != shape:
                raise _garbled(path, kit, f"{role} {quantity} has shape {values.shape}, not {shape}")
            if not np.all(np.isfinite(values)):
                raise _garbled(path, kit, f"{role} {quantity} holds values that are not finite")
            arrays[f"{role}/{quantity}"] = values
    return Tables(kit, axes, corners, arrays)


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
        for axis, value, grid in (("width", width, widths), ("length", length, lengths), ("gm_id", gm_id, levels)):
            if not grid[0] * (1 - 1e-9) <= value <= grid[-1] * (1 + 1e-9):
                _refuse(axis, value, grid[0], grid[-1], " of the mismatch data")
        point = [math.log(min(max(width, widths[0]), widths[-1])), math.log(min(max(length, lengths[0]), lengths[-1])),
                 min(max(gm_id, levels[0]), levels[-1])]
        return float(interpolator([point])[0]) / math.sqrt(width * length)


def load_mismatch(path, kit):
    """Read build/KIT/mismatch.json for kit KIT and check it whole."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"there is no mismatch data at {path}; build it with python -m paltrim tables --kit {kit}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path} is not valid JSON ({error}); rebuild it with python -m paltrim tables --kit {kit}") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        raise TableError(f"{path} is not a mismatch file of format {FORMAT}; rebuild it with python -m paltrim tables --kit {kit}")
    if data.get("kit") != kit:
        raise TableError(f"{path} holds the mismatch data of kit {data.get('kit')}, not {kit}")
    points = data.get("points")
    if not isinstance(points, list) or not points:
        raise TableError(f"{path} lists no mismatch points")
    for number, point in enumerate(points, 1):
        try:
            complete = (point["device"] in MOS_ROLES and all(point[key] > 0 for key in ("w", "l", "gm_id", "samples"))
                        and all(0 < point[figure]["low"] <= point[figure]["value"] <= point[figure]["high"]
                                for figure in FIGURES))
        except (KeyError, TypeError):
            complete = False
        if not complete:
            raise TableError(f"{path}: mismatch point {number} is incomplete or garbled")
    return MismatchData(data)
