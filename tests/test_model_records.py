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
        self.assertEqual(options["gain2"], 1500.0)
        self.assertEqual(options["plate3_ff"], 1999.4)
        self.assertEqual(options["ci1"], 125.5)

    def test_ideal_taps_keep_the_instants_and_plates_only(self):
        options, _ = records.figures_from(os.path.join(CASES, "good"))
        kept = records.ideal_taps(options)
        self.assertEqual(sorted(kept), sorted(["unit_ff"] + ["skew%d_ns" % k for k in range(1, 6)]
                                              + ["plate%d_ff" % k for k in range(1, 6)]))
        self.assertEqual(kept["skew4_ns"], 0.35)

    def test_every_figure_of_the_bench_has_its_meaning(self):
        options, _ = records.figures_from(os.path.join(CASES, "good"))
        for name in options:
            self.assertNotEqual(records.meaning_of(name), "", name)
        self.assertIn("input-side plate", records.meaning_of("plate3_ff"))
        self.assertIn("sampling instant", records.meaning_of("skew2_ns"))
        self.assertIn("integrator 2", records.meaning_of("gain2"))
        self.assertEqual(records.meaning_of("nosuch7"), "")

    def test_missing_or_garbled_inputs_fail(self):
        cases = (
            ("bench log without figures", records.figures_from, os.path.join(CASES, "nofigures")),
            ("missing bench run", records.figures_from, os.path.join(CASES, "absent")),
            ("garbled transistor point", records.transistor_points,
             os.path.join(CASES, "points", "*", "command.log")),
            ("garbled alias point", records.alias_point, os.path.join(CASES, "alias_garbled")),
            ("missing alias run", records.alias_point, os.path.join(CASES, "absent")),
        )
        for name, reader, path in cases:
            with self.subTest(name):
                with self.assertRaises(SystemExit):
                    reader(path)

    # ---- transistor points ----

    def test_alias_point_takes_the_last_source_line(self):
        point = records.alias_point(os.path.join(CASES, "alias_low"))
        self.assertEqual(point["ohm"], 1.0)
        self.assertAlmostEqual(point["rejection_db"], 46.81, places=6)
        high = records.alias_point(os.path.join(CASES, "alias_high"))
        self.assertEqual(high["ohm"], 100.0)
        self.assertAlmostEqual(high["rejection_db"], 45.43, places=6)

    # ---- unit mismatch ----

    def test_mismatch_summary_known(self):
        # 1000 draws, 40.5 to 50.49 dB in 0.01 dB steps, with the lowest two moved under 40 dB
        values = [40.5 + 0.01 * i for i in range(1000)]
        values[0], values[1] = 38.0, 39.0
        summary = records.mismatch_summary(values)
        mean = sum(values) / 1000
        self.assertAlmostEqual(summary["mean_db"], mean, places=9)
        self.assertAlmostEqual(summary["sigma_db"], 2.8966, delta=0.001)
        self.assertAlmostEqual(summary["tail_db"], 38.0 + 0.999 * 1.0, places=9)
        self.assertAlmostEqual(summary["under_row"], 0.002, places=12)
        self.assertAlmostEqual(summary["under_stretch"], 0.450, places=12)
        self.assertEqual(summary["draws"], 1000)

    def test_mismatch_summary_in_both_orders(self):
        values = [40.5 + 0.01 * i for i in range(1000)]
        values[0] = 38.0
        forward = records.mismatch_summary(values)
        backward = records.mismatch_summary(values[::-1])
        for name in ("mean_db", "tail_db", "under_row", "under_stretch"):
            self.assertAlmostEqual(forward[name], backward[name], places=9)
        self.assertAlmostEqual(forward["sigma_db"], backward["sigma_db"], places=9)

    def test_mismatch_summary_of_too_few_or_garbled_draws_fails(self):
        with self.assertRaises(SystemExit):
            records.mismatch_summary([45.0] * 999)
        with self.assertRaises(SystemExit):
            records.mismatch_summary([45.0] * 999 + [float("nan")])

    def test_kit_unit_sigmas(self):
        deck = os.path.join(CASES, "alias_high", "spec", "alias", "tt", "run.sp")
        models, _ = records.kit_unit_sigmas(os.environ["PDK_ROOT"], deck)
        combined, other = models
        self.assertAlmostEqual(combined["sigma"], 4.7e-3 / 5.35, delta=1e-7)
        self.assertAlmostEqual(other["sigma"], 0.028 / 5.175, delta=1e-7)

    def test_kit_unit_sigmas_with_another_capacitor_model_fails(self):
        with self.assertRaises(SystemExit):
            records.kit_unit_sigmas(os.environ["PDK_ROOT"], os.path.join(CASES, "deck_other.sp"))

    def test_kit_unit_sigmas_without_the_kit_fails(self):
        deck = os.path.join(CASES, "alias_high", "spec", "alias", "tt", "run.sp")
        with self.assertRaises(SystemExit):
            records.kit_unit_sigmas(os.path.join(CASES, "nokit"), deck)
