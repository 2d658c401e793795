#!/usr/bin/env python3
"""Post script of the alias bench: the known-frequency fit.

Reads alias_in.txt and alias_al.txt (time, v1 = outp - outn) that
benches/alias.sp writes in $SIGNOFF_DIR, samples v1 at the end of every slot
after reset, and fits

    step[n] = a + b*n + c*cos(w*t_n) + s*sin(w*t_n)

to the per-period step of v1 (period n starts at t_n, branch 1's sampling
instant), and the same to each slot's step (tap k's own share). The ramp b
takes up the drift that an offset causes with the DAC on common mode (review
R10). The complex gain of a step against the input A*sin(w*t) is (s + j*c)/A.

Prints rejection_db = 20*log10(|G(31.25 kHz)| / |G(1.9625 MHz)|) and, for the
design review, the fitted ramp, the fit residual and each tap's complex share
(the tap's gain over the in-band total gain, with the phase taken against the
period's first sampling instant; ideal: c_k * exp(+j*w*(k-1)*T/5) with c_k =
0.52, -0.64, 1.24, -0.64, 0.52, as tap k samples (k-1)*T/5 later).
Pure Python: it needs nothing beyond the standard library.
"""
import cmath
import itertools
import math
import os
import sys

T = 500e-9            # modulator period
T0 = 2000e-9          # end of reset: period 0 starts here
NPER = 64             # periods fitted
TSAMPLE = 2e-9        # v1 is read this long before each slot's end
TAPS = [13, -16, 31, -16, 13]
RUNS = (("in", 31.25e3, 0.1), ("al", 1.9625e6, 0.4))


def skew_pattern(skew=10e-12, f_in=31.25e3, f_al=1.9625e6):
    """The +-skew pattern on the five sampling phases that costs the most
    rejection with ideal taps (documents the choice made in alias.sp)."""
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
    t, v = [], []
    with open(path) as f:
        for line in f:
            parts = line.split()
            if len(parts) < 2:
                continue
            try:
                tt, vv = float(parts[0]), float(parts[1])
            except ValueError:
                continue          # the header line of names
            t.append(tt)
            v.append(vv)
    if len(t) < 1000:
        raise SystemExit("alias_fit: %s holds %d points" % (path, len(t)))
    return t, v


def sample(t, v, times):
    out, i = [], 0
    for ts in times:
        while i + 1 < len(t) and t[i + 1] < ts:
            i += 1
        if i + 1 >= len(t):
            raise SystemExit("alias_fit: the run ended before %g s" % ts)
        t0, t1 = t[i], t[i + 1]
        w = (ts - t0) / (t1 - t0) if t1 > t0 else 0.0
        out.append(v[i] + w * (v[i + 1] - v[i]))
    return out


def solve(a, b):
    """Gaussian elimination with partial pivoting (small dense systems)."""
    n = len(b)
    m = [row[:] + [b[i]] for i, row in enumerate(a)]
    for c in range(n):
        p = max(range(c, n), key=lambda r: abs(m[r][c]))
        if abs(m[p][c]) < 1e-300:
            raise SystemExit("alias_fit: singular fit")
        m[c], m[p] = m[p], m[c]
        for r in range(n):
            if r != c:
                f = m[r][c] / m[c][c]
                for k in range(c, n + 1):
                    m[r][k] -= f * m[c][k]
    return [m[i][n] / m[i][i] for i in range(n)]


def fit(y, freq):
    """Least squares of y[n] = a + b*n + c*cos(w t_n) + s*sin(w t_n)."""
    w = 2 * math.pi * freq
    rows = [[1.0, float(n), math.cos(w * (T0 + n * T)), math.sin(w * (T0 + n * T))]
            for n in range(len(y))]
    ata = [[sum(r[i] * r[j] for r in rows) for j in range(4)] for i in range(4)]
    aty = [sum(r[i] * yy for r, yy in zip(rows, y)) for i in range(4)]
    a, b, c, s = solve(ata, aty)
    res = [yy - (a + b * r[1] + c * r[2] + s * r[3]) for r, yy in zip(rows, y)]
    rms = math.sqrt(sum(e * e for e in res) / len(res))
    return a, b, complex(s, c), rms


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    gains, shares = {}, {}
    for tag, freq, amp in RUNS:
        t, v = read(os.path.join(d, "alias_%s.txt" % tag))
        times = [T0 + j * T / 5 - TSAMPLE for j in range(5 * NPER + 1)]
        # the first sample is the end of reset; j = 5n + k ends slot k of period n
        v1 = sample(t, v, times)
        step = [v1[5 * (n + 1)] - v1[5 * n] for n in range(NPER)]
        a, b, ph, rms = fit(step, freq)
        gains[tag] = ph / amp
        print("%s_step_uv = %.4g" % (tag, abs(ph) * 1e6))
        print("%s_ramp_uv = %.4g" % (tag, b * 1e6))
        print("%s_dc_uv = %.4g" % (tag, a * 1e6))
        print("%s_resid_uv = %.4g" % (tag, rms * 1e6))
        shares[tag] = []
        for k in range(1, 6):
            sk = [v1[5 * n + k] - v1[5 * n + k - 1] for n in range(NPER)]
            _, _, phk, _ = fit(sk, freq)
            shares[tag].append(phk / amp)
    g_in = abs(gains["in"])
    for tag in ("in", "al"):
        for k, g in enumerate(shares[tag], start=1):
            z = g / g_in
            print("%s_tap%d_re = %.5f" % (tag, k, z.real))
            print("%s_tap%d_im = %.5f" % (tag, k, z.imag))
    print("gain_in = %.5f" % g_in)
    rej = 20 * math.log10(g_in / abs(gains["al"]))
    print("rejection_db = %.3f" % rej)


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "--skew":
        r, s = skew_pattern()
        print("worst pattern %s: %.2f dB" % (s, r))
    else:
        main()
