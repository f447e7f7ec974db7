# sizing.json: writing, reading and checking the fields that the later steps use

import json
import math
from pathlib import Path

from ..errors import PaltrimError
from ..files import write_file
from .common import FORMAT, GROUPS, POINTS

SIZING_KEYS = ("vcm", "ibias", "vctrl", "devices", "input_units", "groups", "compensation", "unit_stage",
               "predicted", "budget", "vb_offset", "confirmation")

# Devices that the netlist always draws; the floor sinks, the second cascodes, the tail clamp and the CMFB's wider
# sense side with its sink are drawn only where sized
ROLES = ("bias_p", "bias_copy_p", "bias_n", "tail", "follower_sink", "steer_tail", "steer_diode_p", "steer_diode_n",
         "steer_sink", "buffer_source", "cascode_source", "pcascode_sink", "cmfb_tail", "follower", "steer_pair",
         "switch", "discharge", "inverter_n", "inverter_p", "top_switch", "unit_mirror", "unit_cascode", "quad",
         "cascode_diode", "cascode_foot", "buffer", "source_unit", "source_diode", "replica_offset", "pull_up", "cmfb_load", "cmfb_pair",
         "pcascode_diode", *(f"{role}_{bit}" for role in ("source_main", "source_trim", "source_cascode")
                             for bit in range(len(GROUPS))))
CLAMP_ROLES = ("clamp_source", "clamp_sink", "clamp_diode", "clamp_bypass")
CMFB_SENSE_ROLES = ("cmfb_sense_pair", "cmfb_sense_load", "cmfb_sink")
STACK_ROLES = ("top_cascode", "top_cascode_diode", "top_cascode_foot", "top_cascode_source",
               *(f"top_cascode_{bit}" for bit in range(len(GROUPS))))

# Each width is rounded to 1 nm on its own, so a drawn width may differ from its parts by that much each
ROUNDING = 0.0005


def save_sizing(sizing, path):
    write_file(path, lambda temporary: temporary.write_text(json.dumps(sizing, indent=1) + "\n"))


def load_sizing(path, kit):
    """Read sizing.json of KIT, or stop with the command that writes it."""
    path = Path(path)
    if not path.is_file():
        raise PaltrimError(f"{path} does not exist; write it with python -m paltrim size --kit {kit.name}")
    try:
        sizing = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PaltrimError(f"{path} is not valid JSON ({error}); rerun python -m paltrim size --kit {kit.name}") from None
    missing = [key for key in SIZING_KEYS if key not in sizing] if isinstance(sizing, dict) else list(SIZING_KEYS)
    if not isinstance(sizing, dict) or sizing.get("format") != FORMAT or sizing.get("kit") != kit.name or missing:
        detail = f"lacks {', '.join(missing)}" if missing else f"is not a format-{FORMAT} sizing of kit {kit.name}"
        raise PaltrimError(f"{path} {detail}; rerun python -m paltrim size --kit {kit.name}")
    problems = check(sizing, kit.supply)
    if problems:
        more = f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""
        raise PaltrimError(f"{path}: {problems[0]}{more}; rerun python -m paltrim size --kit {kit.name}")
    return sizing


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


_MISSING = object()


class _Checker:
    def __init__(self, sizing):
        self.sizing, self.problems = sizing, []

    def get(self, *keys):
        """The field at KEYS, or _MISSING with a problem where a level is missing."""
        value = self.sizing
        for depth, key in enumerate(keys):
            if not isinstance(value, dict) or key not in value:
                self.problems.append(f"{'.'.join(keys[:depth + 1])} is missing")
                return _MISSING
            value = value[key]
        return value

    def number(self, *keys, low=0.0, high=math.inf, low_open=True):
        value = self.get(*keys)
        name = ".".join(keys)
        if value is _MISSING:
            return None
        if not _number(value):
            self.problems.append(f"{name} must be a number, not {value!r}")
            return None
        below = value <= low if low_open else value < low
        if below or value > high:
            bound = f"above {low:g}" if low_open else f"at least {low:g}"
            self.problems.append(f"{name} must be {bound}{f' and at most {high:g}' if high < math.inf else ''}, not {value!r}")
            return None
        return value

    def whole(self, *keys, low=1):
        value = self.get(*keys)
        name = ".".join(keys)
        if value is _MISSING:
            return None
        if not _whole(value) or value < low:
            self.problems.append(f"{name} must be a whole number of at least {low}, not {value!r}")
            return None
        return value


