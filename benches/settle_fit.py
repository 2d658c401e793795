#!/usr/bin/env python3
"""Settle bench measure."""
import os
import sys

import headroom
from columns import ColumnError, read_rows

# Each window opens at the ideal phase's edge, so the driver's delay counts.
WINDOWS = [2100e-9, 2600e-9, 3100e-9, 3600e-9, 4100e-9]
HOLD = 395e-9
TOL = 1e-3


class MeasureError(Exception):
    pass


def read(path):
    """Columns: time, v1, the tail's Vsd and Vdsat, the summing nodes' common mode less VCMI."""
    try:
        rows = read_rows(path, 5)
    except ColumnError as err:
        raise MeasureError(str(err))
    return [[r[k] for r in rows] for k in range(5)]


def measure(t, v, vsd, vdsat, cm, out=print):
    if not t or t[-1] < WINDOWS[-1] + HOLD:
        raise MeasureError("the run is short or empty")

    def at(ts):
        try:
            return headroom.value_at(t, v, ts)
        except headroom.HeadroomError as err:
            raise MeasureError(str(err))

    figures = {}
    worst, worst_k = -1.0, 0
    for k, w0 in enumerate(WINDOWS, start=1):
        end = at(w0 + HOLD)
        step = end - at(w0 - 5e-9)
        if step == 0:
            raise MeasureError("slot %d has no step" % k)
        band = TOL * abs(step)
        last = w0
        for tt, vv in zip(t, v):
            if w0 <= tt <= w0 + HOLD and abs(vv - end) > band:
                last = tt
        settle_ns = (last - w0) * 1e9
        figures["step_slot%d_mv" % k] = step * 1e3
        figures["time_slot%d_ns" % k] = settle_ns
        out("step_slot%d_mv = %.2f" % (k, step * 1e3))
        out("time_slot%d_ns = %.2f" % (k, settle_ns))
        if settle_ns > worst:
            worst, worst_k = settle_ns, k
    figures["worst_slot"] = worst_k
    figures["time_ns"] = worst
    out("worst_slot = %d" % worst_k)
    out("time_ns = %.2f" % worst)

    # read the tail margin and the summing nodes' common mode over the windows
    try:
        headroom.report(figures, out, t, vsd, vdsat, cm, WINDOWS[0], t[-1], [w0 + HOLD for w0 in WINDOWS])
    except headroom.HeadroomError as err:
        raise MeasureError(str(err))
    return figures


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "settle.txt")
    print("settle_fit: reading %s" % path, file=sys.stderr)
    try:
        measure(*read(path))
    except (MeasureError, OSError) as err:
        raise SystemExit("settle_fit: %s" % err)


if __name__ == "__main__":
    main()
