# Kit file loader

import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import KitError

KIT_DIR = Path(__file__).parent / "kits"
DEVICE_ROLES = ("nmos", "pmos", "mim")
REPEAT = "repeat"
MOS_ROLES = ("nmos", "pmos")
PROCESSES = ("tt", "ss", "ff")
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vth")
SOURCED = ("supply", "models", "devices", "spice")
KINDS = {float: "a number", str: "a string", dict: "a table", list: "a list", int: "a whole number"}


@dataclass(frozen=True)
class Rule:
    value: float
    source: str


@dataclass(frozen=True)
class ModelLibrary:
    path: Path
    sections: dict
    mismatch: dict


@dataclass(frozen=True)
class TableGrid:
    points: dict
    length: tuple
    width: tuple
    vsb: tuple
    vds: tuple
    vgs: tuple
    vgs_step: float
    probes: dict
    opvars: dict
    overlaps: dict
    signs: dict

    def axes(self):
        """The five axes of the tables, in their order."""
        return {"length": self.length, "width": self.width, "vsb": self.vsb, "vds": self.vds, "vgs": self.vgs}


@dataclass(frozen=True)
class MismatchGrid:
    width: tuple
    length: tuple
    gm_id: tuple
    vds: float
    samples: int
    points_per_deck: int
    process: str
    temp: float


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: Path
    supply: float
    size_unit: str
    models: tuple
    devices: dict
    sources: dict
    spice_init: tuple
    parallel: str
    grid: float = None
    layers: dict = None
    rules: dict = field(default=None, repr=False)
    tables: TableGrid = None
    mismatch: MismatchGrid = None
    path: Path = None

    def need(self, *sections):
        """Stop with a message when the kit file lacks a section that a step needs."""
        missing = [name for name in sections if getattr(self, name) is None]
        if missing:
            names = ", ".join(f"[{name}]" if name != "grid" else "'grid'" for name in missing)
            raise KitError(f"kit {self.name}: {self.path} has no {names}, which this step needs")

    def layer(self, name):
        self.need("layers")
        if name not in self.layers:
            raise KitError(f"kit {self.name}: no layer '{name}' in {self.path}")
        return self.layers[name]

    def rule(self, name):
        self.need("rules")
        if name not in self.rules:
            raise KitError(f"kit {self.name}: no rule '{name}' in {self.path}")
        return self.rules[name].value

    def snap(self, value):
        """Round a coordinate in um to the manufacturing grid."""
        self.need("grid")
        steps = round(value / self.grid)
        return round(steps * self.grid, 6)

    def probe(self, role, instance, quantity):
        """The ngspice vector of an operating-point quantity; QUANTITY may also name an overlap capacitance."""
        self.need("tables")
        name = self.tables.overlaps.get(quantity[:-len("_overlap")]) if quantity.endswith("_overlap") else None
        return f"{self.tables.probes[role].format(instance=instance)}[{name or self.tables.opvars[quantity]}]"

    def size(self, value):
        """A width or length in um as the kit's model cards take it."""
        return f"{value:.6g}{self.size_unit}"

    def parallel_parts(self, name, parts):
        """The instances that give device NAME of PARTS equal parts in parallel, each as its name and
        the parameters after w and l: one instance with the kit's multiplier, or PARTS repeated ones."""
        if not isinstance(parts, int) or isinstance(parts, bool) or parts < 1:
            raise KitError(f"kit {self.name}: device {name} has {parts!r} parts, not a whole number of 1 or more")
        if parts == 1:
            return [(name, "")]
        if self.parallel == REPEAT:
            return [(f"{name}_p{part}", "") for part in range(parts)]
        return [(name, " " + self.parallel.format(parts=parts))]

    def model_lines(self, process, mismatch=False):
        """The .lib lines that load every model library at PROCESS."""
        lines = []
        for library in self.models:
            sections = library.mismatch if mismatch else library.sections
            if process not in sections:
                kind = "mismatch section" if mismatch else "section"
                raise KitError(f"kit {self.name}: {library.path.name} has no {kind} for process '{process}' in {self.path}")
            lines.append(f".lib {library.path} {sections[process]}")
        return lines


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


