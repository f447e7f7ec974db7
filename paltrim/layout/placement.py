# Common-centroid placement of the mirror array

import math
from dataclasses import dataclass

from ..errors import RuleError

DUMMY = "dummy"
INPUT = "in"
MIRRORS = ("G1", "G2")

# Limits of the centroid rules, in unit pitches
LARGE_GROUP = 4
LARGE_LIMIT = 0.25
SMALL_LIMIT = 1.0
JOINT_LIMIT = 0.25

# The generator holds each large group much closer than the rule, so that the rule's limit stays a margin
PLACE_TARGET = 0.05
MAX_COLUMNS = 16
MAX_EXTRA_ROWS = 8


@dataclass(frozen=True)
class Placement:
    """Labels of the active positions, row 0 at the bottom; each label is (mirror, bit), (mirror, 'in') or 'dummy'."""
    rows: int
    columns: int
    labels: tuple

    def label(self, row, column):
        return self.labels[row][column]

    def offset(self, row, column):
        """Position in unit pitches from the centre of the active positions, as (x, y)."""
        return column - (self.columns - 1) / 2, row - (self.rows - 1) / 2

    def members(self, label):
        return [(row, column) for row in range(self.rows) for column in range(self.columns)
                if self.labels[row][column] == label]


def group_labels(groups, input_units):
    """Labels of one mirror's groups and input units with their unit counts, for G1 and G2."""
    labels = {}
    for mirror in MIRRORS:
        for group in groups:
            labels[(mirror, group["bit"])] = group["stages"]
        labels[(mirror, INPUT)] = input_units
    return labels


def centroid(placement, label):
    """Centroid of LABEL's positions in unit pitches from the centre, as (x, y)."""
    offsets = [placement.offset(row, column) for row, column in placement.members(label)]
    if not offsets:
        raise RuleError(f"no unit carries {label}")
    return (sum(x for x, _ in offsets) / len(offsets), sum(y for _, y in offsets) / len(offsets))


def distance(point):
    return math.hypot(*point)


def place(groups, input_units, columns, rows):
    """Place one mirror in the even columns and the other at the point reflection of each unit.

    G1 takes the even columns and G2 the odd ones, so the column count must be even, or the two
    one-unit groups cannot share the centre (a G1 unit sits an even and a G2 unit an odd number of
    pitches from an odd array's centre column). The one- and two-unit groups and the input units take
    the G1 positions nearest the centre, and the large groups the rest, each swapped unit by unit
    until its centroid is as near the centre as the positions allow. Positions left over are dummies.
    """
    if columns < 2 or columns % 2:
        raise RuleError(f"the mirror array needs an even number of active columns, not {columns}, "
                        f"so that the G1 and G2 one-unit groups can share the centre")
    if rows < 1:
        raise RuleError(f"the mirror array needs at least one row, not {rows}")
    counts = {group["bit"]: group["stages"] for group in groups}
    counts[INPUT] = input_units
    need = sum(counts.values())
    positions = [(row, column) for column in range(0, columns, 2) for row in range(rows)]
    if need > len(positions):
        raise RuleError(f"{need} units of one mirror do not fit {rows} rows of {columns // 2} columns")

    def offset(position):
        row, column = position
        return column - (columns - 1) / 2, row - (rows - 1) / 2

    # Small groups and input units on the positions nearest the centre
    order = sorted(positions, key=lambda position: (round(distance(offset(position)), 9), position))
    small = [key for key in counts if key == INPUT or counts[key] < LARGE_GROUP]
    large = [key for key in counts if key != INPUT and counts[key] >= LARGE_GROUP]
    centre_count = sum(counts[key] for key in small)
    assigned = {}
    cursor = 0
    for key in small:
        for position in order[cursor:cursor + counts[key]]:
            assigned[position] = key
        cursor += counts[key]
    _balance(assigned, list(order[:centre_count]), small, offset)

    # Large groups and the left-over dummies on the other positions
    rest = order[centre_count:]
    cursor = 0
    for key in sorted(large, key=lambda key: -counts[key]):
        for position in rest[cursor:cursor + counts[key]]:
            assigned[position] = key
        cursor += counts[key]
    for position in rest[cursor:]:
        assigned[position] = DUMMY
    _balance(assigned, rest, large, offset)

    # G2 at the point reflection of every G1 unit
    labels = [[DUMMY] * columns for _ in range(rows)]
    for (row, column), key in assigned.items():
        if key == DUMMY:
            continue
        labels[row][column] = ("G1", key)
        labels[rows - 1 - row][columns - 1 - column] = ("G2", key)
    return Placement(rows, columns, tuple(tuple(row) for row in labels))


