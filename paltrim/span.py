# Span of targets

import copy
import json
import math
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .design import load_design
from .errors import PaltrimError
from .files import write_file
from .kit import load_kit
from .lookup import load_mismatch, load_tables
from .netlist import bench_params, ota_netlist
from .sizer import BudgetError, save_sizing, size_and_confirm
from .sizer.common import BUDGET_CORNERS, CODES, POINTS
from .sizer.target import RECORDS, fingerprint, micro

# The grid: the design file's own target times 2 to the power k/2 for k from -8 to 8, 17 points over
# a factor of 256, then each end bisected on the log scale until its step is 2 to the 1/16
GRID_STEPS = 8
BISECTIONS = 3

# The benches of make span, at tt on the schematic, and the rows that the report gives
BENCH_ROWS = ("pred_c1", "pred_c16", "pred_c31")
PRED_LIMIT_PCT = 15.0
CONFIGS = {"sky130": "signoff/ota_sky130.toml", "ihp-sg13g2": "signoff/ota_sg13g2.toml"}


def commit():
    """The checkout's commit, marked where the sources that decide a sizing have changes of their own."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        changed = subprocess.run(["git", "status", "--porcelain", "--", "paltrim", "designs/*.toml"],
                                 capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return head.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def centre(target):
    """The grid's centre: the file's gm at code 16, or for a gm range the first guess that sizes it."""
    if "gm_c16" in target:
        return target["gm_c16"]
    least, greatest = target["gm_range"]
    return math.sqrt(least * greatest * 256 * 3 / 31)


def summary(sizing):
    """What the report gives of one sizing."""
    rows = sizing["budget"]
    least = min(rows, key=lambda row: row["margin"])
    terms = {}
    for row in rows:
        if row["term"] not in terms or row["margin"] < terms[row["term"]]:
            terms[row["term"]] = row["margin"]
    quad = sizing["devices"]["quad"]
    unit = sizing["devices"]["unit_mirror"]
    return {"gm": sizing["predicted"]["gm"], "idd_c31": sizing["predicted"]["idd_c31"],
            "least_margin": {"term": least["term"], "corner": least["corner"], "vctrl": least["vctrl"],
                             "margin": least["margin"]},
            "terms": terms, "gate_area_um2": sizing["gate_area_um2"], "input_units": sizing["input_units"],
            "quad": f"{quad['parts']} x {quad['part_w']:g}/{quad['l']:g}", "unit": f"{unit['w']:g}/{unit['l']:g}",
            "a1_pole_mhz": sizing["unit"]["a1_diode_pole_mhz"], "vctrl_low": sizing["vctrl"]["low"],
            "confirm_error_pct": sizing["confirmation"]["operating_point"]["error_pct"]["gm_c16"]}


def size_target(kit_name, design_path, build, folder, target_gm):
    """Size and confirm the design's choices at TARGET_GM in a build folder of its own, FOLDER, and
    write its sizing, netlist and bench parameters there. Returns the target's row of the report."""
    kit = load_kit(kit_name)
    design = copy.deepcopy(load_design(Path(design_path)))
    target = {key: value for key, value in design["target"].items() if key != "gm_range"}
    target["gm_c16"] = target_gm
    design["target"] = target
    out = Path(build) / kit.name
    tables = load_tables(out / "tables.npz", kit)
    mismatch = load_mismatch(out / "mismatch.json", kit)
    row = {"gm_c16": target_gm, "folder": str(folder)}
    try:
        sizing = size_and_confirm(kit, design, tables, mismatch, Path(folder) / kit.name / "sizing.json", folder)
    except BudgetError as error:
        row.update(sized=False, term=error.term, message=error.detail)
        return row
    place = Path(folder) / kit.name
    source = place / "sizing.json"
    save_sizing(sizing, source)
    for name, text in (("ota.spice", ota_netlist(kit, sizing, source)), ("bench.params", bench_params(kit, sizing, source))):
        write_file(place / name, lambda path, text=text: path.write_text(text))
    row.update(sized=True, **summary(sizing))
    return row


