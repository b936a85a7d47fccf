# Trim procedure on synthetic current tables

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim import measurement, procedure  # noqa: E402

CASES = ROOT / "tests" / "cases"


def read_table(name):
    lines = (CASES / f"trim_table_{name}.txt").read_text().splitlines()
    assert lines[0] == "roamod trim table", name
    fields = {}
    for line in lines[1:]:
        if line.strip() and not line.startswith("#"):
            key, value = (part.strip() for part in line.split("=", 1))
            fields[key] = value
    return fields


class TableTester:
    """Writes measurement files from a table: high state by BIAS, low state less the modulation by MOD."""

    def __init__(self, name, folder):
        table = read_table(name)
        self.modulation = [float(value) for value in table["modulation_ma"].split()]
        self.high = [float(value) for value in table["high_ma"].split()]
        assert len(self.modulation) == 32 and len(self.high) == 16, name
        self.inputs = {"high": float(table["high_input_mv"]), "low": float(table["low_input_mv"])}
        self.temperature_c = table["temperature_c"]
        self.supply_v = table["supply_v"]
        self.fallback = table["fallback"]
        self.folder = Path(folder)
        self.asked = []

    def measure(self, mod, bias):
        self.asked.append((mod, bias))
        currents = {"high": self.high[bias], "low": self.high[bias] - self.modulation[mod]}
        lines = ["roamod trim measurement", f"mod = {mod}", f"bias = {bias}",
                 f"temperature_c = {self.temperature_c}", f"supply_v = {self.supply_v}"]
        for state in ("high", "low"):
            lines += [f"{state}_current_a = {currents[state] / 1000:.10e}",
                      f"{state}_input_v = {self.inputs[state] / 1000:.6e}",
                      f"{state}_fallback = {'yes' if self.fallback == state else 'no'}"]
        path = self.folder / f"mod{mod:02d}_bias{bias:02d}.txt"
        path.write_text("\n".join(lines) + "\n")
        return path


class FixedTester:
    """Returns one file whatever it is asked for."""

    def __init__(self, path):
        self.path = path

    def measure(self, mod, bias):
        return self.path


class TableCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def trim(self, name):
        # The tables were written around targets of 6.0 and 1.5 mA
        self.tester = TableTester(name, self.folder.name)
        return procedure.Trim(self.tester, modulation_target_ma=6.0, low_target_ma=1.5).run()

    def refused(self, name, *phrases):
        with self.assertRaises(procedure.TrimError) as caught:
            self.trim(name)
        for phrase in phrases:
            self.assertIn(phrase, str(caught.exception))
        return str(caught.exception)


class FixedAnswer(TableCase):
    def test_lower_mod_bracket_farther(self):
        result = self.trim("mod_upper_bias_lower")
        self.assertEqual((result.mod_code, result.bias_code), (19, 7))
        self.assertAlmostEqual(result.modulation_ma, 6.03, places=6)
        self.assertAlmostEqual(result.high_ma, 7.50, places=6)
        self.assertAlmostEqual(result.low_ma, 1.47, places=6)
        self.assertEqual(result.notes, [])

    def test_lower_bias_bracket_farther(self):
        result = self.trim("mod_lower_bias_upper")
        self.assertEqual((result.mod_code, result.bias_code), (17, 9))
        self.assertAlmostEqual(result.modulation_ma, 5.98, places=6)
        self.assertAlmostEqual(result.low_ma, 1.55, places=6)

    def test_search_order(self):
        self.trim("mod_upper_bias_lower")
        self.assertEqual(self.tester.asked[:5], [(16, 8), (24, 8), (20, 8), (18, 8), (19, 8)])
        self.assertEqual(self.tester.asked[5:], [(19, 4), (19, 6), (19, 7)])

    def test_input_within_tolerance(self):
        result = self.trim("input_edge")
        self.assertEqual((result.mod_code, result.bias_code), (19, 7))

    def test_input_at_the_corners(self):
        result = self.trim("input_corners")
        self.assertEqual((result.mod_code, result.bias_code), (19, 7))

    def test_corner_input_held_at_the_corner(self):
        self.tester = TableTester("input_hot", self.folder.name)
        corner = procedure.Trim(self.tester, input_tolerance=procedure.CORNER_INPUT_TOLERANCE)
        reading = corner.measure(19, 7)
        self.assertAlmostEqual(reading.high.input_mv, 200.0, places=3)

    def test_target_out_of_range(self):
        result = self.trim("mod_short")
        self.assertEqual((result.mod_code, result.bias_code), (31, 0))
        self.assertEqual(len(result.notes), 2)
        self.assertIn("MOD 31 gives 5.900 mA, below the 6.0 mA target", result.notes[0])
        self.assertIn("BIAS 0 gives 2.400 mA, above the 1.5 mA target", result.notes[1])


