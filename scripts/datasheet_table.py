#!/usr/bin/env python3
# Datasheet table of electrical characteristics

import argparse
import csv
import sys
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]

VIEWS = {"roamod": "extracted core", "output_stage": "extracted", "tail_dac": "extracted"}

# configuration, row, parameter, condition, format, limits, and the view where it is not the configuration's
# The limits are the least and greatest value the row allows, as written in its configuration, and a note.
ROWS = [
    ("roamod", "eye_vertical", "Vertical eye opening, 25 Gb/s PRBS7", "nominal codes", "{:.1f}", ("60", None)),
    ("roamod", "eye_horizontal", "Horizontal eye opening, 25 Gb/s", "nominal codes", "{:.3f}", ("0.6", None)),
    ("roamod", "eye_amplitude", "Modulation amplitude in the eye", "nominal codes", "{:.2f}", ("5.4", "6.6")),
    ("roamod", "crossing", "Eye crossing, before trim", "8 mismatch samples a corner", "{:.1f}", ("45", "55")),
    ("roamod", "vce_max", "Largest V_CE of the 180 npn13G2", "25 Gb/s eye run", "{:.3f}", (None, "1.5")),
    ("roamod", "power", "Supply power", "typ, nominal codes", "{:.1f}", (None, "150")),
    ("roamod", "bandwidth", "Small-signal bandwidth, input to VCSEL current", "nominal codes", "{:.1f}",
     ("15", None)),
    ("roamod", "mod_untrimmed", "Modulation current before trim", "MOD 15 BIAS 8, 10 samples a corner",
     "{:.3f}", (None, None)),
    ("roamod", "mod_trimmed", "Modulation current after trim", "10 samples a corner", "{:.3f}", ("5.82", "6.18")),
    ("roamod", "low_trimmed", "Low-state current after trim", "10 samples a corner", "{:.3f}", ("1.35", "1.65")),
    ("roamod", "eye32_vertical", "Vertical eye opening, 32 Gb/s PRBS7", "typ, slow_cold, slow_hot", "{:.1f}",
     ("40", None, "stretch")),
    ("roamod", "return_loss", "Differential input return loss, 10 MHz to 15 GHz", "worst frequency", "{:.1f}",
     (None, "-10", "stretch")),
    ("roamod", "bias_loop_pm", "Phase margin of the bias loops", "MOD 0 and MOD 31", "{:.1f}", ("60", None)),
    ("roamod", "mod_dnl", "MOD DAC DNL", "every code", "{:.3f}", (None, "0.5")),
    ("roamod", "bias_dnl", "BIAS DAC DNL", "every code", "{:.3f}", (None, "0.5")),
    ("roamod", "cascode_headroom", "Output cascode V_CE", "MOD 15 and 31, both states", "{:.3f}",
     ("0.45", None)),
    ("roamod", "switch_headroom", "Conducting switch V_CE", "MOD 15 and 31, both states", "{:.3f}",
     ("0.40", None)),
    ("roamod", "tail_headroom", "V_CE of every current-setting npn13G2",
     "MOD 0 and 31 with BIAS 0 and 15 but MOD 31 BIAS 0, and nominal codes, both states", "{:.3f}",
     ("0.40", None)),
    ("roamod", "dummy_tracking", "Dummy against anode at equal current", "MOD 15 and 31, both states", "{:.3f}",
     (None, "0.1", "out of reach")),
    ("roamod", "startup", "Settled error after a 1 us supply ramp", "VCSEL and supply current", "{:.4f}",
     (None, "0.1")),
    ("roamod", "model_mod", "Model against transistors, modulation current", "short PRBS7 record", "{:.2f}",
     (None, "10"), "model and extracted core"),
    ("roamod", "model_rise", "Model against transistors, 20 to 80% rise time", "short PRBS7 record", "{:.2f}",
     (None, "10"), "model and extracted core"),
    ("output_stage", "stage_bandwidth", "Output stage bandwidth, block alone", "switch bases to VCSEL current",
     "{:.1f}", ("15", None)),
    ("tail_dac", "tail_nominal", "Tail current at MOD 15, block alone", "", "{:.3f}", ("5.1", "7.2")),
]


class TableError(Exception):
    pass


