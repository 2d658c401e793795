"""Column reader for bench output."""
import bisect
import os


class ColumnError(Exception):
    pass


def read_rows(path, columns):
    """Rows of at least `columns` numbers; a first line of names is passed over."""
    rows = []
    with open(path) as f:
        for number, line in enumerate(f, start=1):
            words = line.split()
            if not words:
                continue
            try:
                row = [float(w) for w in words]
            except ValueError:
                if number == 1:
                    continue
                raise ColumnError("%s line %d unreadable: %r" % (path, number, line.strip()))
            if len(row) < columns:
                raise ColumnError("%s line %d has %d columns, %d expected" % (path, number, len(row), columns))
            rows.append(row)
    return rows


def sample(t, v, times):
    """v at each of times, linear between the run's points; each must lie inside the run."""
    out = []
    for ts in times:
        i = bisect.bisect_left(t, ts)
        if i == len(t) or (i == 0 and t[0] != ts):
            raise ColumnError("the run does not cover %g s" % ts)
        if t[i] == ts:
            out.append(v[i])
            continue
        # t[i - 1] < ts < t[i]
        w = (ts - t[i - 1]) / (t[i] - t[i - 1])
        out.append(v[i - 1] + w * (v[i] - v[i - 1]))
    return out


def signoff_run(bench):
    """The run folder, header and netlist that signoff hands a command bench."""
    folder = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise SystemExit("%s: run it through signoff (SIGNOFF_DIR, _HEADER, _NETLIST unset)" % bench)
    return folder, header, netlist
