#!/usr/bin/env python3
"""Switch bench: on and off resistance of the sampling and reference switches."""
import math
import os
import re
import subprocess
import sys

from columns import ColumnError, read_rows, signoff_run

# switch instances: (cell file, instance, what it serves, units, range in V)
INT1 = "cells/int1_core.spice"
INT2 = "cells/int2.spice"
STEP = 0.01


class BenchError(Exception):
    pass


def subckt_lines(path, name):
    """Joined lines of one subcircuit, with its default parameters."""
    text = open(path).read()
    joined = re.sub(r"\n\+", " ", text)
    lines = joined.splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
            body = []
            for rest in lines[i + 1:]:
                if rest.split() and rest.split()[0].lower() == ".ends":
                    return body, defaults
                body.append(rest.split("$")[0].strip())
            raise BenchError("%s: .subckt %s has no .ends" % (path, name))
    raise BenchError("%s: no .subckt %s" % (path, name))


def evaluate(value, params):
    value = value.strip()
    if value.startswith("{") and value.endswith("}"):
        value = value[1:-1]
    try:
        return float(eval(value, {"__builtins__": {}, "max": max, "min": min, "sqrt": math.sqrt}, params))
    except Exception:
        raise BenchError("cannot evaluate %r with %s" % (value, params))


def instance(body, name):
    for line in body:
        words = line.split()
        if words and words[0] == name:
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            return nodes, params
    raise BenchError("no instance %s" % name)


def caps_on(body, net_pair, params):
    """Sum of w*l*m of the kit MIM capacitors between two nets, and their unit."""
    area, unit = 0.0, None
    for line in body:
        words = line.split()
        if len(words) < 4 or not words[3].startswith("sky130_fd_pr__cap_mim_m3_1"):
            continue
        if set(words[1:3]) != set(net_pair):
            continue
        p = dict(w.split("=", 1) for w in words[4:] if "=" in w)
        w, l = evaluate(p["w"], params), evaluate(p["l"], params)
        m = evaluate(p.get("m", "1"), params)
        area += w * l * m
        unit = (w, l)
    if unit is None:
        raise BenchError("no capacitor between %s" % (net_pair,))
    return area, unit


def switch_list(root="."):
    """Every switch the bench measures, with its sizes as the cells give them."""
    found = []
    body, _ = subckt_lines(os.path.join(root, INT1), "int1_core")

    # branches: input TG on its own plate, shorting TG across the branch's two plates
    for k in range(1, 6):
        nodes, p = instance(body, "XS%dp" % k)
        area, unit = caps_on(body, ("r%dp" % k, "l%dp" % k), {})
        found.append(dict(name="in%d" % k, kind=nodes[-1], wn=evaluate(p["wn"], {}), wp=evaluate(p["wp"], {}),
                          cap=(area, unit), lo=0.05, hi=0.85, on_lo=0.05, on_hi=0.85))
        nodes, p = instance(body, "XT%d" % k)
        found.append(dict(name="short%d" % k, kind=nodes[-1], wn=evaluate(p["wn"], {}), wp=evaluate(p["wp"], {}),
                          cap=(area / 2, unit), lo=0.05, hi=0.85, on_lo=0.3, on_hi=0.6))

    # DAC1 in the core's array: the REFN switch a tgate, the REFP switch two
    # MOSFETs with the PMOS in a well on REFP, as a tgwell
    area, unit = caps_on(body, ("rdp", "ldp"), {})
    nodes, p = instance(body, "XDPNp")
    found.append(dict(name="refn", kind=nodes[-1], wn=evaluate(p["wn"], {}), wp=evaluate(p["wp"], {}),
                      cap=(area, unit), lo=0.05, hi=0.85, on_lo=0.05, on_hi=0.05))
    _, pn = instance(body, "XDPPnN")
    nodes, pp = instance(body, "XDPPnP")
    if nodes[0] != nodes[3]:
        raise BenchError("XDPPnP: the PMOS's well is on %s, not on its source %s" % (nodes[3], nodes[0]))
    found.append(dict(name="refp", kind="tgwell", wn=evaluate(pn["w"], {}), wp=evaluate(pp["w"], {}),
                      cap=(area, unit), lo=0.05, hi=0.85, on_lo=0.85, on_hi=0.85))

    # integrator 2's input switch on v1, VOCM +- 0.3 V
    body2, _ = subckt_lines(os.path.join(root, INT2), "int2_input")
    nodes, p = instance(body2, "XSp")
    area, unit = caps_on(body2, ("rp", "lp"), {})
    found.append(dict(name="int2", kind=nodes[-1], wn=evaluate(p["wn"], {}), wp=evaluate(p["wp"], {}),
                      cap=(area, unit), lo=0.5, hi=1.1, on_lo=0.5, on_hi=1.1))
    for s in found:
        if s["kind"] not in ("tgate", "tgwell"):
            raise BenchError("%s is a %s, not a transmission gate" % (s["name"], s["kind"]))
    return found


