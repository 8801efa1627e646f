"""Worst value of each row at each corner, from signoff's value tables"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]


class StudyError(Exception):
    """A reason that the table could not be made."""


def read_limits(path):
    """Each binding row's least and most value, None where the row has no such bound."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no limits file at {path}")
    rows = {}
    for spec in tomllib.loads(path.read_text()).get("spec", []):
        if not spec.get("stretch"):
            rows[spec["name"]] = (spec.get("min"), spec.get("max"))
    if not rows:
        raise StudyError(f"{path} has no binding row")
    return rows


def read_values(path):
    """Every (row, where, value) of one values.csv that signoff left."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no value table at {path}")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise StudyError(f"{path} does not start with the header {','.join(HEADER)}")
    found = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(HEADER):
            raise StudyError(f"{path} line {number} has {len(line)} fields, not {len(HEADER)}")
        try:
            found.append((line[0], line[1], float(line[2])))
        except ValueError:
            raise StudyError(f"{path} line {number}: {line[2]!r} is not a number") from None
    return found


def worst(values, least, most):
    """The value nearest its limit: the least for a lower bound, the greatest for an upper one,
    and the one of the smallest margin to either bound for a row with both."""
    if not values:
        raise StudyError("no value to take the worst of")
    if least is None and most is None:
        raise StudyError("a row without a bound has no worst value")

    def margin(value):
        margins = []
        if least is not None:
            margins.append(value - least)
        if most is not None:
            margins.append(most - value)
        return min(margins)
    return min(values, key=margin)


def table(limits, values, corners):
    """The worst value of every row at every corner that has one, as {row: {corner: value}}."""
    found = {}
    for row, where, value in values:
        if row not in limits:
            continue
        corner = where.split(",")[0].strip()
        if corner in corners:
            found.setdefault(row, {}).setdefault(corner, []).append(value)
    if not found:
        raise StudyError(f"no binding row has a value at {', '.join(corners)}")
    return {row: {corner: worst(values, *limits[row]) for corner, values in by_corner.items()}
            for row, by_corner in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst value of each row at each named corner")
    parser.add_argument("limits", help="the limits file, signoff/ota.limits.toml")
    parser.add_argument("tables", nargs="+", help="values.csv files that signoff run or signoff sim left")
    parser.add_argument("--corners", nargs="+", required=True, help="corners as signoff names them, such as 'ss_cold vdd=3.63'")
    args = parser.parse_args(argv)
    try:
        limits = read_limits(args.limits)
        values = [value for path in args.tables for value in read_values(path)]
        found = table(limits, values, args.corners)
    except StudyError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    print("row," + ",".join(args.corners))
    for row in limits:
        if row in found:
            print(row + "," + ",".join(f"{found[row][corner]:.4g}" if corner in found[row] else "" for corner in args.corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())
