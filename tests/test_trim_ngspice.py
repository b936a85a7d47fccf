# ngspice tester of the trim

import re
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim import measurement, ngspice, procedure  # noqa: E402

CASES = ROOT / "tests" / "cases"


def log(name):
    return (CASES / f"trim_log_{name}.txt").read_text()


class Deck(unittest.TestCase):
    def setUp(self):
        self.plain = ngspice.deck("/h.sp", "/n.sp", "/d.sp", "/f.sp").splitlines()
        self.held = ngspice.deck("/h.sp", "/n.sp", "/d.sp", "/f.sp", temperature_c=27, supply_v=3.3,
                                 label="corner").splitlines()

    def test_title_then_header(self):
        self.assertEqual(self.plain[0], "roamod trim tester")
        self.assertEqual(self.held[0], "roamod corner tester")
        self.assertEqual(self.plain[1], ".include /h.sp")

    def test_include_order(self):
        includes = [line for line in self.held if line.startswith(".include")]
        self.assertEqual(includes, [".include /h.sp", ".include /n.sp", ".include /d.sp", ".include /f.sp"])

    def test_conditions_follow_the_header(self):
        self.assertEqual(self.held[1:4], [".include /h.sp", ".temp 27", ".param vdd=3.3"])
        self.assertFalse([line for line in self.plain if line.startswith((".temp", ".param vdd"))])

    def test_data_and_sweep_source(self):
        self.assertIn("xdata inp inn tester", self.plain)
        self.assertIn("vsolve solve 0 0", self.plain)
        self.assertFalse([line for line in self.plain if line.startswith((".control", ".param modcode"))])
        self.assertEqual(self.plain[-1], ".end")


class Schedule(unittest.TestCase):
    def test_levels(self):
        self.assertEqual(ngspice.levels(16, 7), {"mod4": 1, "mod3": 0, "mod2": 0, "mod1": 0, "mod0": 0,
                                                 "bias3": 0, "bias2": 1, "bias1": 1, "bias0": 1})
        self.assertEqual(ngspice.levels(1, 8), {"mod4": 0, "mod3": 0, "mod2": 0, "mod1": 0, "mod0": 1,
                                                "bias3": 1, "bias2": 0, "bias1": 0, "bias0": 0})

    def test_first_measurement_holds_its_codes(self):
        switches, ramp_start, states_start = ngspice.schedule(None, (16, 8))
        self.assertEqual(set(switches.values()), {0})
        self.assertEqual((ramp_start, states_start), (ngspice.OPENING, ngspice.OPENING))

    def test_mod_rises_before_it_falls(self):
        switches, ramp_start, states_start = ngspice.schedule((16, 8), (8, 8))
        self.assertEqual((switches["mod3"], switches["mod4"]), (4, 6))
        self.assertEqual((ramp_start, states_start), (8, 8))

    def test_bias_falls_one_at_a_time_then_ramps(self):
        switches, ramp_start, states_start = ngspice.schedule((14, 6), (14, 5))
        self.assertEqual(switches["bias1"], 4)
        self.assertEqual(ramp_start, 6)
        self.assertEqual(states_start, 6 + 2 * len(ngspice.RAMP))
        switches, ramp_start, states_start = ngspice.schedule((14, 7), (14, 8))
        self.assertEqual([switches[f"bias{bit}"] for bit in (2, 1, 0)], [4, 6, 8])
        self.assertEqual(ramp_start, 10)

    def test_no_ramp_without_a_rising_bias_pin(self):
        self.assertEqual(ngspice.schedule((14, 12), (14, 4))[1:], (6, 6))
        self.assertEqual(ngspice.schedule((13, 8), (14, 4))[1:], (10, 10 + 2 * len(ngspice.RAMP)))

    def test_table_steps_at_whole_numbers(self):
        self.assertEqual(ngspice.table("x", [0, 0.5, -1]), "(x < 0.5 ? 0 : (x < 1.5 ? 0.5 : -1))")

    def test_every_level_is_solved_twice(self):
        for first, second in zip(ngspice.STATES[::2], ngspice.STATES[1::2]):
            self.assertEqual(first, second)
        self.assertEqual(ngspice.STATES[ngspice.HIGH_POINT], 1)
        self.assertEqual(ngspice.STATES[ngspice.LOW_POINT], -1)
        self.assertEqual(max(abs(b - a) for a, b in zip(ngspice.STATES, ngspice.STATES[1:])), 0.5)


