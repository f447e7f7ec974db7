# Targets, the span record of a kit's choices and the form of a refusal

import hashlib
import json
from pathlib import Path

# Span records, written by python -m paltrim span beside the kits' design files
RECORDS = Path(__file__).parent.parent.parent / "designs"


def micro(value):
    return f"{1e6 * value:.4g} uS"


def target_text(target):
    if "gm_range" in target:
        least, greatest = target["gm_range"]
        return f"target gm_range = {micro(least)} to {micro(greatest)}"
    return f"target gm_c16 = {micro(target['gm_c16'])}"


def fingerprint(kit_name, choice):
    """A short hash of the kit and the choices' values, which decide the span; the target and the reasons do not."""
    text = json.dumps({"kit": kit_name, "choice": {key: choice[key] for key in sorted(choice)}}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def record_path(kit_name):
    return RECORDS / f"span_{kit_name}.json"


def read_record(kit_name, folder=None):
    """The kit's span record, or None where there is none or it cannot be read."""
    path = (Path(folder) if folder else RECORDS) / f"span_{kit_name}.json"
    try:
        record = json.loads(path.read_text())
        return record if isinstance(record, dict) and isinstance(record.get("span"), dict) else None
    except (OSError, json.JSONDecodeError):
        return None


def span_text(kit_name, choice, folder=None):
    """The span of these choices on the kit, as the span record gives it."""
    record = read_record(kit_name, folder)
    command = f"python -m paltrim span --kit {kit_name}"
    if record is None:
        return f"no span is recorded for kit {kit_name}; {command} measures it"
    if record.get("fingerprint") != fingerprint(kit_name, choice):
        return (f"the span recorded for kit {kit_name} is of other choices than this design file's; {command} "
                f"--design FILE measures this one")
    span = record["span"]
    try:
        return (f"the span of these choices on {kit_name} is gm_c16 = {micro(span['least'])} to "
                f"{micro(span['greatest'])}, {span['greatest'] / span['least']:.1f} times, limited by term "
                f"'{span['low_term']}' below and term '{span['high_term']}' above ({command}, commit "
                f"{record.get('commit', 'unknown')})")
    except (KeyError, TypeError, ZeroDivisionError):
        return f"the span record of kit {kit_name} cannot be read; {command} writes it again"


def refusal(kit, design, error, folder=None):
    """The message of a target that the sizer refuses: the target, the limiting term, and the kit's span."""
    return f"{target_text(design['target'])} on {kit.name}: {error}; {span_text(kit.name, design['choice'], folder)}"
