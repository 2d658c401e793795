#!/usr/bin/env python3
"""Finger merge tests"""
import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "merge_fingers.py")
CASES = os.path.join(ROOT, "tests", "cases", "merge")


def run(flat):
    out = os.path.join(tempfile.mkdtemp(), "core.spice")
    done = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, flat), out],
                          capture_output=True, text=True)
    text = open(out).read() if os.path.exists(out) else ""
    return done.returncode, text


def devices(text):
    found = []
    for line in text.splitlines():
        if line.startswith("XM"):
            found.append(dict((k, float(v)) for k, v in re.findall(r"(\w+)=([-0-9.e+]+)", line)))
            found[-1]["line"] = line
    return found


class KnownAnswer(unittest.TestCase):
    def test_three_fingers_keep_their_junction_total(self):
        print("merge test: three fingers, junction areas kept in total")
        code, text = run("flat.spice")
        self.assertEqual(code, 0)
        short = [d for d in devices(text) if d["l"] == 0.15]
        self.assertEqual(len(short), 1)
        d = short[0]
        self.assertEqual((d["m"], d["mult"], d["w"]), (3, 3, 2))

        # the middle finger's drain is node b, the merged device's source
        self.assertAlmostEqual(d["ad"] * 3, 1.0)
        self.assertAlmostEqual(d["as"] * 3, 8.0)
        self.assertAlmostEqual(d["pd"] * 3, 4.0)
        self.assertAlmostEqual(d["ps"] * 3, 20.0)
        self.assertTrue(d["line"].split()[1:5] == ["a", "g", "b", "vss"])

    def test_other_length_and_passives_stay(self):
        print("merge test: a finger of another length and the passives stay apart")
        code, text = run("flat.spice")
        self.assertEqual([d["m"] for d in devices(text) if d["l"] == 0.5], [1])
        self.assertIn("C0 a vss 1.5f", text)
        self.assertIn("X4 a b sky130_fd_pr__cap_mim_m3_1", text)

    def test_scale_suffix(self):
        print("merge test: a junction written with a scale suffix")
        code, text = run("suffix.spice")
        self.assertEqual(code, 0)
        d = devices(text)[0]
        self.assertEqual((d["m"], d["w"], d["l"]), (2, 20, 2))
        self.assertAlmostEqual(d["ps"] * 2, 1877.04, places=3)
        self.assertAlmostEqual(d["as"] * 2, 264.85101, places=5)

    def test_ports_kept(self):
        print("merge test: the extraction's port line kept")
        code, text = run("flat.spice")
        self.assertIn(".subckt core a b g vss\n", text)


class BadInput(unittest.TestCase):
    def test_missing_extraction(self):
        print("merge test: missing extraction fails")
        self.assertEqual(run("absent.spice")[0], 1)

    def test_garbled_device(self):
        print("merge test: a device line without its areas fails")
        self.assertEqual(run("garbled.spice")[0], 1)

    def test_unknown_suffix(self):
        print("merge test: a junction with an unknown suffix fails")
        self.assertEqual(run("badsuffix.spice")[0], 1)

    def test_two_cells_fail(self):
        print("merge test: an extraction with two cells fails")
        self.assertEqual(run("twocells.spice")[0], 1)

    def test_cell_without_ports(self):
        print("merge test: an extraction without ports fails")
        self.assertEqual(run("noports.spice")[0], 1)


if __name__ == "__main__":
    unittest.main()
