# Tuning range under mismatch: the report of the 300-sample gm study

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .errors import PaltrimError, refused
from .files import write_file
from .kit import load_kit
from .sizer import TUNE_LIMIT, load_sizing

# The sizer's sigma(Vb) must agree with the measured one within this share
AGREEMENT = 0.25

# Code of the tuning-ratio row, and the rows of the bench's gm table
CODE = 16
CODES = 31

COMMAND = "make tuning-mismatch"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")


class StudyError(PaltrimError):
    """A study whose runs cannot be read."""


def read_run(path):
    """The gm table (31 rows of gm at the low, nominal and high points) and the printed figures of one gm run.

    The table is printed before the bench stops on a sign change, so a run that stopped still
    gives its gm. A run without a whole table is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no run log")
    lines = path.read_text(errors="replace").splitlines()
    header = [index for index, line in enumerate(lines) if line.split()[1:5] == ["gm_code", "gm_low", "gm_nom", "gm_high"]]
    if len(header) != 1:
        raise StudyError(f"{path}: {len(header)} gm tables where one was printed")
    rows = []
    for line in lines[header[0] + 2:header[0] + 2 + CODES]:
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise StudyError(f"{path}: unreadable gm row '{line.strip()}'") from None
        if len(values) != 5 or values[0] != len(rows) or values[1] != len(rows) + 1:
            raise StudyError(f"{path}: unreadable gm row '{line.strip()}'")
        rows.append(values[2:])
    if len(rows) != CODES:
        raise StudyError(f"{path}: the gm table has {len(rows)} rows, not {CODES}")
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise StudyError(f"{path}: unreadable figure '{line.strip()}'") from None
    return np.array(rows), figures, any("Error:" in line for line in lines)


def sample_runs(folder):
    """The run log of each sample in FOLDER, by sample number, and that of the run without mismatch."""
    folder = Path(folder)
    if not folder.is_dir():
        raise StudyError(f"{folder}: no runs; run {COMMAND}")
    samples = {}
    for child in folder.iterdir():
        match = SAMPLE.match(child.name)
        if match:
            samples[int(match.group(2))] = child / "run.log"
    typical = [child for child in folder.iterdir() if child.is_dir() and not SAMPLE.match(child.name)]
    if len(typical) != 1:
        raise StudyError(f"{folder}: {len(typical)} runs without mismatch where one was expected")
    if not samples:
        raise StudyError(f"{folder}: no mismatch samples")
    return typical[0] / "run.log", dict(sorted(samples.items()))


def measure(typical_table, tables, vb_low):
    """Vb at the low point of each sample, read from its gm at code 16 and the typical K A.

    gm = K Vb A, so with K A taken from the run without mismatch and the sizer's Vb there, each
    sample's gm gives the Vb that its quad sees, offsets included.
    """
    typical = typical_table[CODE - 1, 0]
    if not typical > 0:
        raise StudyError(f"the run without mismatch has gm {typical:g} S at code {CODE} and the low point")
    k_a = typical / vb_low
    return {number: table[CODE - 1, 0] / k_a for number, table in tables.items()}


def summary(ratios):
    """Least, first-percentile and median tuning ratio of the samples that gave one."""
    values = np.array(sorted(ratios.values()))
    if not len(values):
        raise StudyError("no sample gave a tuning ratio")
    return {"least": float(values[0]), "percentile_1": float(np.percentile(values, 1)), "median": float(np.median(values))}


def agrees(measured, predicted, share=AGREEMENT):
    """Whether the measured sigma lies within SHARE of the predicted one."""
    if not (measured > 0 and predicted > 0):
        raise StudyError(f"sigma of Vb must be positive, not {measured:g} measured and {predicted:g} predicted")
    return abs(measured / predicted - 1) <= share


def study(kit, folder, sizing):
    """The figures of one kit's study from the runs in FOLDER and its sizing."""
    typical_log, logs = sample_runs(folder)
    typical_table, _, stopped = read_run(typical_log)
    if stopped:
        raise StudyError(f"{typical_log}: the run without mismatch stopped with an error")
    tables, figures, failed = {}, {}, []
    for number, log in logs.items():
        try:
            tables[number], figures[number], stopped = read_run(log)
        except StudyError as error:
            failed.append((number, str(error)))
            continue
        if stopped:
            failed.append((number, "the bench stopped: gm vanishes or changes sign"))
    vb = sizing["predicted"]["vb"]
    predicted = sizing["vb_offset"]["sigma_mv"]["low"] / 1000
    measured_vb = measure(typical_table, tables, vb["low"])
    sigma = float(np.std(list(measured_vb.values()), ddof=1))
    ratios = {number: table[CODE - 1, 2] / table[CODE - 1, 0] for number, table in tables.items()
              if table[CODE - 1, 0] > 0 and table[CODE - 1, 2] > 0}
    flipped = sorted(number for number, table in tables.items() if np.min(table) * np.max(table) <= 0)
    low = sorted(number for number, ratio in ratios.items() if ratio < TUNE_LIMIT)
    return {"kit": kit, "samples": len(logs), "failed": failed, "typical_ratio": typical_table[CODE - 1, 2] / typical_table[CODE - 1, 0],
            "ratios": ratios, "summary": summary(ratios), "sigma": sigma, "predicted": predicted,
            "agrees": agrees(sigma, predicted), "vb": vb, "measured_vb": measured_vb, "flipped": flipped, "low": low,
            "tables": tables, "parts": sizing["vb_offset"]["parts_mv"]["low"]}


