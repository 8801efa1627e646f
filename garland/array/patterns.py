"""Array patterns and centroids"""

from dataclasses import dataclass

from garland.tech import GRID

DUMMY = "-"
NUMBERS = {2: "two", 4: "four"}


@dataclass
class Pattern:
    """Matched rows, top first, without their end dummies."""

    name: str
    rows: list
    centred: bool


def pair_counts(counts):
    return group_counts(counts, 2, "a matched pattern")


def group_counts(counts, number, words):
    """The group names in order, refusing another number of groups or a group without a unit."""
    names = sorted(counts)
    if len(names) != number:
        raise ValueError(f"{words} takes {NUMBERS[number]} groups, got {names}")
    for name in names:
        if counts[name] < 1:
            raise ValueError(f"group {name} has {counts[name]} units, at least one is needed")
    return names


def common_centroid(counts, rows=2):
    """Common-centroid rows for two groups of equal unit count: ABBA over BAAB, or ABBA in one row."""
    if rows not in (1, 2):
        raise ValueError(f"a common centroid is drawn in one or two rows, not {rows}")
    first, second = pair_counts(counts)
    share = 2 * rows
    if counts[first] != counts[second] or counts[first] % share:
        words = "two-row" if rows == 2 else "one-row"
        raise ValueError(f"a {words} common centroid needs equal counts divisible by {share}, got {counts}")
    quad = first + second + second + first
    flip = second + first + first + second
    repeat = counts[first] // share
    return Pattern("common centroid", [quad * repeat, flip * repeat][:rows], True)


def quad_centroid(counts):
    """Two-row common centroid of four groups of equal unit count: ABCDDCBA over CDABBADC.

    Each group holds two mirrored places in each row, so all four centroids meet at the array's
    centre, and A and D, which lie at the upper row's ends, lie in the lower row's middle.
    """
    names = group_counts(counts, 4, "a four-group common centroid")
    if len(set(counts.values())) != 1 or counts[names[0]] % 4:
        raise ValueError(f"a four-group common centroid needs equal counts divisible by 4, got {counts}")
    first, second, third, fourth = names
    upper = first + second + third + fourth + fourth + third + second + first
    lower = third + fourth + first + second + second + first + fourth + third
    repeat = counts[first] // 4
    return Pattern("common centroid", [upper * repeat, lower * repeat], True)


def pairs_side_by_side(counts):
    """Two pairs in two rows: A and B in common centroid on the left half, C and D on the right."""
    names = sorted(counts)
    if len(names) != 4:
        raise ValueError(f"two pairs side by side take four groups, got {names}")
    left = common_centroid({name: counts[name] for name in names[:2]})
    right = common_centroid({name: counts[name] for name in names[2:]})
    return Pattern("pairs side by side", [first + second for first, second in zip(left.rows, right.rows)], False)


def split_rows(counts, rows):
    """Each group's units in one row, refusing a count that the rows do not share evenly."""
    for name, count in counts.items():
        if count % rows:
            raise ValueError(f"group {name} has {count} units, which {rows} rows do not share evenly")
    return {name: count // rows for name, count in counts.items()}


def interdigitated(counts, rows=1):
    """Spread the smaller group evenly through the larger one, the same in every row.

    Each period holds one unit of the smaller group in the middle of its share of the larger
    one (1:4 gives BBABB), so the larger count must be a whole multiple of the smaller.
    """
    first, second = pair_counts(counts)
    per_row = split_rows(counts, rows)
    fewer, more = sorted((first, second), key=lambda name: (per_row[name], name))
    if per_row[more] % per_row[fewer]:
        raise ValueError(
            f"an interdigitated row can't spread {per_row[fewer]} units of {fewer} evenly among "
            f"{per_row[more]} of {more}: the larger count must be a whole multiple of the smaller"
        )
    share = per_row[more] // per_row[fewer]
    period = more * (share // 2) + fewer + more * (share - share // 2)
    return Pattern("interdigitated", [period * per_row[fewer]] * rows, False)


def side_by_side(counts, rows=1):
    """Place each group's units together, the first group on the left in every row."""
    first, second = pair_counts(counts)
    per_row = split_rows(counts, rows)
    return Pattern("side by side", [first * per_row[first] + second * per_row[second]] * rows, False)


def centroids(rows, pitch_x, pitch_y):
    """Centroid of each group in nm; rows are listed top first."""
    sums = {}
    for row_index, row in enumerate(rows):
        y = -row_index * pitch_y
        for column, name in enumerate(row):
            if name == DUMMY:
                continue
            x = column * pitch_x
            total = sums.setdefault(name, [0, 0, 0])
            total[0] += x
            total[1] += y
            total[2] += 1
    return {name: (sx / n, sy / n) for name, (sx, sy, n) in sums.items()}


def check_centroids(rows, pitch_x, pitch_y):
    """Refuse a pattern whose group centroids differ by more than one grid step."""
    if not rows or len({len(row) for row in rows}) != 1:
        raise ValueError(f"rows of a pattern must be non-empty and of equal length, got {rows}")
    found = centroids(rows, pitch_x, pitch_y)
    if len(found) < 2:
        raise ValueError(f"a matched pattern needs two groups, got {sorted(found)}")
    names = sorted(found)
    for name in names[1:]:
        dx = found[name][0] - found[names[0]][0]
        dy = found[name][1] - found[names[0]][1]
        if abs(dx) > GRID or abs(dy) > GRID:
            raise ValueError(
                f"pattern {' / '.join(rows)}: centroid of {name} is ({dx:.0f}, {dy:.0f}) nm from "
                f"that of {names[0]}, more than one {GRID} nm grid step"
            )
    return found
