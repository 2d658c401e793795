#!/usr/bin/env python3
"""Post script of the top bench: reads top.txt from $SIGNOFF_DIR.

Columns: time, dout, fs, i(vdd), v1p, v1n, v2p, v2n, d, ti (integrator 2's
transfer phase). Prints:
  periods_seen     rises of fs in the run (72 expected)
  ones_density     ones of dout, read 5 ns after the 9th..72nd rise of fs
  power_mw         mean of -vdd*i(vdd) from the 8th to the 72nd rise of fs
  v1_cm_p8_v, v2_cm_p8_v   output common modes at the 8th rise (review R3)
  race_ns          least time from the end of integrator 2's transfer to a
                   change of d (review R4: d must not move while DAC2 uses it)
Pure Python.
"""
import os

VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    cols = []
    with open(os.path.join(d, "top.txt")) as f:
        for line in f:
            p = line.split()
            try:
                cols.append([float(x) for x in p])
            except ValueError:
                continue
    if len(cols) < 1000:
        raise SystemExit("top_post: top.txt holds %d rows" % len(cols))
    t = [c[0] for c in cols]
    half = VDD / 2

    def rises(k):
        out = []
        for i in range(1, len(t)):
            if cols[i - 1][k] < half <= cols[i][k]:
                a, b = cols[i - 1][k], cols[i][k]
                out.append(t[i - 1] + (half - a) / (b - a) * (t[i] - t[i - 1]))
        return out

    def falls(k):
        out = []
        for i in range(1, len(t)):
            if cols[i - 1][k] >= half > cols[i][k]:
                out.append(t[i])
        return out

    def at(ts, k):
        for i in range(1, len(t)):
            if t[i] >= ts:
                w = (ts - t[i - 1]) / (t[i] - t[i - 1])
                return cols[i - 1][k] + w * (cols[i][k] - cols[i - 1][k])
        raise SystemExit("top_post: no point at %g s" % ts)

    fs = rises(2)
    print("periods_seen = %d" % len(fs))
    if len(fs) < 72:
        raise SystemExit("top_post: only %d rises of fs, 72 needed" % len(fs))
    bits = [1 if at(fs[p - 1] + 5e-9, 1) > half else 0 for p in range(9, 73)]
    print("ones = %d" % sum(bits))
    print("ones_density = %.4f" % (sum(bits) / len(bits)))
    print("dout, periods 9-24: %s" % "".join(str(b) for b in bits[:16]))
    t0, t1 = fs[7], fs[71]
    e, i0 = 0.0, None
    for i in range(1, len(t)):
        if t0 <= t[i - 1] and t[i] <= t1:
            e += -VDD * 0.5 * (cols[i - 1][3] + cols[i][3]) * (t[i] - t[i - 1])
    print("power_mw = %.4f" % (e / (t1 - t0) * 1e3))
    print("v1_cm_p8_v = %.4f" % (0.5 * (at(fs[7], 4) + at(fs[7], 5))))
    print("v2_cm_p8_v = %.4f" % (0.5 * (at(fs[7], 6) + at(fs[7], 7))))
    dch = rises(8) + falls(8)
    tif = falls(9)
    race = None
    for tc in dch:
        before = [x for x in tif if x <= tc]
        if before:
            r = (tc - before[-1]) * 1e9
            race = r if race is None else min(race, r)
    print("d_changes = %d" % len(dch))
    if race is not None:
        print("race_ns = %.2f" % race)


if __name__ == "__main__":
    main()
