"""Model record script tests."""
import importlib.util
import os
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "model_records")
SCRIPT = os.path.join(os.path.dirname(HERE), "scripts", "model_records.py")

spec = importlib.util.spec_from_file_location("model_records", SCRIPT)
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)


class Records(unittest.TestCase):

    def test_ideal_taps_at_the_alias_tone(self):
        self.assertAlmostEqual(records.ideal_rejection_db(1.9625e6), 47.45, delta=0.05)
        self.assertAlmostEqual(records.ideal_rejection_db(1.0), 0.0, delta=1e-6)

    def test_ideal_curve_is_deepest_inside_the_band(self):
        edge = records.ideal_rejection_db(2e6 - records.BAND)
        centre = records.ideal_rejection_db(2e6)
        self.assertGreater(centre, edge + 2.0)

    def test_figures_from_a_bench_log(self):
        options, _ = records.figures_from(os.path.join(CASES, "good"))
        self.assertEqual(options["gain1"], 3000.0)
        self.assertEqual(options["tap2"], -16.0)

    def test_log_without_figures_fails(self):
        with self.assertRaises(SystemExit):
            records.figures_from(os.path.join(CASES, "nofigures"))

    def test_missing_run_fails(self):
        with self.assertRaises(SystemExit):
            records.figures_from(os.path.join(CASES, "absent"))

    def test_garbled_transistor_point_fails(self):
        with self.assertRaises(SystemExit):
            records.transistor_points(os.path.join(CASES, "points", "*", "command.log"))
