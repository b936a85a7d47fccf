# Levels and rise time of a VCSEL current record

import dataclasses
import math
from pathlib import Path

REQUIRED = ("time", "i_vcsel")

# A run of this many bits is settled at its next-to-last bit
SETTLED_RUN = 5

# A rising edge is timed when at least this many zeros lead into at least this many ones
EDGE_RUN = 3


class MeasurementError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Record:
    path: Path
    times: list
    currents: list


@dataclasses.dataclass(frozen=True)
class Levels:
    one_a: float
    zero_a: float
    delay_s: float
    rise_s: float
    edges: int

    @property
    def modulation_a(self):
        return self.one_a - self.zero_a


def read_record(path):
    """Read a wrdata record with a line of column names, or raise MeasurementError."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: the record is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: the record can't be read ({error})") from None

    # Map the columns
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: the record is empty")
    names = lines[0].split()
    missing = [name for name in REQUIRED if name not in names]
    if missing:
        raise MeasurementError(f"{path}: line 1 lacks the column {', '.join(missing)} (columns: {' '.join(names)[:80]})")
    columns = [names.index(name) for name in REQUIRED]

    # Parse the rows
    times, currents = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}: line {number} holds {len(fields)} fields, not {len(names)}")
        try:
            time, current = (float(fields[column]) for column in columns)
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not a row of numbers: '{line.strip()[:60]}'") from None
        if not (math.isfinite(time) and math.isfinite(current)):
            raise MeasurementError(f"{path}: line {number} holds a value that is not finite")
        if times and time < times[-1]:
            raise MeasurementError(f"{path}: line {number} goes back in time ({time:.6g} s after {times[-1]:.6g} s)")
        times.append(time)
        currents.append(current)
    if len(times) < 2:
        raise MeasurementError(f"{path}: the record holds {len(times)} rows of data")
    return Record(path, times, currents)


def runs(bits):
    """(value, first bit, length) of every run of equal bits."""
    found = []
    first = 0
    for index in range(1, len(bits) + 1):
        if index == len(bits) or bits[index] != bits[first]:
            found.append((bits[first], first, index - first))
            first = index
    return found


def window_mean(record, start, stop):
    """Time average of the piecewise linear record between start and stop."""
    times, values = record.times, record.currents
    area = 0.0
    for index in range(len(times) - 1):
        t0, t1 = times[index], times[index + 1]
        if t1 <= start or t1 <= t0:
            continue
        if t0 >= stop:
            break
        slope = (values[index + 1] - values[index]) / (t1 - t0)
        a, b = max(t0, start), min(t1, stop)
        area += 0.5 * (2 * values[index] + slope * (a - t0 + b - t0)) * (b - a)
    return area / (stop - start)


def crossings(record, level, start, stop, rising):
    """Times at which the record crosses level in one direction between start and stop."""
    times, values = record.times, record.currents
    found = []
    for index in range(len(times) - 1):
        t0, t1 = times[index], times[index + 1]
        if t1 < start or t1 <= t0:
            continue
        if t0 > stop:
            break
        v0, v1 = values[index], values[index + 1]
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            time = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
            if start <= time <= stop:
                found.append(time)
    return found


def settled_bits(bits):
    """Next-to-last bits of the runs of at least SETTLED_RUN that a change of data closes, by value."""
    settled = {0: [], 1: []}
    for value, first, length in runs(bits):
        if length >= SETTLED_RUN and first + length < len(bits):
            settled[value].append(first + length - 2)
    return settled


def levels(record, ui, start, delay, settled):
    """Mean one and zero levels over the central 20% of the settled bits, delayed."""
    found = {}
    for value, indices in settled.items():
        means = [window_mean(record, start + delay + (k + 0.4) * ui, start + delay + (k + 0.6) * ui) for k in indices]
        found[value] = sum(means) / len(means)
    return found[1], found[0]


def find_delay(record, bits, ui, start, one, zero):
    """Mean delay from each settled run's closing bit boundary to the mid-level crossing after it."""
    middle = 0.5 * (one + zero)
    delays = []
    for value, first, length in runs(bits):
        if length < SETTLED_RUN or first + length >= len(bits):
            continue
        boundary = start + (first + length) * ui
        found = crossings(record, middle, boundary, boundary + 2 * ui, rising=value == 0)
        if not found:
            raise MeasurementError(f"{record.path}: the current does not cross its mid level of {middle * 1e3:.4g} mA "
                                   f"within 2 UI of the edge at bit {first + length}")
        delays.append(found[0] - boundary)
    return sum(delays) / len(delays)


