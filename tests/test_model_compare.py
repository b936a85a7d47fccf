# Model comparison: levels, rise time and errors

import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import compare, pattern  # noqa: E402

CASES = ROOT / "tests" / "cases"
UI = 40e-12
START = 100e-12

# The two records are first-order responses to the bench's bits, so their 20-80% rise is tau ln 4.
# The fast one rises with 10 ps and falls with 16 ps, the slow one rises with 12 ps and falls with 10 ps.
FAST = {"one": 7.5e-3, "zero": 1.5e-3, "rise": 10e-12 * math.log(4)}
SLOW = {"one": 7.5e-3, "zero": 1.6e-3, "rise": 12e-12 * math.log(4)}
RECORDS = {"fast": dict(FAST, tau_rise=10e-12, tau_fall=16e-12, delay=20e-12),
           "slow": dict(SLOW, tau_rise=12e-12, tau_fall=10e-12, delay=30e-12),
           "inverted": dict(FAST, one=1.5e-3, zero=7.5e-3, tau_rise=10e-12, tau_fall=16e-12, delay=20e-12)}
FOLDER = tempfile.TemporaryDirectory()
STEP = 0.5e-12


def write_record(name):
    """A first-order response to the bench's bits, at the mid level until the first bit arrives."""
    shape = RECORDS[name]
    bits = pattern.piece()
    start = START + shape["delay"]
    level = (shape["one"] + shape["zero"]) / 2
    rows = ["time i_vcsel i_other"]
    for index in range(int((start + (len(bits) + 2) * UI) / STEP) + 1):
        time = index * STEP
        bit = int((time - start) // UI)
        if 0 <= bit < len(bits):
            target = shape["one"] if bits[bit] else shape["zero"]
            tau = shape["tau_rise"] if bits[bit] else shape["tau_fall"]
            level = target + (level - target) * math.exp(-STEP / tau)
        rows.append(f"{time:.6e} {level:.10e} 0.0e+00")
    path = Path(FOLDER.name) / f"model_record_{name}.dat"
    path.write_text("\n".join(rows) + "\n")
    return path


def measured(name):
    path = write_record(name) if name in RECORDS else CASES / f"model_record_{name}.dat"
    return compare.measure(compare.read_record(path), pattern.piece(), UI, START)


class KnownRecords(unittest.TestCase):
    def check(self, name, known):
        print(f"measuring the {name} record", flush=True)
        found = measured(name)
        self.assertAlmostEqual(found.one_a, known["one"], delta=1e-6)
        self.assertAlmostEqual(found.zero_a, known["zero"], delta=1e-6)
        self.assertAlmostEqual(found.modulation_a, known["one"] - known["zero"], delta=2e-6)
        self.assertAlmostEqual(found.rise_s, known["rise"], delta=0.01e-12)
        self.assertEqual(found.edges, 1)

    def test_fast_record(self):
        self.check("fast", FAST)

    def test_slow_record(self):
        # Its fall is faster than its rise, so a swapped edge would read 13.9 ps, not 16.6 ps
        self.check("slow", SLOW)

    def test_delay_follows_the_record(self):
        self.assertLess(measured("fast").delay_s, measured("slow").delay_s)


class Errors(unittest.TestCase):
    def test_model_faster(self):
        mod_error, rise_error = compare.compare(measured("fast"), measured("slow"))
        self.assertAlmostEqual(mod_error, 0.1 / 5.9 * 100, delta=0.01)
        self.assertAlmostEqual(rise_error, 2 / 12 * 100, delta=0.05)

    def test_model_slower(self):
        mod_error, rise_error = compare.compare(measured("slow"), measured("fast"))
        self.assertAlmostEqual(mod_error, 0.1 / 6.0 * 100, delta=0.01)
        self.assertAlmostEqual(rise_error, 2 / 10 * 100, delta=0.05)

    def test_same_record(self):
        self.assertEqual(compare.compare(measured("fast"), measured("fast")), (0.0, 0.0))

    def test_error_of_a_factor_of_two(self):
        self.assertAlmostEqual(compare.error_pct(2.0, 1.0), 100.0)
        self.assertAlmostEqual(compare.error_pct(0.5, 1.0), 50.0)

    def test_transistor_figure_not_positive(self):
        with self.assertRaises(compare.MeasurementError):
            compare.error_pct(1.0, 0.0)


class BadRecords(unittest.TestCase):
    def refused(self, name, phrase):
        print(f"refusing the {name} record", flush=True)
        with self.assertRaises(compare.MeasurementError) as caught:
            measured(name)
        self.assertIn(phrase, str(caught.exception))

    def test_missing(self):
        self.refused("absent", "is missing")

    def test_empty(self):
        self.refused("empty", "is empty")

    def test_no_current_column(self):
        self.refused("no_column", "lacks the column i_vcsel")

    def test_text_value(self):
        self.refused("text_value", "line 201 is not a row of numbers")

    def test_time_going_back(self):
        self.refused("backwards", "line 201 goes back in time")

    def test_short(self):
        self.refused("short", "not over the pattern")

    def test_inverted(self):
        self.refused("inverted", "is not above the zero level")


class Pattern(unittest.TestCase):
    def test_levels_need_settled_runs(self):
        record = compare.read_record(write_record("fast"))
        with self.assertRaisesRegex(compare.MeasurementError, "needs a run of 5 ones"):
            compare.measure(record, [1, 0] * 18, UI, START)

    def test_rise_needs_an_edge(self):
        record = compare.read_record(write_record("fast"))
        with self.assertRaisesRegex(compare.MeasurementError, "holds no rising edge"):
            compare.measure(record, pattern.piece()[:30], UI, START)