class Sources(unittest.TestCase):
    def setUp(self):
        self.lines = ngspice.schedule_sources()

    def test_pins_and_forced_currents_are_driven(self):
        drives = [line.split()[0] for line in self.lines if line.startswith("b")]
        self.assertEqual(drives, ["bforcep", "bforcen"] + [f"bdrive{pin}" for pin in ngspice.MOD_PINS + ngspice.BIAS_PINS])

    def test_expressions_read_only_independent_sources(self):
        sources = {line.split()[1] for line in self.lines if line.startswith("v")} | {"solve"}
        for line in self.lines:
            if line.startswith("b"):
                read = set(re.findall(r"v\((\w+)\)", line))
                self.assertLessEqual(read, sources, line.split()[0])


class Commands(unittest.TestCase):
    def alters(self, lines):
        return {line.split()[1]: line.split("=")[1].strip() for line in lines if line.startswith("alter v")}

    def test_setup_hands_the_pins_to_the_schedule(self):
        lines = ngspice.setup()
        for pin in ngspice.MOD_PINS + ngspice.BIAS_PINS:
            self.assertIn(f"alter v{pin} dc = 0", lines)
        self.assertIn("alter vforcingp dc = forcedp", lines)
        self.assertIn("alter i.xdata.iforcep dc = 0", lines)
        self.assertLess(lines.index("let forcedp = @i.xdata.iforcep[dc]"), lines.index("alter i.xdata.iforcep dc = 0"))

    def test_first_measurement_starts_the_sweep(self):
        lines, count = ngspice.commands(16, 7, "m.txt", 0)
        self.assertEqual(count, ngspice.OPENING + len(ngspice.STATES))
        self.assertIn(f"dc vsolve 0 {ngspice.POINT_LIMIT * ngspice.MEASUREMENT_LIMIT} 1", lines)
        self.assertNotIn("resume", lines)
        self.assertIn(f"stop when v(solve) > {count - 1.5:g}", lines)
        pins = self.alters(lines)
        self.assertEqual([pins[f"vb{pin}"] for pin in ngspice.MOD_PINS], ["1", "0", "0", "0", "0"])
        self.assertEqual([pins[f"va{pin}"] for pin in ngspice.BIAS_PINS], ["0", "1", "1", "1"])
        self.assertIn("let high_current_a = i(vlaser)[9]", lines)
        self.assertIn("let low_current_a = i(vlaser)[17]", lines)

    def test_later_measurement_alters_the_set_not_in_use(self):
        lines, count = ngspice.commands(1, 8, "m.txt", 18, last=(16, 7), parity=1)
        pins = self.alters(lines)
        self.assertEqual([pins[f"va{pin}"] for pin in ngspice.MOD_PINS], ["0", "0", "0", "0", "1"])
        self.assertEqual([pins[f"va{pin}"] for pin in ngspice.BIAS_PINS], ["1", "0", "0", "0"])
        self.assertFalse([name for name in pins if name.startswith("vb")])
        self.assertEqual(pins["vparity"], "1")
        self.assertEqual(pins["vfirst"], "18")

    def test_later_measurement_resumes(self):
        lines, count = ngspice.commands(1, 8, "m.txt", 18, last=(16, 7), parity=1)
        states_start = ngspice.schedule((16, 7), (1, 8))[2]
        self.assertEqual(count, states_start + len(ngspice.STATES))
        self.assertIn("resume", lines)
        self.assertFalse([line for line in lines if line.startswith("dc ")])
        self.assertIn(f"stop when v(solve) > {18 + count - 1.5:g}", lines)
        high, low = 18 + states_start + 5, 18 + states_start + 13
        self.assertIn(f"let high_current_a = i(vlaser)[{high}]", lines)
        self.assertIn(f"let low_current_a = i(vlaser)[{low}]", lines)
        self.assertIn(f"let high_input_v = v(inp)[{high}] - v(inn)[{high}]", lines)
        self.assertIn(f"let low_input_v = v(inp)[{low}] - v(inn)[{low}]", lines)
        self.assertIn(f"let mod_code = 16*(v(mod4)[{high}] gt v(vdd)[{high}]/2) + 8*(v(mod3)[{high}] gt v(vdd)[{high}]/2) + "
                      f"4*(v(mod2)[{high}] gt v(vdd)[{high}]/2) + 2*(v(mod1)[{high}] gt v(vdd)[{high}]/2) + "
                      f"1*(v(mod0)[{high}] gt v(vdd)[{high}]/2)", lines)