def _row(result, number):
    table = result["tables"].get(number)
    if table is None:
        return f"| {number} | no gm table | | | |"
    ratio = result["ratios"].get(number)
    return (f"| {number} | {1e9 * table[CODE - 1, 0]:.1f} | {1e9 * table[CODE - 1, 2]:.1f} | "
            f"{'sign changes' if ratio is None else f'{ratio:.2f}'} | {1000 * result['measured_vb'][number]:.2f} |")


def report(results, commit):
    lines = ["# Tuning range under mismatch", "",
             f"Generated by `{COMMAND}` (`python -m paltrim.tuning`) at commit {commit}; rerun the command to change it.", "",
             "The gm bench ran under `signoff sim ... gm --corner tt --schematic --samples 300` for each kit. Vb at the low "
             f"Vctrl point of each sample is read from its gm at code {CODE} there, with K A taken from the run without "
             "mismatch and the sizer's Vb at that point, and its spread is held against the sizer's sigma(Vb). The counts "
             f"are a score of the study, not a gate. The prediction must agree within {100 * AGREEMENT:.0f} %.", ""]
    for result in results:
        vb, summary_ = result["vb"], result["summary"]
        lines += [f"## {result['kit']}", "",
                  f"- Samples: {result['samples']}; failed runs: {len(result['failed'])}",
                  f"- Vb of the sizer at tt: {1000 * vb['low']:.2f} mV low, {1000 * vb['nominal']:.2f} mV nominal, "
                  f"{1000 * vb['high']:.2f} mV high",
                  f"- Tuning ratio at code {CODE}: {result['typical_ratio']:.2f} without mismatch; over the samples "
                  f"least {summary_['least']:.2f}, first percentile {summary_['percentile_1']:.2f}, median {summary_['median']:.2f}",
                  f"- Samples below {TUNE_LIMIT:g}: {len(result['low'])}; samples whose gm changes sign: {len(result['flipped'])}",
                  f"- Sigma of Vb at the low point: {1000 * result['sigma']:.2f} mV measured, {1000 * result['predicted']:.2f} mV "
                  f"predicted ({100 * (result['sigma'] / result['predicted'] - 1):+.1f} %, "
                  f"{'within' if result['agrees'] else 'outside'} {100 * AGREEMENT:.0f} %)",
                  "- Parts of the prediction at the low point: " + ", ".join(
                      f"{name} {value:.2f} mV" for name, value in result["parts"].items()), ""]
        listed = sorted(set(result["low"]) | set(result["flipped"]))
        if listed:
            lines += [f"Samples below {TUNE_LIMIT:g} or with a sign change:", "",
                      "| Sample | gm low (nS) | gm high (nS) | Ratio | Vb low (mV) |", "|---|---|---|---|---|",
                      *(_row(result, number) for number in listed), ""]
        if result["failed"]:
            lines += ["Failed runs:", "", *(f"- sample {number}: {reason}" for number, reason in result["failed"]), ""]
    return "\n".join(lines)


def commit_name(root="."):
    try:
        name = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise StudyError("the commit of the study cannot be read; run it in the project's git checkout") from None
    return f"{name} with uncommitted changes" if dirty else name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m paltrim.tuning", description="Report the 300-sample tuning study.")
    parser.add_argument("--kit", action="append", required=True, help="kit name; give each kit of the report")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("--output", default="doc/tuning_mismatch.md")
    options = parser.parse_args(argv)
    try:
        results = []
        for name in options.kit:
            kit = load_kit(name)
            sizing = load_sizing(Path(options.build) / kit.name / "sizing.json", kit)
            short = kit.name.replace("ihp-", "")
            results.append(study(kit.name, Path(options.build) / "signoff" / f"ota_{short}.sim.gm" / "spec" / "gm", sizing))
        text = report(results, commit_name())
        write_file(Path(options.output), lambda path: path.write_text(text + "\n"))
    except PaltrimError as error:
        return refused(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
