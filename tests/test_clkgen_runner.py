"""Clock generator bench runner tests."""
import importlib.util
import os
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
RUNNER = os.path.join(os.path.dirname(HERE), "tb", "run_logic.py")

spec = importlib.util.spec_from_file_location("run_logic", RUNNER)
run_logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_logic)


class Count(unittest.TestCase):

    def test_known_count(self):
        output = "clkgen_tb: reset\nFAIL at 726.0 ns: slot s4\nfailures = 12\n"
        self.assertEqual(run_logic.count(output, "failures", "icarus"), 12)

    def test_no_count_fails(self):
        with self.assertRaises(RuntimeError):
            run_logic.count("clkgen_tb: reset\n$finish called\n", "failures", "icarus")

    def test_garbled_count_fails(self):
        with self.assertRaises(RuntimeError):
            run_logic.count("failures = twelve\n", "failures", "verilator")

    def test_two_counts_fail(self):
        with self.assertRaises(RuntimeError):
            run_logic.count("failures = 0\nfailures = 3\n", "failures", "icarus")