class Search(unittest.TestCase):
    """The binary search against the nearest code found by measuring every code."""

    def search(self, values, target):
        asked = []

        def value(code):
            asked.append(code)
            return values[code]

        bits = len(values).bit_length() - 1
        chosen = procedure.Trim(None).search("MOD", bits, value, target, [])
        nearest = min(range(len(values)), key=lambda code: (abs(values[code] - target), code))
        self.assertEqual(values[chosen], values[nearest], f"target {target}")
        self.assertLessEqual(len(asked), bits + 1, f"target {target} took {asked}")
        return asked

    def test_linear_dac_every_target(self):
        values = [4.6 + 0.095 * code for code in range(32)]
        for target in (4.0, 4.6, 4.65, 5.0, 5.3525, 6.0, 7.1, 7.545, 8.0):
            self.search(values, target)

    def test_curved_dac(self):
        values = [2.0 + 6.0 * (code / 31) ** 3 for code in range(32)]
        for target in (2.01, 3.0, 6.0, 7.9):
            self.search(values, target)

    def test_step_in_the_dac(self):
        values = [0.0] * 31 + [10.0]
        self.search(values, 6.0)
        self.search(values, 4.0)

    def test_bias_order(self):
        values = [0.4 + 0.14 * code for code in range(16)]
        self.assertEqual(self.search(values, 1.5), [8, 4, 6, 7])


class BackwardsDac(TableCase):
    def test_mod(self):
        self.refused("mod_backwards", "MOD 1 gives 7.550 mA, less than the 7.650 mA of MOD 0", "must rise")

    def test_bias(self):
        self.refused("bias_backwards", "BIAS", "must rise")


class Refused(TableCase):
    def test_first_difference_under_3_ma(self):
        self.refused("weak_switch", "first difference is 2.900 mA at MOD 16 BIAS 8, under 3 mA")

    def test_input_reversed(self):
        self.refused("input_sign", "high-state input is -150.0 mV", "+150 mV")

    def test_input_small_in_low_state(self):
        self.refused("input_small_low", "low-state input is -80.0 mV", "-150 mV")

    def test_input_large_in_high_state(self):
        self.refused("input_large_high", "high-state input is 250.0 mV")

    def test_input_just_outside_tolerance(self):
        self.refused("input_outside", "high-state input is 185.0 mV", "within 20%")

    def test_corner_input_refused_at_trim(self):
        self.refused("input_hot", "high-state input is 200.0 mV", "within 20%")

    def test_input_half(self):
        self.refused("input_half", "high-state input is 75.0 mV")

    def test_fallback_low(self):
        self.refused("fallback_low", "low-state operating point fell back to a transient one")

    def test_fallback_high(self):
        self.refused("fallback_high", "high-state operating point fell back to a transient one")

    def test_wrong_temperature(self):
        self.refused("hot", "ran at 85 C, not 27 C")

    def test_wrong_supply(self):
        self.refused("low_supply", "ran at 3.135 V, not 3.3 V")


class BadMeasurement(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(measurement.MeasurementError) as caught:
            procedure.Trim(FixedTester(CASES / "trim_measurement_absent.txt")).run()
        self.assertIn("is missing", str(caught.exception))

    def test_garbled_file(self):
        with self.assertRaises(measurement.MeasurementError) as caught:
            procedure.Trim(FixedTester(CASES / "trim_measurement_truncated.txt")).run()
        self.assertIn("not 'name = value'", str(caught.exception))

    def test_other_codes(self):
        with self.assertRaises(procedure.TrimError) as caught:
            procedure.Trim(FixedTester(CASES / "trim_measurement_good.txt")).run()
        self.assertIn("holds MOD 21 BIAS 13, not the MOD 16 BIAS 8", str(caught.exception))


if __name__ == "__main__":
    unittest.main(verbosity=2)
