#!/usr/bin/env python3
"""Model bench: block figures at the corner, then the real-number model."""
import cmath
import math
import os
import re
import resource
import shutil
import subprocess

import alias_fit
import settle_fit
from columns import ColumnError, read_rows, signoff_run

T = 500e-9
FULL_SCALE = 0.8
TAPS_IDEAL = [13, -16, 31, -16, 13]
CI1_UNITS = 125.0
CDAC1_UNITS = 25.0
WINDOW = 100e-9

# Source resistances a side at which the model prints its rejection
SOURCE_CURVE_OHM = [1, 10, 30, 100]

# Taps run: DC levels either side of VCM, fitted after the release period
TAPS_VDC = 0.3
TAPS_PERIODS = 2
TAPS_STOP = alias_fit.FIT_START + TAPS_PERIODS * T + 10e-9

# Model records
SNDR_PERIODS = 65536
SNDR_CYCLES = 331
SNDR_DBFS = -6.0
ALIAS_DBFS = -20.0
ALIAS_HZ = 1.9625e6
BAND_HZ = 2e6 / 48
MODEL_DC_PERIODS = 4

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = ["model/model_tb.sv", "model/digsieve.sv", "rtl/clkgen.sv"]


class BenchError(Exception):
    pass


# ---- decks ----

def template(name):
    path = os.path.join(ROOT, "benches", name)
    try:
        text = open(path).read()
    except OSError as err:
        raise BenchError("cannot read %s: %s" % (path, err))
    return text.replace("$ROOT", ROOT).splitlines()


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number with its scale suffix: 10p, -10p, 1.9625meg, 100."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise BenchError("%r is not a number" % text)
    return float(found.group(1)) * SI.get(found.group(2) or "", 1.0)


def deck_params(lines, names):
    """Values of the named .param entries of a deck, each defined once."""
    values = {}
    for line in lines:
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for entry in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(words[0]):]):
            if entry[0] in names:
                if entry[0] in values:
                    raise BenchError(".param %s is defined twice" % entry[0])
                values[entry[0]] = number(entry[1])
    missing = [n for n in names if n not in values]
    if missing:
        raise BenchError("the deck has no .param %s" % ", ".join(missing))
    return values


def alias_source():
    """The alias bench's phase skews (s) and source resistance a side (ohm)."""
    values = deck_params(template("alias.sp"), ["d1", "d2", "d3", "d4", "d5", "rsrc"])
    return [values["d%d" % k] for k in range(1, 6)], values["rsrc"]


def circuit_lines(lines, stop):
    """The template's lines after its title, up to the first line starting with stop."""
    body = []
    for line in lines[1:]:
        if line.startswith(stop):
            return body
        if line.startswith(".control") or line.startswith(".end"):
            break
        body.append(line)
    raise BenchError("the template has no line starting with %r" % stop)


def head(title, header, netlist):
    return [title, ".include %s" % header, ".include %s" % netlist]


