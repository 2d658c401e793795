"""Synthetic bench outputs with known answers."""
import math
import os

T = 500e-9
TAPS = [0.52, -0.64, 1.24, -0.64, 0.52]


def ideal_rejection_db(f_in=31.25e3, f_al=1.9625e6):
    def gain(f):
        return abs(sum(c * complex(math.cos(2 * math.pi * f * k * T / 5), -math.sin(2 * math.pi * f * k * T / 5))
                       for k, c in enumerate(TAPS)))
    return 20 * math.log10(gain(f_in) / gain(f_al))


def integrator_wave(freq, amp, a1=0.2, stop=34.6e-6, outliers=(), dc_step=0.0, third=0.0, dt=1e-9, delays=None):
    """v1 of an ideal five-tap integrator: slot k adds a1*c_k*vin at its sampling instant.

    outliers: (time, volts) pairs added as one extra step at that time.
    third: amplitude of a third-harmonic step added once a period.
    delays: each branch's sampling instant after its slot's start (s).
    """
    events = []
    n_slots = int(stop / (T / 5)) + 1
    for j in range(n_slots):
        k = j % 5
        ts = j * T / 5
        instant = ts + (delays[k] if delays else 0.0)
        step = a1 * TAPS[k] * amp * math.sin(2 * math.pi * freq * instant)
        if k == 0:
            step += dc_step + third * math.sin(3 * 2 * math.pi * freq * ts)
        events.append((ts + T / 5 - 10e-9, step))
    events += list(outliers)
    events.sort()
    t, v = [], []
    level, i, x = 0.0, 0, 0.0
    while x <= stop:
        while i < len(events) and events[i][0] <= x:
            level += events[i][1]
            i += 1
        t.append(x)
        v.append(level)
        x += dt
    return t, v


def write(path, t, v, header="time v1"):
    with open(path, "w") as f:
        f.write(header + "\n")
        for a, b in zip(t, v):
            f.write("%.12e %.9e\n" % (a, b))


def settle_wave(times_ns, steps, tau_ns=8.0, ring_ns=None, dt=0.5e-9):
    """v1 with a step at each settle window; slot k settles with its own tau."""
    windows = [2100e-9, 2600e-9, 3100e-9, 3600e-9, 4100e-9]
    t, v = [], []
    x = 0.0
    while x <= 4600e-9:
        level = 0.0
        for w0, step, tau in zip(windows, steps, times_ns):
            if x >= w0:
                level += step * (1 - math.exp(-(x - w0) / (tau * 1e-9)))
        t.append(x)
        v.append(level)
        x += dt
    return t, v


def settle_columns(times_ns, steps, vsd=0.2, vdsat=0.095, dips=(), cm_ends=(0.0,) * 5):
    """Columns of the settle bench: v1 as settle_wave, the tail's Vsd at vsd less
    each (time, volts, width) dip, a fixed Vdsat, and the summing nodes' common
    mode stepping to cm_ends[k] 100 ns into window k."""
    t, v = settle_wave(times_ns, steps)
    windows = [2100e-9, 2600e-9, 3100e-9, 3600e-9, 4100e-9]
    tail, cm = [], []
    for x in t:
        tail.append(vsd - sum(depth for at, depth, width in dips if at <= x < at + width))
        level = 0.0
        for w0, end in zip(windows, cm_ends):
            if x >= w0 + 100e-9:
                level = end
        cm.append(level)
    return t, v, tail, [vdsat] * len(t), cm


def write_columns(path, columns, header="time v1 tail_vsd tail_vdsat sum_cm"):
    with open(path, "w") as f:
        f.write(header + "\n")
        for row in zip(*columns):
            f.write(" ".join("%.12e" % x for x in row) + "\n")


def folder(name):
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "build", "tests", name)
    os.makedirs(path, exist_ok=True)
    return path


def top_columns(pattern, idd=-0.5e-3, vdd=1.8, early_change_period=None, periods=73, dt=1e-9,
                vsd=0.2, vdsat=0.095, dips=(), cm=None, v1cm=None, v2cm=None):
    """Columns of the top bench: fs rises 50 ns before each period's end, dout
    follows pattern from there, d changes 50 ns after int2's transfer ends
    (30 ns in early_change_period). The tail's Vsd is vsd less each (time,
    volts, width) dip, its Vdsat is fixed, and the summing nodes' common mode
    is cm(p) in period p (from 0), or 0; the integrators' output common modes
    are v1cm(p) and v2cm(p), or 0.8 V, with 0.2 and 0.1 V differential."""
    rows = []
    steps = int(periods * T / dt)
    for i in range(steps):
        x = i * dt
        p, into = divmod(x, T)
        p = int(p)
        fs = vdd if into >= T - 50e-9 or into < 200e-9 else 0.0
        bit_period = p if into >= T - 50e-9 else p - 1
        dout = vdd * pattern[bit_period % len(pattern)] if bit_period >= 0 else 0.0
        ti = vdd if into < 200e-9 else 0.0
        change_at = 230e-9 if p == early_change_period else 250e-9
        d = vdd * ((p + (1 if into >= change_at else 0)) % 2)
        tail = vsd - sum(depth for start, depth, width in dips if start <= x < start + width)
        c1 = v1cm(p) if v1cm else 0.8
        c2 = v2cm(p) if v2cm else 0.8
        rows.append([x, dout, fs, idd, c1 + 0.1, c1 - 0.1, c2 + 0.05, c2 - 0.05, d, ti, tail, vdsat,
                     cm(p) if cm else 0.0])
    return rows
