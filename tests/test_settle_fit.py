"""Settle measure tests."""
import math
import os

import settle_fit
import waves


def measure(taus, steps):
    return settle_fit.measure(*waves.settle_wave(taus, steps), out=lambda line: None)


def expect_exit(folder, text):
    os.environ["SIGNOFF_DIR"] = folder
    try:
        settle_fit.main()
    except SystemExit as err:
        assert text in str(err), "exit says %r, expected %r" % (err, text)
        return
    raise AssertionError("settle_fit passed a case that must fail")


def test_exponential_settles_in_seven_tau():
    figures = measure([8, 8, 8, 8, 8], [0.2, -0.1, 0.3, -0.1, 0.2])
    expected = 8 * math.log(1000)
    for k in range(1, 6):
        assert abs(figures["time_slot%d_ns" % k] - expected) < 1.0, (k, figures["time_slot%d_ns" % k])
    assert abs(figures["step_slot2_mv"] + 100) < 0.5, figures["step_slot2_mv"]


def test_worst_slot_early():
    figures = measure([12, 6, 6, 6, 6], [0.2, 0.2, 0.2, 0.2, 0.2])
    assert figures["worst_slot"] == 1
    assert abs(figures["time_ns"] - 12 * math.log(1000)) < 1.0


def test_worst_slot_late_and_negative():
    figures = measure([6, 6, 6, 6, 12], [0.2, 0.2, 0.2, 0.2, -0.2])
    assert figures["worst_slot"] == 5
    assert abs(figures["time_ns"] - 12 * math.log(1000)) < 1.0


def test_missing_file_fails():
    folder = waves.folder("settle_missing")
    path = os.path.join(folder, "settle.txt")
    if os.path.exists(path):
        os.remove(path)
    expect_exit(folder, "settle.txt")


def test_short_run_fails():
    folder = waves.folder("settle_short")
    t, v = waves.settle_wave([8] * 5, [0.2] * 5)
    cut = [i for i, x in enumerate(t) if x > 4.3e-6][0]
    waves.write(os.path.join(folder, "settle.txt"), t[:cut], v[:cut])
    expect_exit(folder, "short")


def test_garbled_line_fails():
    folder = waves.folder("settle_garbled")
    t, v = waves.settle_wave([8] * 5, [0.2] * 5)
    waves.write(os.path.join(folder, "settle.txt"), t, v)
    with open(os.path.join(folder, "settle.txt"), "a") as f:
        f.write("4.6e-06 0.2x\n")
    expect_exit(folder, "unreadable")