def ota_deck(header, netlist):
    """Circuit A of the ota bench: bias and integrator 1's amplifier, open loop."""
    lines = head("model: OTA open-loop DC gain", header, netlist)
    lines += circuit_lines(template("ota.sp"), "* --- B")
    lines += [".control", "set num_threads=1", "op", "ac dec 10 10 1k", "let gdb = db(v(outp)-v(outn))",
              "let gain_db = gdb[0]", "print gain_db", "echo \"ota_done = 1\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_deck(header, netlist):
    """The settle bench's circuit: one full-scale transfer in each slot."""
    lines = head("model: transfer settling of each slot", header, netlist)

    # Leave out the tail replica, whose schematic node name only signoff maps
    # onto the extraction
    lines += circuit_lines(template("settle.sp"), "* tail replica")
    lines += [".save v(v1p) v(v1n)", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "tran 0.5n 4600n 0 0.5n", "let v1 = v(v1p) - v(v1n)", "wrdata settle.txt v1",
              "echo \"settle_done = 1\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def front_lines(header, netlist, title, dc):
    """The alias bench's circuit; with dc, its input sources give a DC level."""
    lines = head(title, header, netlist)
    found = 0
    for line in circuit_lines(template("alias.sp"), ".save"):
        words = line.split()
        if dc and words and words[0] in ("Vinp", "Vinn"):
            sign = "+" if words[0] == "Vinp" else "-"
            line = "%s %s 0 {vcm %s vdc/2}" % (words[0], words[1], sign)
            found += 1
        lines.append(line)
    if dc and found != 2:
        raise BenchError("alias.sp: %d of the two input sources found" % found)
    return lines


def taps_deck(header, netlist):
    lines = front_lines(header, netlist, "model: branch shares and in-band gain from two DC levels", True)
    lines += [".param vdc=%g" % TAPS_VDC, ".save v(v1p) v(v1n)", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "tran 1n %.4gn 0 2n" % (TAPS_STOP * 1e9), "let v1 = v(v1p) - v(v1n)",
              "wrdata taps_p.txt v1", "alterparam vdc=%g" % -TAPS_VDC, "reset",
              "tran 1n %.4gn 0 2n" % (TAPS_STOP * 1e9), "let v1 = v(v1p) - v(v1n)", "wrdata taps_n.txt v1",
              "echo \"taps_done = 1\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def alias_deck(header, netlist):
    lines = front_lines(header, netlist, "model: transistor alias run at 1.9625 MHz", False)
    lines += [".save v(v1p) v(v1n)", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "alterparam fin=1.9625meg", "alterparam ain=0.4", "reset",
              "tran 1n 34.6u 0 2n", "let v1 = v(v1p) - v(v1n)", "wrdata alias_al.txt v1",
              "echo \"alias_done = 1\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- runs ----

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(folder, name, text, done):
    """Runs one deck; returns its output. Fails on any error or a missing end mark."""
    path = os.path.join(folder, name + ".cir")
    with open(path, "w") as f:
        f.write(text)
    run = subprocess.run(["ngspice", "-b", name + ".cir"], cwd=folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(output)
    if run.returncode != 0:
        raise BenchError("ngspice %s exited %d (%s.log)" % (name, run.returncode, name))
    for line in output.splitlines():
        low = line.strip().lower()
        if low.startswith("error") or "timestep too small" in low or "aborted" in low:
            raise BenchError("ngspice %s: %s (%s.log)" % (name, line.strip(), name))
    if not re.search(r"^%s\s*=\s*1\b" % done, output, re.M):
        raise BenchError("ngspice %s did not finish its runs (%s.log)" % (name, name))
    return output


def printed(output, name):
    """The value that ngspice printed as `name = number`."""
    found = re.findall(r"^%s\s*=\s*(\S+)\s*$" % re.escape(name), output, re.M)
    if len(found) != 1:
        raise BenchError("%s printed %d times" % (name, len(found)))
    try:
        return float(found[0])
    except ValueError:
        raise BenchError("%s = %r is not a number" % (name, found[0]))


def read_wave(path):
    try:
        rows = read_rows(path, 2)
    except (ColumnError, OSError) as err:
        raise BenchError(str(err))
    if len(rows) < 100:
        raise BenchError("%s holds %d points" % (path, len(rows)))
    return [r[0] for r in rows], [r[1] for r in rows]


# ---- measures ----

def settling(t, v, out=print):
    """Per slot: linear time constant, residual after the window, the model's time constant."""
    result = []
    for k, w0 in enumerate(settle_fit.WINDOWS, start=1):
        end = at(t, v, w0 + settle_fit.HOLD)
        step = end - at(t, v, w0 - 5e-9)
        if step == 0:
            raise BenchError("slot %d has no step" % k)
        error = [(tt, abs(vv - end) / abs(step)) for tt, vv in zip(t, v) if w0 <= tt <= w0 + settle_fit.HOLD]
        last = {}
        for level in (1e-2, 1e-3):
            above = [i for i, (_, e) in enumerate(error) if e > level]
            if not above or above[-1] + 1 >= len(error):
                raise BenchError("slot %d does not cross %g of its step" % (k, level))
            last[level] = crossing(error[above[-1]], error[above[-1] + 1], level)
        if last[1e-3] <= last[1e-2]:
            raise BenchError("slot %d settles out of order" % k)
        tau = (last[1e-3] - last[1e-2]) / math.log(10.0)
        residual = abs(at(t, v, w0 + WINDOW) - end) / abs(step)
        if residual >= 1.0:
            raise BenchError("slot %d keeps %.3g of its step after %g ns" % (k, residual, WINDOW * 1e9))
        effective = WINDOW / math.log(1.0 / max(residual, 1e-12))
        out("tau%d_ns = %.3f" % (k, tau * 1e9))
        out("residual%d = %.3g" % (k, residual))
        result.append((tau, residual, effective))
    return result


def crossing(before, after, level):
    """Instant where a decaying error passes level, interpolated in its logarithm."""
    (t0, e0), (t1, e1) = before, after
    if e1 <= 0:
        return t1
    return t0 + (t1 - t0) * math.log(e0 / level) / math.log(e0 / e1)


def at(t, v, ts):
    return alias_fit.sample(t, v, [ts])[0]


def slot_steps(t, v, periods, start=alias_fit.FIT_START):
    """Each slot's step of v1 over the given periods: [period][slot]."""
    times = [start + j * T / 5 - alias_fit.SAMPLE_BEFORE for j in range(5 * periods + 1)]
    try:
        v1 = alias_fit.sample(t, v, times)
    except alias_fit.FitError as err:
        raise BenchError(str(err))
    return [[v1[5 * n + k + 1] - v1[5 * n + k] for k in range(5)] for n in range(periods)]


def taps(positive, negative, vdc, out=print):
    """Each slot's coefficient from runs at +vdc and -vdc; returns (coefficients, in-band gain)."""
    if len(positive) != len(negative) or not positive:
        raise BenchError("the two DC runs hold %d and %d periods" % (len(positive), len(negative)))
    coefficients = []
    for k in range(5):
        diffs = [(p[k] - n[k]) / (2 * vdc) for p, n in zip(positive, negative)]
        coefficients.append(sum(diffs) / len(diffs))
    gain = sum(coefficients)
    if gain <= 0:
        raise BenchError("the in-band gain is %g" % gain)
    for k, c in enumerate(coefficients, start=1):
        out("tap%d = %.5f" % (k, c / gain))
    out("gain_in = %.5f" % gain)
    return coefficients, gain


def alias_gain(t, v, freq, amp):
    """Gain of the per-period step at a known frequency, as the alias bench fits it."""
    steps = [sum(row) for row in slot_steps(t, v, alias_fit.PERIODS)]
    try:
        _, _, phasor, rms, _ = alias_fit.fit(steps, freq)
    except alias_fit.FitError as err:
        raise BenchError(str(err))
    if abs(phasor) == 0:
        raise BenchError("no tone in the step")
    if rms / abs(phasor) > alias_fit.RESID_RATIO_MAX:
        raise BenchError("the alias fit leaves %.3f of its step unexplained" % (rms / abs(phasor)))
    return abs(phasor) / amp


def period_gain(records, freq, amp):
    """Gain of the model's per-period step of v1 at a known frequency."""
    v1 = [r[2] for r in records]
    steps = [b - a for a, b in zip(v1, v1[1:])]
    if len(steps) < 16:
        raise BenchError("%d periods of model output" % len(steps))
    try:
        _, _, phasor, _, _ = alias_fit.fit(steps, freq)
    except alias_fit.FitError as err:
        raise BenchError(str(err))
    return abs(phasor) / amp


def dc_gain(positive, negative, vdc):
    """In-band gain of the model from its per-period steps at +vdc and -vdc, the first left out."""
    def mean_step(records):
        v1 = [r[2] for r in records]
        steps = [b - a for a, b in zip(v1[1:], v1[2:])]
        if not steps:
            raise BenchError("too few periods of model output")
        return sum(steps) / len(steps)
    return (mean_step(positive) - mean_step(negative)) / (2 * vdc)


def match_db(model_db, transistor_db):
    return abs(model_db - transistor_db)


def fft(x):
    n = len(x)
    if n & (n - 1):
        raise BenchError("record length %d is not a power of two" % n)
    a = [complex(v) for v in x]
    j = 0
    for i in range(1, n):
        bit = n >> 1
        while j & bit:
            j ^= bit
            bit >>= 1
        j |= bit
        if i < j:
            a[i], a[j] = a[j], a[i]
    size = 2
    while size <= n:
        w = cmath.exp(-2j * math.pi / size)
        half = size // 2
        twiddles = [w ** k for k in range(half)]
        for start in range(0, n, size):
            for k in range(half):
                u = a[start + k]
                v = a[start + k + half] * twiddles[k]
                a[start + k] = u + v
                a[start + k + half] = u - v
        size *= 2
    return a


def sndr(bits, tone_bin, band_bin, out=print):
    """In-band SNDR of a +-1 stream with a Blackman window; the tone's main lobe is the signal."""
    n = len(bits)
    if n < 64 or not 3 < tone_bin < band_bin - 3:
        raise BenchError("%d samples, tone bin %d, band bin %d" % (n, tone_bin, band_bin))
    window = [0.42 - 0.5 * math.cos(2 * math.pi * i / n) + 0.08 * math.cos(4 * math.pi * i / n) for i in range(n)]
    spectrum = fft([b * w for b, w in zip(bits, window)])
    power = [abs(spectrum[i]) ** 2 for i in range(band_bin + 1)]
    signal = sum(power[tone_bin - 3:tone_bin + 4])
    noise = sum(power[3:tone_bin - 3]) + sum(power[tone_bin + 4:])
    if signal <= 0 or noise <= 0:
        raise BenchError("signal %g, noise %g" % (signal, noise))
    return 10 * math.log10(signal / noise)


# ---- the model ----

def build_model(folder):
    obj = os.path.join(folder, "model_obj")
    shutil.rmtree(obj, ignore_errors=True)
    command = ["verilator", "--binary", "--timing", "-j", "1", "--top-module", "model_tb", "-Mdir", obj]
    command += [os.path.join(ROOT, s) for s in MODEL_SOURCES]
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "verilator.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    binary = os.path.join(obj, "Vmodel_tb")
    if run.returncode != 0 or not os.path.exists(binary):
        raise BenchError("Verilator failed (verilator.log)")
    return binary


def run_model(binary, folder, name, periods, options):
    path = os.path.abspath(os.path.join(folder, name + ".txt"))
    binary = os.path.abspath(binary)
    if os.path.exists(path):
        os.remove(path)
    args = [binary, "+periods=%d" % periods, "+out=%s" % path] + ["+%s=%.12g" % kv for kv in options.items()]
    run = subprocess.run(args, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(" ".join(args) + "\n" + run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError("model run %s exited %d (%s.log)" % (name, run.returncode, name))
    try:
        records = read_rows(path, 3)
    except (ColumnError, OSError) as err:
        raise BenchError(str(err))
    if len(records) != periods:
        raise BenchError("model run %s wrote %d of %d periods" % (name, len(records), periods))
    return records


def model_taps(coefficients, gain_linear, residuals):
    """Model taps in Cu that give the measured slot coefficients through the model's own transfer.

    The measured coefficient already carries the finite gain and the unsettled
    residual, which the model applies again: divide them out.
    """
    result = []
    for k, c in enumerate(coefficients):
        cs = abs(c) * CI1_UNITS + (CDAC1_UNITS if k == 0 else 0.0)
        held = CI1_UNITS * (1.0 + 1.0 / gain_linear)
        result.append(c * (held + cs / gain_linear) / (1.0 - residuals[k]))
    return result


def model_options(tap_units, gain_linear, effective_taus, skews, source_ohm):
    """The model's plusargs: the measured figures, the bench's skews and its source."""
    options = {"gain1": gain_linear, "gain2": gain_linear, "rsrc_ohm": source_ohm}
    for k in range(5):
        options["tap%d" % (k + 1)] = tap_units[k]
        options["tau%d_ns" % (k + 1)] = effective_taus[k] * 1e9
        options["skew%d_ns" % (k + 1)] = skews[k] * 1e9
    return options


def model_rejection(binary, folder, options, name="model"):
    """The model's alias rejection at 1.9625 MHz with DAC1 off: in-band gain over alias gain, in dB."""
    off = dict(options, dac1_on=0)
    up = run_model(binary, folder, name + "_dc_p", MODEL_DC_PERIODS, dict(off, dc=TAPS_VDC))
    down = run_model(binary, folder, name + "_dc_n", MODEL_DC_PERIODS, dict(off, dc=-TAPS_VDC))
    tone = run_model(binary, folder, name + "_alias", alias_fit.PERIODS + 1, dict(off, amp1=0.4, freq1=ALIAS_HZ))
    in_band = dc_gain(up, down, TAPS_VDC)
    if in_band <= 0:
        raise BenchError("model run %s: in-band gain %g" % (name, in_band))
    return 20 * math.log10(in_band / period_gain(tone, ALIAS_HZ, 0.4)), in_band


# ---- bench ----

def main():
    folder, header, netlist = signoff_run("model")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    cpu = {}

    def timed(step, call):
        start = child_cpu()
        result = call()
        cpu[step] = child_cpu() - start
        print("model: %s took %.1f s of CPU" % (step, cpu[step]), flush=True)
        return result

    try:
        print("model: corner %s, netlist %s" % (corner, netlist), flush=True)

        # Measure the OTA's gain
        print("model: run 1 of 4: OTA gain (ota bench, circuit A)", flush=True)
        output = timed("ota", lambda: run_ngspice(folder, "ota", ota_deck(header, netlist), "ota_done"))
        gain_db = printed(output, "gain_db")
        print("gain_db = %.2f" % gain_db, flush=True)
        gain_linear = 10 ** (gain_db / 20)

        # Measure each slot's settling
        print("model: run 2 of 4: settling of the five slots (settle bench's circuit)", flush=True)
        timed("settle", lambda: run_ngspice(folder, "settle", settle_deck(header, netlist), "settle_done"))
        settled = settling(*read_wave(os.path.join(folder, "settle.txt")))

        # Measure the taps at DC
        print("model: run 3 of 4: taps from two DC levels of +-%g V (alias bench's circuit)" % TAPS_VDC, flush=True)
        timed("taps", lambda: run_ngspice(folder, "taps", taps_deck(header, netlist), "taps_done"))
        positive = slot_steps(*read_wave(os.path.join(folder, "taps_p.txt")), TAPS_PERIODS)
        negative = slot_steps(*read_wave(os.path.join(folder, "taps_n.txt")), TAPS_PERIODS)
        coefficients, gain_in = taps(positive, negative, TAPS_VDC)

        # Run the transistors at 1.9625 MHz
        print("model: run 4 of 4: transistor alias run, 64 periods at 1.9625 MHz", flush=True)
        timed("alias", lambda: run_ngspice(folder, "alias", alias_deck(header, netlist), "alias_done"))
        t, v = read_wave(os.path.join(folder, "alias_al.txt"))
        gain_al = alias_gain(t, v, ALIAS_HZ, 0.4)
        alias_tr_db = 20 * math.log10(gain_in / gain_al)
        print("alias_tr_db = %.3f" % alias_tr_db, flush=True)

        # Build the model and set its figures
        print("model: building the model with Verilator", flush=True)
        binary = timed("build", lambda: build_model(folder))
        tap_units = model_taps(coefficients, gain_linear, [s[1] for s in settled])
        skews, source_ohm = alias_source()
        options = model_options(tap_units, gain_linear, [s[2] for s in settled], skews, source_ohm)
        print("model: figures " + " ".join("%s=%.12g" % kv for kv in options.items()), flush=True)

        # Measure the model's alias rejection at the bench's source, then across sources
        print("model: model alias runs, DAC1 off, %g ohm a side" % source_ohm, flush=True)
        alias_db, model_in = timed("model_alias", lambda: model_rejection(binary, folder, options))
        print("model_gain_in = %.5f" % model_in)
        print("alias_db = %.3f" % alias_db)
        print("alias_match_db = %.3f" % match_db(alias_db, alias_tr_db), flush=True)
        for ohm in SOURCE_CURVE_OHM:
            value, _ = model_rejection(binary, folder, dict(options, rsrc_ohm=ohm), "model_rs%g" % ohm)
            print("alias_rs%g_db = %.3f" % (ohm, value), flush=True)

        # Measure the model's SNDR
        tone_hz = SNDR_CYCLES / (SNDR_PERIODS * T)
        print("model: SNDR run, %d periods, %.1f Hz at %g dBFS plus %g Hz at %g dBFS"
              % (SNDR_PERIODS, tone_hz, SNDR_DBFS, ALIAS_HZ, ALIAS_DBFS), flush=True)
        records = timed("model_sndr", lambda: run_model(
            binary, folder, "model_sndr", SNDR_PERIODS,
            dict(options, amp1=FULL_SCALE * 10 ** (SNDR_DBFS / 20), freq1=tone_hz,
                 amp2=FULL_SCALE * 10 ** (ALIAS_DBFS / 20), freq2=ALIAS_HZ)))
        bits = [2 * r[1] - 1 for r in records]
        band_bin = int(BAND_HZ * SNDR_PERIODS * T)
        print("tone_hz = %.3f" % tone_hz)
        print("record_periods = %d" % SNDR_PERIODS)
        print("sndr_db = %.2f" % sndr(bits, SNDR_CYCLES, band_bin), flush=True)
    except (BenchError, OSError) as err:
        raise SystemExit("model: %s" % err)
    print("model: CPU time " + ", ".join("%s %.1f s" % kv for kv in cpu.items())
          + ", %.1f s in all" % sum(cpu.values()))


if __name__ == "__main__":
    main()
