"""Top measure tests."""
import os

import headroom
import top_post
import waves


def measure(rows, vdd=1.8):
    return top_post.measure(rows, vdd, out=lambda line: None)


def test_three_in_four_ones():
    figures = measure(waves.top_columns([1, 1, 1, 0]))
    assert figures["periods_seen"] >= 72
    assert figures["ones"] == 48, figures["ones"]
    assert abs(figures["ones_density"] - 0.75) < 1e-9


def test_power_from_supply_current():
    figures = measure(waves.top_columns([1, 0], idd=-0.5e-3))
    assert abs(figures["power_mw"] - 0.9) < 0.01, figures["power_mw"]
    assert abs(figures["v1_cm_p8_v"] - 0.8) < 1e-6


def test_race_picks_the_early_change_first():
    figures = measure(waves.top_columns([1, 0], early_change_period=10))
    assert abs(figures["race_ns"] - 30) < 1.5, figures["race_ns"]


def test_race_picks_the_early_change_last():
    figures = measure(waves.top_columns([1, 0], early_change_period=60))
    assert abs(figures["race_ns"] - 30) < 1.5, figures["race_ns"]


def test_tail_margin_known():
    figures = measure(waves.top_columns([1, 0], vsd=0.2, vdsat=0.095, dips=[(20.3e-6, 0.07, 5e-9)]))
    assert abs(figures["tail_margin_mv"] - 35.0) < 0.01, figures["tail_margin_mv"]
    assert abs(figures["tail_vdsat_mv"] - 95.0) < 0.01, figures["tail_vdsat_mv"]


def test_tail_margin_deeper_dip_first():
    figures = measure(waves.top_columns([1, 0], dips=[(6.1e-6, 0.09, 5e-9), (30.1e-6, 0.05, 5e-9)]))
    assert abs(figures["tail_margin_mv"] - 15.0) < 0.01, figures["tail_margin_mv"]
    assert abs(figures["tail_margin_at_ns"] - 6100) < 2, figures["tail_margin_at_ns"]


def test_tail_margin_deeper_dip_last():
    figures = measure(waves.top_columns([1, 0], dips=[(6.1e-6, 0.05, 5e-9), (30.1e-6, 0.09, 5e-9)]))
    assert abs(figures["tail_margin_mv"] - 15.0) < 0.01, figures["tail_margin_mv"]
    assert abs(figures["tail_margin_at_ns"] - 30100) < 2, figures["tail_margin_at_ns"]


def test_tail_margin_before_the_counted_periods_is_not_counted():
    figures = measure(waves.top_columns([1, 0], dips=[(1.1e-6, 0.15, 5e-9)]))
    assert abs(figures["tail_margin_mv"] - 105.0) < 0.01, figures["tail_margin_mv"]


def test_sum_cm_worst_early():
    figures = measure(waves.top_columns([1, 0], cm=lambda p: 0.04 if p == 10 else 0.002 - 1e-5 * p))
    assert abs(figures["sum_cm_worst_mv"] - 40.0) < 0.01, figures["sum_cm_worst_mv"]
    assert abs(figures["sum_cm_last_mv"] - (2.0 - 0.01 * 71)) < 0.01, figures["sum_cm_last_mv"]
    assert abs(figures["sum_cm_peak_mv"] - 40.0) < 0.01, figures["sum_cm_peak_mv"]


def test_sum_cm_worst_last():
    figures = measure(waves.top_columns([1, 0], cm=lambda p: -0.04 if p == 71 else 0.002))
    assert abs(figures["sum_cm_worst_mv"] + 40.0) < 0.01, figures["sum_cm_worst_mv"]
    assert abs(figures["sum_cm_last_mv"] + 40.0) < 0.01, figures["sum_cm_last_mv"]


def test_sum_cm_before_the_counted_periods_is_not_counted():
    figures = measure(waves.top_columns([1, 0], cm=lambda p: 0.3 if p < 7 else 0.001))
    assert abs(figures["sum_cm_worst_mv"] - 1.0) < 0.01, figures["sum_cm_worst_mv"]
    assert abs(figures["sum_cm_peak_mv"] - 1.0) < 0.01, figures["sum_cm_peak_mv"]


def test_settled_periods_known():
    # v1 settles from period 6 on (waves' period 5), v2 from 12, the summing nodes from 3
    figures = measure(waves.top_columns([1, 0], v1cm=lambda p: 0.7 + 0.02 * max(0, 5 - p),
                                        v2cm=lambda p: 0.75 if p >= 11 else 0.9,
                                        cm=lambda p: 0.005 if p >= 2 else 0.05))
    assert figures["v1_cm_settled_period"] == 6, figures["v1_cm_settled_period"]
    assert figures["v2_cm_settled_period"] == 12, figures["v2_cm_settled_period"]
    assert figures["sum_cm_settled_period"] == 3, figures["sum_cm_settled_period"]
    assert figures["cm_settled_period"] == 12, figures["cm_settled_period"]


