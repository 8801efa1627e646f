"""Scores of the OTA's metamodel"""

from dataclasses import dataclass

from garland.metamodel.inputs import FIGURES, NAMES

# Fewest ok rows that a fit or a score accepts in each set
LEAST_TRAINING = 60
LEAST_HELD_OUT = 20


@dataclass(frozen=True)
class Sets:
    """The ok rows of a sample table by set, and how many rows of each set failed."""

    training: list
    held_out: list
    failed_training: int
    failed_held_out: int


def split(rows):
    """The ok training and held-out rows, refusing a table with too few of either."""
    sets = {"train": [], "test": []}
    failed = {"train": 0, "test": 0}
    for row in rows:
        if row["set"] not in sets:
            raise ValueError(f"row {row.get('index')}: set {row['set']!r} is neither train nor test")
        if row["status"] == "ok":
            sets[row["set"]].append(row)
        else:
            failed[row["set"]] += 1
    for name, least in (("train", LEAST_TRAINING), ("test", LEAST_HELD_OUT)):
        if len(sets[name]) < least:
            raise ValueError(f"the table holds {len(sets[name])} ok {name} rows ({failed[name]} failed), "
                             f"and a fit needs {least}")
    return Sets(sets["train"], sets["test"], failed["train"], failed["test"])


def r_squared(actual, predicted):
    """One less the residual sum of squares over the total sum of squares about the mean of actual."""
    if len(actual) != len(predicted) or len(actual) < 2:
        raise ValueError(f"R-squared takes two lists of equal length, two or more; got {len(actual)} and {len(predicted)}")
    mean = sum(actual) / len(actual)
    total = sum((value - mean) ** 2 for value in actual)
    if total == 0:
        raise ValueError("R-squared is undefined where every actual value is the same")
    residual = sum((value - guess) ** 2 for value, guess in zip(actual, predicted))
    return 1 - residual / total


def straight_line(xs, ys):
    """Slope and intercept of the least-squares line through the points."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ValueError(f"a line takes two lists of equal length, two or more; got {len(xs)} and {len(ys)}")
    x_mean, y_mean = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - x_mean) ** 2 for x in xs)
    if spread == 0:
        raise ValueError("a line needs two different x values")
    slope = sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys)) / spread
    return slope, y_mean - slope * x_mean


def baseline(sets, figure, input_name="ibias_ua"):
    """Held-out R-squared of a straight line in one input alone, fitted on the training rows."""
    if figure not in FIGURES or input_name not in NAMES:
        raise ValueError(f"no figure {figure!r} or input {input_name!r}")
    slope, intercept = straight_line([row[input_name] for row in sets.training], [row[figure] for row in sets.training])
    guesses = [intercept + slope * row[input_name] for row in sets.held_out]
    return r_squared([row[figure] for row in sets.held_out], guesses)
