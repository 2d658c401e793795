"""Model tests in Icarus."""
import cmath
import math
import os
import subprocess

import model
import waves

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, s) for s in model.MODEL_SOURCES]


def compiled():
    folder = waves.folder("model_sv")
    image = os.path.join(folder, "model_tb.vvp")
    print("compiling the model in Icarus")
    run = subprocess.run(["iverilog", "-g2012", "-o", image] + SOURCES, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder, image


def simulate(folder, image, name, periods, options, output=None):
    path = os.path.join(folder, name + ".txt")
    if os.path.exists(path):
        os.remove(path)
    args = ["vvp", "-n", image, "+periods=%d" % periods, "+out=%s" % path]
    args += ["+%s=%.12g" % kv for kv in options.items()]
    print("running", " ".join(args[3:]))
    run = subprocess.run(args, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    if output is not None:
        output.append(run.stdout)
    rows = [line.split() for line in open(path)]
    assert len(rows) == periods, (len(rows), periods)
    return [[float(w) for w in row] for row in rows]


def test_half_scale_ones_density_both_signs():
    folder, image = compiled()
    for dc, expected in ((0.4, 0.75), (-0.4, 0.25)):
        rows = simulate(folder, image, "density", 256, {"dc": dc})
        density = sum(r[1] for r in rows[8:]) / len(rows[8:])
        assert abs(density - expected) < 0.03, (dc, density)


def test_ideal_alias_rejection():
    folder, image = compiled()
    up = simulate(folder, image, "dc_p", 4, {"dc": 0.3, "dac1_on": 0})
    down = simulate(folder, image, "dc_n", 4, {"dc": -0.3, "dac1_on": 0})
    gain = model.dc_gain(up, down, 0.3)
    assert abs(gain - 0.2) < 1e-6, gain
    tone = simulate(folder, image, "alias", 65, {"amp1": 0.4, "freq1": 1.9625e6, "dac1_on": 0})
    rejection = 20 * math.log10(gain / model.period_gain(tone, 1.9625e6, 0.4))
    assert abs(rejection - waves.ideal_rejection_db()) < 0.3, (rejection, waves.ideal_rejection_db())


def skewed_rejection_db(tap, skew, f_al=1.9625e6):
    def gain(f):
        return abs(sum(c * complex(math.cos(w), -math.sin(w))
                       for k, c in enumerate(waves.TAPS)
                       for w in [2 * math.pi * f * (k * model.T / 5 + (skew if k == tap else 0.0))]))
    return 20 * math.log10(gain(0.0) / gain(f_al))


def test_skew_on_one_tap_costs_rejection():
    folder, image = compiled()
    up = simulate(folder, image, "dc_p", 4, {"dc": 0.3, "dac1_on": 0})
    down = simulate(folder, image, "dc_n", 4, {"dc": -0.3, "dac1_on": 0})
    gain = model.dc_gain(up, down, 0.3)
    tone = simulate(folder, image, "alias_skew", 65, {"amp1": 0.4, "freq1": 1.9625e6, "dac1_on": 0, "skew3_ns": 0.2})
    rejection = 20 * math.log10(gain / model.period_gain(tone, 1.9625e6, 0.4))
    expected = skewed_rejection_db(2, 0.2e-9)
    assert expected < waves.ideal_rejection_db() - 1.5
    assert abs(rejection - expected) < 0.3, (rejection, expected)


# ---- source resistance ----

def delayed_rejection_db(delays, f_al=1.9625e6):
    def gain(f):
        return abs(sum(c * cmath.exp(-2j * math.pi * f * (k * model.T / 5 + delays[k]))
                       for k, c in enumerate(waves.TAPS)))
    return 20 * math.log10(gain(0.0) / gain(f_al))


def rejection(folder, image, name, options):
    off = dict(options, dac1_on=0)
    up = simulate(folder, image, name + "_p", 4, dict(off, dc=0.3))
    down = simulate(folder, image, name + "_n", 4, dict(off, dc=-0.3))
    tone = simulate(folder, image, name + "_al", 65, dict(off, amp1=0.4, freq1=1.9625e6))
    return 20 * math.log10(model.dc_gain(up, down, 0.3) / model.period_gain(tone, 1.9625e6, 0.4))


def test_source_lags_each_sample_by_its_connected_units():
    # Branch k samples with branch k-1 off the input: 76, 76, 73, 58, 73 units of 60 fF through 100 ohm
    lags = [100 * 60e-15 * units for units in (76, 76, 73, 58, 73)]
    expected = delayed_rejection_db([-lag for lag in lags])
    doubled = delayed_rejection_db([-2 * lag for lag in lags])
    leading = delayed_rejection_db(lags)
    assert abs(expected - doubled) > 0.6 and abs(expected - leading) > 0.6
    folder, image = compiled()
    found = rejection(folder, image, "source", {"rsrc_ohm": 100})
    assert abs(found - expected) < 0.2, (found, expected, doubled, leading)
    small = rejection(folder, image, "source_small", {"rsrc_ohm": 1})
    assert abs(small - waves.ideal_rejection_db(0.0)) < 0.1, small


def test_unit_of_the_source_lag():
    folder, image = compiled()
    # 30 fF units at 200 ohm lag as 60 fF units at 100 ohm
    one = rejection(folder, image, "unit_a", {"rsrc_ohm": 100})
    other = rejection(folder, image, "unit_b", {"rsrc_ohm": 200, "unit_ff": 30})
    assert abs(one - other) < 0.01, (one, other)


def test_source_lag_from_measured_plates():
    # Plates of 800, 1000, 3800, 1000 and 800 fF: 6600, 6600, 6400, 3600 and 6400 fF on the input
    plates = [800.0, 1000.0, 3800.0, 1000.0, 800.0]
    lags = [100 * 1e-15 * (sum(plates) - plates[(k + 4) % 5]) for k in range(5)]
    expected = delayed_rejection_db([-lag for lag in lags])
    by_units = delayed_rejection_db([-100 * 60e-15 * units for units in (76, 76, 73, 58, 73)])
    assert abs(expected - by_units) > 0.6, (expected, by_units)
    folder, image = compiled()
    options = {"rsrc_ohm": 100}
    options.update(("plate%d_ff" % (k + 1), c) for k, c in enumerate(plates))
    found = rejection(folder, image, "plates", options)
    assert abs(found - expected) < 0.2, (found, expected, by_units)


# ---- unit mismatch ----

def drawn(folder, image, options):
    output = []
    simulate(folder, image, "draw", 1, options, output)
    lines = [line for line in output[0].splitlines() if line.startswith("digsieve_model: unit sigma")]
    if not lines:
        return None
    words = lines[0].replace(",", " ").split()
    return [float(w) for w in words[words.index("taps") + 1:words.index("taps") + 6]] + [float(words[-1])]


def test_no_draw_without_sigma():
    folder, image = compiled()
    assert drawn(folder, image, {"seed": 3}) is None


def test_draws_are_fixed_by_their_seed():
    folder, image = compiled()
    first = drawn(folder, image, {"unit_sigma": 0.0054, "seed": 3})
    again = drawn(folder, image, {"unit_sigma": 0.0054, "seed": 3})
    other = drawn(folder, image, {"unit_sigma": 0.0054, "seed": 4})
    assert first == again, (first, again)
    assert first != other
    assert first[1] < 0 < first[2] and first[3] < 0


def test_draws_spread_as_the_mean_of_both_sides_units():
    folder, image = compiled()
    sigma, seeds = 0.0054, 120
    ideal = [13, -16, 31, -16, 13, 25]
    errors = [[] for _ in ideal]
    for seed in range(1, seeds + 1):
        values = drawn(folder, image, {"unit_sigma": sigma, "seed": seed})
        for k, (v, n) in enumerate(zip(values, ideal)):
            errors[k].append(v / n - 1)
    for k, n in enumerate(ideal):
        expected = sigma / math.sqrt(2 * abs(n))
        mean = sum(errors[k]) / seeds
        spread = math.sqrt(sum((e - mean) ** 2 for e in errors[k]) / (seeds - 1))
        print("capacitor %d: spread %.3g against %.3g" % (k + 1, spread, expected))
        assert abs(mean) < 4 * expected / math.sqrt(seeds), (k, mean)
        assert 0.75 < spread / expected < 1.25, (k, spread, expected)
