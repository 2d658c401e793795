"""Switch bench tests."""
import os
import shutil

import switch

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "switch_root")


def by_name(switches):
    return {s["name"]: s for s in switches}


def test_sizes_come_from_the_cells():
    found = by_name(switch.switch_list(CASE))
    assert len(found) == 13
    assert (found["in1"]["wn"], found["in1"]["wp"]) == (10.4, 15.6)
    assert (found["in3"]["wn"], found["in3"]["wp"]) == (24.8, 37.2)
    assert abs(found["in3"]["cap"][0] - 31 * 27.04) < 1e-6
    assert abs(found["short3"]["cap"][0] - 31 * 27.04 / 2) < 1e-6
    assert found["int2"]["kind"] == "tgwell"


def test_dac_comes_from_the_core():
    found = by_name(switch.switch_list(CASE))
    assert (found["refn"]["wn"], found["refp"]["wp"]) == (10.0, 20.0)
    assert found["refp"]["kind"] == "tgwell"
    assert abs(found["refp"]["cap"][0] - 25 * 27.04) < 1e-6


def sweep(ron, roff, lo=0.05, hi=0.85, points=5):
    step = (hi - lo) / (points - 1)
    return [(lo + i * step, ron, roff) for i in range(points)]


def two_switches():
    a = dict(name="a", on_lo=0.05, on_hi=0.85)
    b = dict(name="b", on_lo=0.05, on_hi=0.85)
    return [a, b]


def test_worst_ronc_first_and_last():
    quiet = lambda line: None
    first = switch.figures(two_switches(), [1e-12, 1e-12], [sweep(2000, 1e9), sweep(1000, 1e9)], out=quiet)
    last = switch.figures(two_switches(), [1e-12, 1e-12], [sweep(1000, 1e9), sweep(2000, 1e9)], out=quiet)
    assert (first["worst_ronc"], last["worst_ronc"]) == ("a", "b")
    assert abs(first["ronc_ns"] - 2.0) < 1e-9 and abs(last["ronc_ns"] - 2.0) < 1e-9


def test_worst_off_first_and_last():
    quiet = lambda line: None
    first = switch.figures(two_switches(), [1e-12, 1e-12], [sweep(100, 1e4), sweep(100, 1e8)], out=quiet)
    last = switch.figures(two_switches(), [1e-12, 1e-12], [sweep(100, 1e8), sweep(100, 1e4)], out=quiet)
    assert (first["worst_off"], last["worst_off"]) == ("a", "b")
    assert abs(first["off_decades"] - 2.0) < 1e-9 and abs(last["off_decades"] - 2.0) < 1e-9


def test_off_reads_only_the_range_ends():
    rows = [(0.05, 100, 1e8), (0.45, 100, 1e2), (0.85, 100, 1e7)]
    result = switch.figures(two_switches()[:1], [1e-12], [rows], out=lambda line: None)
    assert abs(result["off_decades"] - 5.0) < 1e-9


def test_missing_cell_fails():
    root = os.path.join(CASE, "..", "..", "..", "build", "tests", "switch_missing")
    shutil.rmtree(root, ignore_errors=True)
    shutil.copytree(CASE, root)
    os.remove(os.path.join(root, "cells", "int2.spice"))
    try:
        switch.switch_list(root)
    except (OSError, switch.BenchError):
        return
    raise AssertionError("a missing int2 cell passed")


def test_garbled_sweep_fails():
    folder = os.path.join(CASE, "..", "..", "..", "build", "tests", "switch_garbled")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "sweep0.txt")
    with open(path, "w") as f:
        f.write("0.05 100 0.05 1e9\n0.06 1OO 0.06 1e9\n")
    try:
        switch.read_sweep(path)
    except switch.BenchError as err:
        assert "unreadable" in str(err)
        return
    raise AssertionError("a garbled sweep passed")


def test_outside_signoff_fails():
    saved = {k: os.environ.pop(k) for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if k in os.environ}
    try:
        switch.main()
    except SystemExit as err:
        assert "run it through signoff" in str(err)
    else:
        raise AssertionError("the bench ran without signoff's run folder")
    finally:
        os.environ.update(saved)
