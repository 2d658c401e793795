#!/usr/bin/env python3
"""Write the first integrator's core, cells/int1_core.spice.

Usage: gen_int1_core.py [--wire-loads] [OUT]

The array holds 89 tap units, DAC1's 25 and Ci1's 125 a side, each on its
own line so that each takes its own mismatch draw. With --wire-loads the
cell also carries the estimated wiring of the array, for comparing with the
extraction (make wired); the drawn core's extraction carries its own.
"""
import math
import sys

TAPS = [13, 16, 31, 16, 13]
CROSS = [False, True, False, True, False]

# unit capacitor, 5.2 x 5.2 um: 0.54 % per unit with the kit's 2.8 %/sqrt(W*L)
CU_W = 5.2

# Ci1 and DAC1 are drawn from the same unit as the taps, with the same
# surroundings. The simulated MIM model is ca*(w + dw)*(l + dw), with dw from
# 0.055 to 0.245 um over the cap corners, so only equal units keep a1 and the
# full scale at every corner.
CI_UNITS = 125
DAC_UNITS = 25

# switch widths in um for each unit of the branch: scaled with the unit count,
# so every branch has the same Ron*C and the same share of its window; twice
# the first cut's, since the 5.2 um unit has twice the 3.7 um unit's area
W_IN_N = 1.6
W_IN_P = 2.4
W_SHORT = 0.3
W_EARLY = 0.24
W_TRANSFER = 0.4

# drawn diffusion beside each gate, um
DIFF = 0.29
FINGER_MAX = 5.0

OTA_K = 4

# CMFB's output-side connect switches, n and p, um: fast enough to connect
# the refresh within branch 4's transfer at ss_cold
CMFB_WN = 6.72
CMFB_WP = 16

# DAC1's REFP precharge PMOS, um: 30 fingers of 5 um. The kit's generator
# drew 120 and 150 um when asked for 40 fingers of 3.95 um and 30 of 5.27 um.
W_REFP_P = 150

# DAC1's left plates to VCM in transfer, um
W_VCM = 1


def fmt(x):
    return ("%.3f" % x).rstrip("0").rstrip(".")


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


def pfet(name, d, g, s, b, w):
    return "%s %s %s %s %s sky130_fd_pr__pfet_01v8 w=%s l=0.15 %s" % (name, d, g, s, b, fmt(w), junction(w))


def units(add, prefix, top, bottom, n):
    for u in range(1, n + 1):
        add("%s%0*d %s %s sky130_fd_pr__cap_mim_m3_1 w=%s l=%s" % (prefix, 3 if n > 99 else 2, u, top, bottom, CU_W, CU_W))


