# ngspice tester of the trim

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


class Commands(unittest.TestCase):
    def alters(self, lines):
        return {line.split()[1]: line.split("=")[1].strip() for line in lines if line.startswith("alter v")}

    def test_setup_pauses_after_every_point(self):
        lines = ngspice.setup()
        self.assertIn("stop when v(solve) > -1", lines)
        self.assertIn("let level = @vsupply[dc]", lines)
        self.assertIn("let reversedp = -forcedp", lines)

    def test_code_pins(self):
        pins = self.alters(ngspice.commands(16, 7, "m.txt", 0))
        self.assertEqual([pins[f"vmod{bit}"] for bit in range(4, -1, -1)], ["level", "0", "0", "0", "0"])
        self.assertEqual([pins[f"vbias{bit}"] for bit in range(3, -1, -1)], ["0", "level", "level", "level"])

    def test_code_pins_other_order(self):
        pins = self.alters(ngspice.commands(1, 8, "m.txt", 0))
        self.assertEqual([pins[f"vmod{bit}"] for bit in range(4, -1, -1)], ["0", "0", "0", "0", "level"])
        self.assertEqual([pins[f"vbias{bit}"] for bit in range(3, -1, -1)], ["level", "0", "0", "0"])

    def test_states_in_order(self):
        lines = ngspice.commands(16, 7, "m.txt", 0)
        markers = [line for line in lines if line.startswith(('echo "roamod state', 'echo "roamod balance'))]
        self.assertEqual(markers, ['echo "roamod balance"', 'echo "roamod state high"',
                                   'echo "roamod balance"', 'echo "roamod state low"'])
        solves = [number for number, line in enumerate(lines) if line.startswith(("dc ", "resume"))]
        self.assertEqual(len(solves), 4)

    def test_forced_currents_before_each_point(self):
        lines = ngspice.commands(16, 7, "m.txt", 0)
        forced = [line.split("=")[1].strip() for line in lines if line.startswith("alter i.xdata.iforcep")]
        self.assertEqual(forced, ["0", "forcedp", "0", "reversedp"])
        forced = [line.split("=")[1].strip() for line in lines if line.startswith("alter i.xdata.iforcen")]
        self.assertEqual(forced, ["0", "forcedn", "0", "reversedn"])
        first_pin = min(number for number, line in enumerate(lines) if line.startswith("alter vmod"))
        self.assertLess(first_pin, lines.index('echo "roamod balance"'))

    def test_first_measurement_starts_the_sweep(self):
        lines = ngspice.commands(16, 7, "m.txt", 0)
        self.assertIn(f"dc vsolve 0 {4 * ngspice.MEASUREMENT_LIMIT} 1", lines)
        self.assertEqual(lines.count("resume"), 3)
        self.assertIn("let high_current_a = i(vlaser)[1]", lines)
        self.assertIn("let low_current_a = i(vlaser)[3]", lines)

    def test_later_measurement_resumes(self):
        lines = ngspice.commands(16, 7, "m.txt", 8)
        self.assertFalse([line for line in lines if line.startswith("dc ")])
        self.assertEqual(lines.count("resume"), 4)
        self.assertIn("let high_current_a = i(vlaser)[9]", lines)
        self.assertIn("let low_current_a = i(vlaser)[11]", lines)
        self.assertIn("let high_input_v = v(inp)[9] - v(inn)[9]", lines)
        self.assertIn("let mod_code = 16*(v(mod4)[9] gt v(vdd)[9]/2) + 8*(v(mod3)[9] gt v(vdd)[9]/2) + "
                      "4*(v(mod2)[9] gt v(vdd)[9]/2) + 2*(v(mod1)[9] gt v(vdd)[9]/2) + 1*(v(mod0)[9] gt v(vdd)[9]/2)",
                      lines)