def rise_time(record, bits, ui, start, delay, one, zero):
    """Mean 20-80% time of the rising edges from at least EDGE_RUN zeros into at least EDGE_RUN ones."""
    amplitude = one - zero
    rises = []
    for k in range(EDGE_RUN, len(bits) - EDGE_RUN + 1):
        if any(bits[k - EDGE_RUN:k]) or not all(bits[k:k + EDGE_RUN]):
            continue

        # Take the first 80% crossing after the edge, then the last 20% crossing before it
        edge = start + delay + k * ui
        upper = crossings(record, zero + 0.8 * amplitude, edge - 0.5 * ui, edge + EDGE_RUN * ui, rising=True)
        if not upper:
            raise MeasurementError(f"{record.path}: the rising edge at bit {k} never reaches 80% of the swing")
        lower = crossings(record, zero + 0.2 * amplitude, edge - ui, upper[0], rising=True)
        if not lower:
            raise MeasurementError(f"{record.path}: the rising edge at bit {k} does not start from below 20% of the swing")
        rises.append(upper[0] - lower[-1])
    if not rises:
        raise MeasurementError(f"the pattern holds no rising edge from {EDGE_RUN} zeros into {EDGE_RUN} ones")
    return sum(rises) / len(rises), len(rises)


def measure(record, bits, ui, start):
    """Levels, delay and rise time of a record driven by bits from start, one every ui."""
    settled = settled_bits(bits)
    if not settled[0] or not settled[1]:
        raise MeasurementError(f"the pattern needs a run of {SETTLED_RUN} ones and one of {SETTLED_RUN} zeros, "
                               f"each followed by the other value")
    stop = start + len(bits) * ui
    if record.times[0] > start or record.times[-1] < stop:
        raise MeasurementError(f"{record.path}: the record runs from {record.times[0]:.4g} s to {record.times[-1]:.4g} s, "
                               f"not over the pattern from {start:.4g} s to {stop:.4g} s")

    # Take rough levels without delay, since a settled bit's centre stays settled for most of a UI
    one, zero = levels(record, ui, start, 0.0, settled)
    if not one > zero:
        raise MeasurementError(f"{record.path}: the one level ({one * 1e3:.4g} mA) is not above "
                               f"the zero level ({zero * 1e3:.4g} mA)")

    # Align on the output, then measure again
    delay = find_delay(record, bits, ui, start, one, zero)
    one, zero = levels(record, ui, start, delay, settled)
    if not one > zero:
        raise MeasurementError(f"{record.path}: the one level ({one * 1e3:.4g} mA) is not above "
                               f"the zero level ({zero * 1e3:.4g} mA)")
    rise, edges = rise_time(record, bits, ui, start, delay, one, zero)
    return Levels(one_a=one, zero_a=zero, delay_s=delay, rise_s=rise, edges=edges)


def error_pct(model, transistors):
    """Distance of the model's figure from the transistors', in % of the transistors'."""
    if not transistors > 0:
        raise MeasurementError(f"the transistors' figure {transistors:.6g} is not positive")
    return abs(model - transistors) / transistors * 100


def compare(model, transistors):
    """(modulation error, rise-time error) in % of the transistors' figures."""
    return (error_pct(model.modulation_a, transistors.modulation_a),
            error_pct(model.rise_s, transistors.rise_s))
