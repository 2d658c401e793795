"""Model tests in Icarus."""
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


def simulate(folder, image, name, periods, options):
    path = os.path.join(folder, name + ".txt")
    if os.path.exists(path):
        os.remove(path)
    args = ["vvp", "-n", image, "+periods=%d" % periods, "+out=%s" % path]
    args += ["+%s=%.12g" % kv for kv in options.items()]
    print("running", " ".join(args[3:]))
    run = subprocess.run(args, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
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
