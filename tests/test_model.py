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


def dc_wave(coefficients, vdc, offset=0.0, stop=model.TAPS_STOP + 20e-9, dt=1e-9, state=None):
    """v1 of an integrator fed a DC level: slot k steps by c_k * vdc + offset + state_k * v1 near its end."""
    t, v = [], []
    x, level, j = 0.0, 0.0, 0
    while x <= stop:
        while (j + 1) * T / 5 - 10e-9 <= x:
            level += coefficients[j % 5] * vdc + offset + (state[j % 5] * level if state else 0.0)
            j += 1
        t.append(x)
        v.append(level)
        x += dt
    return t, v


def dc_runs(coefficients, vdc, offset=0.0, state=None, periods=model.TAPS_PERIODS):
    """Steps and levels of the two DC runs, as the bench reads them."""
    up = dc_wave(coefficients, vdc, offset, state=state)
    down = dc_wave(coefficients, -vdc, offset, state=state)
    steps = [model.slot_steps(*wave, periods) for wave in (up, down)]
    levels = tuple(model.slot_levels(*wave, periods) for wave in (up, down))
    return steps[0], steps[1], levels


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

COEFFICIENTS = [0.104, -0.128, 0.248, -0.128, 0.104]


def test_taps_recover_shares_and_gain():
    up, down, levels = dc_runs(COEFFICIENTS, 0.3, offset=1e-3)
    found, gain = model.taps(up, down, levels, 0.3, out=quiet)
    assert abs(gain - 0.2) < 1e-6, gain
    for c, expected in zip(found, COEFFICIENTS):
        assert abs(c - expected) < 1e-6, (c, expected)


def test_taps_part_tap_and_state():
    # slots 4 and 5 take -2e-3 and +1e-3 of v1: read as taps they would be off by about 1e-3
    state = [0.0, 0.0, 0.0, -2e-3, 1e-3]
    up, down, levels = dc_runs(COEFFICIENTS, 0.3, offset=1e-3, state=state)
    lines = []
    found, gain = model.taps(up, down, levels, 0.3, out=lines.append)
    for c, expected in zip(found, COEFFICIENTS):
        assert abs(c - expected) < 2e-6, (found, COEFFICIENTS)
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert abs(printed["state4"] + 2e-3) < 2e-5 and abs(printed["state5"] - 1e-3) < 2e-5, printed
    naive = [(p[3] - n[3]) / 0.6 for p, n in zip(up, down)]
    assert max(abs(a - COEFFICIENTS[3]) for a in naive) > 5e-5, naive


def test_taps_swapped_runs_give_negative_gain_and_fail():
    up, down, levels = dc_runs(COEFFICIENTS, 0.3)
    fails(model.taps, down, up, (levels[1], levels[0]), 0.3, quiet)


def test_taps_unequal_runs_fail():
    up, down, levels = dc_runs(COEFFICIENTS, 0.3)
    fails(model.taps, up, down[:1], levels, 0.3, quiet)


def test_taps_of_one_period_fail():
    up, down, levels = dc_runs(COEFFICIENTS, 0.3, periods=1)
    fails(model.taps, up, down, levels, 0.3, quiet)


def test_taps_without_a_moving_v1_fail():
    up, down, levels = dc_runs(COEFFICIENTS, 0.3)
    still = tuple([[0.0] * 5 for _ in side] for side in levels)
    fails(model.taps, up, down, still, 0.3, quiet)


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


def test_model_options_carry_the_source_skews_and_capacitance():
    capacitance = (60.3, [800.0, 1000.0, 1900.0, 1000.0, 800.0], 24.9, 125.5)
    options = model.model_options([13, -16, 31, -16, 13], (3000.0, 1500.0), [9e-9] * 5, [10e-12, -10e-12, 0, 0, 0],
                                  100.0, capacitance, 0.8)
    assert options["rsrc_ohm"] == 100.0
    assert abs(options["skew2_ns"] + 0.01) < 1e-12 and options["skew3_ns"] == 0
    assert abs(options["tau1_ns"] - 9.0) < 1e-9 and options["tap2"] == -16
    assert options["gain1"] == 3000.0 and options["gain2"] == 1500.0
    assert options["unit_ff"] == 60.3 and options["cdac1"] == 24.9 and options["ci1"] == 125.5
    assert options["plate3_ff"] == 1900.0 and options["plate5_ff"] == 800.0 and options["vref"] == 0.8


