# Command line

import argparse
import sys
from pathlib import Path

from .design import load_design
from .errors import PaltrimError, refused
from .files import write_file
from .kit import load_kit
from .layout import sampler
from .layout.mirror_array import mirror_array
from .layout.ports import require_ports
from .layout.unit_stage import PORTS, tile_ports, unit_stage, unit_tile
from .lookup import load_mismatch, load_tables
from .netlist import (bench_params, mirror_array_netlist, mirror_array_ports, ota_netlist, sampler_netlist, unit_stage_netlist,
                      unit_tile_netlist)
from .sizer import load_sizing, save_sizing, size_and_confirm
from .span import span
from .tables import make

# Kit sections that each step needs
NEEDS = {"tables": ("tables", "mismatch"), "size": ("tables", "mismatch"), "netlist": (),
         "layout": ("layers", "rules", "grid"), "span": ("tables", "mismatch")}
STEPS = tuple(NEEDS)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m paltrim", description="Size, draw and prove the programmable OTA.")
    parser.add_argument("step", choices=STEPS)
    parser.add_argument("--kit", required=True, help="kit name, such as sky130")
    parser.add_argument("--design", help="design file (default designs/ota_KIT.toml)")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("--workers", type=int, help="ngspice runs side by side (default: the cores; 2 for span)")
    parser.add_argument("--bench", action="store_true",
                        help="span only: also run the gm bench at the least, a middle and the greatest target")
    options = parser.parse_args(argv)
    if options.workers is not None and options.workers < 1:
        parser.error("--workers must be 1 or more")
    if options.bench and options.step != "span":
        parser.error("--bench belongs to the span step")

    try:
        # Read and check every input before anything is written
        kit = load_kit(options.kit)
        kit.need(*NEEDS[options.step])
        if options.step == "tables":
            make(kit, options.build, options.workers)
            return 0
        design_path = Path(options.design or f"designs/ota_{kit.name}.toml")
        if options.step == "span":
            span(kit, design_path, options.build, options.workers or 2, options.bench)
            return 0
        design = load_design(design_path)
        if design["kit"] != kit.name:
            raise PaltrimError(f"{design_path} is a design for kit '{design['kit']}', not '{kit.name}'")
        out = Path(options.build) / kit.name
        if options.step == "size":
            tables = load_tables(out / "tables.npz", kit)
            mismatch = load_mismatch(out / "mismatch.json", kit)
            sizing = size_and_confirm(kit, design, tables, mismatch, out / "sizing.json", options.build)
            save_sizing(sizing, out / "sizing.json")
            return 0
        sizing = load_sizing(out / "sizing.json", kit)
        unit = sizing["unit_stage"]
        if options.step == "netlist":
            source = out / "sizing.json"
            texts = {"ota.spice": ota_netlist(kit, sizing, source), "bench.params": bench_params(kit, sizing, source)}

            # The cells that are drawn so far check their devices against the kit's rules
            if kit.rules is not None:
                texts.update({"unit_stage.spice": unit_stage_netlist(kit, unit, source),
                              "unit_tile.spice": unit_tile_netlist(kit, source), "primitives.spice": sampler_netlist(kit),
                              "mirror_array.spice": mirror_array_netlist(kit, sizing, source),
                              "ota_with_array.spice": ota_netlist(kit, sizing, source, array_cell=True)})
            for name, text in texts.items():
                write_file(out / name, lambda path, text=text: path.write_text(text))
        else:
            libraries = {"unit_stage": (unit_stage(kit, unit), PORTS),
                         "unit_tile": (unit_tile(kit, unit), tile_ports()),
                         "primitives": (sampler.sampler(kit), sampler.PORTS),
                         "mirror_array": (mirror_array(kit, sizing)[0], mirror_array_ports(sizing))}
            for name, (library, ports) in libraries.items():
                def write(path, library=library, name=name, ports=ports):
                    library.write_gds(str(path))
                    require_ports(path, name, ports, kit)
                write_file(out / "gds" / f"{name}.gds", write)
    except PaltrimError as error:
        return refused(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
