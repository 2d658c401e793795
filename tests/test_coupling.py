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
    def test_worst_last(self):
        print("coupling test: worst branch last")
        code, figures, out = run("coupling_worst_second.spice")
        self.assertEqual(code, 0, out)
        self.assertEqual(figures["worst_source"], "branch4")
        self.assertAlmostEqual(figures["worst_gross_ff"], 0.4, places=3)

    def test_worst_first(self):
        print("coupling test: worst branch first")
        code, figures, out = run("coupling_worst_first.spice")
        self.assertEqual(code, 0, out)
        self.assertEqual(figures["worst_source"], "branch2")
        self.assertAlmostEqual(figures["worst_gross_ff"], 0.4, places=3)


    def test_dac_worst_last(self):
        print("coupling test: DAC1 worst, the last source")
        code, figures, out = run("coupling_worst_dac.spice")
        self.assertEqual(code, 1, out)
        self.assertEqual(figures["worst_source"], "dac1")
        self.assertAlmostEqual(figures["worst_gross_ff"], 0.7, places=3)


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
