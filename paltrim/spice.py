# ngspice runner

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from .errors import PaltrimError

# The plot that each analysis leaves, so that a plot written twice is not taken for a new one
ANALYSES = {"op": "Operating Point", "dc": "DC transfer characteristic", "ac": "AC Analysis",
            "tran": "Transient Analysis", "noise": "Noise Spectral Density Curves", "tf": "Transfer Function"}

# Every run is bounded by counts, not by time: the Newton iterations of an operating point and
# of a DC sweep point, and those of a transient time point before its step is cut
ITERATION_LIMITS = "itl1=100 itl2=50 itl4=10"

# ngspice exits 0 after each of these, so the log is read after every run
LOG_FAULTS = (
    (re.compile(r"singular matrix", re.I), "the log shows a singular matrix"),
    (re.compile(r"gmin stepping failed", re.I), "the log shows failed gmin stepping"),
    (re.compile(r"source stepping failed", re.I), "the log shows failed source stepping"),
    (re.compile(r"transient op started", re.I), "the log shows a fallback to a transient operating point"),
    (re.compile(r"^\s*(fatal\s+)?error\b|simulation\(s\) aborted|timestep too small", re.I), "the log shows an error"),
)


class SimulationError(PaltrimError):
    """An ngspice run whose results cannot be used."""


@dataclass
class Run:
    name: str
    folder: Path
    deck: Path
    log: str
    plots: list


def _trace_index(names):
    """Raw-file trace names by the names that callers use.

    ngspice writes a device quantity as i(@m...[id]) or v(@m...[vth]), and a let vector as
    i(name) when it holds a current, so each trace is also found without that wrapper.
    """
    index = {}
    for name in names:
        index.setdefault(name.lower(), name)
    for name in names:
        match = re.fullmatch(r"[iv]\((.+)\)", name.lower())
        if match:
            index.setdefault(match.group(1), name)
    return index


def save_lines(vectors, per_line=400):
    """save commands for VECTORS; ngspice refuses a save line with too many arguments."""
    vectors = list(vectors)
    return ["save " + " ".join(vectors[start:start + per_line]) for start in range(0, len(vectors), per_line)]


def log_faults(text):
    """The reasons, in order, why a log makes its results worthless."""
    found = []
    for line in text.splitlines():
        for pattern, reason in LOG_FAULTS:
            if pattern.search(line) and not any(reason == seen for seen, _ in found):
                found.append((reason, line.strip()))
    return [f"{reason} ({line[:120]})" for reason, line in found]


def _control_lines(control, raw):
    """The caller's control lines with a write of the plot after each analysis, and the analyses in order."""
    lines, analyses = [], []
    for line in control:
        command = line.split()[0].lower() if line.split() else ""
        if command in ("foreach", "while", "repeat", "dowhile"):
            raise ValueError("the runner counts analyses as written, so a control loop is refused; unroll it")
        if command in ("pz", "sens", "disto"):
            raise ValueError(f"the runner does not read the plot of a {command} analysis")
        if command in ANALYSES:
            if analyses:
                lines.append(f"write {raw}")
            analyses.append(command)
        lines.append(line)
    if analyses:
        lines.append(f"write {raw}")
    return lines, analyses


def deck_text(kit, name, circuit, control, process="tt", temp=27.0, seed=1, mismatch=False, options=""):
    """The whole deck of a run, and its analyses in order."""
    for line in circuit.splitlines():
        if re.match(r"\s*\.(control|endc|end|lib|temp)\b", line, re.I):
            raise ValueError(f"the circuit of run {name} carries its own {line.split()[0]} line; the runner writes those")
    control, analyses = _control_lines(list(control), f"{name}.raw")
    lines = [f"* paltrim run {name} ({kit.name}, {process}, {temp:g} C{', mismatch' if mismatch else ''})",
             *kit.model_lines(process, mismatch),
             f".option seed={seed}", f".options {ITERATION_LIMITS}"]
    if options:
        lines.append(f".options {options}")
    lines += [f".temp {temp:g}", circuit.rstrip("\n"),
              ".control", "set num_threads=1", "set appendwrite", *control, ".endc", ".end", ""]
    return "\n".join(lines), analyses


def run(kit, name, circuit, control, need, *, process="tt", temp=27.0, seed=1, mismatch=False,
        options="", build="build"):
    """Run one deck in its own folder build/KIT/runs/NAME and return its analyses.

    NEED holds, for each analysis of CONTROL in order, the vectors that the caller reads. The
    result's plots are dictionaries of those vectors as arrays. Any fault raises SimulationError.
    """
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", name):
        raise ValueError(f"run name {name!r} is not a plain name")
    text, analyses = deck_text(kit, name, circuit, control, process, temp, seed, mismatch, options)
    if len(need) != len(analyses):
        raise ValueError(f"run {name} has {len(analyses)} analyses but names vectors for {len(need)}")

    # Give the run a fresh folder of its own
    folder = Path(build) / kit.name / "runs" / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text("\n".join(kit.spice_init) + "\n")
    log_path = folder / f"{name}.log"

    def fail(reason):
        raise SimulationError(f"ngspice run {name} ({deck}): {reason}; see {log_path}")

    # Run ngspice with its start-up file from the run folder only
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder.resolve())}
    try:
        with open(log_path, "w") as log_file:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log_file,
                                  stderr=subprocess.STDOUT, env=environment)
    except FileNotFoundError:
        fail("ngspice is not on PATH")
    log = log_path.read_text(errors="replace")
    faults = log_faults(log)
    if done.returncode != 0:
        faults.insert(0, f"ngspice exited with status {done.returncode}")
    if faults:
        fail("; ".join(faults))

    # Read every analysis back from the raw file
    raw_path = folder / f"{name}.raw"
    if not analyses:
        return Run(name, folder, deck, log, [])
    if not raw_path.is_file():
        fail(f"ngspice wrote no raw file {raw_path.name}")
    try:
        raw = RawRead(raw_path, traces_to_read="*", verbose=False)
        plots = raw.plots
    except Exception as error:
        fail(f"the raw file {raw_path.name} cannot be read ({error})")
    if len(plots) != len(analyses):
        fail(f"the raw file holds {len(plots)} analyses, the deck ran {len(analyses)}")
    results = []
    for number, (plot, names, analysis) in enumerate(zip(plots, need, analyses), 1):
        if plot.get_plot_name() != ANALYSES[analysis]:
            fail(f"analysis {number} ({analysis}) left the plot '{plot.get_plot_name()}', not '{ANALYSES[analysis]}'")
        traces = _trace_index(plot.get_trace_names())
        vectors = {}
        for wanted in names:
            key = wanted.strip().lower()
            if key not in traces:
                fail(f"vector {wanted} is missing from analysis {number}")
            wave = np.asarray(plot.get_trace(traces[key]).get_wave(0))
            if wave.size == 0 or not np.all(np.isfinite(wave)):
                fail(f"vector {wanted} of analysis {number} is empty or not finite")
            vectors[wanted] = wave
        results.append(vectors)
    return Run(name, folder, deck, log, results)
