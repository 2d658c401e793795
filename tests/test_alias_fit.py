"""Alias fit tests."""
import os
import shutil

import alias_fit
import waves


def run_fit(in_wave, al_wave, name):
    folder = waves.folder(name)
    waves.write(os.path.join(folder, "alias_in.txt"), *in_wave)
    waves.write(os.path.join(folder, "alias_al.txt"), *al_wave)
    os.environ["SIGNOFF_DIR"] = folder
    return folder


def expect_exit(text):
    try:
        alias_fit.main()
    except SystemExit as err:
        assert text in str(err), "exit says %r, expected %r" % (err, text)
        return
    raise AssertionError("alias_fit passed a case that must fail")


def ideal_figures(outliers=()):
    in_wave = waves.integrator_wave(31.25e3, 0.1)
    al_wave = waves.integrator_wave(1.9625e6, 0.4, outliers=outliers)
    lines = []
    return alias_fit.analyse({"in": in_wave, "al": al_wave}, out=lines.append)


def test_ideal_taps_give_their_rejection():
    figures = ideal_figures()
    expected = waves.ideal_rejection_db()
    assert abs(expected - 47.4) < 0.1, expected
    assert abs(figures["rejection_db"] - expected) < 0.05, (figures["rejection_db"], expected)
    assert abs(figures["gain_in"] - 0.2) < 0.002, figures["gain_in"]


def test_tap_shares_keep_their_signs():
    figures = ideal_figures()
    for k, c in enumerate(waves.TAPS, start=1):
        assert abs(figures["in_tap%d_re" % k] - c) < 0.01, (k, figures["in_tap%d_re" % k], c)


def test_reset_release_is_left_out():
    # 2.3 mV in the period right after reset: outside the fitted periods
    clean = ideal_figures()
    figures = ideal_figures(outliers=[(2.2e-6, 2.3e-3)])
    assert abs(figures["rejection_db"] - clean["rejection_db"]) < 1e-6
    assert figures["al_resid_ratio"] < 0.01, figures["al_resid_ratio"]


def test_outlier_inside_the_fit_fails_the_run():
    in_wave = waves.integrator_wave(31.25e3, 0.1)
    al_wave = waves.integrator_wave(1.9625e6, 0.4, outliers=[(8.2e-6, 2.3e-3)])
    run_fit(in_wave, al_wave, "alias_outlier")
    expect_exit("unexplained")


def test_missing_run_fails():
    in_wave = waves.integrator_wave(31.25e3, 0.1)
    folder = run_fit(in_wave, in_wave, "alias_missing")
    os.remove(os.path.join(folder, "alias_al.txt"))
    expect_exit("alias_al.txt")


def test_short_run_fails():
    in_wave = waves.integrator_wave(31.25e3, 0.1)
    al_wave = waves.integrator_wave(1.9625e6, 0.4, stop=30e-6)
    run_fit(in_wave, al_wave, "alias_short")
    expect_exit("does not cover")


def test_garbled_line_fails():
    in_wave = waves.integrator_wave(31.25e3, 0.1)
    folder = run_fit(in_wave, in_wave, "alias_garbled")
    shutil.copy(os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "alias_garbled.txt"),
                os.path.join(folder, "alias_al.txt"))
    expect_exit("unreadable")
