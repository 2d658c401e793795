"""Settle measure tests."""
import math
import os

import settle_fit
import waves


def measure(taus, steps, **tail):
    return settle_fit.measure(*waves.settle_columns(taus, steps, **tail), out=lambda line: None)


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


def test_tail_margin_known():
    figures = measure([8] * 5, [0.2] * 5, vsd=0.2, vdsat=0.095, dips=[(2700e-9, 0.07, 5e-9)])
    assert abs(figures["tail_margin_mv"] - 35.0) < 0.01, figures["tail_margin_mv"]
    assert abs(figures["tail_vsd_min_mv"] - 130.0) < 0.01, figures["tail_vsd_min_mv"]
    assert abs(figures["tail_margin_at_ns"] - 2700) < 1, figures["tail_margin_at_ns"]


def test_tail_margin_deeper_dip_first():
    figures = measure([8] * 5, [0.2] * 5, dips=[(2200e-9, 0.09, 5e-9), (3700e-9, 0.05, 5e-9)])
    assert abs(figures["tail_margin_mv"] - 15.0) < 0.01, figures["tail_margin_mv"]
    assert abs(figures["tail_margin_at_ns"] - 2200) < 1


def test_tail_margin_deeper_dip_last():
    figures = measure([8] * 5, [0.2] * 5, dips=[(2200e-9, 0.05, 5e-9), (3700e-9, 0.09, 5e-9)])
    assert abs(figures["tail_margin_mv"] - 15.0) < 0.01, figures["tail_margin_mv"]
    assert abs(figures["tail_margin_at_ns"] - 3700) < 1


def test_tail_margin_before_the_windows_is_not_counted():
    figures = measure([8] * 5, [0.2] * 5, dips=[(1500e-9, 0.15, 5e-9)])
    assert abs(figures["tail_margin_mv"] - 105.0) < 0.01, figures["tail_margin_mv"]


def test_sum_cm_worst_early():
    figures = measure([8] * 5, [0.2] * 5, cm_ends=(-0.03, 0.01, 0.005, 0.002, 0.004))
    assert abs(figures["sum_cm_worst_mv"] + 30.0) < 0.01, figures["sum_cm_worst_mv"]
    assert abs(figures["sum_cm_worst_at_ns"] - 2495) < 0.1
    assert abs(figures["sum_cm_last_mv"] - 4.0) < 0.01, figures["sum_cm_last_mv"]
    assert abs(figures["sum_cm_peak_mv"] - 10.0) < 0.01, figures["sum_cm_peak_mv"]


def test_sum_cm_worst_last():
    figures = measure([8] * 5, [0.2] * 5, cm_ends=(0.004, 0.002, 0.005, 0.01, 0.0467))
    assert abs(figures["sum_cm_worst_mv"] - 46.7) < 0.01, figures["sum_cm_worst_mv"]
    assert abs(figures["sum_cm_worst_at_ns"] - 4495) < 0.1
    assert abs(figures["sum_cm_last_mv"] - 46.7) < 0.01


def test_negative_vdsat_fails():
    try:
        measure([8] * 5, [0.2] * 5, vdsat=-0.095)
    except settle_fit.MeasureError as err:
        assert "Vdsat" in str(err)
        return
    raise AssertionError("a negative Vdsat passed")


def test_two_columns_fail():
    folder = waves.folder("settle_two_columns")
    t, v = waves.settle_wave([8] * 5, [0.2] * 5)
    waves.write(os.path.join(folder, "settle.txt"), t, v)
    expect_exit(folder, "columns")


def test_missing_file_fails():
    folder = waves.folder("settle_missing")
    path = os.path.join(folder, "settle.txt")
    if os.path.exists(path):
        os.remove(path)
    expect_exit(folder, "settle.txt")


def test_short_run_fails():
    folder = waves.folder("settle_short")
    columns = waves.settle_columns([8] * 5, [0.2] * 5)
    cut = [i for i, x in enumerate(columns[0]) if x > 4.3e-6][0]
    waves.write_columns(os.path.join(folder, "settle.txt"), [c[:cut] for c in columns])
    expect_exit(folder, "short")


def test_garbled_line_fails():
    folder = waves.folder("settle_garbled")
    waves.write_columns(os.path.join(folder, "settle.txt"), waves.settle_columns([8] * 5, [0.2] * 5))
    with open(os.path.join(folder, "settle.txt"), "a") as f:
        f.write("4.6e-06 0.2x 0.2 0.095 0\n")
    expect_exit(folder, "unreadable")