class Span:
    """The grid of targets and the bisection of its ends, sized side by side."""

    def __init__(self, kit, design_path, build, workers):
        self.kit, self.design_path, self.build, self.workers = kit, design_path, build, workers
        self.folder = Path(build) / "span" / kit.name
        self.rows = {}

    def size_all(self, targets):
        targets = [target for target in targets if round(math.log2(target), 9) not in self.rows]
        arguments = [(self.kit.name, str(self.design_path), self.build, self.folder / f"gm_{1e6 * target:.5g}uS", target)
                     for target in targets]
        with ProcessPoolExecutor(max_workers=self.workers) as pool:
            for row in pool.map(size_target, *zip(*arguments)):
                self.rows[round(math.log2(row["gm_c16"]), 9)] = row

    def run(self, middle):
        self.size_all([middle * 2 ** (step / 2) for step in range(-GRID_STEPS, GRID_STEPS + 1)])
        centre_row = self.rows[round(math.log2(middle), 9)]
        if not centre_row["sized"]:
            raise PaltrimError(f"the design file's own target, gm_c16 = {micro(middle)}, is refused: "
                               f"{centre_row['message']}")
        ends = {}
        for side in (-1, 1):
            # The last sized grid point on this side, counted from the centre, and the first refused beyond it
            inner = 0
            while abs(inner + side) <= GRID_STEPS and self.row(middle, inner + side)["sized"]:
                inner += side
            ends[side] = [middle * 2 ** (inner / 2), None if abs(inner) == GRID_STEPS else middle * 2 ** ((inner + side) / 2)]
        for _ in range(BISECTIONS):
            probes = [math.sqrt(inner * outer) for inner, outer in ends.values() if outer is not None]
            if not probes:
                break
            self.size_all(probes)
            for side, (inner, outer) in ends.items():
                if outer is None:
                    continue
                probe = math.sqrt(inner * outer)
                ends[side] = [probe, outer] if self.rows[round(math.log2(probe), 9)]["sized"] else [inner, probe]
        return ends

    def row(self, middle, step):
        return self.rows[round(math.log2(middle * 2 ** (step / 2)), 9)]


def span(kit, design_path, build="build", workers=2, bench=False):
    """Size the grid, find the span and write the record and the report; with BENCH, also run the gm bench
    at the least, a middle and the greatest target under signoff sim."""
    design = load_design(Path(design_path))
    if design["kit"] != kit.name:
        raise PaltrimError(f"{design_path} is a design for kit '{design['kit']}', not '{kit.name}'")
    own = Path(design_path).resolve() == (RECORDS / f"ota_{kit.name}.toml").resolve()
    middle = centre(design["target"])
    worker = Span(kit, design_path, build, workers)
    ends = worker.run(middle)
    rows = [worker.rows[key] for key in sorted(worker.rows)]

    def refused(target):
        return None if target is None else worker.rows[round(math.log2(target), 9)]

    low, high = ends[-1], ends[1]
    record = {
        "written_by": f"python -m paltrim span --kit {kit.name}" + ("" if own else f" --design {design_path}"),
        "commit": commit(), "design": str(design_path), "fingerprint": fingerprint(kit.name, design["choice"]),
        "span": {"least": low[0], "greatest": high[0],
                 "low_term": refused(low[1])["term"] if low[1] else "none within the grid",
                 "high_term": refused(high[1])["term"] if high[1] else "none within the grid",
                 "refused_below": low[1], "refused_above": high[1]},
        "targets": [{"gm_c16": row["gm_c16"], "sized": row["sized"], "term": row.get("term")} for row in rows],
    }
    sized = [row for row in rows if row["sized"]]
    benched = {}
    if bench:
        picks = {"least": low[0], "middle": min((row["gm_c16"] for row in sized),
                                                key=lambda value: abs(math.log(value / math.sqrt(low[0] * high[0])))),
                 "greatest": high[0]}
        for name, target in picks.items():
            benched[name] = bench_target(kit, worker.rows[round(math.log2(target), 9)])
        record["benched"] = {name: {key: result[key] for key in ("gm_c16", "rows", "verdicts", "status")}
                             for name, result in benched.items()}

    record_path = (RECORDS if own else worker.folder) / f"span_{kit.name}.json"
    report_path = (Path("doc") if own else worker.folder) / f"sizing_span_{kit.name}.md"
    write_file(record_path, lambda path: path.write_text(json.dumps(record, indent=1) + "\n"))
    write_file(report_path, lambda path: path.write_text(report(kit, record, rows, benched)))
    return record


