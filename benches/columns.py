"""Column reader for bench output."""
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


def signoff_run(bench):
    """The run folder, header and netlist that signoff hands a command bench."""
    folder = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise SystemExit("%s: run it through signoff (SIGNOFF_DIR, _HEADER, _NETLIST unset)" % bench)
    return folder, header, netlist
