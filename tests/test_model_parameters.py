# Model parameters from block results

import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, parameters, pattern  # noqa: E402

CASES = ROOT / "tests" / "cases"
OMEGA = 2 * math.pi * blocks.CAPACITANCE_HZ

# Block results of a stage with R_e/2 = 33 ohm, 1/g_m = 17 ohm, 2C_e = 1 pF and alpha = 0.995
TAIL = {"dac_a": 5.9e-3, "replica_a": 0.3e-3, "shunt_a": 6.1e-3, "dummy_a": 0.1e-3}
STAGE = {"tail_a": 6.2e-3, "collectors_a": 6.169e-3, "emitter_drop_v": 0.1023, "gm_low_s": 0.02,
         "emitter_ratio_real": 0.995 / 33, "emitter_ratio_imag": 0.995 * OMEGA * 1e-12,
         "collector_admittance_imag": 1.5e-4}
ANODE = {"low_a": 7.78e-3, "high_a": 7.6e-3, "low_admittance_imag": 5.9e-4, "high_admittance_imag": 6.3e-4}
FRONT = {"term_v": 2.1, "pin_v": 0.15, "balanced_v": 0.05, "high_v": 0.55, "low_v": -0.45, "gain_low": 4.0,
         "corner_hz": 20e9}


class Derived(unittest.TestCase):
    def setUp(self):
        print(f"deriving the parameters of {self.id().split('.')[-1]}", flush=True)
        self.values = parameters.derive(TAIL, STAGE, ANODE, FRONT, 20e-15)

    def test_stage(self):
        self.assertAlmostEqual(self.values["stage_re"], 66.0, places=6)
        self.assertAlmostEqual(self.values["stage_gm"], 1 / 17, places=9)
        self.assertAlmostEqual(self.values["stage_ce"], 0.5e-12, delta=1e-18)

    def test_currents(self):
        self.assertAlmostEqual(self.values["tail_current"], 6.2e-3, places=12)
        self.assertAlmostEqual(self.values["anode_current"], 7.6e-3, places=12)
        self.assertAlmostEqual(self.values["anode_conductance"], 0.18e-3 / 0.46, places=12)
        self.assertEqual(self.values["anode_level"], blocks.HIGH_ANODE_V)

    def test_anode_capacitance(self):
        expected = (6.1e-4 + 1.5e-4) / OMEGA + 20e-15
        self.assertAlmostEqual(self.values["anode_capacitance"], expected, delta=1e-19)

    def test_front_end(self):
        self.assertAlmostEqual(self.values["term_resistance"], 50.0, places=9)
        self.assertAlmostEqual(self.values["drive_offset"], 0.05)
        self.assertAlmostEqual(self.values["drive_tau"], 1 / (2 * math.pi * 20e9), delta=1e-20)
        swing = self.values["drive_swing"]
        self.assertAlmostEqual(swing * math.tanh(0.6 / swing), 0.5, places=9)

    def test_file_and_card(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "parameters.txt"
            parameters.write(path, self.values)
            lines = path.read_text().splitlines()
        self.assertEqual(lines[0], parameters.TITLE)
        self.assertEqual(len(lines), 1 + len(parameters.NAMES))
        self.assertIn("stage_re = 66", lines)
        card = parameters.model_card("driver", self.values)
        self.assertTrue(card.startswith(".model driver vcsel_driver_model"))
        self.assertIn("+ tail_current=0.0062", card.splitlines())


class Refused(unittest.TestCase):
    def test_gain_above_the_degeneration(self):
        with self.assertRaisesRegex(parameters.ParameterError, "above 1/"):
            parameters.derive(TAIL, STAGE | {"gm_low_s": 0.04}, ANODE, FRONT, 0.0)

    def test_front_end_that_does_not_limit(self):
        with self.assertRaisesRegex(parameters.ParameterError, "can't be fitted"):
            parameters.derive(TAIL, STAGE, ANODE, FRONT | {"high_v": 0.7, "low_v": -0.6}, 0.0)

    def test_not_a_number(self):
        with self.assertRaisesRegex(parameters.ParameterError, "drive_tau came out as nan"):
            parameters.derive(TAIL, STAGE, ANODE, FRONT | {"corner_hz": math.nan}, 0.0)


class WireLoad(unittest.TestCase):
    def test_anode_wires(self):
        self.assertAlmostEqual(parameters.wire_load(CASES / "model_driver_wires.sp"), 35e-15, delta=1e-21)

    def test_tail_wires(self):
        self.assertAlmostEqual(parameters.wire_load(CASES / "model_driver_wires.sp", net="TAIL"), 40e-15, delta=1e-21)

    def test_driver_of_the_project(self):
        self.assertGreater(parameters.wire_load(ROOT / "ip" / "vcsel_driver.sp"), 0)


class Data(unittest.TestCase):
    def test_same_source_as_the_eye(self):
        # The eye's include holds a 32-bit preamble from the end of the period, then the period
        bits = pattern.prbs7()
        generated = pattern.sources(bits[-32:] + bits)
        committed = (ROOT / "benches" / "prbs7.inc").read_text().splitlines(keepends=True)
        self.assertEqual(generated, "".join(line for line in committed if not line.startswith("*")))

    def test_piece(self):
        self.assertEqual(pattern.piece()[:14], [1] * 7 + [0] * 6 + [1])
        self.assertEqual(pattern.piece()[28:35], [0, 0, 0, 1, 1, 1, 1])


class ReadBack(unittest.TestCase):
    def test_round_trip(self):
        values = parameters.derive(TAIL, STAGE, ANODE, FRONT, 20e-15)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "parameters.txt"
            parameters.write(path, values)
            read = parameters.read(path)
        self.assertEqual(set(read), set(parameters.NAMES))
        for name, value in values.items():
            self.assertAlmostEqual(read[name], value, delta=abs(value) * 1e-5)

    def test_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "parameters.txt"
            for text, phrase in ((f"{parameters.TITLE}\nstage_re = 66\n", "lacks"),
                                 (f"{parameters.TITLE}\nstage_re = 6six\n", "not a number"),
                                 (f"{parameters.TITLE}\nstage_re = 66\nstage_re = 66\n", "line 3"),
                                 ("stage_re = 66\n", "first line")):
                path.write_text(text)
                with self.assertRaisesRegex(parameters.ParameterError, phrase):
                    parameters.read(path)
            with self.assertRaisesRegex(parameters.ParameterError, "can't be read"):
                parameters.read(Path(folder) / "absent.txt")