def read_values(path):
    """Return {row: [(where, value, unit)]} from a signoff values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path} does not start with the header {','.join(HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER):
            raise TableError(f"{path} line {number} has {len(fields)} fields, not {len(HEADER)}")
        row, where, value, unit, _ = fields
        try:
            number_value = float(value)
        except ValueError:
            raise TableError(f"{path} line {number} has the value '{value}', not a number") from None
        values.setdefault(row, []).append((where, number_value, unit))
    return values


def read_pending(path):
    """Return the rows that signoff/pending lists as not met or not built."""
    rows = set()
    for line in Path(path).read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            rows.add((parts[0], parts[2]))
    return rows


def summary(entries):
    """Return the least, typical and greatest figure, each with where it was taken."""
    least = min(entries, key=lambda entry: entry[1])
    greatest = max(entries, key=lambda entry: entry[1])
    typical = [entry for entry in entries if entry[0] == "typ"]
    return least, typical[0] if typical else None, greatest


def limit_text(limits):
    """Return a row's limits as words, such as at least 0.40 or 45 to 55."""
    least, greatest, *note = limits
    if least is not None and greatest is not None:
        text = f"{least} to {greatest}"
    elif least is not None:
        text = f"at least {least}"
    elif greatest is not None:
        text = f"at most {greatest}"
    else:
        text = "printed only"
    return f"{text} ({note[0]})" if note else text


def margin(least, greatest, limits):
    """Return the distance from the worst figure to its nearest limit, and that limit, or None.

    The distance is positive inside the limits and negative outside them.
    """
    low, high = limits[:2]
    distances = []
    if low is not None:
        distances.append((least - float(low), float(low)))
    if high is not None:
        distances.append((float(high) - greatest, float(high)))
    if not distances:
        return None
    return min(distances, key=lambda distance: distance[0])


def margin_text(entries, limits, number):
    """Return the margin cell of a row's figures, in the row's unit and as a share of the limit."""
    if not entries:
        return "not run"
    least, _, greatest = summary(entries)
    found = margin(least[1], greatest[1], limits)
    if found is None:
        return "no limit"
    distance, limit = found
    text = number.replace("{:", "{:+").format(distance)
    if limit == 0:
        return text
    return f"{text} ({distance / abs(limit):+.1%})"


def table(configurations, pending, run):
    """The list-table text of every row, or raise TableError for a row with no figure."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 24 20 9 9 9 6 12 12 10 6", "",
             "   * - Parameter", "     - Condition", "     - Min", "     - Typ", "     - Max", "     - Unit",
             "     - Limit", "     - Margin", "     - View", "     - Run"]
    for configuration, row, parameter, condition, number, limits, *view in ROWS:
        entries = configurations.get(configuration, {}).get(row)
        if not entries:
            if (configuration, row) not in pending:
                raise TableError(f"row {row} of {configuration} has no figure and is not pending")
            cells = ["not measured", "", "", "", limit_text(limits), margin_text(entries, limits, number),
                     "pending", ""]
        else:
            least, typical, greatest = summary(entries)
            cells = [f"{number.format(least[1])} ({least[0]})", number.format(typical[1]) if typical else "",
                     f"{number.format(greatest[1])} ({greatest[0]})", least[2], limit_text(limits),
                     margin_text(entries, limits, number), (view or [VIEWS[configuration]])[0], run]
        lines += [f"   * - {parameter}", f"     - {condition}"] + [f"     - {cell}".rstrip() for cell in cells]
    return "\n".join(lines) + "\n"


CORNERS = ["typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
TRIM_ROWS = [("mod_untrimmed", "Modulation before trim (mA)"), ("mod_trimmed", "Modulation after trim (mA)"),
             ("low_trimmed", "Low state after trim (mA)")]


def trim_table(configurations, run):
    """The list-table text of the trim rows' spread at each corner, or raise TableError."""
    values = configurations["roamod"]
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 16 24 24 24 12", "", "   * - Corner"]
    lines += [f"     - {title}" for _, title in TRIM_ROWS] + ["     - Run"]
    for corner in CORNERS:
        lines.append(f"   * - {corner}")
        for row, _ in TRIM_ROWS:
            figures = [value for where, value, _ in values.get(row, []) if where.split(" sample ")[0] == corner]
            if not figures:
                raise TableError(f"row {row} has no figure at {corner}")
            lines.append(f"     - {min(figures):.3f} to {max(figures):.3f} ({len(figures)} samples)")
        lines.append(f"     - {run}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's table of electrical characteristics.")
    parser.add_argument("--run", required=True, help="name of the run that made the figures, such as R8")
    parser.add_argument("--signoff", default="build/signoff", help="folder of the signoff runs")
    parser.add_argument("--pending", default="signoff/pending", help="the pending list")
    parser.add_argument("--part", choices=["characteristics", "trim"], default="characteristics",
                        help="the table of every row, or the trim rows by corner")
    arguments = parser.parse_args(argv)

    try:
        configurations = {name: read_values(Path(arguments.signoff) / name / "spec" / "values.csv")
                          for name in VIEWS}
        if arguments.part == "trim":
            text = trim_table(configurations, arguments.run)
        else:
            text = table(configurations, read_pending(arguments.pending), arguments.run)
    except (TableError, OSError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    print(f".. generated by python3 scripts/datasheet_table.py --run {arguments.run} --part {arguments.part}, "
          f"do not edit\n")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
