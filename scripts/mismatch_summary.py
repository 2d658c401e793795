#!/usr/bin/env python3
"""Summarise the fixed-seed mismatch runs of `make mismatch`.

Usage: mismatch_summary.py ALIAS_OUT CMP_OUT

Reads rejection_db of every alias sample and offset_mv of every comparator
sample from the run folders that `signoff sim --samples N` leaves, and prints
mean, sigma, worst and the counts under 40 dB and 45 dB, and the comparator's
offset mean and sigma.
"""
import math
import os
import re
import sys

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figure(folder, name):
    """The value printed as NAME in a run folder's run.log or post.log."""
    value = None
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as f:
            for line in f:
                m = LINE.match(line)
                if m and m.group(1) == name:
                    value = float(m.group(2))
    if value is None or math.isnan(value):
        raise ValueError("%s: no %s" % (folder, name))
    return value


def samples(out, bench, name):
    """NAME from each sample folder of BENCH, in sample order."""
    folder = os.path.join(out, "spec", bench)
    if not os.path.isdir(folder):
        raise ValueError("%s: not run" % folder)
    found = []
    for entry in os.listdir(folder):
        m = re.search(r"_sample_(\d+)$", entry)
        if m:
            found.append((int(m.group(1)), figure(os.path.join(folder, entry), name)))
    if not found:
        raise ValueError("%s: no samples" % folder)
    return [v for _, v in sorted(found)]


def stats(values):
    """Mean, sample sigma and the least value."""
    if len(values) < 2:
        raise ValueError("at least two samples are needed")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma, min(values)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    try:
        print("mismatch_summary: reading %s" % os.path.join(argv[1], "spec", "alias"), flush=True)
        rejection = samples(argv[1], "alias", "rejection_db")
        print("mismatch_summary: reading %s" % os.path.join(argv[2], "spec", "cmp_offset"), flush=True)
        offset = samples(argv[2], "cmp_offset", "offset_mv")
        alias_stats = stats(rejection)
        offset_stats = stats(offset)
    except ValueError as err:
        raise SystemExit("mismatch_summary: %s" % err)

    print("alias samples read: %d" % len(rejection))
    mean, sigma, worst = alias_stats
    print("rejection_mean_db = %.2f" % mean)
    print("rejection_sigma_db = %.2f" % sigma)
    print("rejection_worst_db = %.2f" % worst)
    print("under_40_db = %d" % sum(1 for v in rejection if v < 40))
    print("under_45_db = %d" % sum(1 for v in rejection if v < 45))

    print("comparator samples read: %d" % len(offset))
    mean, sigma, _ = offset_stats
    print("offset_mean_mv = %.2f" % mean)
    print("offset_sigma_mv = %.2f" % sigma)


if __name__ == "__main__":
    main(sys.argv)
