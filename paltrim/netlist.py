# Netlists written from templates

import re
from pathlib import Path

import jinja2

from .errors import PaltrimError
from .layout import sampler
from .layout.primitives import check_mosfet
from .layout.unit_stage import tile_ports

TEMPLATES = Path(__file__).parent / "templates"


def render(template, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template(template).render(**values)


def unit_stage_netlist(kit, unit, source, name="unit_stage"):
    for device in ("mirror", "cascode"):
        check_mosfet(kit, "nmos", unit[f"{device}_w"], unit[f"{device}_l"], unit[f"{device}_fingers"])
    return render("unit_stage.spice.j2", name=name, kit=kit, unit=unit, design=Path(source).as_posix())


def unit_tile_netlist(kit, source, columns=2, rows=2, name="unit_tile"):
    return render("unit_tile.spice.j2", name=name, kit=kit, columns=columns, rows=rows,
                  ports=tile_ports(columns, rows), design=Path(source).as_posix())


def mirror_array_ports(sizing):
    """Ports of the mirror array cell, named as the OTA's nets that they join."""
    top = ["vcasc_top"] if "top_cascode" in sizing["devices"] else []
    return (["VDD", "VSS", "a1", "a2", "d1", "d2", "OUTP", "OUTN", "vcasc"] + top
            + [f"B{group['bit']}" for group in sizing["groups"]])


def mirror_array_netlist(kit, sizing, source):
    """Both mirrors' units, group switches, second cascodes and code inverters as subcircuit mirror_array,
    written from the same template parts as the OTA."""
    return render("mirror_array.spice.j2", kit=kit, source=Path(source).as_posix(), devices=sizing["devices"],
                  input_units=sizing["input_units"], groups=sizing["groups"], array_ports=mirror_array_ports(sizing))


def ota_netlist(kit, sizing, source, array_cell=False):
    """The whole OTA as subcircuit ota, with its unit stage and inverter. With ARRAY_CELL it is subcircuit
    ota_with_array instead, whose mirror units, switches and inverters are an instance of mirror_array."""
    return render("ota.spice.j2", kit=kit, source=Path(source).as_posix(), devices=sizing["devices"],
                  input_units=sizing["input_units"], compensation=sizing["compensation"], groups=sizing["groups"],
                  replica_units=sizing.get("replica_units", 1), array_cell=array_cell,
                  name="ota_with_array" if array_cell else "ota", array_ports=mirror_array_ports(sizing))


class _Counted(dict):
    """Devices that count how often the template draws each role."""

    def __init__(self, devices):
        super().__init__(devices)
        self.drawn = {}

    def __getitem__(self, role):
        self.drawn[role] = self.drawn.get(role, 0) + 1
        return super().__getitem__(role)


def gate_area(kit, sizing):
    """Gate area of the whole OTA in um2: each role's W L times the instances that the netlist draws of it,
    with the unit stage and the inverter counted once for each instance of their subcircuit."""
    devices = _Counted(sizing["devices"])
    text = render("ota.spice.j2", kit=kit, source="", devices=devices, input_units=sizing["input_units"],
                  compensation=sizing["compensation"], groups=sizing["groups"], replica_units=sizing.get("replica_units", 1),
                  array_cell=False, name="ota", array_ports=mirror_array_ports(sizing))
    instances = {cell: sum(1 for line in text.splitlines() if line.startswith("X") and line.split()[-1] == cell)
                 for cell in ("unit_stage", "inverter")}
    drawn = dict(devices.drawn)
    # The subcircuit's own definition looked each of its roles up once; its instances draw them instead
    for cell, roles in (("unit_stage", ("unit_mirror", "unit_cascode")), ("inverter", ("inverter_n", "inverter_p"))):
        for role in roles:
            drawn[role] += instances[cell] - 1
    return sum(count * sizing["devices"][role]["w"] * sizing["devices"][role]["l"] for role, count in drawn.items())


def bench_params(kit, sizing, source):
    """The .param lines that the benches include: bias, Vctrl points and the nine predicted gm values."""
    vctrl = sizing["vctrl"]
    lines = [f"* bench parameters of ota ({kit.name})",
             f"* written by paltrim netlist from {Path(source).as_posix()}; rerun python -m paltrim size to change them",
             f".param vcm={sizing['vcm']:.6g} ibias={sizing['ibias']:.6g}",
             f".param vctrl_low={vctrl['low']:.6g} vctrl_nom={vctrl['nominal']:.6g} vctrl_high={vctrl['high']:.6g}"]
    for point, name in (("low", "low"), ("nominal", "nom"), ("high", "high")):
        values = sizing["predicted"]["gm"][point]
        lines.append(".param " + " ".join(f"gm_pred_c{code}_{name}={values[code]:.6g}" for code in ("1", "16", "31")))

    # In HSPICE compatibility ngspice solves every point of a DC sweep from scratch, so there
    # the benches take .ac points and slow transients instead of sweeping through the states
    restarts = any(re.search(r"ngbehavior\s*=\s*\w*hs", line) for line in kit.spice_init)
    lines += [f"* DC sweep points {'are each solved from scratch' if restarts else 'start from the one before'} "
              f"under this kit's ngspice start-up", f".param dc_restarts={int(restarts)}"]

    # Without a start, every operating point of the cell falls back to gmin stepping
    start = sizing["confirmation"]["operating_point"].get("start")
    if not start:
        raise PaltrimError(f"{source} holds no start point for the benches; rerun python -m paltrim size "
                           f"--kit {kit.name}")
    lines += ["* operating points start from the sizer's confirmation point (tt, code 16, nominal Vctrl) on Xdut",
              ".nodeset " + " ".join(f"v(xdut.{net})={value:.4g}" for net, value in start.items())]

    # Bias of the mirror array bench, whose reference is the input units' share at the nominal Vctrl point
    top = f" array_vcasc_top={sizing['vcasc_top']:.6g}" if "top_cascode" in sizing["devices"] else ""
    lines += ["* mirror array: cascode biases, the units' drain and gate voltages, the unit current and the input units",
              f".param array_vcasc={sizing['vcasc']:.6g}{top} array_drain={sizing['unit_drain']:.6g} "
              f"array_gate={sizing['unit']['vgs']:.6g}",
              f".param array_iunit={sizing['predicted']['unit_current']['nominal']:.6g} "
              f"array_inputs={sizing['input_units']}"]
    return "\n".join(lines) + "\n"


def sampler_netlist(kit, name="primitives"):
    return render("primitives.spice.j2", name=name, kit=kit, ports=sampler.PORTS, sizes=sampler.SIZES)
