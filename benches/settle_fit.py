#!/usr/bin/env python3
"""Post script of the settle bench.

Reads settle.txt (time, v1 = outp - outn) from $SIGNOFF_DIR. For each slot k
the window opens at W_k (the ideal phase's edge, before the nonov driver's
delay, so that delay counts against the 80 ns) and is held 400 ns. The step is
v1(W_k + 395 ns) - v1(W_k - 5 ns); time_slotk_ns is the last instant after W_k
at which |v1 - v1(W_k + 395 ns)| exceeds 0.1 % of |step|. time_ns is the worst
slot. Pure Python.
"""
import os

WINDOWS = [2100e-9, 2600e-9, 3100e-9, 3600e-9, 4100e-9]
HOLD = 395e-9
TOL = 1e-3


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    t, v = [], []
    with open(os.path.join(d, "settle.txt")) as f:
        for line in f:
            p = line.split()
            try:
                t.append(float(p[0]))
                v.append(float(p[1]))
            except (ValueError, IndexError):
                continue
    if not t or t[-1] < WINDOWS[-1] + HOLD:
        raise SystemExit("settle_fit: the run is short or empty")

    def at(ts):
        for i in range(1, len(t)):
            if t[i] >= ts:
                w = (ts - t[i - 1]) / (t[i] - t[i - 1])
                return v[i - 1] + w * (v[i] - v[i - 1])
        raise SystemExit("settle_fit: no point at %g s" % ts)

    worst, worst_k = -1.0, 0
    for k, w0 in enumerate(WINDOWS, start=1):
        vend = at(w0 + HOLD)
        step = vend - at(w0 - 5e-9)
        band = TOL * abs(step)
        last = w0
        for tt, vv in zip(t, v):
            if w0 <= tt <= w0 + HOLD and abs(vv - vend) > band:
                last = tt
        ts = (last - w0) * 1e9
        print("step_slot%d_mv = %.2f" % (k, step * 1e3))
        print("time_slot%d_ns = %.2f" % (k, ts))
        if ts > worst:
            worst, worst_k = ts, k
    print("worst_slot = %d" % worst_k)
    print("time_ns = %.2f" % worst)


if __name__ == "__main__":
    main()