def test_corner_reference_known_and_missing():
    folder = waves.folder("model_header")
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as f:
        f.write("* ss_cold\n.param vdd=1.62\n.param vcm=0.45\n.param vrefp=0.85\n.param vrefn=0.05\n")
    assert abs(model.corner_reference(path) - 0.8) < 1e-12
    with open(path, "w") as f:
        f.write("* swapped\n.param vrefp=0.05\n.param vrefn=0.85\n")
    fails(model.corner_reference, path)
    with open(path, "w") as f:
        f.write("* no references\n.param vdd=1.62\n")
    fails(model.corner_reference, path)
    fails(model.corner_reference, os.path.join(folder, "no_such_header.spice"))


def test_model_taps_follow_ci1():
    coefficients = [0.104, -0.128, 0.248, -0.128, 0.104]
    larger = model.model_taps(coefficients, 1e15, [0.0] * 5, ci1=250.0)
    for c, u in zip(coefficients, larger):
        assert abs(u - c * 250) < 1e-9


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


def test_alias_bench_source():
    assert model.alias_source() == 100.0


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


# ---- core capacitance ----

UNITS = {1: 13, 2: 16, 3: 31, 4: 16, 5: 13}


def core_netlist(skip=()):
    """A core of 50 fF units, 3 fF of edge a unit on the taps and DAC1, 10 fF of wiring on each tap's plate."""
    lines = ["* core stand-in", ".subckt int1_core inp inn sump sumn outp outn", "+ vss"]
    count = [0]

    def mim(a, b):
        count[0] += 1
        return "X%d %s %s sky130_fd_pr__cap_mim_m3_1 l=5 w=5" % (count[0], a, b)

    for side in "pn":
        for k, n in UNITS.items():
            lines += [mim("r%d%s" % (k, side), "l%d%s" % (k, side)) for _ in range(n)]
            lines.append("Cwe%d%s l%d%s r%d%s %de-15" % (k, side, k, side, k, side, 3 * n))
            lines.append("Cwp%d%s l%d%s vss 10e-15" % (k, side, k, side))
        if "ld" + side not in skip:
            lines += [mim("rd%s" % side, "ld%s" % side) for _ in range(25)]
            lines.append("Cwed%s ld%s rd%s 75e-15" % (side, side, side))
        lines += [mim("sum%s" % side, "out%s" % side) for _ in range(125)]
    lines += [mim("vss", "vss"), "XM1 l1p s1 inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", ".ends int1_core",
              ".subckt other a b", "C1 a b 1p", ".ends other"]
    return "\n".join(lines) + "\n"


def test_subckt_body_joins_continuations():
    text = "* x\n.subckt a p q\n+ r\nR1 p q\n+ 1k\nC1 q r 1p\n.ends a\n.subckt b\nC2 x y 1f\n.ends b\n"
    body = model.subckt_body(text, "a")
    assert body == ["R1 p q 1k", "C1 q r 1p"], body


def test_subckt_body_missing_twice_or_open_fails():
    fails(model.subckt_body, ".subckt b x\n.ends b\n", "a")
    fails(model.subckt_body, ".subckt a x\n.ends a\n.subckt a x\n.ends a\n", "a")
    fails(model.subckt_body, ".subckt a x\nC1 x 0 1p\n", "a")


def test_capacitors_known_and_refused():
    body = ["XM1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15", "X1 r1p l1p sky130_fd_pr__cap_mim_m3_1 l=5.2 w=5.2",
            "Cw0 cm cmb 7.78224e-15"]
    assert model.capacitors(body) == [("r1p", "l1p", "sky130_fd_pr__cap_mim_m3_1 l=5.2 w=5.2"),
                                      ("cm", "cmb", "7.78224e-15")]
    fails(model.capacitors, body + ["X2 a b sky130_fd_pr__cap_vpp_11p5x11p7_m1m2 w=1"])
    fails(model.capacitors, body + ["Cw1 a b ten"])
    fails(model.capacitors, ["XM1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15"])


def capacitance_of(text):
    folder = waves.folder("model_caps")
    caps = model.capacitors(model.subckt_body(text, "int1_core"))
    output = model.run_ngspice(folder, "caps", model.cap_deck(os.path.join(CASES, "mim_header.spice"), caps),
                               "caps_done")
    return model.core_capacitance(output, out=quiet)


def test_core_capacitance_known_network():
    print("running the capacitance deck on a known core in ngspice")
    unit, plates, cdac1, ci1 = capacitance_of(core_netlist())
    assert abs(unit - 53.0) < 0.01, unit
    for k, c in enumerate(plates, start=1):
        assert abs(c - (UNITS[k] * 53.0 + 10.0)) < 0.05, (k, c)
    assert abs(cdac1 - 25.0) < 1e-3, cdac1
    assert abs(ci1 - 125 * 50.0 / 53.0) < 1e-3, ci1


def test_core_capacitance_without_dac1_fails():
    fails(capacitance_of, core_netlist(skip=("ldp",)))