def bench_target(kit, row):
    """The gm bench at tt on the schematic of the sizing in ROW's folder, under signoff sim on a variant
    of the kit's configuration, with its pred rows."""
    folder = Path(row["folder"])
    decks = folder / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    # Decks take no [vars], so the variant's deck names its own bench parameters
    text = (f"* OTA gm over the codes at three Vctrl points ({kit.name}), at gm_c16 = {micro(row['gm_c16'])}\n"
            f"* written by python -m paltrim span for the sizing in {folder.as_posix()}\n"
            f".include {(folder / kit.name / 'bench.params').resolve().as_posix()}\n"
            f".include $ROOT/benches/common/gm_body.sp\n.end\n")
    write_file(decks / "gm.sp", lambda path: path.write_text(text))
    command = ["signoff", "sim", CONFIGS[kit.name], "gm", "--corner", "tt", "--schematic", "--samples", "0",
               "-D", f"build={folder.as_posix()}", "-D", f"decks={decks.as_posix()}"]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "signoff_sim.out").write_text(result.stdout + result.stderr)
    rows = parse_rows(result.stdout)
    # A run that prints every row is read whatever its status, since an unmet row belongs in the report
    missing = [name for name in BENCH_ROWS if name not in rows]
    if missing:
        raise PaltrimError(f"signoff sim of the gm bench at gm_c16 = {micro(row['gm_c16'])} ended with status "
                           f"{result.returncode} and printed no row {', '.join(missing)}; see "
                           f"{folder / 'signoff_sim.out'}")
    return {"gm_c16": row["gm_c16"], "command": " ".join(command), "status": result.returncode,
            "rows": {name: rows[name][0] for name in BENCH_ROWS},
            "verdicts": {name: rows[name][1] for name in BENCH_ROWS}}


def parse_rows(text):
    """The pred rows that signoff sim prints, as 'row NAME, VERDICT: VALUE % (...)' lines: each row's value and
    signoff's verdict."""
    rows = {}
    for line in text.splitlines():
        match = re.match(r"row (pred_c\d+), ([^:]+): ([-+0-9.eE]+) %", line)
        if match:
            rows[match.group(1)] = (float(match.group(3)), match.group(2))
    return rows


def _uS(value):
    return f"{1e6 * value:.4g}"


