# Port labels of a written GDS

from pathlib import Path

import gdstk

from ..errors import PaltrimError

METALS = ("li1", "met1", "met2", "met3")


def port_labels(path, top, kit):
    """Ports labelled in the top cell TOP of the GDS at PATH, as {name: metal}.

    A label counts only where it sits on its metal's label layer, inside a drawn shape of
    that metal. Raises PaltrimError for a missing or unreadable file, a missing top cell,
    or a label that is not on metal.
    """
    path = Path(path)
    if not path.is_file():
        raise PaltrimError(f"{path} does not exist")
    try:
        library = gdstk.read_gds(str(path))
    except OSError as error:
        raise PaltrimError(f"{path}: not a readable GDS file ({error})") from None
    cells = {cell.name: cell for cell in library.cells}
    if top not in cells:
        raise PaltrimError(f"{path}: there is no cell '{top}' (cells: {', '.join(sorted(cells)) or 'none'})")
    if top not in {cell.name for cell in library.top_level()}:
        raise PaltrimError(f"{path}: '{top}' is placed inside another cell, so it is not the top cell")

    # Shapes of every metal, flattened from the subcells
    flat = cells[top].copy(f"{top}_flat").flatten()
    label_layers = {kit.layer(f"{metal}_label"): metal for metal in METALS}
    found = {}
    for label in cells[top].labels:
        metal = label_layers.get((label.layer, label.texttype))
        if metal is None:
            continue
        drawing = kit.layer(metal)
        shapes = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == drawing]
        if not any(gdstk.inside([label.origin], [polygon])[0] for polygon in shapes):
            raise PaltrimError(f"{path}: label {label.text} at {label.origin} is not on {metal}")
        found[label.text] = metal
    return found


def require_ports(path, top, ports, kit):
    """Raise PaltrimError unless every port in PORTS is labelled on metal in TOP."""
    found = port_labels(path, top, kit)
    missing = [port for port in ports if port not in found]
    if missing:
        raise PaltrimError(f"{path}: top cell {top} has no label on metal for {', '.join(missing)}")
    return found