def test_core_capacitance_garbled_or_negative_output_fails():
    names = ["c_%s" % net for net, _ in model.cap_nets()]
    names += ["c_%s_%s" % (net, other) for net, reads in model.cap_nets() for other in reads]
    good = "\n".join("%s = 1.0e-13" % n for n in names) + "\n"
    unit, plates, cdac1, ci1 = model.core_capacitance(good, out=quiet)
    assert abs(unit - 1000.0 / 178) < 1e-9 and abs(ci1 - 17.8) < 1e-9 and abs(cdac1 - 17.8) < 1e-9
    fails(model.core_capacitance, good.replace("c_l3p_r3p = 1.0e-13", "c_l3p_r3p = -1.0e-13"), quiet)
    fails(model.core_capacitance, good.replace("c_outn_sumn = 1.0e-13", "c_outn_sumn = nan(ind)"), quiet)
    fails(model.core_capacitance, good.replace("c_ldp = 1.0e-13\n", ""), quiet)


# ---- sampling instants ----

def test_sampling_instants_known_delays():
    delays = [0.0, 30e-12, -50e-12, 80e-12, -20e-12]
    t, v = waves.integrator_wave(1.9625e6, 0.4, delays=delays)
    found = model.sampling_instants(t, v, 1.9625e6, [1, -1, 1, -1, 1], out=quiet)
    for f, d in zip(found, delays):
        assert abs(f - d) < 0.5e-12, (found, delays)


def test_sampling_instants_swapped_sign_fails():
    t, v = waves.integrator_wave(1.9625e6, 0.4)
    fails(model.sampling_instants, t, v, 1.9625e6, [1, 1, 1, -1, 1], quiet)
    fails(model.sampling_instants, t, v, 1.9625e6, [1, -1, 1, -1], quiet)


def test_sampling_instant_far_from_its_edge_fails():
    t, v = waves.integrator_wave(1.9625e6, 0.4, delays=[0.0, 0.0, 5e-9, 0.0, 0.0])
    fails(model.sampling_instants, t, v, 1.9625e6, [1, -1, 1, -1, 1], quiet)


def test_source_lags_of_connected_plates():
    plates = [UNITS[k] * 60.0 for k in range(1, 6)]
    lags = model.source_lags(plates, 100.0)
    for lag, units in zip(lags, (76, 76, 73, 58, 73)):
        assert abs(lag - units * 60e-15 * 100) < 1e-18, (lags, units)
    fails(model.source_lags, plates[:4], 100.0)


def test_model_skews_add_back_the_bench_source():
    plates = [UNITS[k] * 60.0 for k in range(1, 6)]
    skews = model.model_skews([0.0, 10e-12, -10e-12, 0.0, 0.0], plates, 100.0)
    assert abs(skews[1] - (10e-12 + 456e-12)) < 1e-18 and abs(skews[3] - 348e-12) < 1e-18, skews
    assert model.model_skews([1e-12] * 5, plates, 0.0) == [1e-12] * 5


# ---- integrator 2's amplifier ----

def test_ota_deck_of_integrator_2():
    lines = model.ota_deck("header.spice", "netlist.spice", "ib2", 1).splitlines()
    amplifiers = [line for line in lines if "ota_amp" in line]
    assert amplifiers == ["Xa inp inn outp outn ctl cnom ib2 vdda 0 ota_amp k=1"], amplifiers
    first = [line for line in model.ota_deck("header.spice", "netlist.spice").splitlines() if "ota_amp" in line]
    assert first == ["Xa inp inn outp outn ctl cnom ib1 vdda 0 ota_amp k=4"], first


# ---- taps deck ----

def test_taps_deck_steps_the_input_before_the_first_measured_period():
    lines = model.taps_deck("header.spice", "netlist.spice").splitlines()
    sources = [line for line in lines if line.split()[:1] in (["Vinp"], ["Vinn"])]
    assert sources == ["Vinp sp 0 PWL(0 {vcm} 2470n {vcm} 2470.5n {vcm + vdc/2})",
                       "Vinn sn 0 PWL(0 {vcm} 2470n {vcm} 2470.5n {vcm - vdc/2})"], sources
    # branch 5 of the release period has sampled; branch 1 of the first measured period has not
    assert model.alias_fit.FIT_START - T / 5 < model.TAPS_ON < model.alias_fit.FIT_START
    assert lines.count("tran 1n 3510n 0 2n") == 2


def test_ota_deck_of_integrator_2_with_another_amplifier_line_fails():
    real = model.template
    try:
        model.template = lambda name: [line.replace("ota_amp k=4", "ota_amp k=2") for line in real(name)]
        model.ota_deck("header.spice", "netlist.spice")
        fails(model.ota_deck, "header.spice", "netlist.spice", "ib2", 1)
    finally:
        model.template = real
