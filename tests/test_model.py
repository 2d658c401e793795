"""Model bench measure tests."""
import math
import os
import random

import model
import waves

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model")
T = 500e-9


def quiet(line):
    pass


def fails(call, *args):
    try:
        call(*args)
    except model.BenchError:
        return
    raise AssertionError("%s passed a case that must fail" % call.__name__)


def dc_wave(coefficients, vdc, offset=0.0, stop=model.TAPS_STOP + 20e-9, dt=1e-9):
    """v1 of an integrator fed a DC level: slot k steps by c_k * vdc + offset near its end."""
    t, v = [], []
    x, level, j = 0.0, 0.0, 0
    while x <= stop:
        while (j + 1) * T / 5 - 10e-9 <= x:
            level += coefficients[j % 5] * vdc + offset
            j += 1
        t.append(x)
        v.append(level)
        x += dt
    return t, v


# ---- settling ----

def test_settling_recovers_tau_and_residual():
    t, v = waves.settle_wave([8, 12, 16, 12, 8], [0.2, -0.1, 0.3, -0.1, 0.2])
    result = model.settling(t, v, out=quiet)
    for (tau, residual, effective), expected in zip(result, [8, 12, 16, 12, 8]):
        assert abs(tau * 1e9 - expected) < 0.3, (tau, expected)
        assert abs(residual / math.exp(-100 / expected) - 1) < 0.1, (residual, expected)
        assert abs(effective * 1e9 - expected) < 0.3, (effective, expected)


def test_settling_sign_of_step_does_not_matter():
    up = model.settling(*waves.settle_wave([10] * 5, [0.2] * 5), out=quiet)
    down = model.settling(*waves.settle_wave([10] * 5, [-0.2] * 5), out=quiet)
    for a, b in zip(up, down):
        assert abs(a[0] - b[0]) < 1e-11 and abs(a[1] - b[1]) < 1e-6


def test_settling_without_a_step_fails():
    fails(model.settling, *waves.settle_wave([10] * 5, [0.2, 0.0, 0.2, 0.2, 0.2]))


# ---- taps ----

def test_taps_recover_shares_and_gain():
    coefficients = [0.104, -0.128, 0.248, -0.128, 0.104]
    up = model.slot_steps(*dc_wave(coefficients, 0.3, offset=1e-3), model.TAPS_PERIODS)
    down = model.slot_steps(*dc_wave(coefficients, -0.3, offset=1e-3), model.TAPS_PERIODS)
    found, gain = model.taps(up, down, 0.3, out=quiet)
    assert abs(gain - 0.2) < 1e-6, gain
    for c, expected in zip(found, coefficients):
        assert abs(c - expected) < 1e-6, (c, expected)


def test_taps_swapped_runs_give_negative_gain_and_fail():
    coefficients = [0.104, -0.128, 0.248, -0.128, 0.104]
    up = model.slot_steps(*dc_wave(coefficients, 0.3), model.TAPS_PERIODS)
    down = model.slot_steps(*dc_wave(coefficients, -0.3), model.TAPS_PERIODS)
    fails(model.taps, down, up, 0.3, quiet)


def test_taps_unequal_runs_fail():
    coefficients = [0.104, -0.128, 0.248, -0.128, 0.104]
    up = model.slot_steps(*dc_wave(coefficients, 0.3), model.TAPS_PERIODS)
    fails(model.taps, up, up[:1], 0.3, quiet)


def test_short_taps_run_fails():
    t, v = dc_wave([0.1] * 5, 0.3, stop=2.6e-6)
    fails(model.slot_steps, t, v, model.TAPS_PERIODS)


# ---- alias gains ----

def test_alias_gain_of_ideal_taps():
    t, v = waves.integrator_wave(1.9625e6, 0.4)
    gain = model.alias_gain(t, v, 1.9625e6, 0.4)
    in_band = 0.2 * sum(waves.TAPS)
    rejection = 20 * math.log10(in_band / gain)
    assert abs(rejection - waves.ideal_rejection_db()) < 0.3, (rejection, waves.ideal_rejection_db())


def model_records(step_of_period, periods):
    records, level = [], 0.0
    for n in range(periods):
        records.append([n, 1, level])
        level += step_of_period(n)
    return records


def test_period_gain_known_tone():
    freq = 1.9625e6
    records = model_records(lambda n: 0.5e-3 * math.sin(2 * math.pi * freq * (n * T + 1e-7)) + 1e-5, 65)
    assert abs(model.period_gain(records, freq, 0.4) - 0.5e-3 / 0.4) < 1e-7


def test_dc_gain_known_and_signed():
    up = model_records(lambda n: 0.2 * 0.3 + 2e-3, 4)
    down = model_records(lambda n: -0.2 * 0.3 + 2e-3, 4)
    assert abs(model.dc_gain(up, down, 0.3) - 0.2) < 1e-9
    assert abs(model.dc_gain(down, up, 0.3) + 0.2) < 1e-9


def test_period_gain_short_record_fails():
    fails(model.period_gain, model_records(lambda n: 0.0, 8), 1e6, 0.4)


def test_match_both_orders():
    assert abs(model.match_db(45.0, 47.5) - 2.5) < 1e-12
    assert abs(model.match_db(47.5, 45.0) - 2.5) < 1e-12


# ---- SNDR ----

