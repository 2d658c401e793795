"""Mismatch summary tests."""
import io
import math
import os
import sys
import tempfile
from contextlib import redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import mismatch_summary  # noqa: E402


def write_samples(root, bench, name, values, log="run.log", order=None):
    for k in order or range(len(values)):
        folder = os.path.join(root, "spec", bench, "tt_sample_%d" % (k + 1))
        os.makedirs(folder)
        with open(os.path.join(folder, log), "w") as f:
            f.write("noise line\n%s = %s\n" % (name, values[k]))


def run_main(alias, cmp):
    out = io.StringIO()
    with redirect_stdout(out):
        mismatch_summary.main(["x", alias, cmp])
    return dict(line.split(" = ") for line in out.getvalue().splitlines() if " = " in line)


def expect_exit(alias, cmp):
    try:
        run_main(alias, cmp)
    except SystemExit:
        return
    raise AssertionError("mismatch_summary passed a case that must fail")


def test_known_answer():
    with tempfile.TemporaryDirectory() as a, tempfile.TemporaryDirectory() as c:
        write_samples(a, "alias", "rejection_db", [44.0, 46.0, 39.0, 48.0], log="post.log")
        write_samples(c, "cmp_offset", "offset_mv", [-2.0, 0.0, 2.0])
        got = run_main(a, c)
        assert got["rejection_mean_db"] == "44.25", got
        assert got["rejection_sigma_db"] == "%.2f" % math.sqrt(44.75 / 3), got
        assert got["rejection_worst_db"] == "39.00", got
        assert got["under_40_db"] == "1", got
        assert got["under_45_db"] == "2", got
        assert got["offset_sigma_mv"] == "2.00", got


def test_worst_in_either_order():
    with tempfile.TemporaryDirectory() as a, tempfile.TemporaryDirectory() as c:
        write_samples(c, "cmp_offset", "offset_mv", [1.0, 3.0])
        first = os.path.join(a, "first")
        write_samples(first, "alias", "rejection_db", [39.0, 46.0, 47.0], order=[2, 1, 0])
        assert run_main(first, c)["rejection_worst_db"] == "39.00"
        last = os.path.join(a, "last")
        write_samples(last, "alias", "rejection_db", [47.0, 46.0, 39.0])
        assert run_main(last, c)["rejection_worst_db"] == "39.00"


def test_missing_or_garbled_input_fails():
    with tempfile.TemporaryDirectory() as a, tempfile.TemporaryDirectory() as c:
        write_samples(c, "cmp_offset", "offset_mv", [1.0, 3.0])
        expect_exit(a, c)
        other = os.path.join(a, "other")
        write_samples(other, "alias", "other_db", [44.0, 45.0])
        expect_exit(other, c)
        garbled = os.path.join(a, "garbled")
        write_samples(garbled, "alias", "rejection_db", ["4x.1", "nan"])
        expect_exit(garbled, c)
        single = os.path.join(a, "single")
        write_samples(single, "alias", "rejection_db", [44.0])
        expect_exit(single, c)
