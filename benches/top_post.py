#!/usr/bin/env python3
"""Top bench measure."""
import os
import sys

import headroom
from columns import ColumnError, read_rows

PERIODS = 72
T = 500e-9
FIRST_COUNTED = 9

# a common mode within this of its last period's value is settled
CM_SETTLED = 0.010


class MeasureError(Exception):
    pass


def read(path):
    try:
        rows = read_rows(path, 13)
    except ColumnError as err:
        raise MeasureError(str(err))
    if len(rows) < 1000:
        raise MeasureError("%s holds %d rows" % (path, len(rows)))
    return rows


def measure(cols, vdd, out=print):
    """Columns: time, dout, fs, i(vdd), v1p, v1n, v2p, v2n, d, int2's transfer phase,
    integrator 1's tail Vsd and Vdsat, its summing nodes' common mode less VCMI."""
    t = [c[0] for c in cols]
    half = vdd / 2
    figures = {}

    def put(name, value, form="%.4f"):
        figures[name] = value
        out(("%s = " + form) % (name, value))

    def rises(k):
        found = []
        for i in range(1, len(t)):
            if cols[i - 1][k] < half <= cols[i][k]:
                a, b = cols[i - 1][k], cols[i][k]
                found.append(t[i - 1] + (half - a) / (b - a) * (t[i] - t[i - 1]))
        return found

    def falls(k):
        return [t[i] for i in range(1, len(t)) if cols[i - 1][k] >= half > cols[i][k]]

    columns = list(zip(*cols))

    def sample_all(ts, k):
        return [at(x, k) for x in ts]

    def at(ts, k):
        try:
            return headroom.value_at(t, columns[k], ts)
        except headroom.HeadroomError as err:
            raise MeasureError(str(err))

    # count the periods and read dout at each rise of fs
    fs = rises(2)
    put("periods_seen", len(fs), "%d")
    put("points_per_period", len(t) * T / (t[-1] - t[0]), "%.0f")
    if len(fs) < PERIODS:
        raise MeasureError("only %d rises of fs, %d needed" % (len(fs), PERIODS))
    bits = [1 if at(fs[p - 1] + 5e-9, 1) > half else 0 for p in range(FIRST_COUNTED, PERIODS + 1)]
    put("ones", sum(bits), "%d")
    put("ones_density", sum(bits) / len(bits))
    out("dout, periods 9-24: %s" % "".join(str(b) for b in bits[:16]))

    # average the supply power over the counted periods
    t0, t1 = fs[FIRST_COUNTED - 2], fs[PERIODS - 1]
    energy = 0.0
    for i in range(1, len(t)):
        if t0 <= t[i - 1] and t[i] <= t1:
            energy += -vdd * 0.5 * (cols[i - 1][3] + cols[i][3]) * (t[i] - t[i - 1])
    put("power_mw", energy / (t1 - t0) * 1e3)
    put("v1_cm_p8_v", 0.5 * (at(fs[7], 4) + at(fs[7], 5)))
    put("v2_cm_p8_v", 0.5 * (at(fs[7], 6) + at(fs[7], 7)))

    # read the tail margin and the summing nodes' common mode over the counted periods
    try:
        headroom.report(figures, out, t, columns[10], columns[11], columns[12],
                        t0, t1, fs[FIRST_COUNTED - 1:PERIODS])
    except headroom.HeadroomError as err:
        raise MeasureError(str(err))

    # tabulate the common modes at each period's end
    ends = fs[:PERIODS]
    v1_cm = [0.5 * (a + b) for a, b in zip(sample_all(ends, 4), sample_all(ends, 5))]
    v2_cm = [0.5 * (a + b) for a, b in zip(sample_all(ends, 6), sample_all(ends, 7))]
    sum_cm = sample_all(ends, 12)
    margin = [a - b for a, b in zip(columns[10], columns[11])]
    try:
        margins = headroom.period_least(t, margin, [t[0]] + ends)
    except headroom.HeadroomError as err:
        raise MeasureError(str(err))
    out("period  v1_cm_v  v2_cm_v  sum_cm_mv  least_tail_margin_mv")
    for p in range(PERIODS):
        out("%6d  %7.4f  %7.4f  %9.2f  %20.2f" % (p + 1, v1_cm[p], v2_cm[p], sum_cm[p] * 1e3, margins[p] * 1e3))

    # find the first period from which each common mode stays settled
    settled = []
    for name, values in (("v1_cm", v1_cm), ("v2_cm", v2_cm), ("sum_cm", sum_cm)):
        period = headroom.settled_from(values, CM_SETTLED)
        settled.append(period)
        put("%s_settled_period" % name, period, "%d")
    put("cm_settled_period", max(settled), "%d")

    # find the least time from int2's transfer end to a change of d
    changes = rises(8) + falls(8)
    transfer_ends = falls(9)
    race = None
    for tc in changes:
        before = [x for x in transfer_ends if x <= tc]
        if before:
            r = (tc - before[-1]) * 1e9
            race = r if race is None else min(race, r)
    put("d_changes", len(changes), "%d")
    if race is not None:
        put("race_ns", race, "%.2f")
    return figures


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "top.txt")
    print("top_post: reading %s" % path, file=sys.stderr)
    try:
        # The corner's supply sets the logic threshold and the power; signoff gives it.
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SystemExit("top_post: SIGNOFF_VDD is unset or not a number")
    try:
        measure(read(path), vdd)
    except (MeasureError, OSError) as err:
        raise SystemExit("top_post: %s" % err)


if __name__ == "__main__":
    main()
