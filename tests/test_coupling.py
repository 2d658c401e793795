#!/usr/bin/env python3
"""Coupling script tests"""
import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "coupling.py")
CASES = os.path.join(ROOT, "tests", "cases")


def run(case):
    path = os.path.join(CASES, case)
    done = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, text = line.split(" = ", 1)
            try:
                figures[name.strip()] = float(text)
            except ValueError:
                figures[name.strip()] = text.strip()
    return done.returncode, figures, done.stdout


class KnownAnswer(unittest.TestCase):
    def test_branch_one(self):
        print("coupling test: known answer")
        code, figures, out = run("coupling_known.spice")
        self.assertEqual(code, 1, out)
        self.assertAlmostEqual(figures["branch1_gross_ff"], 0.6, places=3)
        self.assertAlmostEqual(figures["branch1_differential_ff"], 0.2, places=3)
        self.assertAlmostEqual(figures["branch2_gross_ff"], 0.05, places=3)
        self.assertAlmostEqual(figures["branch2_differential_ff"], -0.025, places=4)
        self.assertEqual(figures["worst_source"], "branch1")
        self.assertAlmostEqual(figures["dac1_gross_ff"], 0.2, places=3)
        self.assertAlmostEqual(figures["dac1_differential_ff"], -0.1, places=3)
        self.assertAlmostEqual(figures["branch5_gross_ff"], 0.15, places=3)
        self.assertAlmostEqual(figures["branch5_differential_ff"], 0.075, places=4)
        self.assertAlmostEqual(figures["sump_wiring_ff"], 70.0, places=2)
        self.assertAlmostEqual(figures["sumn_wiring_ff"], 30.0, places=2)

    def test_own_branch_ignored(self):
        print("coupling test: own branch and summing-side pairs ignored")
        code, figures, out = run("coupling_known.spice")
        self.assertAlmostEqual(figures["branch3_gross_ff"], 0.0, places=4)


class WorstInBothOrders(unittest.TestCase):
    def check_worst(self, about, case, exit_code, source, gross_ff):
        print("coupling test: %s" % about)
        code, figures, out = run(case)
        self.assertEqual(code, exit_code, out)
        self.assertEqual(figures["worst_source"], source)
        self.assertAlmostEqual(figures["worst_gross_ff"], gross_ff, places=3)

    def test_worst_last(self):
        self.check_worst("worst branch last", "coupling_worst_second.spice", 0, "branch4", 0.4)

    def test_worst_first(self):
        self.check_worst("worst branch first", "coupling_worst_first.spice", 0, "branch2", 0.4)

    def test_dac_worst_last(self):
        self.check_worst("DAC1 worst, the last source", "coupling_worst_dac.spice", 1, "dac1", 0.7)


class BadInput(unittest.TestCase):
    def test_missing(self):
        print("coupling test: missing netlist")
        code, figures, out = run("no_such_netlist.spice")
        self.assertEqual(code, 2, out)
        self.assertNotIn("worst_source", figures)

    def test_garbled(self):
        print("coupling test: garbled value")
        code, figures, out = run("coupling_garbled.spice")
        self.assertEqual(code, 2, out)
        self.assertNotIn("worst_source", figures)

    def test_no_dac(self):
        print("coupling test: core without DAC1's nets")
        code, figures, out = run("coupling_no_dac.spice")
        self.assertEqual(code, 2, out)
        self.assertNotIn("worst_source", figures)

    def test_not_the_core(self):
        print("coupling test: netlist without the core")
        code, figures, out = run("coupling_no_core.spice")
        self.assertEqual(code, 2, out)


if __name__ == "__main__":
    unittest.main(verbosity=2)
