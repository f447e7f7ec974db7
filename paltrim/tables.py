# Device tables from ngspice sweeps

import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import mismatch, spice
from .files import write_file
from .kit import MOS_ROLES, QUANTITIES
from .lookup import FORMAT, Tables

PREFIX = {"nmos": "xn", "pmos": "xp"}

# Each device's quantities and its two overlap capacitances
READ = (*QUANTITIES, "cgs_overlap", "cgd_overlap")


def default_workers():
    return len(os.sched_getaffinity(0))


def instance(role, length_index, width_index):
    return f"{PREFIX[role]}_{length_index}_{width_index}"


def sweep_deck(kit):
    """Circuit, control lines and vectors of one table point.

    Every nmos and pmos of the grid sits between shared gate, drain and bulk nodes. The pmos
    nodes are the nmos ones mirrored through unity-gain sources, so one sweep of Vg and Vd
    covers both, with Vgs, Vds and Vsb taken as magnitudes.
    """
    grid = kit.tables
    lines = ["Vg g 0 0", f"Vd d 0 {grid.vds[0]:g}", "Vb b 0 0",
             "Egp gp 0 g 0 -1", "Edp dp 0 d 0 -1", "Ebp bp 0 b 0 -1"]
    nodes = {"nmos": "d g 0 b", "pmos": "dp gp 0 bp"}
    vectors = []
    for role in MOS_ROLES:
        for length_index, length in enumerate(grid.length):
            for width_index, width in enumerate(grid.width):
                name = instance(role, length_index, width_index)
                lines.append(f"{name} {nodes[role]} {kit.devices[role]} w={kit.size(width)} l={kit.size(length)}")
                vectors += [kit.probe(role, name, quantity) for quantity in READ]

    # Sweep Vgs inside every pair of Vsb and Vds
    control = spice.save_lines(vectors)
    sweep = f"dc vg 0 {kit.supply:g} {grid.vgs_step:g}"
    for vsb in grid.vsb:
        control.append(f"alter vb dc={-vsb:g}")
        for vds in grid.vds:
            control += [f"alter vd dc={vds:g}", sweep]
    need = [["v(v-sweep)", *vectors]] * (len(grid.vsb) * len(grid.vds))
    return "\n".join(lines) + "\n", control, need


def run_point(kit, point, build):
    """The sweep at one process and temperature point, as {role/quantity: array (L, W, Vsb, Vds, Vgs)}.

    Each quantity keeps the sign that the kit's convention gives it, so a gm that turns negative
    where leakage drives the current is kept as such, and the capacitances include the overlap.
    """
    process, temp = kit.tables.points[point]
    circuit, control, need = sweep_deck(kit)
    run = f"tables_{point}"
    result = spice.run(kit, run, circuit, control, need, process=process, temp=temp, build=build)
    grid = kit.tables
    vgs = np.array(grid.vgs)
    shape = (len(grid.length), len(grid.width), len(grid.vsb), len(grid.vds), vgs.size)
    arrays = {f"{role}/{quantity}": np.empty(shape) for role in MOS_ROLES for quantity in QUANTITIES}
    for number, plot in enumerate(result.plots):
        sweep = np.real(plot["v(v-sweep)"])
        if sweep.shape != vgs.shape or not np.allclose(sweep, vgs, atol=1e-6):
            raise spice.SimulationError(f"ngspice run {run}: the Vgs sweep of analysis {number + 1} does not "
                                        f"run from 0 to {kit.supply:g} V in {vgs.size} points")
        vsb_index, vds_index = divmod(number, len(grid.vds))
        for role in MOS_ROLES:
            for length_index in range(len(grid.length)):
                for width_index in range(len(grid.width)):
                    name = instance(role, length_index, width_index)
                    wave = {quantity: grid.signs.get(quantity, 1) * np.real(plot[kit.probe(role, name, quantity)])
                            for quantity in READ}
                    wave["cgg"] = wave["cgg"] + wave["cgs_overlap"] + wave["cgd_overlap"]
                    wave["cgs"] = wave["cgs"] + wave["cgs_overlap"]
                    wave["cgd"] = wave["cgd"] + wave["cgd_overlap"]
                    for quantity in QUANTITIES:
                        arrays[f"{role}/{quantity}"][length_index, width_index, vsb_index, vds_index] = wave[quantity]
    return arrays


def assemble(kit, results):
    """Tables from the sweeps of named points, {point: arrays}, in the kit's order of points."""
    names = [name for name in kit.tables.points if name in results]
    arrays = {key: np.stack([results[name][key] for name in names]).astype(np.float32) for key in results[names[0]]}
    return Tables(kit.name, kit.tables.axes(), [(name, *kit.tables.points[name]) for name in names], arrays)


def save_tables(tables, path):
    """Write the tables to an .npz file."""
    contents = {"format": np.array(FORMAT), "kit": np.array(tables.kit),
                "corners": np.array([name for name, _, _ in tables.corners]),
                "process": np.array([process for _, process, _ in tables.corners]),
                "temp": np.array([temp for _, _, temp in tables.corners])}
    contents.update({f"axis/{name}": values for name, values in tables.axes.items()})
    contents.update({f"table/{key}": values for key, values in tables.arrays.items()})
    write_file(path, lambda temporary: _savez(temporary, contents))


def _savez(path, contents):
    with open(path, "wb") as handle:
        np.savez(handle, **contents)


def make(kit, build="build", workers=None):
    """Build the tables and the mismatch data of KIT, and write both only when every run passed.

    The mismatch decks need only the typical point, so that point is swept first and the decks
    queue behind the other points, which keeps every worker busy to the end.
    """
    kit.need("tables", "mismatch")
    workers = workers or default_workers()
    start = time.monotonic()
    typical = mismatch.table_point(kit)
    names = [typical] + [name for name in kit.tables.points if name != typical]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        sweeps = {name: pool.submit(run_point, kit, name, build) for name in names}
        runs = []
        try:
            decks = mismatch.plan(kit, assemble(kit, {typical: sweeps[typical].result()}))
            runs = [pool.submit(mismatch.run_deck, kit, name, biases, kit.mismatch.samples, seed, build)
                    for name, seed, biases in decks]
            tables = assemble(kit, {name: future.result() for name, future in sweeps.items()})
            data = mismatch.collect(kit, [record for future in runs for record in future.result()])
        except BaseException:
            # Drop the runs that have not started, since nothing will be written
            for future in [*sweeps.values(), *runs]:
                future.cancel()
            raise

    out = Path(build) / kit.name
    save_tables(tables, out / "tables.npz")
    mismatch.save_mismatch(data, out / "mismatch.json")
    count = len(sweeps) + len(decks)
    print(f"paltrim: tables {kit.name}: {count} ngspice runs ({len(sweeps)} table points, {len(decks)} mismatch decks) "
          f"in {time.monotonic() - start:.1f} s on {workers} workers")
    return count