def report(kit, record, rows, benched):
    span = record["span"]
    lines = [f"# Sizing span on {kit.name}", "",
             f"Generated by `{record['written_by']}` at commit {record['commit']}, from {record['design']}. "
             f"Do not edit; run the command again.", "",
             "Each target is the gm at code 16 and the nominal Vctrl point, sized and confirmed as "
             "`python -m paltrim size` does, with every other entry of the design file as written. The grid "
             f"is the file's own target times 2^(k/2) for k from -{GRID_STEPS} to {GRID_STEPS}, and each end "
             f"of the span is then bisected {BISECTIONS} times on the log scale.", "",
             f"**Span:** gm_c16 from {_uS(span['least'])} uS to {_uS(span['greatest'])} uS, "
             f"{span['greatest'] / span['least']:.1f} times. Below it the sizer refuses with term "
             f"'{span['low_term']}'" + (f" (at {_uS(span['refused_below'])} uS)" if span["refused_below"] else "")
             + f", and above it with term '{span['high_term']}'"
             + (f" (at {_uS(span['refused_above'])} uS)." if span["refused_above"] else "."), "",
             "## Targets", "",
             "Predicted gm in uS at codes 1, 16 and 31 at each Vctrl point (tt); supply current at code 31 "
             "and the high point; the least headroom margin over ss_cold and ff_hot with its term; the gate "
             "area of the whole OTA; and the error of the confirmation point's gm at code 16 (one `.ac` point at tt "
             "against the prediction).", "",
             "| gm_c16 (uS) | result | input units | quad | unit | gm low | gm nominal | gm high | idd c31 (uA) "
             "| least margin (mV) | gate area (um2) | confirmation gm c16 (%) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if not row["sized"]:
            lines.append(f"| {_uS(row['gm_c16'])} | refused: term '{row['term']}' | | | | | | | | | | |")
            continue
        gm = " / ".join
        points = [gm(_uS(row["gm"][point][str(code)]) for code in CODES) for point in POINTS]
        least = row["least_margin"]
        lines.append(f"| {_uS(row['gm_c16'])} | sized | {row['input_units']} | {row['quad']} | {row['unit']} | "
                     f"{points[0]} | {points[1]} | {points[2]} | {1e6 * row['idd_c31']:.1f} | "
                     f"{1000 * least['margin'] + 0.0:.1f} ({least['term']}, {least['corner']}, {least['vctrl']}) | "
                     f"{row['gate_area_um2']:.0f} | {row['confirm_error_pct']:+.2f} |")
    sized = [row for row in rows if row["sized"]]
    terms = list(dict.fromkeys(term for row in sized for term in row["terms"]))
    lines += ["", "## Headroom margins", "",
              f"The least margin of each term of the headroom budget over {' and '.join(BUDGET_CORNERS)} and both "
              "Vctrl ends, in mV.", "",
              "| gm_c16 (uS) | " + " | ".join(terms) + " |", "|---|" + "---|" * len(terms)]
    for row in sized:
        lines.append(f"| {_uS(row['gm_c16'])} | "
                     + " | ".join(f"{1000 * row['terms'][term] + 0.0:.1f}" if term in row["terms"] else "" for term in terms) + " |")
    lines += ["", "## Refusals", ""]
    lines += [f"- {_uS(row['gm_c16'])} uS: {row['message']}" for row in rows if not row["sized"]] or ["- none"]
    lines += ["", "## Benched targets", ""]
    if benched:
        lines += ["The gm bench at tt on the schematic of each sizing, under `signoff sim` on a variant of the kit's "
                  f"configuration, with signoff's verdict on each row against the specification's {PRED_LIMIT_PCT:g} %. "
                  "A row that is not met at one of these targets belongs on the pending list.",
                  "", "| target | gm_c16 (uS) | " + " | ".join(f"{name} (%)" for name in BENCH_ROWS) + " |",
                  "|---|---|" + "---|" * len(BENCH_ROWS)]
        for name, result in benched.items():
            lines.append(f"| {name} | {_uS(result['gm_c16'])} | "
                         + " | ".join(f"{result['rows'][row]:.2f} ({result['verdicts'][row]})" for row in BENCH_ROWS)
                         + " |")
        lines += ["", "Commands, with signoff's exit status:", ""]
        lines += [f"- `{result['command']}` (status {result['status']})" for result in benched.values()]
    else:
        lines.append("Not run by this command; `make span` runs them.")
    return "\n".join(lines) + "\n"


def main(kit_name, design, build, workers, bench):
    kit = load_kit(kit_name)
    kit.need("tables", "mismatch")
    return span(kit, design or RECORDS / f"ota_{kit.name}.toml", build, workers or 2, bench)