def test_settled_period_late_excursion_counts():
    # an excursion of 11 mV in period 40 leaves the common mode unsettled until 41
    figures = measure(waves.top_columns([1, 0], v1cm=lambda p: 0.811 if p == 39 else 0.8))
    assert figures["v1_cm_settled_period"] == 41, figures["v1_cm_settled_period"]
    figures = measure(waves.top_columns([1, 0], v1cm=lambda p: 0.809 if p == 39 else 0.8))
    assert figures["v1_cm_settled_period"] == 1, figures["v1_cm_settled_period"]


def test_settled_period_of_a_falling_and_a_rising_approach():
    for sign in (1, -1):
        figures = measure(waves.top_columns([1, 0], cm=lambda p: sign * 0.1 * 0.5 ** p))
        # 0.1 * 0.5**p > 0.010 up to p = 3, so settled from period 5
        assert figures["sum_cm_settled_period"] == 5, (sign, figures["sum_cm_settled_period"])


def test_period_least_margin_known():
    lines = []
    measure_lines = lambda line: lines.append(line)
    top_post.measure(waves.top_columns([1, 0], dips=[(3.1e-6, 0.04, 5e-9)]), 1.8, out=measure_lines)
    table = {int(l.split()[0]): l.split() for l in lines if l.split() and l.split()[0].isdigit()}
    assert len(table) == 72, len(table)
    # the dip at 3.1 us falls in period 7 (3.0 to 3.45 us, fs rising at 3.45 us)
    assert abs(float(table[7][4]) - 65.0) < 0.01, table[7]
    assert abs(float(table[8][4]) - 105.0) < 0.01, table[8]
    assert abs(float(table[7][1]) - 0.8) < 1e-4, table[7]


def test_settled_from_empty_fails():
    try:
        headroom.settled_from([], 0.01)
    except headroom.HeadroomError:
        return
    raise AssertionError("no values gave a settled period")


def test_zero_vdsat_fails():
    try:
        measure(waves.top_columns([1, 0], vdsat=0.0))
    except top_post.MeasureError as err:
        assert "Vdsat" in str(err)
        return
    raise AssertionError("a zero Vdsat passed")


def test_too_few_periods_fails():
    try:
        measure(waves.top_columns([1, 0], periods=60))
    except top_post.MeasureError as err:
        assert "rises of fs" in str(err)
        return
    raise AssertionError("a run of 60 periods passed")


def write_top(folder, rows, tail=""):
    with open(os.path.join(folder, "top.txt"), "w") as f:
        for r in rows:
            f.write(" ".join("%.6e" % x for x in r) + "\n")
        f.write(tail)


def main_fails(folder, vdd, says):
    """top_post's main on folder must exit naming says."""
    os.environ["SIGNOFF_DIR"] = folder
    if vdd is None:
        os.environ.pop("SIGNOFF_VDD", None)
    else:
        os.environ["SIGNOFF_VDD"] = vdd
    try:
        top_post.main()
    except SystemExit as err:
        assert says in str(err), str(err)
        return
    raise AssertionError("top_post passed on %s" % folder)


def test_missing_file_fails():
    folder = waves.folder("top_missing")
    path = os.path.join(folder, "top.txt")
    if os.path.exists(path):
        os.remove(path)
    main_fails(folder, "1.8", "top.txt")


def test_short_row_fails():
    folder = waves.folder("top_garbled")
    write_top(folder, waves.top_columns([1, 0], periods=3), "1.5e-06 1.8 0\n")
    main_fails(folder, "1.8", "columns")


def test_missing_supply_fails():
    folder = waves.folder("top_novdd")
    write_top(folder, waves.top_columns([1, 0, 1, 1], periods=72))
    main_fails(folder, None, "SIGNOFF_VDD")


def test_garbled_supply_fails():
    folder = waves.folder("top_badvdd")
    write_top(folder, waves.top_columns([1, 0, 1, 1], periods=72))
    main_fails(folder, "1.8V", "SIGNOFF_VDD")


def test_value_outside_the_run_fails():
    for ts in (0.5e-9, 2.5e-9):
        try:
            headroom.value_at([1e-9, 2e-9], [0.0, 1.0], ts)
        except headroom.HeadroomError:
            continue
        raise AssertionError("a time outside the run gave a value at %g s" % ts)


def test_value_at_the_run_ends_and_a_repeated_point():
    t, v = [1e-9, 2e-9, 2e-9, 3e-9], [0.0, 1.0, 2.0, 3.0]
    assert headroom.value_at(t, v, 1e-9) == 0.0
    assert headroom.value_at(t, v, 3e-9) == 3.0
    assert headroom.value_at(t, v, 2e-9) == 1.0
    assert abs(headroom.value_at(t, v, 2.5e-9) - 2.5) < 1e-12
    assert abs(headroom.value_at(t, v, 1.25e-9) - 0.25) < 1e-12
