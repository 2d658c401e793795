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

# Capacitance run on the core's extraction: one AC point, each net driven in turn
CAP_HZ = 1e6
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
SIDES = ("p", "n")

# Integrator 2's amplifier: its own bias output and copy count
OTA2_IB = "ib2"
OTA2_K = 1

# Sampling instants: at most this far from the phase edge
INSTANT_MAX = 2e-9

# Taps run: DC levels either side of VCM, fitted over the periods after release
# The level steps in just before the first of them, with v1 at rest, and
# ramps v1 by about 0.06 V a period; the taps are read at v1 = 0 (taps()).
TAPS_VDC = 0.3
TAPS_PERIODS = 2
TAPS_ON = alias_fit.FIT_START - 30e-9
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
    """The alias bench's source resistance a side (ohm).

    Its phase skews need not be read: they are in the instants that the
    transistor run measures.
    """
    return deck_params(template("alias.sp"), ["rsrc"])["rsrc"]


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


def ota_deck(header, netlist, bias=None, copies=None):
    """Circuit A of the ota bench: bias and integrator 1's amplifier, open loop.

    With bias and copies, the amplifier takes that bias output and copy count:
    integrator 2's amplifier is the same cell at k = 1 on ib2.
    """
    lines = head("model: OTA open-loop DC gain", header, netlist)
    circuit = circuit_lines(template("ota.sp"), "* --- integrator 1's network")
    if bias is not None:
        tail = " ib1 vdda 0 ota_amp k=4"
        found = [i for i, line in enumerate(circuit) if line.startswith("Xa ")]
        if len(found) != 1 or not circuit[found[0]].endswith(tail):
            raise BenchError("ota.sp: circuit A's amplifier line is not the expected one")
        circuit[found[0]] = circuit[found[0]][:-len(tail)] + " %s vdda 0 ota_amp k=%d" % (bias, copies)
    lines += circuit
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
    """The alias bench's circuit; with dc, its input sources step to a DC level at TAPS_ON."""
    lines = head(title, header, netlist)
    found = 0
    for line in circuit_lines(template("alias.sp"), ".save"):
        words = line.split()
        if dc and words and words[0] in ("Vinp", "Vinn"):
            sign = "+" if words[0] == "Vinp" else "-"
            line = "%s %s 0 PWL(0 {vcm} %.6gn {vcm} %.6gn {vcm %s vdc/2})" % (
                words[0], words[1], TAPS_ON * 1e9, TAPS_ON * 1e9 + 0.5, sign)
            found += 1
        lines.append(line)
    if dc and found != 2:
        raise BenchError("alias.sp: %d of the two input sources found" % found)
    return lines


def subckt_body(text, name):
    """The element lines of one .subckt of a netlist, continuation lines joined."""
    body, inside, found, last = [], False, False, None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and last is not None:
                body[last] += " " + line[1:].strip()
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            if found:
                raise BenchError("the netlist defines %s twice" % name)
            inside, found, last = True, True, None
        elif inside and keyword == ".ends":
            inside = False
        elif inside:
            body.append(line)
            last = len(body) - 1
    if not found:
        raise BenchError("the netlist has no .subckt %s" % name)
    if inside:
        raise BenchError(".subckt %s has no .ends" % name)
    return body


def capacitors(body):
    """The capacitors of a subckt body as (net, net, element text after the nets).

    Only MIM units and plain capacitors are taken; a capacitor of any other
    model is refused, since the run would leave it out.
    """
    found = []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) != 4:
                raise BenchError("capacitor line not understood: %r" % line)
            number(words[3])
            found.append((words[1], words[2], words[3]))
        elif kind == "x":
            plain = [w for w in words[1:] if "=" not in w]
            if plain and "cap" in plain[-1].lower():
                if plain[-1] != MIM_MODEL or len(plain) != 3:
                    raise BenchError("capacitor line not understood: %r" % line)
                found.append((plain[0], plain[1], " ".join([MIM_MODEL] + [w for w in words[1:] if "=" in w])))
    if not found:
        raise BenchError("the core holds no capacitor")
    return found


def cap_nets():
    """The nets that the capacitance run drives, each with the nets whose coupling it reads."""
    driven = []
    for side in SIDES:
        for k in range(1, 6):
            driven.append(("l%d%s" % (k, side), ["r%d%s" % (k, side)]))
        driven.append(("ld%s" % side, ["rd%s" % side]))
        driven.append(("out%s" % side, ["sum%s" % side]))
    return driven


