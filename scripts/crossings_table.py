#!/usr/bin/env python3
"""Write doc/crossings.md from a `signoff sim` run of the crossing corners.

Usage: crossings_table.py COMMAND OUT_FOLDER [OUT_FOLDER ...] > doc/crossings.md
"""
import csv
import os
import re
import sys

CORNERS = {
    "x_ss_cold_typrc": "ss, 1.62 V, -40 C, typical R and C, 8 uA",
    "x_ff_hot_lowv": "ff, 1.62 V, 125 C, low R and C, 12 uA",
    "x_ss_cold_lowrc": "ss, 1.62 V, -40 C, low R and C, 8 uA",
    "x_ff_hot_highrc": "ff, 1.98 V, 125 C, high R and C, 12 uA",
}

FIGURES = {
    "switch": ["ronc_ns", "off_decades"],
    "nonov": ["t_se_ns", "gap_min_ns", "gap_min_k24_ns", "gap_min_k48_ns", "edge_ns",
              "edge_k48_ns", "t_se_skew48_ps"],
    "comparator": ["errors", "tdec_ns", "kick_fc", "hold_ok"],
    "ota": ["gain_db", "gain_swing_db", "tail_margin_mv", "vcmi_v", "vocm_v", "ib1_ratio",
            "ib2_ratio", "cmfb_settle_periods", "startup_cm_err_mv"],
    "loop": ["pm_deg", "pm_int2_deg", "pm_cmfb_deg"],
    "settle": ["time_ns", "worst_slot", "tail_sd_min_mv", "v1cm_kick_open_mv"],
    "kick": ["kick_diff_dec_uv", "kick_diff_uv", "kick_cm_mv"],
}

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_log(path):
    found = {}
    with open(path, errors="replace") as f:
        for line in f:
            m = LINE.match(line)
            if m:
                found[m.group(1)] = float(m.group(2))
    return found


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    command, outs = argv[1], argv[2:]
    specs = [os.path.join(out, "spec") for out in outs]
    for spec in specs:
        if not os.path.isdir(spec):
            raise SystemExit("crossings_table: no %s" % spec)

    print("# Corner crossings\n")
    print("Written by scripts/crossings_table.py (make crossings); the crossing corners")
    print("are those that `make crossings` writes into build/crossings.toml.\n")
    print("Each block's shortest bench, run once outside CI at the crossings that the")
    print("ranges allow, on the netlists that signoff/digsieve.toml named when it ran")
    print("(the rows table gives each row's netlist).")
    print("The table was written from the runs of this command:\n")
    for part in command.split(" && "):
        print("    %s" % part)
    print()
    print("| corner | process, supply, temperature, passives, IBIAS |")
    print("|---|---|")
    for name, text in CORNERS.items():
        print("| %s | %s |" % (name, text))

    print("\n## Rows\n")
    print("| row | where | value | unit | netlist |")
    print("|---|---|---|---|---|")
    unfinished = []
    for spec in specs:
        if not os.path.isfile(os.path.join(spec, "values.csv")):
            print("crossings_table: %s has no values.csv" % spec, file=sys.stderr)
            unfinished.append(spec)
            continue
        print("crossings_table: reading %s" % os.path.join(spec, "values.csv"), file=sys.stderr)
        with open(os.path.join(spec, "values.csv")) as f:
            for row in csv.DictReader(f):
                print("| %s | %s | %s | %s | %s |" % (row["row"], row["where"], row["value"],
                                                      row["unit"], row["netlist"]))

    for spec in unfinished:
        print("\nThe run in %s was stopped before signoff wrote its rows; its figures"
              " are in the tables below, where each one that did not print reads none." % spec)

    print("\n## Bench figures\n")
    missing = 0
    for bench, names in FIGURES.items():
        folders = [os.path.join(spec, bench) for spec in specs if os.path.isdir(os.path.join(spec, bench))]
        if not folders:
            print("crossings_table: no %s runs" % bench, file=sys.stderr)
            print("%s: not run\n" % bench)
            missing += 1
            continue
        print("crossings_table: reading the %s runs in %s" % (bench, " ".join(folders)), file=sys.stderr)
        print("| %s | %s |" % (bench, " | ".join(names)))
        print("|---" * (len(names) + 1) + "|")
        wheres = sorted((where, folder) for folder in folders for where in os.listdir(folder))
        for where, folder in wheres:
            log = os.path.join(folder, where, "run.log")
            found = read_log(log) if os.path.isfile(log) else {}
            for extra in ("post.log", "command.log"):
                path = os.path.join(folder, where, extra)
                if os.path.isfile(path):
                    found.update(read_log(path))
            cells = ["%.4g" % found[n] if n in found else "none" for n in names]
            print("| %s | %s |" % (where, " | ".join(cells)))
        print()
    if missing:
        print("%d benches did not run." % missing)
        sys.stdout.flush()
        raise SystemExit(1)


if __name__ == "__main__":
    main(sys.argv)