class Log(unittest.TestCase):
    def test_normal(self):
        self.assertIs(ngspice.read_log(log("sweep"), 85, 56), False)

    def test_fallback(self):
        self.assertIs(ngspice.read_log(log("sweep_fallback"), 85, 56), True)

    def test_fallback_before_the_sweep(self):
        text = "Note: Transient op started\n" + log("sweep")
        with self.assertRaises(ngspice.TesterError) as caught:
            ngspice.read_log(text, 85, 56)
        self.assertIn("before the sweep", str(caught.exception))

    def test_wrong_temperature(self):
        text = log("sweep").replace("TEMP = 85.000000", "TEMP = 27.000000")
        with self.assertRaises(ngspice.TesterError) as caught:
            ngspice.read_log(text, 85, 56)
        self.assertIn("ran at 27 C, not 85 C", str(caught.exception))
        self.assertIs(ngspice.read_log(text, 27, 56), False)

    def test_error(self):
        with self.assertRaises(ngspice.TesterError) as caught:
            ngspice.read_log(log("error"), 27)
        self.assertIn("unknown subckt", str(caught.exception))

    def test_points_behind_and_ahead(self):
        for expected in (55, 57):
            with self.assertRaises(ngspice.TesterError) as caught:
                ngspice.read_log(log("sweep"), 85, expected)
            self.assertIn(f"the sweep left 56 solved points, not {expected}", str(caught.exception))

    def test_points_missing(self):
        text = "\n".join(line for line in log("sweep").splitlines() if not line.startswith("roamod points"))
        with self.assertRaises(ngspice.TesterError) as caught:
            ngspice.read_log(text, 85, 56)
        self.assertIn("never finished the sweep", str(caught.exception))

    def test_no_temperature(self):
        text = "\n".join(line for line in log("sweep").splitlines() if "Doing analysis" not in line)
        with self.assertRaises(ngspice.TesterError) as caught:
            ngspice.read_log(text, 85, 56)
        self.assertIn("no analysis temperature", str(caught.exception))

    def test_echoed_commands_are_not_output(self):
        first = log("sweep").splitlines()[1]
        self.assertRegex(first, r"^ngspice \d+ -> alter vbmod4")
        text = log("sweep").replace(first, first.replace("-> alter", "-> Error: alter"))
        self.assertIs(ngspice.read_log(text, 85, 56), False)