def cap_deck(header, caps):
    """The core's capacitors alone, every net held at 0 V by its own source; one AC point a driven net.

    A net's whole capacitance is the current of its own source, a coupling the
    current of the other net's source. Nets are renamed n0, n1, ... so that
    any extracted name serves.
    """
    nets = sorted(set(n for a, b, _ in caps for n in (a, b)))
    index = {net: i for i, net in enumerate(nets)}
    missing = sorted(set(n for d, reads in cap_nets() for n in [d] + reads) - set(nets))
    if missing:
        raise BenchError("the core has no net %s" % ", ".join(missing))
    lines = ["model: capacitance of the core's units, plates, DAC1 and Ci1", ".include %s" % header]
    for i, (a, b, rest) in enumerate(caps):
        if a != b:
            lines.append("%s%d n%d n%d %s" % ("X" if rest.startswith(MIM_MODEL) else "C", i, index[a], index[b], rest))
    lines += ["V%d n%d 0 dc 0 ac 0" % (i, i) for i in range(len(nets))]
    lines += [".control", "set num_threads=1"]
    omega = "(2*pi*%g)" % CAP_HZ
    for net, reads in cap_nets():
        source = "v%d" % index[net]
        lines += ["alter %s acmag=1" % source, "ac lin 1 %g %g" % (CAP_HZ, CAP_HZ),
                  "let c_%s = -imag(i(%s))/%s" % (net, source, omega)]
        for other in reads:
            lines.append("let c_%s_%s = imag(i(v%d))/%s" % (net, other, index[other], omega))
        lines += ["print c_%s %s" % (net, " ".join("c_%s_%s" % (net, o) for o in reads)),
                  "alter %s acmag=0" % source]
    lines += ["echo \"caps_done = 1\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def core_capacitance(output, out=print):
    """Unit with its edge, each branch's input-side plate, DAC1 and Ci1 from the capacitance run.

    Returns unit_ff, [plate_ff of branches 1 to 5] (one side, the mean of the
    two), cdac1 and ci1 in units.
    """
    value = {}
    for net, reads in cap_nets():
        value[net] = printed(output, "c_%s" % net)
        for other in reads:
            value[net, other] = printed(output, "c_%s_%s" % (net, other))
    for key, c in value.items():
        if not 0 < c < 1e-10:
            raise BenchError("capacitance %s reads %g F" % (key, c))

    # Take the unit as the taps' mean, each side
    taps = sum(value["l%d%s" % (k, s), "r%d%s" % (k, s)] for k in range(1, 6) for s in SIDES)
    unit = taps / (2 * sum(abs(c) for c in TAPS_IDEAL))
    plates = [sum(value["l%d%s" % (k, s)] for s in SIDES) / 2 for k in range(1, 6)]
    cdac1 = sum(value["ld%s" % s, "rd%s" % s] for s in SIDES) / 2 / unit
    ci1 = sum(value["out%s" % s, "sum%s" % s] for s in SIDES) / 2 / unit
    out("unit_ff = %.3f" % (unit * 1e15))
    for k, c in enumerate(plates, start=1):
        out("plate%d_ff = %.2f" % (k, c * 1e15))
    out("cdac1_units = %.4f" % cdac1)
    out("ci1_units = %.4f" % ci1)
    return unit * 1e15, [c * 1e15 for c in plates], cdac1, ci1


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


def slot_levels(t, v, periods, start=alias_fit.FIT_START):
    """v1 at each slot's start, where slot_steps begins its step: [period][slot]."""
    times = [start + j * T / 5 - alias_fit.SAMPLE_BEFORE for j in range(5 * periods)]
    try:
        v1 = alias_fit.sample(t, v, times)
    except alias_fit.FitError as err:
        raise BenchError(str(err))
    return [[v1[5 * n + k] for k in range(5)] for n in range(periods)]


def taps(positive, negative, levels, vdc, out=print):
    """Each slot's coefficient at v1 = 0 from runs at +vdc and -vdc; returns (coefficients, in-band gain).

    A slot's step is its tap times the input plus a state term times v1 at
    the slot's start (at ss_cold a slot's step moves by up to about 0.1 % of
    its tap between 0.06 and 0.18 V of v1). The DC ramps v1 from period to
    period, so a line through the periods' (step difference, v1 difference)
    gives both; the tap is its value at v1 = 0, near where the alias run
    keeps v1. levels: (positive, negative) of slot_levels.
    """
    periods = len(positive)
    if len(negative) != periods or any(len(side) != periods for side in levels):
        raise BenchError("the two DC runs hold %d and %d periods" % (len(positive), len(negative)))
    if periods < 2:
        raise BenchError("%d period of DC steps: at least two are needed to part tap and state" % periods)
    coefficients = []
    for k in range(5):
        y = [p[k] - n[k] for p, n in zip(positive, negative)]
        x = [lp[k] - ln[k] for lp, ln in zip(*levels)]
        mean_x, mean_y = sum(x) / periods, sum(y) / periods
        spread = sum((a - mean_x) ** 2 for a in x)
        if spread < periods * 1e-6:
            raise BenchError("slot %d: v1 does not move between the periods" % (k + 1))
        state = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
        coefficients.append((mean_y - state * mean_x) / (2 * vdc))
        out("state%d = %.4g" % (k + 1, state))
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


def sampling_instants(t, v, freq, signs, out=print):
    """Each branch's sampling instant after its phase edge, from its slot's step at a known frequency.

    Branch k (from 0) samples x(t_n + k T/5 + d_k) with its signed tap, so the
    phasor of its slot's step, against the fit's period starts t_n, turns by
    w (k T/5 + d_k) from the tap's sign: d_k is that angle, less w k T/5, over w.
    """
    if len(signs) != 5 or any(s not in (-1, 1) for s in signs):
        raise BenchError("tap signs %r" % (signs,))
    w = 2 * math.pi * freq
    rows = slot_steps(t, v, alias_fit.PERIODS)
    instants = []
    for k in range(5):
        try:
            _, _, phasor, rms, _ = alias_fit.fit([row[k] for row in rows], freq)
        except alias_fit.FitError as err:
            raise BenchError(str(err))
        if abs(phasor) == 0:
            raise BenchError("slot %d carries no tone" % (k + 1))
        if rms / abs(phasor) > alias_fit.RESID_RATIO_MAX:
            raise BenchError("slot %d's fit leaves %.3f of its step unexplained" % (k + 1, rms / abs(phasor)))
        instant = cmath.phase(phasor * signs[k] * cmath.exp(-1j * w * k * T / 5)) / w
        if abs(instant) > INSTANT_MAX:
            raise BenchError("branch %d samples %.3g ns from its phase edge" % (k + 1, instant * 1e9))
        out("instant%d_ps = %.2f" % (k + 1, instant * 1e12))
        instants.append(instant)
    return instants


def source_lags(plates_ff, ohm):
    """Each branch's lag behind the source: ohm times the plates on the input at its instant.

    Branch k samples while branch k - 1 is still in its transfer, off the input.
    """
    if len(plates_ff) != 5:
        raise BenchError("%d plates" % len(plates_ff))
    return [ohm * sum(c for j, c in enumerate(plates_ff) if j != (k + 4) % 5) * 1e-15 for k in range(5)]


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


def model_taps(coefficients, gain_linear, residuals, ci1=CI1_UNITS, cdac1=CDAC1_UNITS):
    """Model taps in Cu that give the measured slot coefficients through the model's own transfer.

    The measured coefficient already carries the finite gain and the unsettled
    residual, which the model applies again: divide them out.
    """
    result = []
    for k, c in enumerate(coefficients):
        cs = abs(c) * ci1 + (cdac1 if k == 0 else 0.0)
        held = ci1 * (1.0 + 1.0 / gain_linear)
        result.append(c * (held + cs / gain_linear) / (1.0 - residuals[k]))
    return result


def model_skews(instants, plates_ff, source_ohm):
    """Each branch's skew in the model: its measured instant with the source's lag at the bench's source
    added back, since the model lags each sample by the source itself."""
    return [d + lag for d, lag in zip(instants, source_lags(plates_ff, source_ohm))]


def corner_reference(header):
    """REFP - REFN of the corner, from the levels that signoff's header sets."""
    try:
        lines = open(header).read().splitlines()
    except OSError as err:
        raise BenchError("cannot read %s: %s" % (header, err))
    levels = deck_params(lines, ["vrefp", "vrefn"])
    reference = levels["vrefp"] - levels["vrefn"]
    if reference <= 0:
        raise BenchError("REFP - REFN is %g V" % reference)
    return reference


def model_options(tap_units, gains, effective_taus, skews, source_ohm, capacitance, reference):
    """The model's plusargs: the measured figures, the corner's reference and the bench's source.

    gains: integrator 1's and integrator 2's amplifier gains (V/V);
    capacitance: (unit_ff, plates_ff, cdac1, ci1) from the core's extraction.
    """
    unit_ff, plates_ff, cdac1, ci1 = capacitance
    options = {"gain1": gains[0], "gain2": gains[1], "rsrc_ohm": source_ohm, "unit_ff": unit_ff,
               "cdac1": cdac1, "ci1": ci1, "vref": reference}

    # Integrator 2's Cs2, DAC2 and Ci2 keep 10, 4 and 16: one undrawn 3.7 um unit, so no corner moves their ratios
    # The comparator's offset stays 0: the loop shapes it as its own noise, away from the band and the alias tap
    # Unit mismatch stays 0: the model's records draw it, and this bench compares one nominal core
    for k in range(5):
        options["tap%d" % (k + 1)] = tap_units[k]
        options["tau%d_ns" % (k + 1)] = effective_taus[k] * 1e9
        options["skew%d_ns" % (k + 1)] = skews[k] * 1e9
        options["plate%d_ff" % (k + 1)] = plates_ff[k]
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

        # Measure the core's capacitors
        print("model: run 1 of 6: capacitance of the core's units, plates, DAC1 and Ci1 (extraction, AC)", flush=True)
        try:
            text = open(netlist).read()
        except OSError as err:
            raise BenchError("cannot read %s: %s" % (netlist, err))
        caps = capacitors(subckt_body(text, "int1_core"))
        output = timed("caps", lambda: run_ngspice(folder, "caps", cap_deck(header, caps), "caps_done"))
        capacitance = core_capacitance(output)
        unit_ff, plates_ff, cdac1, ci1 = capacitance

        # Measure both amplifiers' gains
        print("model: run 2 of 6: integrator 1's OTA gain (ota bench, circuit A)", flush=True)
        output = timed("ota", lambda: run_ngspice(folder, "ota", ota_deck(header, netlist), "ota_done"))
        gain_db = printed(output, "gain_db")
        print("gain_db = %.2f" % gain_db, flush=True)
        print("model: run 3 of 6: integrator 2's OTA gain (circuit A at k = %d on %s)" % (OTA2_K, OTA2_IB), flush=True)
        output = timed("ota2", lambda: run_ngspice(folder, "ota2", ota_deck(header, netlist, OTA2_IB, OTA2_K),
                                                   "ota_done"))
        gain2_db = printed(output, "gain_db")
        print("gain2_db = %.2f" % gain2_db, flush=True)
        gains = (10 ** (gain_db / 20), 10 ** (gain2_db / 20))

        # Measure each slot's settling
        print("model: run 4 of 6: settling of the five slots (settle bench's circuit)", flush=True)
        timed("settle", lambda: run_ngspice(folder, "settle", settle_deck(header, netlist), "settle_done"))
        settled = settling(*read_wave(os.path.join(folder, "settle.txt")))

        # Measure the taps at DC
        print("model: run 5 of 6: taps from two DC levels of +-%g V (alias bench's circuit)" % TAPS_VDC, flush=True)
        timed("taps", lambda: run_ngspice(folder, "taps", taps_deck(header, netlist), "taps_done"))
        wave_p = read_wave(os.path.join(folder, "taps_p.txt"))
        wave_n = read_wave(os.path.join(folder, "taps_n.txt"))
        positive, negative = slot_steps(*wave_p, TAPS_PERIODS), slot_steps(*wave_n, TAPS_PERIODS)
        levels = (slot_levels(*wave_p, TAPS_PERIODS), slot_levels(*wave_n, TAPS_PERIODS))
        coefficients, gain_in = taps(positive, negative, levels, TAPS_VDC)

        # Run the transistors at 1.9625 MHz
        print("model: run 6 of 6: transistor alias run, 64 periods at 1.9625 MHz", flush=True)
        timed("alias", lambda: run_ngspice(folder, "alias", alias_deck(header, netlist), "alias_done"))
        t, v = read_wave(os.path.join(folder, "alias_al.txt"))
        gain_al = alias_gain(t, v, ALIAS_HZ, 0.4)
        alias_tr_db = 20 * math.log10(gain_in / gain_al)
        print("alias_tr_db = %.3f" % alias_tr_db, flush=True)

        # Measure each branch's sampling instant in the same run
        instants = sampling_instants(t, v, ALIAS_HZ, [1 if c > 0 else -1 for c in coefficients])

        # Build the model and set its figures
        print("model: building the model with Verilator", flush=True)
        binary = timed("build", lambda: build_model(folder))
        tap_units = model_taps(coefficients, gains[0], [s[1] for s in settled], ci1, cdac1)
        source_ohm = alias_source()
        skews = model_skews(instants, plates_ff, source_ohm)
        options = model_options(tap_units, gains, [s[2] for s in settled], skews, source_ohm, capacitance,
                                corner_reference(header))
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