def test_fft_against_direct_sum():
    x = [math.sin(0.3 * i) + 0.1 * i for i in range(16)]
    fast = model.fft(x)
    for k in range(16):
        direct = sum(x[i] * complex(math.cos(2 * math.pi * k * i / 16), -math.sin(2 * math.pi * k * i / 16))
                     for i in range(16))
        assert abs(fast[k] - direct) < 1e-9


def test_sndr_of_tone_and_white_noise():
    n, tone_bin, band_bin, amp, sigma = 32768, 331, 1365, 0.5, 0.02
    noise = random.Random(7)
    x = [amp * math.sin(2 * math.pi * tone_bin * i / n) + noise.gauss(0, sigma) for i in range(n)]
    noise_bins = band_bin + 1 - 3 - 7
    expected = 10 * math.log10(amp ** 2 * n / (4 * sigma ** 2 * noise_bins))
    found = model.sndr(x, tone_bin, band_bin)
    assert abs(found - expected) < 0.5, (found, expected)


def test_sndr_leaves_out_of_band_noise():
    n, tone_bin, band_bin = 4096, 51, 170
    clean = [0.5 * math.sin(2 * math.pi * tone_bin * i / n) + 1e-4 * math.sin(2 * math.pi * 100 * i / n)
             for i in range(n)]
    loud = [c + 0.1 * math.sin(2 * math.pi * 1500 * i / n) for c, i in zip(clean, range(n))]
    assert abs(model.sndr(clean, tone_bin, band_bin) - model.sndr(loud, tone_bin, band_bin)) < 0.1


def test_sndr_tone_outside_band_fails():
    fails(model.sndr, [1.0, -1.0] * 2048, 200, 170)


def test_sndr_length_not_a_power_of_two_fails():
    fails(model.sndr, [1.0, -1.0] * 1500, 51, 170)


# ---- model figures ----

def test_model_taps_undo_gain_and_residual():
    coefficients = [0.104, -0.128, 0.248, -0.128, 0.104]
    ideal = model.model_taps(coefficients, 1e15, [0.0] * 5)
    for c, u in zip(coefficients, ideal):
        assert abs(u - c * 125) < 1e-9
    halved = model.model_taps(coefficients, 1e15, [0.5] * 5)
    for u, h in zip(ideal, halved):
        assert abs(h - 2 * u) < 1e-9
    finite = model.model_taps(coefficients, 1000.0, [0.0] * 5)
    assert finite[0] > ideal[0] > 0 and finite[1] < ideal[1] < 0


def test_model_options_carry_the_source_and_skews():
    options = model.model_options([13, -16, 31, -16, 13], 3000.0, [9e-9] * 5, [10e-12, -10e-12, 0, 0, 0], 100.0)
    assert options["rsrc_ohm"] == 100.0
    assert abs(options["skew2_ns"] + 0.01) < 1e-12 and options["skew3_ns"] == 0
    assert abs(options["tau1_ns"] - 9.0) < 1e-9 and options["tap2"] == -16


# ---- deck parameters ----

def test_spice_numbers():
    assert model.number("10p") == 10e-12
    assert model.number("-10p") == -10e-12
    assert model.number("1.9625meg") == 1.9625e6
    assert model.number("31.25k") == 31.25e3
    assert model.number("100") == 100.0
    assert model.number("2.5e-3") == 2.5e-3


def test_garbled_spice_number_fails():
    fails(model.number, "ten")
    fails(model.number, "{rsrc}")


def test_alias_bench_source_and_skews():
    skews, source = model.alias_source()
    assert source == 100.0, source
    assert [round(s * 1e12) for s in skews] == [10, -10, 10, 10, -10], skews


def test_deck_params_known_missing_and_twice():
    lines = ["title", ".param fin=31.25k ain=0.1", ".param rsrc=1", "R1 a b {rsrc}"]
    assert model.deck_params(lines, ["rsrc", "fin"]) == {"rsrc": 1.0, "fin": 31.25e3}
    fails(model.deck_params, lines, ["rsrc", "d1"])
    fails(model.deck_params, lines + [".param rsrc=100"], ["rsrc"])


# ---- files ----

def test_printed_value():
    text = open(os.path.join(CASES, "ota_known.log")).read()
    assert abs(model.printed(text, "gain_db") - 69.905207053) < 1e-9


def test_printed_garbled_fails():
    text = open(os.path.join(CASES, "ota_garbled.log")).read()
    fails(model.printed, text, "gain_db")


def test_printed_missing_fails():
    fails(model.printed, "no figure here\n", "gain_db")


def test_garbled_wave_fails():
    fails(model.read_wave, os.path.join(CASES, "wave_garbled.txt"))


def test_short_wave_fails():
    fails(model.read_wave, os.path.join(CASES, "wave_short.txt"))


def test_missing_wave_fails():
    fails(model.read_wave, os.path.join(CASES, "no_such_wave.txt"))


# ---- decks ----

def test_settle_deck_solves_with_klu_once():
    # the settle template carries the solver option
    text = model.settle_deck("header.spice", "netlist.spice")
    lines = text.splitlines()
    assert lines.count(".options klu") == 1
    assert lines.index(".options klu") < lines.index(".control")
    assert "tran 0.5n 4600n 0 0.5n" in lines
    assert not any(line.startswith("Etrd") or line.startswith("XMtr") for line in lines)
    assert any(line.startswith("Xi1 ") for line in lines)