def dac(add):
    """DAC1: the `dac` cell's circuit at n = 25 and cu = 5.2, its widths
    rounded to 10 nm so that the drawn fingers divide them, with REFP's PMOS
    3.8 times as wide."""
    n = DAC_UNITS
    scale = n * CU_W * CU_W / 13.69
    w_gate_n = max(0.42, round(0.08 * scale, 2))
    w_gate_p = max(0.42, round(0.16 * scale, 2))
    w_pre = round(0.4 * scale, 2)
    w_short = round(0.3 * scale, 2)
    w_early = round(0.12 * scale, 2)
    w_transfer = round(0.2 * scale, 2)

    add("")
    add("* DAC1, %d Cu a side" % n)
    add("* Take the reference while tracking, not in transfer: REFP sits in the")
    add("* switches' dead band at ss_cold. The transfer only shorts the two left")
    add("* plates, which meet at VCM.")
    add("* gating, hp = sd.d and hn = sd.db, 1 um gates: they drive only the inverters below")
    add(nfet("XDNA1", "hpb0", "sd", "x1", 1))
    add(nfet("XDNA2", "x1", "d", "vss", 1))
    add(pfet("XDPA1", "hpb0", "sd", "vdd", "vdd", 1))
    add(pfet("XDPA2", "hpb0", "d", "vdd", "vdd", 1))
    add(nfet("XDNB1", "hnb0", "sd", "x2", 1))
    add(nfet("XDNB2", "x2", "db", "vss", 1))
    add(pfet("XDPB1", "hnb0", "sd", "vdd", "vdd", 1))
    add(pfet("XDPB2", "hnb0", "db", "vdd", "vdd", 1))
    add("* gate drivers of the precharge switches")
    for out, inp in (("hp", "hpb0"), ("hpb", "hp"), ("hn", "hnb0"), ("hnb", "hn")):
        add(nfet("XDN%s" % out, out, inp, "vss", w_gate_n))
        add(pfet("XDP%s" % out, out, inp, "vdd", "vdd", w_gate_p))
    add("* reference precharge")
    add("* The REFP switches' PMOS sit in a well of their own on REFP: no body effect.")
    add("* The well's junction to the substrate hangs on REFP, a driven pin, and")
    add("* this cell leaves it out.")
    add("* Near REFP their NMOS is off at ss_cold and the PMOS alone ends the")
    add("* precharge, close to its threshold: at the dac cell's width it ended 0.8 mV")
    add("* short of REFP in 400 ns, so it is 3.8 times as wide, 30 fingers of 5 um.")
    add("XDPNp ldp refn hp hpb vdd vss tgate wn=%s wp=%s" % (fmt(w_pre), fmt(w_pre)))
    add(nfet("XDPPnN", "refp", "hp", "ldn", w_pre))
    add(pfet("XDPPnP", "refp", "hpb", "ldn", "refp", W_REFP_P))
    add("XDNNn ldn refn hn hnb vdd vss tgate wn=%s wp=%s" % (fmt(w_pre), fmt(w_pre)))
    add(nfet("XDNPpN", "refp", "hn", "ldp", w_pre))
    add(pfet("XDNPpP", "refp", "hnb", "ldp", "refp", W_REFP_P))
    add("* transfer, left plates shorted")
    add("XDTL ldp ldn td tdb vdd vss tgate wn=%s wp=%s" % (fmt(w_short), fmt(w_short)))
    add("* Hold the shorted left plates at VCM in transfer. The references' midpoint")
    add("* is VCM, so only the precharge switches' injected charge flows, and the")
    add("* summing nodes' common mode is pulled to VCMI through DAC1 every period;")
    add("* with the plates floating it climbed 53 mV over VCMI at tt. The switches")
    add("* carry common-mode charge only, which 1 um settles in a few ns.")
    add(nfet("XDVp", "ldp", "td", "vcm", W_VCM))
    add(nfet("XDVn", "ldn", "td", "vcm", W_VCM))
    add("* right plates")
    for side in "pn":
        add(nfet("XDE%s" % side, "rd%s" % side, "sed", "vcmi", w_early))
        add(nfet("XDT%s" % side, "rd%s" % side, "td", "sum%s" % side, w_transfer))
    for side in "pn":
        units(add, "XCD%s" % side, "rd%s" % side, "ld%s" % side, n)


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
    ports += ["td", "tdb", "sd", "sdb", "sed", "d", "db", "refp", "refn", "vcm"]
    add(".subckt int1_core")
    line = "+"
    for p in ports:
        if len(line) + len(p) + 1 > 78:
            add(line)
            line = "+"
        line += " " + p
    add(line)

    add("")
    add("* The five branches' switches are sized a unit: %s/%s um input TG (n/p), %s um" % (
        fmt(W_IN_N), fmt(W_IN_P), fmt(W_EARLY)))
    add("* early switch, %s um transfer switch and %s um left-plate short for each" % (
        fmt(W_TRANSFER), fmt(W_SHORT)))
    add("* unit, so that every branch has the same Ron*C and settles in the same")
    add("* share of its window.")
    for k, (n, cross) in enumerate(zip(TAPS, CROSS), start=1):
        add("")
        add("* branch %d, %d Cu%s" % (k, n, ", cross-coupled" if cross else ""))
        for side in "pn":
            src = {"p": "inn" if cross else "inp", "n": "inp" if cross else "inn"}[side]
            left, right, summing = "l%d%s" % (k, side), "r%d%s" % (k, side), "sum" + side
            add("XS%d%s %s %s s%d s%db vdd vss tgate wn=%s wp=%s" % (k, side, src, left, k, k, fmt(W_IN_N * n), fmt(W_IN_P * n)))
            add(nfet("XE%d%s" % (k, side), right, "se%d" % k, "vcmi", W_EARLY * n))
            add(nfet("XR%d%s" % (k, side), right, "t%d" % k, summing, W_TRANSFER * n))
            units(add, "XC%d%s" % (k, side), right, left, n)
        # the input common mode must move no charge onto the summing nodes
        add("XT%d l%dp l%dn t%d t%db vdd vss tgate wn=%s wp=%s" % (k, k, k, k, k, fmt(W_SHORT * n), fmt(W_SHORT * n)))

    dac(add)

    add("")
    add("* Ci1, 125 Cu a side in the array's second block")
    for s_name, summing, output in (("p", "sump", "outp"), ("n", "sumn", "outn")):
        units(add, "XCI%s" % s_name, summing, output, CI_UNITS)

    add("")
    add("* reset: the shorts are held for four whole periods (2 us), so 2 and 4 um suffice")
    add(nfet("XQSp", "sump", "rst", "vcmi", 2))
    add(nfet("XQSn", "sumn", "rst", "vcmi", 2))
    add("XQO outp outn rst rstb vdd vss tgate wn=4 wp=4")

    add("")
    add("* amplifier, inverting input on sump: a non-inverting integrator")
    add("XOTA sumn sump outp outn cm cmb cms cmsb vocm ib vdd vss ota k=%d wn=%s wp=%s" % (OTA_K, fmt(CMFB_WN), fmt(CMFB_WP)))

    if wire_loads:
        add("")
        add("* estimated wiring, dropped once drawn")
        add("* plates: 8 um of met3 or met4 a unit at 0.1 fF/um, and 50 um to the switches")
        for k, n in enumerate(TAPS, start=1):
            for s_name in "pn":
                fF = 0.8 * n + 5
                add("CWL%d%s l%d%s vss %sf" % (k, s_name, k, s_name, fmt(fF)))
                add("CWR%d%s r%d%s vss %sf" % (k, s_name, k, s_name, fmt(fF)))
        for s_name in "pn":
            fF = 0.8 * DAC_UNITS + 5
            add("CWLd%s ld%s vss %sf" % (s_name, s_name, fmt(fF)))
            add("CWRd%s rd%s vss %sf" % (s_name, s_name, fmt(fF)))
        add("* phase lines: 150 um of met1 across the array to each branch's switches at 0.1 fF/um")
        for k in range(1, 6):
            for line in ("t%d" % k, "t%db" % k, "s%d" % k, "s%db" % k, "se%d" % k):
                add("CWG%s %s vss 15f" % (line, line))
        for line in ("td", "tdb", "sd", "sdb", "sed", "d", "db"):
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
