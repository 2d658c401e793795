#!/usr/bin/env python3
"""Write the first integrator's core, cells/int1_core.spice.

Usage: gen_int1_core.py [--wire-loads] [OUT]

The tap array has 89 units per side, each on its own line so that each takes
its own mismatch draw. With --wire-loads the cell also carries the estimated
wiring of the array, for schematic runs before the core is drawn; the drawn
core's extraction carries its own, so the Makefile drops the option then
(INT1_WIRE_LOADS).
"""
import math
import sys

TAPS = [13, 16, 31, 16, 13]
CROSS = [False, True, False, True, False]

# unit capacitor, 5.2 x 5.2 um: 0.54 % per unit with the kit's 2.8 %/sqrt(W*L)
CU_W = 5.2
CAP_AREA = 2.0e-3     # pF/um2, the kit's camimc
CAP_PERIM = 0.19e-3   # pF/um, the kit's cpmimc

# Ci1 = 125 Cu, drawn as five square plates a side that equal 125 units
CI_UNITS = 125
CI_PLATES = 5

# switch widths in um for each unit of the branch
W_IN_N = 1.6
W_IN_P = 2.4
W_SHORT = 0.3
W_EARLY = 0.24
W_TRANSFER = 0.4

# drawn diffusion beside each gate, um
DIFF = 0.29
FINGER_MAX = 5.0

OTA_K = 4


def fmt(x):
    return ("%.3f" % x).rstrip("0").rstrip(".")


def unit_pf(w):
    return CAP_AREA * w * w + CAP_PERIM * 4 * w


def ci_plate_side():
    target = CI_UNITS * unit_pf(CU_W) / CI_PLATES
    a, b, c = CAP_AREA, 4 * CAP_PERIM, -target
    side = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return round(side * 100) / 100


def junction(w):
    """ad, as, pd, ps of a device of width w drawn in fingers of at most 5 um.

    An even finger count puts the drain on the inner strips, shared by two
    fingers; an odd count gives the drain one strip more than half.
    """
    fingers = max(1, math.ceil(w / FINGER_MAX - 1e-9))
    wf = w / fingers
    drains = fingers // 2 if fingers % 2 == 0 else (fingers + 1) // 2
    sources = fingers + 1 - drains
    ad, as_ = drains * wf * DIFF, sources * wf * DIFF
    pd, ps = drains * 2 * (wf + DIFF), sources * 2 * (wf + DIFF)
    return "ad=%s as=%s pd=%s ps=%s" % (fmt(ad), fmt(as_), fmt(pd), fmt(ps))


def nfet(name, d, g, s, w):
    return "%s %s %s %s vss sky130_fd_pr__nfet_01v8 w=%s l=0.15 %s" % (name, d, g, s, fmt(w), junction(w))


def main(argv):
    wire_loads = "--wire-loads" in argv
    args = [a for a in argv if not a.startswith("--")]
    out = args[0] if args else "cells/int1_core.spice"

    lines = []
    add = lines.append
    add("* int1_core: first integrator, drawn core")
    add("* Written by scripts/gen_int1_core.py (make cells); edit the script, not this file.")
    ports = ["inp", "inn"]
    for k in range(1, 6):
        ports += ["t%d" % k, "t%db" % k, "s%d" % k, "s%db" % k, "se%d" % k]
    ports += ["rst", "rstb", "cm", "cmb", "cms", "cmsb", "sump", "sumn", "outp", "outn",
              "vcmi", "vocm", "ib", "vdd", "vss"]
    add(".subckt int1_core")
    line = "+"
    for p in ports:
        if len(line) + len(p) + 1 > 78:
            add(line)
            line = "+"
        line += " " + p
    add(line)

    for k, (n, cross) in enumerate(zip(TAPS, CROSS), start=1):
        add("")
        add("* branch %d, %d Cu%s" % (k, n, ", cross-coupled" if cross else ""))
        for side in "pn":
            src = {"p": "inn" if cross else "inp", "n": "inp" if cross else "inn"}[side]
            left, right, summing = "l%d%s" % (k, side), "r%d%s" % (k, side), "sum" + side
            add("XS%d%s %s %s s%d s%db vdd vss tgate wn=%s wp=%s" % (k, side, src, left, k, k, fmt(W_IN_N * n), fmt(W_IN_P * n)))
            add(nfet("XE%d%s" % (k, side), right, "se%d" % k, "vcmi", W_EARLY * n))
            add(nfet("XR%d%s" % (k, side), right, "t%d" % k, summing, W_TRANSFER * n))
            for u in range(1, n + 1):
                add("XC%d%s%02d %s %s sky130_fd_pr__cap_mim_m3_1 w=%s l=%s" % (k, side, u, right, left, CU_W, CU_W))
        # the input common mode must move no charge onto the summing nodes
        add("XT%d l%dp l%dn t%d t%db vdd vss tgate wn=%s wp=%s" % (k, k, k, k, k, fmt(W_SHORT * n), fmt(W_SHORT * n)))

    side = ci_plate_side()
    add("")
    add("* Ci1, 125 Cu a side as %d plates of %s um: the same capacitance as 125 units" % (CI_PLATES, fmt(side)))
    for s_name, summing, output in (("p", "sump", "outp"), ("n", "sumn", "outn")):
        for i in range(1, CI_PLATES + 1):
            add("XCI%s%d %s %s sky130_fd_pr__cap_mim_m3_1 w=%s l=%s" % (s_name, i, summing, output, fmt(side), fmt(side)))

    add("")
    add("* reset")
    add(nfet("XQSp", "sump", "rst", "vcmi", 2))
    add(nfet("XQSn", "sumn", "rst", "vcmi", 2))
    add("XQO outp outn rst rstb vdd vss tgate wn=4 wp=4")

    add("")
    add("* amplifier, inverting input on sump: a non-inverting integrator")
    add("XOTA sumn sump outp outn cm cmb cms cmsb vocm ib vdd vss ota k=%d" % OTA_K)

    if wire_loads:
        add("")
        add("* estimated wiring, dropped once drawn")
        add("* plates: 8 um of met3 or met4 a unit at 0.1 fF/um, and 50 um to the switches")
        for k, n in enumerate(TAPS, start=1):
            for s_name in "pn":
                fF = 0.8 * n + 5
                add("CWL%d%s l%d%s vss %sf" % (k, s_name, k, s_name, fmt(fF)))
                add("CWR%d%s r%d%s vss %sf" % (k, s_name, k, s_name, fmt(fF)))
        add("* phase lines: 150 um of met1 across the array to each branch's switches at 0.1 fF/um")
        for k in range(1, 6):
            for line in ("t%d" % k, "t%db" % k, "s%d" % k, "s%db" % k, "se%d" % k):
                add("CWG%s %s vss 15f" % (line, line))
        add("CWGcm cm vss 15f")
        add("CWGcmb cmb vss 15f")
        add("CWGcms cms vss 15f")
        add("CWGcmsb cmsb vss 15f")
        add("* summing nodes: about 500 um of met2 from five branches, Ci1 and the OTA at 0.2 fF/um")
        add("CWSp sump vss 100f")
        add("CWSn sumn vss 100f")
        add("* outputs: Ci1's plates, the CMFB and the line to integrator 2, about 100 fF")
        add("CWOp outp vss 100f")
        add("CWOn outn vss 100f")
    add(".ends int1_core")

    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
