# Design file loader

import tomllib
from pathlib import Path

from .errors import DesignError

UNIT_STAGE = {
    "mirror_w": float, "mirror_l": float, "mirror_fingers": int,
    "cascode_w": float, "cascode_l": float, "cascode_fingers": int,
}


def _hand_value(table, key, kind, where):
    if key not in table:
        raise DesignError(f"{where}: missing hand value '{key}'")
    entry = table[key]
    if not isinstance(entry, dict) or set(entry) != {"value", "reason"}:
        raise DesignError(f"{where}: '{key}' must be {{ value = ..., reason = \"...\" }}")
    value, reason = entry["value"], entry["reason"]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise DesignError(f"{where}: '{key}' must be {'a whole number' if kind is int else 'a number'}, not {value!r}")
    if value <= 0:
        raise DesignError(f"{where}: '{key}' must be positive, not {value}")
    if not isinstance(reason, str) or not reason.strip():
        raise DesignError(f"{where}: '{key}' needs a one-line reason")
    return value


def load_design(path):
    """Read a design file; return its kit name and checked hand values."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None
    if not isinstance(data.get("kit"), str):
        raise DesignError(f"{path}: missing entry 'kit'")
    table = data.get("unit_stage")
    if not isinstance(table, dict):
        raise DesignError(f"{path}: missing table [unit_stage]")
    unknown = set(table) - set(UNIT_STAGE)
    if unknown:
        raise DesignError(f"{path}: unknown unit_stage entries {sorted(unknown)}")
    unit = {key: _hand_value(table, key, kind, f"{path} [unit_stage]") for key, kind in UNIT_STAGE.items()}
    return {"kit": data["kit"], "unit_stage": unit, "path": path}