def deck(switches, header, netlist):
    lines = ["switch: on and off resistance of each switch", ".include %s" % header, ".include %s" % netlist,
             "Vdd vdd 0 {vdd}", "Von en_on 0 {vdd}", "Voff en_off 0 0"]
    for i, s in enumerate(switches):
        base = "vs%d" % i
        lines.append("Vb%d %s 0 %g" % (i, base, s["lo"]))
        for state, en, enb in (("on", "en_on", "en_off"), ("off", "en_off", "en_on")):
            term = "b%s%d" % (state, i)
            lines.append("V%s%d %s %s 1m" % (state, i, term, base))
            if s["kind"] == "tgate":
                lines.append("X%s%d %s %s %s %s vdd 0 tgate wn=%g wp=%g" % (state, i, base, term, en, enb, s["wn"], s["wp"]))
            else:
                lines.append("X%s%d %s %s %s %s 0 tgwell wn=%g wp=%g" % (state, i, base, term, en, enb, s["wn"], s["wp"]))
        area, (w, l) = s["cap"]
        lines.append("Vc%d c%d 0 dc 0 ac 1" % (i, i))
        lines.append("XC%d c%d 0 sky130_fd_pr__cap_mim_m3_1 w=%g l=%g m=%d" % (i, i, w, l, round(area / (w * l))))
    lines.append(".control")
    lines.append("ac lin 1 1meg 1meg")
    for i in range(len(switches)):
        lines.append("let c%d = abs(i(vc%d))/(2*pi*1e6)" % (i, i))
        lines.append("echo \"cap %d = $&c%d\"" % (i, i))
    for i, s in enumerate(switches):
        # one sweep a switch: its terminals move together over the range
        for j in range(len(switches)):
            if j != i:
                lines.append("alter vb%d dc = %g" % (j, switches[j]["lo"]))
        lines.append("dc vb%d %g %g %g" % (i, s["lo"], s["hi"] + STEP / 2, STEP))
        lines.append("let ron = 1m/abs(i(von%d))" % i)
        lines.append("let roff = 1m/abs(i(voff%d))" % i)
        lines.append("wrdata sweep%d.txt ron roff" % i)
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def read_sweep(path):
    try:
        rows = read_rows(path, 4)
    except ColumnError as err:
        raise BenchError(str(err))
    if len(rows) < 2:
        raise BenchError("%s holds %d points" % (path, len(rows)))
    return [(r[0], r[1], r[3]) for r in rows]


def figures(switches, caps, sweeps, out=print):
    """Worst on-state Ron*C and worst off/on ratio over every switch."""
    worst_ronc, worst_ratio = None, None
    result = {}
    for s, cap, rows in zip(switches, caps, sweeps):
        on = [(v, ron) for v, ron, _ in rows if s["on_lo"] - 1e-6 <= v <= s["on_hi"] + 1e-6]
        if not on:
            raise BenchError("%s: no point in its on range" % s["name"])
        ronc = max(ron for _, ron in on) * cap * 1e9
        ends = [rows[0], rows[-1]]
        ron_worst = max(ron for _, ron in on)
        ratio = min(roff for _, _, roff in ends) / ron_worst
        decades = math.log10(ratio) if ratio > 0 else -99.0
        out("ronc_%s_ns = %.3f" % (s["name"], ronc))
        out("off_%s_decades = %.2f" % (s["name"], decades))
        result[s["name"]] = (ronc, decades)
        if worst_ronc is None or ronc > worst_ronc[0]:
            worst_ronc = (ronc, s["name"])
        if worst_ratio is None or decades < worst_ratio[0]:
            worst_ratio = (decades, s["name"])
    out("worst_ronc_switch = %s" % worst_ronc[1])
    out("ronc_ns = %.3f" % worst_ronc[0])
    out("worst_off_switch = %s" % worst_ratio[1])
    out("off_decades = %.2f" % worst_ratio[0])
    result["ronc_ns"], result["off_decades"] = worst_ronc[0], worst_ratio[0]
    result["worst_ronc"], result["worst_off"] = worst_ronc[1], worst_ratio[1]
    return result


def main():
    folder, header, netlist = signoff_run("switch")
    try:
        switches = switch_list()
        print("switch: %d switches from the cells" % len(switches), flush=True)
        for s in switches:
            print("  %-7s %s wn=%g wp=%g on %g units of %gx%g um" % (
                s["name"], s["kind"], s["wn"], s["wp"], s["cap"][0] / (s["cap"][1][0] * s["cap"][1][1]),
                s["cap"][1][0], s["cap"][1][1]), flush=True)
        with open(os.path.join(folder, "switch.cir"), "w") as f:
            f.write(deck(switches, header, netlist))
        print("switch: running ngspice", flush=True)
        run = subprocess.run(["ngspice", "-b", "switch.cir"], cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, "switch.log"), "w") as f:
            f.write(run.stdout + run.stderr)
        if run.returncode != 0 or "error" in run.stdout.lower().replace("errors: 0", ""):
            raise BenchError("ngspice failed (switch.log)")
        caps = {}
        for line in run.stdout.splitlines():
            m = re.match(r"cap (\d+) = (\S+)", line.strip())
            if m:
                caps[int(m.group(1))] = float(m.group(2))
        if len(caps) != len(switches):
            raise BenchError("ngspice printed %d of %d capacitances" % (len(caps), len(switches)))
        print("switch: reading sweep0.txt to sweep%d.txt in %s" % (len(switches) - 1, folder), flush=True)
        sweeps = [read_sweep(os.path.join(folder, "sweep%d.txt" % i)) for i in range(len(switches))]
        area, (w, l) = switches[0]["cap"]
        print("cu_ff = %.3f" % (caps[0] / (area / (w * l)) * 1e15))
        figures(switches, [caps[i] for i in range(len(switches))], sweeps)
    except (BenchError, OSError, KeyError) as err:
        raise SystemExit("switch: %s" % err)


if __name__ == "__main__":
    main()