def _numbers(table, key, where, positive=False):
    """A rising list of numbers."""
    values = _need(table, key, list, where)
    if not values or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
        raise KitError(f"{where}: entry '{key}' must be a list of numbers, not {values!r}")
    values = tuple(float(value) for value in values)
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise KitError(f"{where}: entry '{key}' must rise from one value to the next, not {list(values)}")
    if positive and values[0] <= 0:
        raise KitError(f"{where}: entry '{key}' must hold positive values only")
    return values


def _sections(table, key, where, required=True):
    if key not in table and not required:
        return {}
    sections = _need(table, key, dict, where)
    for process, section in sections.items():
        if process not in PROCESSES or not isinstance(section, str):
            raise KitError(f"{where}: {key} must map each of {', '.join(PROCESSES)} to a library section, "
                           f"not {process} = {section!r}")
    return dict(sections)


def _models(data, where):
    libraries = []
    entries = _need(data, "models", list, where)
    if not entries:
        raise KitError(f"{where}: [[models]] lists no model library")
    for number, entry in enumerate(entries, 1):
        entry_where = f"{where} [[models]] {number}"
        if not isinstance(entry, dict):
            raise KitError(f"{entry_where}: must be a table")
        path = Path(_expand(_need(entry, "library", str, entry_where), entry_where))
        if not path.is_file():
            raise KitError(f"{entry_where}: model library {path} does not exist")
        sections = _sections(entry, "corners", entry_where)
        missing = [process for process in PROCESSES if process not in sections]
        if missing:
            raise KitError(f"{entry_where}: corners has no section for {', '.join(missing)}")
        libraries.append(ModelLibrary(path, sections, _sections(entry, "mismatch", entry_where, required=False)))
    return tuple(libraries)


def _table_grid(table, supply, where):
    where = f"{where} [tables]"
    points = {}
    for name, point in _need(table, "points", dict, where).items():
        point_where = f"{where} points.{name}"
        if not isinstance(point, dict):
            raise KitError(f"{point_where}: must be {{ process = ..., temp = ... }}")
        process = _need(point, "process", str, point_where)
        if process not in PROCESSES:
            raise KitError(f"{point_where}: process must be one of {', '.join(PROCESSES)}, not {process!r}")
        points[name] = (process, _need(point, "temp", float, point_where))
    if not points:
        raise KitError(f"{where}: points lists no process and temperature")
    step = _need(table, "vgs_step", float, where)
    steps = round(supply / step) if step > 0 else 0
    if steps < 2 or abs(steps * step - supply) > 1e-9:
        raise KitError(f"{where}: vgs_step must divide the {supply:g} V supply into whole steps, not {step!r}")
    probes = _need(table, "probes", dict, where)
    for role in MOS_ROLES:
        probe = _need(probes, role, str, f"{where} probes")
        if "{instance}" not in probe:
            raise KitError(f"{where} probes: '{role}' must hold {{instance}} where the instance name goes")
    opvars = _need(table, "opvars", dict, where)
    for quantity in QUANTITIES:
        _need(opvars, quantity, str, f"{where} opvars")
    overlaps = _need(table, "overlaps", dict, where)
    for quantity in ("cgs", "cgd"):
        _need(overlaps, quantity, str, f"{where} overlaps")
    signs = table.get("signs", {})
    if not isinstance(signs, dict) or any(quantity not in QUANTITIES or sign not in (1, -1) or isinstance(sign, bool)
                                          for quantity, sign in signs.items()):
        raise KitError(f"{where}: signs must map quantities to 1 or -1, not {signs!r}")
    return TableGrid(points=points, length=_numbers(table, "length", where, positive=True),
                     width=_numbers(table, "width", where, positive=True), vsb=_numbers(table, "vsb", where),
                     vds=_numbers(table, "vds", where, positive=True),
                     vgs=tuple(round(index * step, 9) for index in range(steps + 1)), vgs_step=step,
                     probes={role: probes[role] for role in MOS_ROLES},
                     opvars={quantity: opvars[quantity] for quantity in QUANTITIES},
                     overlaps={quantity: overlaps[quantity] for quantity in ("cgs", "cgd")},
                     signs={quantity: signs.get(quantity, 1) for quantity in QUANTITIES})


