#!/usr/bin/env python3
"""Rows of two signoff runs of one bench compared, each within a tolerance stated beforehand."""

import argparse
import csv
import math
import sys


class CompareError(Exception):
    pass


def read_values(path):
    """Row name to value, from a run's spec/values.csv."""
    try:
        with open(path, newline="") as file:
            reader = csv.DictReader(file)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise CompareError(f"{path} has no row, where and value columns")
            values = {}
            for record in reader:
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise CompareError(f"{path}: row {record['row']} has the value {record['value']!r}") from None
                if not math.isfinite(value):
                    raise CompareError(f"{path}: row {record['row']} is not finite")
                if record["row"] in values:
                    raise CompareError(f"{path}: row {record['row']} appears twice")
                values[record["row"]] = value
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror}") from None
    return values


def read_tolerances(path):
    """Row name to the largest difference allowed, one 'row tolerance' a line; # starts a comment."""
    tolerances = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            if len(words) != 2:
                raise ValueError
            tolerance = float(words[1])
            if tolerance < 0 or not math.isfinite(tolerance):
                raise ValueError
        except ValueError:
            raise CompareError(f"{path}:{number}: not 'row tolerance': {line!r}") from None
        tolerances[words[0]] = tolerance
    if not tolerances:
        raise CompareError(f"{path} states no tolerance")
    return tolerances


def compare(reference, other, tolerances):
    """Lines of the comparison, and the rows whose difference is larger than their tolerance."""
    lines, outside = [], []
    for row, tolerance in tolerances.items():
        for name, values in (("reference", reference), ("other", other)):
            if row not in values:
                raise CompareError(f"the {name} run has no row {row}")
        difference = other[row] - reference[row]
        within = abs(difference) <= tolerance
        lines.append(f"{row}: {reference[row]:.6g} and {other[row]:.6g}, difference {difference:+.4g}, "
                     f"tolerance {tolerance:g}, {'within' if within else 'OUTSIDE'}")
        if not within:
            outside.append(row)
    return lines, outside


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="spec/values.csv of the reference run")
    parser.add_argument("other", help="spec/values.csv of the run to compare")
    parser.add_argument("tolerances", help="file of 'row tolerance' lines")
    args = parser.parse_args(argv)
    try:
        lines, outside = compare(read_values(args.reference), read_values(args.other), read_tolerances(args.tolerances))
    except CompareError as error:
        print(f"compare_rows: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"rows_outside = {len(outside)}")
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
