#!/usr/bin/env python3
"""Datasheet results tables."""
import csv
import os
import sys
import tomllib

SOURCES = ("schematic", "extracted", "model")
HEADER = ("| figure | limit | min | typ (tt) | max | unit | status | run |\n"
          "|---|---|---|---|---|---|---|---|")
# A sentence printed beneath each table that holds a row of the bench.
BENCH_NOTES = {
    "loop": "The `loop` bench reads each loop with a voltage injected alone at its "
            "break (for the integrators, between the summing node and the amplifier's "
            "gate), which overstates the margin, so its phase margins are upper bounds.",
}


class TableError(Exception):
    pass


def load_config(path, seen=None):
    """Rows of a configuration and of every file it includes."""
    seen = seen or set()
    if path in seen:
        raise TableError("%s includes itself" % path)
    seen.add(path)
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise TableError("%s: %s" % (path, err))
    rows = []
    include = data.get("include")
    if include:
        for name in [include] if isinstance(include, str) else include:
            rows += load_config(name, seen)
    rows += data.get("spec", [])
    return rows


def read_values(path):
    """Rows of a values.csv that signoff wrote: row, where, value, unit, netlist."""
    try:
        with open(path, newline="") as f:
            reader = csv.DictReader(f)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise TableError("%s: not a values table (columns %s)" % (path, reader.fieldnames))
            values = []
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise TableError("%s: row %s has value %r" % (path, line["row"], line["value"]))
                values.append((line["row"], line["where"], value, line["netlist"]))
    except OSError as err:
        raise TableError(str(err))
    if not values:
        raise TableError("%s holds no values" % path)
    return values


def source_of(spec, netlist, extracted_benches=()):
    """The datasheet table of a figure: model, schematic or extracted."""
    if spec["figure"].startswith("model."):
        return "model"
    if netlist in ("layout", "extracted"):
        return "extracted"
    if netlist == "schematic" and spec["figure"].split(".")[0] in extracted_benches:
        return "extracted"
    if netlist in ("schematic", "configured"):
        return "schematic"
    raise TableError("row %s has a netlist %r that no table takes" % (spec["name"], netlist))


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return "%g to %g" % (low, high)
    if low is not None:
        return ">= %g" % low
    if high is not None:
        return "<= %g" % high
    raise TableError("row %s has no limit" % spec["name"])


def status(spec, least, greatest, pending):
    low, high = spec.get("min"), spec.get("max")
    met = (low is None or least >= low) and (high is None or greatest <= high)
    if met:
        return "met"
    if spec.get("stretch"):
        return "missed (stretch)"
    return "missed (pending)" if spec["name"] in pending else "missed"


def grouped(specs, values, extracted_benches=()):
    """The values of each (netlist source, row)."""
    by_name = {s["name"]: s for s in specs}
    groups = {}
    for row, where, value, netlist in values:
        if row not in by_name:
            raise TableError("values name row %s, which no configuration holds" % row)
        key = (source_of(by_name[row], netlist, extracted_benches), row)
        groups.setdefault(key, []).append((where, value))
    return groups


def notes(specs, values, extracted_benches=()):
    """(source, sentence) for each BENCH_NOTES bench with a row in that source's table."""
    bench = {s["name"]: s["figure"].split(".")[0] for s in specs}
    return {(source, BENCH_NOTES[bench[row]])
            for source, row in grouped(specs, values, extracted_benches)
            if bench[row] in BENCH_NOTES}


def tables(specs, values, pending=(), run="CI", extracted_benches=()):
    """Markdown table lines for each netlist source, a line a row."""
    groups = grouped(specs, values, extracted_benches)
    out = {}
    for source in SOURCES:
        lines = []
        for spec in specs:
            points = groups.get((source, spec["name"]))
            if not points:
                continue
            numbers = [v for _, v in points]
            typical = [v for w, v in points if w.split()[0] == "tt"]
            least, greatest = min(numbers), max(numbers)
            typ = "%.4g" % sorted(typical)[len(typical) // 2] if typical else ""
            corners = sorted({w.split()[0] for w, _ in points})
            bench = spec["figure"].split(".")[0]
            lines.append("| %s | %s | %.4g | %s | %.4g | %s | %s | `%s`, %s, %s |" % (
                spec.get("about", spec["name"]), limit_text(spec), least, typ, greatest,
                spec.get("unit", ""), status(spec, least, greatest, pending), bench,
                " / ".join(corners), run))
        if lines:
            out[source] = lines
    if not out:
        raise TableError("no row of the values is in a configuration")
    return out


def pending_rows(path):
    rows = set()
    for line in open(path):
        words = line.split()
        if words and not words[0].startswith("#") and words[0].count(":") == 2:
            rows.add(words[0].split(":")[2])
    return rows


def main(argv):
    args = argv[1:]
    extracted = ()
    if args[:1] == ["--extracted"]:
        if len(args) < 2:
            raise SystemExit("datasheet_tables: --extracted needs a list of benches")
        extracted = tuple(b for b in args[1].split(",") if b)
        args = args[2:]
    if len(args) < 3 or len(args) % 2 == 0:
        raise SystemExit("usage: datasheet_tables.py [--extracted BENCH,...] RUN CONFIG VALUES [CONFIG VALUES ...]")
    run = args[0]
    try:
        pending = pending_rows("signoff/pending") if os.path.exists("signoff/pending") else set()
        merged, merged_notes = {}, set()
        for config, values_path in zip(args[1::2], args[2::2]):
            print("datasheet: %s with %s" % (values_path, config), file=sys.stderr)
            specs, values = load_config(config), read_values(values_path)
            for source, lines in tables(specs, values, pending, run, extracted).items():
                merged.setdefault(source, []).extend(lines)
            merged_notes |= notes(specs, values, extracted)
        for source in SOURCES:
            if source in merged:
                print("### %s\n" % source.capitalize())
                print(HEADER)
                print("\n".join(merged[source]))
                print()
                for note in sorted(n for src, n in merged_notes if src == source):
                    print(note)
                    print()
    except TableError as err:
        raise SystemExit("datasheet_tables: %s" % err)


if __name__ == "__main__":
    main(sys.argv)
