#!/usr/bin/env python3
# Mismatch statistics of the long sample runs

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE_WHERE = re.compile(r"^(\w+) sample (\d+)$")


class StatisticsError(Exception):
    pass


def progress(text):
    print(f"mismatch_stats: {text}", file=sys.stderr, flush=True)


def read_rows(path):
    """Return the configuration's own sampled rows, each with its limits and its one corner."""
    path = Path(path)
    if not path.is_file():
        raise StatisticsError(f"{path} is missing")
    try:
        configuration = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StatisticsError(f"{path} can't be read: {error}") from None

    rows = []
    for spec in configuration.get("spec", []):
        if "samples" not in spec:
            continue
        name = spec.get("name", "?")
        corners = spec.get("corners", [])
        if len(corners) != 1:
            raise StatisticsError(f"row {name} of {path} names {len(corners)} corners, not one")
        if "min" not in spec or "max" not in spec:
            raise StatisticsError(f"row {name} of {path} needs both min and max to judge its worst sample")
        rows.append({"name": name, "figure": spec["figure"], "corner": corners[0], "min": float(spec["min"]),
                     "max": float(spec["max"]), "unit": spec.get("unit", "")})
    if not rows:
        raise StatisticsError(f"{path} has no row with samples")
    return rows


def read_values(paths):
    """Return {(row, corner): {sample: (value, unit)}} from signoff values.csv files."""
    values = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise StatisticsError(f"{path} is missing")
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
        if not lines or lines[0] != HEADER:
            raise StatisticsError(f"{path} does not start with the header {','.join(HEADER)}")

        for number, fields in enumerate(lines[1:], 2):
            if len(fields) != len(HEADER):
                raise StatisticsError(f"{path} line {number} has {len(fields)} fields, not {len(HEADER)}")
            row, where, text, unit, _ = fields
            match = SAMPLE_WHERE.match(where)
            if not match:
                continue
            try:
                value = float(text)
            except ValueError:
                raise StatisticsError(f"{path} line {number} has the value '{text}', not a number") from None
            if not math.isfinite(value):
                raise StatisticsError(f"{path} line {number} has the value '{text}'")
            samples = values.setdefault((row, match[1]), {})
            sample = int(match[2])
            if sample in samples:
                raise StatisticsError(f"{path} line {number} repeats sample {sample} of {row} at {match[1]}")
            samples[sample] = (value, unit)
    return values


def statistics(row, samples, count):
    """Return mean, sigma and the worst sample, the one nearest to either limit."""
    expected = set(range(1, count + 1))
    if set(samples) != expected:
        missing = sorted(expected - set(samples))
        extra = sorted(set(samples) - expected)
        raise StatisticsError(f"row {row['name']} at {row['corner']} has samples missing {missing} "
                              f"and extra {extra}, against 1 to {count}")
    units = {unit for _, unit in samples.values()}
    if units != {row["unit"]}:
        raise StatisticsError(f"row {row['name']} is in {', '.join(sorted(units))}, not {row['unit']}")

    numbers = [samples[sample][0] for sample in sorted(samples)]
    mean = sum(numbers) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in numbers) / (count - 1))

    # Take the least margin to either limit, so a low and a high outlier are judged alike
    worst = min(sorted(samples), key=lambda sample: min(samples[sample][0] - row["min"],
                                                        row["max"] - samples[sample][0]))
    return mean, sigma, worst, samples[worst][0]


def table(rows, values, count):
    """Return the list-table of every sampled row."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Corner", "     - Samples",
             "     - Mean", "     - Sigma", "     - Worst", "     - Worst sample", "     - Limit", "     - Unit"]
    for row in rows:
        samples = values.get((row["name"], row["corner"]))
        if not samples:
            raise StatisticsError(f"row {row['name']} has no sample at {row['corner']}")
        mean, sigma, worst, value = statistics(row, samples, count)
        progress(f"{row['name']} at {row['corner']}: mean {mean:.4f}, sigma {sigma:.4f}, "
                 f"worst {value:.4f} (sample {worst})")
        cells = [row["name"], row["corner"], str(count), f"{mean:.4f}", f"{sigma:.4f}", f"{value:.4f}",
                 str(worst), f"{row['min']:g} to {row['max']:g}", row["unit"]]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="mean, sigma and worst sample of the sampled rows")
    parser.add_argument("--config", required=True, help="configuration whose own rows have samples")
    parser.add_argument("--samples", required=True, type=int, help="samples each row must have")
    parser.add_argument("values", nargs="+", help="signoff spec/values.csv files")
    options = parser.parse_args(arguments)

    try:
        if options.samples < 2:
            raise StatisticsError(f"a sigma needs at least 2 samples, not {options.samples}")
        rows = read_rows(options.config)
        progress(f"{len(rows)} rows of {options.samples} samples from {len(options.values)} files")
        text = table(rows, read_values(options.values), options.samples)
    except StatisticsError as error:
        print(f"mismatch_stats: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