def check(sizing, supply):
    """Every problem of the fields that the netlist, bench, layout and study steps read."""
    checker = _Checker(sizing)
    checker.number("vcm", high=supply)
    checker.number("ibias")
    checker.number("unit_drain", high=supply)
    checker.number("vcasc", high=supply)
    checker.number("unit", "vgs", high=supply)
    if isinstance(sizing.get("devices"), dict) and "top_cascode" in sizing["devices"]:
        checker.number("vcasc_top", high=supply)
    points = [checker.number("vctrl", point, low=0.0, high=supply, low_open=False) for point in POINTS]
    if None not in points and not points[0] < points[1] < points[2]:
        checker.problems.append(f"vctrl must rise from low to nominal to high, not {points}")
    checker.whole("input_units")
    checker.whole("replica_units")
    checker.number("compensation", "w")
    checker.number("compensation", "l")

    # Groups in bit order
    groups = checker.get("groups")
    if not isinstance(groups, list) or len(groups) != len(GROUPS):
        checker.problems.append(f"groups must list {len(GROUPS)} groups, not {groups!r}")
    else:
        for bit, group in enumerate(groups):
            if not isinstance(group, dict) or group.get("bit") != bit or not _whole(group.get("stages")) \
                    or group["stages"] < 1:
                checker.problems.append(f"groups[{bit}] must be {{bit: {bit}, stages: a whole number}}, not {group!r}")

    # Devices, each drawn as parts of equal width
    devices = checker.get("devices")
    if isinstance(devices, dict):
        needed = ROLES + (STACK_ROLES if "top_cascode" in devices else ()) + (CLAMP_ROLES if "clamp_bypass" in devices else ()) \
            + (CMFB_SENSE_ROLES if "cmfb_sense_pair" in devices else ())
        for role in needed:
            if role not in devices:
                checker.problems.append(f"devices.{role} is missing")
        for role, device in devices.items():
            if not isinstance(device, dict):
                checker.problems.append(f"devices.{role} must be a table, not {device!r}")
                continue
            if device.get("type") not in ("nmos", "pmos"):
                checker.problems.append(f"devices.{role}.type must be nmos or pmos, not {device.get('type')!r}")
            sizes = [checker.number("devices", role, key) for key in ("w", "l", "part_w")]
            parts = checker.whole("devices", role, "parts")
            checker.whole("devices", role, "fingers")
            width, _, part = sizes
            if None not in (width, part, parts) and abs(width - parts * part) > ROUNDING * (parts + 1):
                checker.problems.append(f"devices.{role}: w = {width:g} um is not its {parts} parts of {part:g} um")

    # The unit stage that the layout draws is the unit of the devices
    for device, role in (("mirror", "unit_mirror"), ("cascode", "unit_cascode")):
        for size in ("w", "l"):
            value = checker.number("unit_stage", f"{device}_{size}")
            drawn = devices.get(role, {}).get(size) if isinstance(devices, dict) and isinstance(devices.get(role), dict) else None
            if value is not None and _number(drawn) and value != drawn:
                checker.problems.append(f"unit_stage.{device}_{size} = {value:g} um differs from devices.{role}.{size} = {drawn:g} um")
        checker.whole("unit_stage", f"{device}_fingers")

    # Predictions and the offset of Vb
    for point in POINTS:
        for code in ("1", "16", "31"):
            checker.number("predicted", "gm", point, code)
        checker.number("predicted", "vb", point)
        checker.number("predicted", "unit_current", point)
        checker.number("vb_offset", "sigma_mv", point)
    start = checker.get("confirmation", "operating_point")
    if isinstance(start, dict) and isinstance(start.get("start"), dict):
        for net in start["start"]:
            checker.number("confirmation", "operating_point", "start", net, low=-math.inf)
    return checker.problems