class StandIn(unittest.TestCase):
    """The real fixture around a behavioural driver whose currents are known at every condition."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def make_tester(self, header="trim_standin_header.sp", driver="trim_standin_driver.sp", **conditions):
        tester = ngspice.NgspiceTester(self.folder.name, CASES / header, CASES / "trim_standin_cells.sp",
                                       root=ROOT, driver=CASES / driver, **conditions)
        self.addCleanup(tester.close)
        return tester

    @staticmethod
    def expected(mod, bias, temperature_c, supply_v):
        high = (6.44 + 0.14 * bias) * (1 + 0.001 * (temperature_c - 27))
        modulation = (4.36 + 0.1 * mod) * (1 + 0.002 * (temperature_c - 27)) * (1 + 0.1 * (supply_v - 3.3))
        return high, high - modulation

    def test_trim_overrides_the_corner(self):
        tester = self.make_tester(temperature_c=27, supply_v=3.3, override=True)
        result = procedure.Trim(tester).run()
        self.assertEqual((result.mod_code, result.bias_code), (17, 8))
        self.assertAlmostEqual(result.modulation_ma, 6.06, places=4)
        self.assertAlmostEqual(result.low_ma, 1.50, places=4)

    def test_one_process_for_the_whole_trim(self):
        tester = self.make_tester(temperature_c=27, supply_v=3.3, override=True)
        result = procedure.Trim(tester).run()
        self.assertEqual(tester.starts, 1)
        self.assertEqual(tester.measurements, result.measurements)
        self.assertEqual(tester.log_path.read_text().count("Circuit: roamod trim tester"), 1)

    def test_corner_conditions(self):
        reading = measurement.read(self.make_tester(temperature_c=85, supply_v=3.135).measure(16, 7))
        high, low = self.expected(16, 7, 85, 3.135)
        self.assertEqual((reading.mod, reading.bias), (16, 7))
        self.assertEqual((reading.temperature_c, reading.supply_v), (85, 3.135))
        self.assertAlmostEqual(reading.high.current_ma, high, places=4)
        self.assertAlmostEqual(reading.low.current_ma, low, places=4)
        self.assertAlmostEqual(reading.high.input_mv, 150, places=6)
        self.assertAlmostEqual(reading.low.input_mv, -150, places=6)
        self.assertEqual((reading.high.fallback, reading.low.fallback), (False, False))

    def test_each_measurement_follows_its_own_codes(self):
        tester = self.make_tester(temperature_c=85, supply_v=3.135)
        for mod, bias in ((31, 15), (0, 0), (1, 8), (16, 7)):
            reading = measurement.read(tester.measure(mod, bias))
            high, low = self.expected(mod, bias, 85, 3.135)
            self.assertEqual((reading.mod, reading.bias), (mod, bias))
            self.assertAlmostEqual(reading.high.current_ma, high, places=4)
            self.assertAlmostEqual(reading.low.current_ma, low, places=4)
        self.assertEqual(tester.starts, 1)

    def test_header_temperature_not_overridden(self):
        with self.assertRaises(ngspice.TesterError) as caught:
            self.make_tester(temperature_c=27, supply_v=3.3).measure(16, 7)
        self.assertIn("ran at 85 C, not 27 C", str(caught.exception))

    def test_fallback_is_recorded(self):
        # Only the sweep's first point is solved cold, and a fallback marks both states of its measurement
        tester = self.make_tester(header="trim_standin_header_fallback.sp", temperature_c=27, supply_v=3.3)
        reading = measurement.read(tester.measure(16, 8))
        self.assertEqual((reading.high.fallback, reading.low.fallback), (True, True))
        reading = measurement.read(tester.measure(17, 8))
        self.assertEqual((reading.high.fallback, reading.low.fallback), (False, False))

    def test_fallback_refuses_the_part(self):
        tester = self.make_tester(header="trim_standin_header_fallback.sp", temperature_c=27, supply_v=3.3)
        with self.assertRaises(procedure.TrimError) as caught:
            procedure.Trim(tester).run()
        self.assertIn("high-state operating point fell back to a transient one", str(caught.exception))

    def test_failed_simulation(self):
        tester = self.make_tester(driver="trim_standin_broken_driver.sp", temperature_c=27, supply_v=3.3, override=True)
        with self.assertRaises(ngspice.TesterError) as caught:
            tester.measure(16, 8)
        self.assertIn("unknown subckt", str(caught.exception))
        self.assertIn("while loading the circuit", str(caught.exception))

    def test_missing_header(self):
        with self.assertRaises(ngspice.TesterError) as caught:
            self.make_tester(header="trim_standin_header_absent.sp", temperature_c=27, supply_v=3.3)
        self.assertIn("trim_standin_header_absent.sp is missing", str(caught.exception))

    def test_measurement_limit(self):
        tester = self.make_tester(temperature_c=27, supply_v=3.3, override=True)
        with mock.patch.object(ngspice, "MEASUREMENT_LIMIT", 2):
            tester.measure(16, 8)
            tester.measure(17, 8)
            with self.assertRaises(ngspice.TesterError) as caught:
                tester.measure(18, 8)
        self.assertIn("more than 2 measurements", str(caught.exception))


class BrokenSimulator(unittest.TestCase):
    """Stand-in simulators that die, flood their output or can't be found."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def make_tester(self, simulator):
        tester = ngspice.NgspiceTester(self.folder.name, CASES / "trim_standin_header.sp",
                                       CASES / "trim_standin_cells.sp", temperature_c=27, supply_v=3.3, root=ROOT,
                                       driver=CASES / "trim_standin_driver.sp", simulator=simulator)
        self.addCleanup(tester.close)
        return tester

    def fake(self, mode):
        return (sys.executable, str(CASES / "trim_fake_ngspice.py"), mode)

    def test_dies(self):
        tester = self.make_tester(self.fake("dies"))
        with self.assertRaises(ngspice.TesterError) as caught:
            tester.measure(16, 8)
        self.assertIn("ngspice ended with exit code 3 while measuring MOD 16 BIAS 8", str(caught.exception))

    def test_no_measurement_after_a_failure(self):
        tester = self.make_tester(self.fake("dies"))
        with self.assertRaises(ngspice.TesterError):
            tester.measure(16, 8)
        with self.assertRaises(ngspice.TesterError) as caught:
            tester.measure(24, 8)
        self.assertIn("the trim tester stopped after an earlier failure (ngspice ended with exit code 3",
                      str(caught.exception))
        self.assertEqual(tester.starts, 1)

    def test_floods(self):
        tester = self.make_tester(self.fake("floods"))
        with self.assertRaises(ngspice.TesterError) as caught:
            tester.measure(16, 8)
        self.assertIn(f"printed {ngspice.LINE_LIMIT} lines without finishing measuring MOD 16 BIAS 8",
                      str(caught.exception))

    def test_not_found(self):
        tester = self.make_tester(("roamod_no_such_simulator",))
        with self.assertRaises(ngspice.TesterError) as caught:
            tester.measure(16, 8)
        self.assertIn("ngspice ended with exit code 127 while loading the circuit", str(caught.exception))


if __name__ == "__main__":
    unittest.main(verbosity=2)
