"""Tests of scripts/mismatch_summary.py."""
import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import mismatch_summary  # noqa: E402


def write_samples(root, bench, name, values, log="run.log", order=None):
    for k in order or range(len(values)):
        folder = os.path.join(root, "spec", bench, "tt_sample_%d" % (k + 1))
        os.makedirs(folder)
        with open(os.path.join(folder, log), "w") as f:
            f.write("noise line\n%s = %r\n" % (name, values[k]))


class Summary(unittest.TestCase):
    def run_main(self, alias, cmp):
        out = io.StringIO()
        with redirect_stdout(out):
            mismatch_summary.main(["x", alias, cmp])
        return dict(line.split(" = ") for line in out.getvalue().splitlines() if " = " in line)

    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as a, tempfile.TemporaryDirectory() as c:
            print("known answer: four alias samples, three offsets")
            write_samples(a, "alias", "rejection_db", [44.0, 46.0, 39.0, 48.0], log="post.log")
            write_samples(c, "cmp_offset", "offset_mv", [-2.0, 0.0, 2.0])
            got = self.run_main(a, c)
            self.assertEqual(got["rejection_mean_db"], "44.25")
            self.assertEqual(got["rejection_sigma_db"], "%.2f" % math.sqrt(44.75 / 3))
            self.assertEqual(got["rejection_worst_db"], "39.00")
            self.assertEqual(got["under_40_db"], "1")
            self.assertEqual(got["under_45_db"], "2")
            self.assertEqual(got["offset_sigma_mv"], "2.00")

    def test_order_of_samples(self):
        with tempfile.TemporaryDirectory() as a, tempfile.TemporaryDirectory() as c:
            print("samples written in reverse order, worst first and last")
            write_samples(a, "alias", "rejection_db", [39.0, 46.0, 47.0], order=[2, 1, 0])
            write_samples(c, "cmp_offset", "offset_mv", [1.0, 3.0])
            self.assertEqual(self.run_main(a, c)["rejection_worst_db"], "39.00")
            a2 = os.path.join(a, "second")
            write_samples(a2, "alias", "rejection_db", [47.0, 46.0, 39.0])
            self.assertEqual(self.run_main(a2, c)["rejection_worst_db"], "39.00")

    def test_missing_and_garbled(self):
        with tempfile.TemporaryDirectory() as a, tempfile.TemporaryDirectory() as c:
            print("a missing bench, a missing figure and a garbled value must fail")
            write_samples(c, "cmp_offset", "offset_mv", [1.0, 3.0])
            with self.assertRaises(SystemExit):
                self.run_main(a, c)
            write_samples(a, "alias", "other_db", [44.0, 45.0])
            with self.assertRaises(SystemExit):
                self.run_main(a, c)
            a2 = os.path.join(a, "garbled")
            write_samples(a2, "alias", "rejection_db", ["nan", "nan"])
            with self.assertRaises(SystemExit):
                self.run_main(a2, c)


if __name__ == "__main__":
    unittest.main()
