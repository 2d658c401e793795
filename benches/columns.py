"""Column reader for bench output."""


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
