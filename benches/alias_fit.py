#!/usr/bin/env python3
"""Alias bench fit."""
import cmath
import itertools
import math
import os
import sys

import columns
from columns import ColumnError, read_rows

T = 500e-9
RESET_END = 2000e-9
# The period after reset carries the release's charge: leave it out.
FIT_START = RESET_END + T
PERIODS = 64
SAMPLE_BEFORE = 2e-9
TAPS = [13, -16, 31, -16, 13]
RUNS = (("in", 31.25e3, 0.1), ("al", 1.9625e6, 0.4))
RESID_RATIO_MAX = 0.05


class FitError(Exception):
    pass


def skew_pattern(skew=10e-12, f_in=31.25e3, f_al=1.9625e6):
    """Worst +-skew sign pattern on the five sampling phases, ideal taps."""
    def gain(f, d):
        return abs(sum(c * cmath.exp(-2j * math.pi * f * (k * T / 5 + d[k]))
                       for k, c in enumerate(TAPS)))
    worst = None
    for signs in itertools.product((-1, 1), repeat=5):
        d = [s * skew for s in signs]
        r = 20 * math.log10(gain(f_in, d) / gain(f_al, d))
        if worst is None or r < worst[0]:
            worst = (r, signs)
    return worst


def read(path):
    try:
        rows = read_rows(path, 2)
    except ColumnError as err:
        raise FitError(str(err))
    if len(rows) < 1000:
        raise FitError("%s holds %d points" % (path, len(rows)))
    return [r[0] for r in rows], [r[1] for r in rows]


def sample(t, v, times):
    try:
        return columns.sample(t, v, times)
    except ColumnError as err:
        raise FitError(str(err))


def solve(a, b):
    n = len(b)
    m = [row[:] + [b[i]] for i, row in enumerate(a)]
    for c in range(n):
        p = max(range(c, n), key=lambda r: abs(m[r][c]))
        if abs(m[p][c]) < 1e-300:
            raise FitError("singular fit")
        m[c], m[p] = m[p], m[c]
        for r in range(n):
            if r != c:
                f = m[r][c] / m[c][c]
                for k in range(c, n + 1):
                    m[r][k] -= f * m[c][k]
    return [m[i][n] / m[i][i] for i in range(n)]


def fit(y, freq):
    """Least squares of y[n] = a + b n + tone at freq + tone at 3 freq.

    The input switches' resistance moves with the signal, which puts a third
    harmonic in the step; fitting it keeps the residual for what no tone explains.
    """
    w = 2 * math.pi * freq
    times = [FIT_START + n * T for n in range(len(y))]
    rows = [[1.0, float(n), math.cos(w * t), math.sin(w * t), math.cos(3 * w * t), math.sin(3 * w * t)]
            for n, t in enumerate(times)]
    size = len(rows[0])
    ata = [[sum(r[i] * r[j] for r in rows) for j in range(size)] for i in range(size)]
    aty = [sum(r[i] * yy for r, yy in zip(rows, y)) for i in range(size)]
    a, b, c, s, c3, s3 = solve(ata, aty)
    res = [yy - sum(k * x for k, x in zip((a, b, c, s, c3, s3), r)) for r, yy in zip(rows, y)]
    rms = math.sqrt(sum(e * e for e in res) / len(res))
    return a, b, complex(s, c), rms, complex(s3, c3)


def analyse(waves, out=print):
    """Figures from {tag: (t, v1)}; returns them as a dict."""
    figures, gains, shares = {}, {}, {}

    def put(name, value, form="%.4g"):
        figures[name] = value
        out(("%s = " + form) % (name, value))

    for tag, freq, amp in RUNS:
        if tag not in waves:
            raise FitError("no %s run" % tag)
        t, v = waves[tag]
        times = [FIT_START + j * T / 5 - SAMPLE_BEFORE for j in range(5 * PERIODS + 1)]
        v1 = sample(t, v, times)
        step = [v1[5 * (n + 1)] - v1[5 * n] for n in range(PERIODS)]
        a, b, phasor, rms, third = fit(step, freq)
        gains[tag] = phasor / amp
        put("%s_step_uv" % tag, abs(phasor) * 1e6)
        put("%s_ramp_uv" % tag, b * 1e6)
        put("%s_dc_uv" % tag, a * 1e6)
        put("%s_h3_uv" % tag, abs(third) * 1e6)
        put("%s_resid_uv" % tag, rms * 1e6)
        if abs(phasor) == 0:
            raise FitError("%s run: no tone in the step" % tag)
        put("%s_resid_ratio" % tag, rms / abs(phasor), "%.4f")
        shares[tag] = []
        for k in range(1, 6):
            slot = [v1[5 * n + k] - v1[5 * n + k - 1] for n in range(PERIODS)]
            shares[tag].append(fit(slot, freq)[2] / amp)

    g_in = abs(gains["in"])
    if g_in == 0 or gains["al"] == 0:
        raise FitError("a run's gain is zero")
    for tag in ("in", "al"):
        for k, g in enumerate(shares[tag], start=1):
            z = g / g_in
            put("%s_tap%d_re" % (tag, k), z.real, "%.5f")
            put("%s_tap%d_im" % (tag, k), z.imag, "%.5f")
    put("gain_in", g_in, "%.5f")
    put("rejection_db", 20 * math.log10(g_in / abs(gains["al"])), "%.3f")
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = {}
        for tag, _, _ in RUNS:
            path = os.path.join(folder, "alias_%s.txt" % tag)
            print("alias_fit: reading %s" % path, file=sys.stderr)
            waves[tag] = read(path)
        figures = analyse(waves)
    except (FitError, OSError) as err:
        raise SystemExit("alias_fit: %s" % err)
    if figures["al_resid_ratio"] > RESID_RATIO_MAX:
        raise SystemExit("alias_fit: the alias fit leaves %.3f of its step unexplained (at most %.2f)"
                         % (figures["al_resid_ratio"], RESID_RATIO_MAX))


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "--skew":
        r, s = skew_pattern()
        print("worst pattern %s: %.2f dB" % (s, r))
    else:
        main()
