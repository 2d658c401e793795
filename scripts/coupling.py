#!/usr/bin/env python3
"""Summing-side coupling of the drawn core"""
import re
import sys

# each source of charge on the summing nodes: its name and its nets' key,
# as in r1p / l1p
SOURCES = [("branch1", "1"), ("branch2", "2"), ("branch3", "3"), ("branch4", "4"), ("branch5", "5"),
           ("dac1", "d")]
BUDGET_FF = 0.5
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class InputError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise InputError("not a number: %r" % text)
    number, unit = float(match.group(1)), match.group(2).lower()
    if unit.startswith("meg"):
        return number * 1e6
    if unit and unit[0] in SUFFIX:
        return number * SUFFIX[unit[0]]
    if unit:
        raise InputError("unknown unit: %r" % text)
    return number


def read_capacitors(path):
    """Return {(a, b): farads} of the plain capacitors of the core's subcircuit."""
    caps = {}
    inside = False
    lines = open(path).read().splitlines()
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == "int1_core":
            inside = True
            continue
        if head.startswith(".ends"):
            if inside:
                break
            continue
        if not inside or not head.startswith("c"):
            continue
        if len(words) < 4:
            raise InputError("line %d: a capacitor needs two nets and a value" % number)
        a, b = words[1], words[2]
        farads = value(words[3])
        key = tuple(sorted((a, b)))
        caps[key] = caps.get(key, 0.0) + farads
    if not inside:
        raise InputError("%s holds no subcircuit int1_core" % path)
    nets = {n for key in caps for n in key}
    missing = [n for _, k in SOURCES for n in ("r%sp" % k, "r%sn" % k) if n not in nets]
    if missing or not caps:
        raise InputError("no coupling found on %s: not an extracted core" % " ".join(missing or ["any net"]))
    return caps


def between(caps, a, b):
    return caps.get(tuple(sorted((a, b))), 0.0)


def branch_coupling(caps, k):
    """Gross and signed differential coupling (fF) of source k's summing side
    to the other sources' input side.

    The differential figure counts a p plate against the other p side as
    positive and against the other n side as negative, halved to one side.
    """
    gross = 0.0
    differential = 0.0
    for _, j in SOURCES:
        if j == k:
            continue
        for side in "pn":
            for other in "pn":
                c = between(caps, "r%s%s" % (k, side), "l%s%s" % (j, other))
                gross += c
                differential += c if side == other else -c
    return gross * 1e15, differential * 1e15 / 2.0


def node_wiring(caps, net):
    return sum(c for key, c in caps.items() if net in key) * 1e15


# Report each branch and DAC1 against the budget; exit 1 over it, 2 on bad input
def main(argv):
    path = argv[1] if len(argv) > 1 else "build/extracted/int1_core.spice"
    print("coupling: reading %s" % path)
    try:
        caps = read_capacitors(path)
    except (OSError, InputError) as error:
        print("coupling: ERROR %s" % error)
        return 2

    print("source   gross_fF  differential_fF  budget_fF")
    worst = None
    for name, k in SOURCES:
        gross, differential = branch_coupling(caps, k)
        print("%-7s  %8.3f  %15.3f  %9.1f" % (name, gross, differential, BUDGET_FF))
        print("%s_gross_ff = %.4f" % (name, gross))
        print("%s_differential_ff = %.4f" % (name, differential))
        if worst is None or gross > worst[1]:
            worst = (name, gross)
    print("worst_source = %s" % worst[0])
    print("worst_gross_ff = %.3f" % worst[1])

    inputs = ["l%s%s" % (k, s) for _, k in SOURCES for s in "pn"]
    for net in ("sump", "sumn"):
        to_inputs = sum(between(caps, net, l) for l in inputs) * 1e15
        print("%s_to_inputs_ff = %.3f" % (net, to_inputs))
        print("%s_wiring_ff = %.2f" % (net, node_wiring(caps, net)))

    over = worst[1] > BUDGET_FF
    print("coupling: %s" % ("OVER BUDGET" if over else "within budget"))
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