class Log(unittest.TestCase):
    def test_normal(self):
        self.assertEqual(ngspice.read_log(log("normal"), 27), {"high": False, "low": False})

    def test_fallback_in_low_state(self):
        self.assertEqual(ngspice.read_log(log("fallback_low"), 27), {"high": False, "low": True})

    def test_fallback_in_high_state(self):
        self.assertEqual(ngspice.read_log(log("fallback_high"), 27), {"high": True, "low": False})

    def test_fallback_in_both(self):
        self.assertEqual(ngspice.read_log(log("fallback_both"), 27), {"high": True, "low": True})

    def test_wrong_temperature(self):
        with self.assertRaises(ngspice.TesterError) as caught:
            ngspice.read_log(log("hot"), 27)
        self.assertIn("ran at 85 C, not 27 C", str(caught.exception))
        self.assertEqual(ngspice.read_log(log("hot"), 85), {"high": False, "low": False})

    def test_error(self):
        with self.assertRaises(ngspice.TesterError) as caught:
            ngspice.read_log(log("error"), 27)
        self.assertIn("unknown subckt", str(caught.exception))

    def test_missing_state(self):
        with self.assertRaises(ngspice.TesterError) as caught:
            ngspice.read_log(log("no_low"), 27)
        self.assertIn("never reached the low state", str(caught.exception))


class PipeLog(unittest.TestCase):
    def test_normal(self):
        self.assertEqual(ngspice.read_log(log("pipe_normal"), 27, 4), {"high": False, "low": False})

    def test_fallback_in_low_state(self):
        self.assertEqual(ngspice.read_log(log("pipe_fallback_low"), 27, 4), {"high": False, "low": True})

    def test_fallback_on_the_way_to_the_low_state(self):
        self.assertEqual(ngspice.read_log(log("pipe_fallback_balance"), 27, 4), {"high": False, "low": True})

    def test_balanced_point_at_wrong_temperature(self):
        text = log("pipe_normal").replace("TEMP = 27.000000", "TEMP = 85.000000", 1)
        with self.assertRaises(ngspice.TesterError) as caught:
            ngspice.read_log(text, 27, 4)
        self.assertIn("the balanced point ran at 85 C, not 27 C", str(caught.exception))

    def test_points_behind(self):
        with self.assertRaises(ngspice.TesterError) as caught:
            ngspice.read_log(log("pipe_normal"), 27, 8)
        self.assertIn("the high state left 6 solved points, not 10", str(caught.exception))

    def test_points_ahead(self):
        with self.assertRaises(ngspice.TesterError) as caught:
            ngspice.read_log(log("pipe_normal"), 27, 0)
        self.assertIn("the high state left 6 solved points, not 2", str(caught.exception))

    def test_low_state_points(self):
        text = log("pipe_normal").replace("roamod points 8", "roamod points 9")
        with self.assertRaises(ngspice.TesterError) as caught:
            ngspice.read_log(text, 27, 4)
        self.assertIn("the low state left 9 solved points, not 8", str(caught.exception))

    def test_points_missing(self):
        text = "\n".join(line for line in log("pipe_normal").splitlines() if not line.startswith("roamod points"))
        with self.assertRaises(ngspice.TesterError) as caught:
            ngspice.read_log(text, 27, 4)
        self.assertIn("left no solved points", str(caught.exception))

    def test_echoed_commands_are_not_output(self):
        first = log("pipe_normal").splitlines()[1]
        self.assertRegex(first, r"^ngspice \d+ -> alter vmod4")
        text = log("pipe_normal").replace(first, first.replace("-> alter", "-> Error: alter"))
        self.assertEqual(ngspice.read_log(text, 27, 4), {"high": False, "low": False})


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
        # Only the sweep's first point is solved cold, and its fallback counts against the high state after it
        tester = self.make_tester(header="trim_standin_header_fallback.sp", temperature_c=27, supply_v=3.3)
        reading = measurement.read(tester.measure(16, 8))
        self.assertEqual((reading.high.fallback, reading.low.fallback), (True, False))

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