def _mismatch_grid(table, where):
    where = f"{where} [mismatch]"
    samples = _need(table, "samples", int, where)
    if samples < 2:
        raise KitError(f"{where}: samples must be 2 or more")
    per_deck = _need(table, "points_per_deck", int, where)
    if per_deck < 1:
        raise KitError(f"{where}: points_per_deck must be 1 or more")
    process = _need(table, "process", str, where)
    if process not in PROCESSES:
        raise KitError(f"{where}: process must be one of {', '.join(PROCESSES)}, not {process!r}")
    return MismatchGrid(points_per_deck=per_deck, width=_numbers(table, "width", where, positive=True),
                        length=_numbers(table, "length", where, positive=True),
                        gm_id=_numbers(table, "gm_id", where, positive=True),
                        vds=_need(table, "vds", float, where), samples=samples, process=process,
                        temp=_need(table, "temp", float, where))


def _layers(table, where):
    layers = {}
    for layer, pair in table.items():
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(number, int) and 0 <= number < 65536 for number in pair)):
            raise KitError(f"{where}: layer '{layer}' must be [layer, datatype], not {pair!r}")
        layers[layer] = tuple(pair)
    return layers


def _rules(table, where):
    rules = {}
    for rule, entry in table.items():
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
    return rules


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
    if supply <= 0:
        raise KitError(f"{where}: supply must be positive")
    grid = None
    if "grid" in data:
        grid = _need(data, "grid", float, where)
        if grid <= 0:
            raise KitError(f"{where}: grid must be positive")
    size_unit = _need(data, "size_unit", str, where)
    if size_unit not in ("", "u"):
        raise KitError(f"{where}: size_unit must be \"\" (the models scale by 1e-6) or \"u\", not {size_unit!r}")
    pdk = Path(_expand(_need(data, "pdk", str, where), where))
    if not pdk.is_dir():
        raise KitError(f"{where}: process kit folder {pdk} does not exist")

    # Sources of the kit facts
    sources = _need(data, "sources", dict, where)
    for fact in SOURCED:
        if not _need(sources, fact, str, f"{where} [sources]").strip():
            raise KitError(f"{where} [sources]: '{fact}' must name the kit document")

    models = _models(data, where)
    spice = _need(data, "spice", dict, where)
    init = _need(spice, "init", list, f"{where} [spice]")
    if not all(isinstance(line, str) for line in init):
        raise KitError(f"{where} [spice]: init must be a list of ngspice start-up lines")
    init = tuple(_expand(line, f"{where} [spice]") for line in init)

    devices = _need(data, "devices", dict, where)
    for role in DEVICE_ROLES:
        _need(devices, role, str, f"{where} [devices]")
    parallel = " ".join(_need(devices, "parallel", str, f"{where} [devices]").split())
    items = parallel.split()
    if parallel != REPEAT and ("m={parts}" not in items
                               or not all(re.fullmatch(r"[a-z]\w*=\{parts\}", item) for item in items)):
        raise KitError(f"{where} [devices]: parallel must be '{REPEAT}', or give m={{parts}} and may add other "
                       f"NAME={{parts}} parameters, not {devices['parallel']!r}")

    # Sections that later steps need, each checked where it is given
    tables = _table_grid(_need(data, "tables", dict, where), supply, where) if "tables" in data else None
    mismatch = _mismatch_grid(_need(data, "mismatch", dict, where), where) if "mismatch" in data else None
    layers = _layers(_need(data, "layers", dict, where), where) if "layers" in data else None
    rules = _rules(_need(data, "rules", dict, where), where) if "rules" in data else None

    return Kit(name=name, pdk=pdk, supply=supply, size_unit=size_unit, models=models,
               devices={role: devices[role] for role in DEVICE_ROLES}, sources=dict(sources), spice_init=init,
               parallel=parallel,
               grid=grid, layers=layers, rules=rules, tables=tables, mismatch=mismatch, path=path)
