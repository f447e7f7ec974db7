# Netlists written from templates

from pathlib import Path

import jinja2

from .layout import sampler
from .layout.primitives import check_mosfet
from .layout.unit_stage import tile_ports

TEMPLATES = Path(__file__).parent / "templates"


def render(template, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template(template).render(**values)


def unit_stage_netlist(kit, design, name="unit_stage"):
    unit = design["unit_stage"]
    for device in ("mirror", "cascode"):
        check_mosfet(kit, "nmos", unit[f"{device}_w"], unit[f"{device}_l"], unit[f"{device}_fingers"])
    return render("unit_stage.spice.j2", name=name, kit=kit, unit=design["unit_stage"],
                  design=Path(design["path"]).as_posix())


def unit_tile_netlist(kit, design, columns=2, rows=2, name="unit_tile"):
    return render("unit_tile.spice.j2", name=name, kit=kit, columns=columns, rows=rows,
                  ports=tile_ports(columns, rows), design=Path(design["path"]).as_posix())


def sampler_netlist(kit, name="primitives"):
    return render("primitives.spice.j2", name=name, kit=kit, ports=sampler.PORTS, sizes=sampler.SIZES)
