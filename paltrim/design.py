# Design file loader

import tomllib
from pathlib import Path

from .errors import DesignError

# Entries of a design file: the target and the hand choices, each with its reason
TARGET = {"line_capacitance": float, "load_capacitance": float, "output_swing": float}
# The gm is given at code 16 and the nominal Vctrl point, or as the range from code 1 at the low point
# to code 31 at the high point; exactly one of the two
GM_FORMS = {"gm_c16": float, "gm_range": list}
CHOICE = {
    "vcm": float, "ibias": float, "input_units": int,
    "tail_per_quad_gm": float, "follower_ratio": float, "floor_ratio": float, "steering_ratio": float, "steered_sink_scale": float, "buffer_ratio": float, "cmfb_ratio": float,
    "quad_length": float, "quad_width": float, "follower_width": float, "follower_length": float, "steering_width": float,
    "bias_length": float, "nmos_reference_width": float, "pmos_reference_width": float, "source_reference_width": float,
    "source_length": float, "trim_share": float,
    "cascode_length": float, "top_cascode_length": float, "unit_drain_margin": float, "source_drain_voltage": float,
    "vctrl_high_offset": float, "tune_target": float, "strong_inversion": float,
    "compensation_side": float,
}
SECTIONS = {"target": TARGET, "choice": CHOICE}

# Choices that a design file may leave out, with the value that the sizer then takes. A choice left
# out stays out of the span record's fingerprint.
OPTIONAL_CHOICE = {"replica_units": (int, 1), "clamp_share": (float, 0.0), "cmfb_sense_share": (float, 0.5),
                   "trim_least_units": (float, 0.0), "trim_part_units": (float, 0.0)}

# A zero length stacks no second cascode, a zero floor draws no floor sinks and a zero clamp share no tail clamp
MAY_BE_ZERO = {"top_cascode_length", "floor_ratio", "clamp_share", "trim_least_units", "trim_part_units"}

# The clamp share and the CMFB's sense share are shares of a current, and the least trim and a trim's part are shares
# of the one-unit group's current, below one
BELOW_ONE = {"clamp_share", "cmfb_sense_share", "trim_least_units", "trim_part_units"}

# The sense side of the CMFB pairs takes at least half of their tails
HALF_OR_MORE = {"cmfb_sense_share"}


def optional_choice(choice, key):
    """The value of an optional choice, or its default where the design file leaves it out."""
    return choice.get(key, OPTIONAL_CHOICE[key][1])


def _hand_value(table, key, kind, where):
    if key not in table:
        raise DesignError(f"{where}: missing hand value '{key}'")
    entry = table[key]
    if not isinstance(entry, dict) or set(entry) != {"value", "reason"}:
        raise DesignError(f"{where}: '{key}' must be {{ value = ..., reason = \"...\" }}")
    value, reason = entry["value"], entry["reason"]
    if kind is list:
        return _range(value, key, where)
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise DesignError(f"{where}: '{key}' must be {'a whole number' if kind is int else 'a number'}, not {value!r}")
    if value < 0 or (value == 0 and key not in MAY_BE_ZERO):
        raise DesignError(f"{where}: '{key}' must be positive, not {value}")
    if key in BELOW_ONE and value >= 1:
        raise DesignError(f"{where}: '{key}' is a share of a current and must be below 1, not {value}")
    if key in HALF_OR_MORE and value < 0.5:
        raise DesignError(f"{where}: '{key}' must be at least 0.5, not {value}")
    if not isinstance(reason, str) or not reason.strip():
        raise DesignError(f"{where}: '{key}' needs a one-line reason")
    return value


def _range(value, key, where):
    numbers = isinstance(value, list) and len(value) == 2 and all(
        isinstance(item, (int, float)) and not isinstance(item, bool) for item in value)
    if not numbers:
        raise DesignError(f"{where}: '{key}' must be [least, greatest] in S, not {value!r}")
    least, greatest = (float(item) for item in value)
    if not 0 < least < greatest:
        raise DesignError(f"{where}: '{key}' must rise from a positive least gm to a greater one, not {value!r}")
    return [least, greatest]


def load_design(path):
    """Read a design file; return its kit name, target and checked hand choices."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None
    if not isinstance(data.get("kit"), str):
        raise DesignError(f"{path}: missing entry 'kit'")
    unknown = set(data) - {"kit", *SECTIONS}
    if unknown:
        raise DesignError(f"{path}: unknown tables {sorted(unknown)}")
    design = {"kit": data["kit"], "path": path}
    for section, keys in SECTIONS.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise DesignError(f"{path}: missing table [{section}]")
        known = {**keys, **GM_FORMS} if section == "target" else {**keys, **OPTIONAL_CHOICE}
        unknown = set(table) - set(known)
        if unknown:
            raise DesignError(f"{path}: unknown {section} entries {sorted(unknown)}")
        design[section] = {key: _hand_value(table, key, kind, f"{path} [{section}]") for key, kind in keys.items()}
        if section == "choice":
            design[section].update({key: _hand_value(table, key, kind, f"{path} [choice]")
                                    for key, (kind, _) in OPTIONAL_CHOICE.items() if key in table})
        if section == "target":
            forms = [key for key in GM_FORMS if key in table]
            if len(forms) != 1:
                raise DesignError(f"{path} [target]: give the gm as exactly one of {' or '.join(GM_FORMS)}, not "
                                  f"{' and '.join(forms) if forms else 'neither'}")
            design["target"][forms[0]] = _hand_value(table, forms[0], GM_FORMS[forms[0]], f"{path} [target]")
    return design
