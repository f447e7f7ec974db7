# Command line

import argparse
import sys
import tempfile
from pathlib import Path

from .design import load_design
from .errors import PaltrimError
from .kit import load_kit
from .layout import sampler
from .layout.ports import require_ports
from .layout.unit_stage import PORTS, tile_ports, unit_stage, unit_tile
from .netlist import sampler_netlist, unit_stage_netlist, unit_tile_netlist

STEPS = ("netlist", "layout")


def _write(path, write):
    """Write through a temporary file in the same folder, so a failed step leaves the old file."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile(dir=path.parent, prefix=f".{path.name}.", delete=False) as handle:
        temporary = Path(handle.name)
    try:
        write(temporary)
        temporary.replace(path)
    finally:
        temporary.unlink(missing_ok=True)
    print(f"paltrim: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m paltrim", description="Size, draw and prove the programmable OTA.")
    parser.add_argument("step", choices=STEPS)
    parser.add_argument("--kit", required=True, help="kit name, such as sky130")
    parser.add_argument("--design", help="design file (default designs/ota_KIT.toml)")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    options = parser.parse_args(argv)

    try:
        # Read and check every input before anything is written
        kit = load_kit(options.kit)
        design_path = Path(options.design or f"designs/ota_{kit.name}.toml")
        design = load_design(design_path)
        if design["kit"] != kit.name:
            raise PaltrimError(f"{design_path} is a design for kit '{design['kit']}', not '{kit.name}'")
        out = Path(options.build) / kit.name
        if options.step == "netlist":
            texts = {"unit_stage": unit_stage_netlist(kit, design), "unit_tile": unit_tile_netlist(kit, design),
                     "primitives": sampler_netlist(kit)}
            for name, text in texts.items():
                _write(out / f"{name}.spice", lambda path, text=text: path.write_text(text))
        else:
            libraries = {"unit_stage": (unit_stage(kit, design["unit_stage"]), PORTS),
                         "unit_tile": (unit_tile(kit, design["unit_stage"]), tile_ports()),
                         "primitives": (sampler.sampler(kit), sampler.PORTS)}
            for name, (library, ports) in libraries.items():
                def write(path, library=library, name=name, ports=ports):
                    library.write_gds(str(path))
                    require_ports(path, name, ports, kit)
                _write(out / "gds" / f"{name}.gds", write)
    except PaltrimError as error:
        print(f"paltrim: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
