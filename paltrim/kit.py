# Kit file loader

import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import KitError

KIT_DIR = Path(__file__).parent / "kits"
DEVICE_ROLES = ("nmos", "pmos", "mim")
KINDS = {float: "a number", str: "a string", dict: "a table"}


@dataclass(frozen=True)
class Rule:
    value: float
    source: str


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: Path
    supply: float
    grid: float
    model_library: Path
    corners: dict
    devices: dict
    layers: dict
    rules: dict = field(repr=False)
    path: Path = None

    def layer(self, name):
        if name not in self.layers:
            raise KitError(f"kit {self.name}: no layer '{name}' in {self.path}")
        return self.layers[name]

    def rule(self, name):
        if name not in self.rules:
            raise KitError(f"kit {self.name}: no rule '{name}' in {self.path}")
        return self.rules[name].value

    def snap(self, value):
        """Round a coordinate in um to the manufacturing grid."""
        steps = round(value / self.grid)
        return round(steps * self.grid, 6)


def known_kits(directory=KIT_DIR):
    return sorted(path.stem for path in Path(directory).glob("*.toml"))


def _expand(text, where):
    def replace(match):
        name = match.group(1)
        if name not in os.environ:
            raise KitError(f"{where}: ${name} is not set in the environment")
        return os.environ[name]
    return re.sub(r"\$([A-Z_][A-Z0-9_]*)", replace, text)


def _need(table, key, kind, where):
    if key not in table:
        raise KitError(f"{where}: missing entry '{key}'")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise KitError(f"{where}: entry '{key}' must be {KINDS[kind]}, not {value!r}")
    return value


def load_kit(name, directory=KIT_DIR):
    """Read and check the kit file of NAME; raise KitError on any fault."""
    directory = Path(directory)
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", name or ""):
        raise KitError(f"kit name {name!r} is not a plain name")
    path = directory / f"{name}.toml"
    if not path.is_file():
        known = ", ".join(known_kits(directory)) or "none"
        raise KitError(f"unknown kit '{name}': there is no {path} (known kits: {known})")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: not valid TOML ({error})") from None

    where = str(path)
    if _need(data, "name", str, where) != name:
        raise KitError(f"{where}: names kit '{data['name']}' but is the file of '{name}'")
    supply = _need(data, "supply", float, where)
    grid = _need(data, "grid", float, where)
    if supply <= 0 or grid <= 0:
        raise KitError(f"{where}: supply and grid must be positive")
    pdk = Path(_expand(_need(data, "pdk", str, where), where))
    if not pdk.is_dir():
        raise KitError(f"{where}: process kit folder {pdk} does not exist")

    # Models and corners
    models = _need(data, "models", dict, where)
    library = Path(_expand(_need(models, "library", str, f"{where} [models]"), where))
    if not library.is_file():
        raise KitError(f"{where}: model library {library} does not exist")
    corners = _need(models, "corners", dict, f"{where} [models]")
    for corner, section in corners.items():
        if not isinstance(section, str):
            raise KitError(f"{where}: corner '{corner}' must name a library section")

    # Devices
    devices = _need(data, "devices", dict, where)
    for role in DEVICE_ROLES:
        _need(devices, role, str, f"{where} [devices]")

    # Layers
    layers = {}
    for layer, pair in _need(data, "layers", dict, where).items():
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(number, int) and 0 <= number < 65536 for number in pair)):
            raise KitError(f"{where}: layer '{layer}' must be [layer, datatype], not {pair!r}")
        layers[layer] = tuple(pair)

    # Design rules
    rules = {}
    for rule, entry in _need(data, "rules", dict, where).items():
        rule_where = f"{where} [rules] {rule}"
        if not isinstance(entry, dict):
            raise KitError(f"{rule_where}: must be {{ value = ..., source = ... }}")
        value = _need(entry, "value", float, rule_where)
        source = _need(entry, "source", str, rule_where)
        if value <= 0:
            raise KitError(f"{rule_where}: value must be positive, not {value}")
        if not source.strip():
            raise KitError(f"{rule_where}: source must name the kit document")
        extra = set(entry) - {"value", "source"}
        if extra:
            raise KitError(f"{rule_where}: unknown keys {sorted(extra)}")
        rules[rule] = Rule(value, source)

    return Kit(name=name, pdk=pdk,
               supply=supply, grid=grid, model_library=library, corners=dict(corners),
               devices=dict(devices), layers=layers, rules=rules, path=path)