def _balance(assigned, positions, keys, offset):
    """Swap labels between POSITIONS until the squared centroid distances of KEYS stop falling."""
    sums = {key: [0.0, 0.0, 0] for key in set(assigned[position] for position in positions)}
    for position in positions:
        x, y = offset(position)
        entry = sums[assigned[position]]
        entry[0] += x
        entry[1] += y
        entry[2] += 1

    def cost(key, entry):
        if key not in keys:
            return 0.0
        return (entry[0] ** 2 + entry[1] ** 2) / entry[2] ** 2

    improved = True
    while improved:
        improved = False
        for first_index, first in enumerate(positions):
            for second in positions[first_index + 1:]:
                one, other = assigned[first], assigned[second]
                if one == other:
                    continue
                (x1, y1), (x2, y2) = offset(first), offset(second)
                before = cost(one, sums[one]) + cost(other, sums[other])
                moved_one = [sums[one][0] - x1 + x2, sums[one][1] - y1 + y2, sums[one][2]]
                moved_other = [sums[other][0] - x2 + x1, sums[other][1] - y2 + y1, sums[other][2]]
                if cost(one, moved_one) + cost(other, moved_other) < before - 1e-12:
                    assigned[first], assigned[second] = other, one
                    sums[one], sums[other] = moved_one, moved_other
                    improved = True


def check_centroids(placement, groups, input_units, large_limit=LARGE_LIMIT):
    """Problems of a placement against the centroid rules, as a list of messages (empty when it holds)."""
    problems = []
    counts = group_labels(groups, input_units)
    for label, count in counts.items():
        members = placement.members(label)
        if len(members) != count:
            problems.append(f"{label[0]} {_name(label[1])} has {len(members)} units, not {count}")
            continue
        if not members:
            continue
        offset = distance(centroid(placement, label))
        limit = large_limit if label[1] != INPUT and count >= LARGE_GROUP else SMALL_LIMIT
        if offset > limit + 1e-9:
            problems.append(f"{label[0]} {_name(label[1])} centroid {offset:.3f} pitch from the centre, over {limit:g}")
    for key in [group["bit"] for group in groups if group["stages"] < LARGE_GROUP] + [INPUT]:
        pair = [("G1", key), ("G2", key)]
        if any(not placement.members(label) for label in pair):
            continue
        points = [centroid(placement, label) for label in pair]
        joint = distance(((points[0][0] + points[1][0]) / 2, (points[0][1] + points[1][1]) / 2))
        if joint > JOINT_LIMIT + 1e-9:
            problems.append(f"G1 and G2 {_name(key)} joint centroid {joint:.3f} pitch from the centre, over {JOINT_LIMIT:g}")
    return problems


def _name(key):
    return "input units" if key == INPUT else f"B{key}"


def choose(groups, input_units, pitch_x, pitch_y):
    """The near-square placement: the least rows for each even column count whose large groups reach
    PLACE_TARGET, taken where the array with its dummy ring fits the smallest square, then the fewest positions."""
    need = sum(group["stages"] for group in groups) + input_units
    best = None
    for columns in range(2, MAX_COLUMNS + 1, 2):
        least = math.ceil(need / (columns // 2))
        for rows in range(least, least + MAX_EXTRA_ROWS + 1):
            placement = place(groups, input_units, columns, rows)
            if not check_centroids(placement, groups, input_units, large_limit=PLACE_TARGET):
                side = max((columns + 2) * pitch_x, (rows + 2) * pitch_y)
                key = (round(side, 6), (columns + 2) * (rows + 2))
                if best is None or key < best[0]:
                    best = (key, placement)
                break
    if best is None:
        raise RuleError(f"no mirror array of up to {MAX_COLUMNS} columns places {need} units of each mirror "
                        f"with every large group within {PLACE_TARGET:g} pitch of the centre")
    return best[1]
