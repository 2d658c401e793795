"""Integrator 1's tail margin and summing-node common mode."""
import bisect

from columns import ColumnError, sample


class HeadroomError(Exception):
    pass


def tail_margin(t, vsd, vdsat, start, stop):
    """Least Vsd - Vdsat of the tail between start and stop.

    Returns (margin, vsd, vdsat, time) at the least point, in volts and seconds.
    """
    least = None
    for x, a, b in zip(t, vsd, vdsat):
        if start <= x <= stop:
            # The replica's Vdsat is a magnitude; a sign or a zero means the probe is wrong.
            if b <= 0:
                raise HeadroomError("tail Vdsat reads %g V at %g s" % (b, x))
            if least is None or a - b < least[0]:
                least = (a - b, a, b, x)
    if least is None:
        raise HeadroomError("no point between %g and %g s" % (start, stop))
    return least


def value_at(t, v, ts):
    """v at time ts, linear between the run's points; ts must lie inside the run."""
    try:
        return sample(t, v, [ts])[0]
    except ColumnError as err:
        raise HeadroomError(str(err))


def sum_cm(t, cm, ends):
    """Summing nodes' common mode against VCMI at each period end.

    Returns (worst, worst_end, last): the value of largest magnitude over
    the ends, the end it falls on, and the value at the last end.
    """
    if not ends:
        raise HeadroomError("no period ends")
    values = [value_at(t, cm, ts) for ts in ends]
    worst = max(range(len(values)), key=lambda i: abs(values[i]))
    return values[worst], ends[worst], values[-1]


def peak_cm(t, cm, start, stop):
    """Largest summing-node common mode against VCMI between start and stop."""
    inside = [(v, x) for x, v in zip(t, cm) if start <= x <= stop]
    if not inside:
        raise HeadroomError("no point between %g and %g s" % (start, stop))
    return max(inside)


def settled_from(values, tolerance):
    """First position (from 1) from which every value stays within tolerance of the last."""
    if not values:
        raise HeadroomError("no values")
    first = len(values)
    for i in range(len(values) - 1, -1, -1):
        if abs(values[i] - values[-1]) > tolerance:
            break
        first = i + 1
    return first


def period_least(t, v, edges):
    """Least value of v between each pair of neighbouring edges."""
    least = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = v[bisect.bisect_right(t, start):bisect.bisect_right(t, stop)]
        if not inside:
            raise HeadroomError("no point between %g and %g s" % (start, stop))
        least.append(min(inside))
    return least


def report(figures, out, t, vsd, vdsat, cm, start, stop, ends):
    """Print the tail margin and common-mode figures into figures."""
    margin, at_vsd, at_vdsat, at_time = tail_margin(t, vsd, vdsat, start, stop)
    worst, worst_end, last = sum_cm(t, cm, ends)
    peak, peak_time = peak_cm(t, cm, start, stop)
    for name, value, form in (
            ("tail_margin_mv", margin * 1e3, "%.2f"),
            ("tail_vsd_min_mv", at_vsd * 1e3, "%.2f"),
            ("tail_vdsat_mv", at_vdsat * 1e3, "%.2f"),
            ("tail_margin_at_ns", at_time * 1e9, "%.1f"),
            ("sum_cm_worst_mv", worst * 1e3, "%.2f"),
            ("sum_cm_worst_at_ns", worst_end * 1e9, "%.1f"),
            ("sum_cm_last_mv", last * 1e3, "%.2f"),
            ("sum_cm_peak_mv", peak * 1e3, "%.2f"),
            ("sum_cm_peak_at_ns", peak_time * 1e9, "%.1f")):
        figures[name] = value
        out(("%s = " + form) % (name, value))
    return figures
