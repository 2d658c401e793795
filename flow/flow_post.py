#!/usr/bin/env python3
"""Clock generator flow figures."""
import os
import re
import sys

CORNERS = ("slow", "fast")
PHASES = tuple("ph[%d]" % k for k in range(5))
TRACED = PHASES + ("ph[10]",)
DESIGN = os.path.join("sky130hd", "clkgen", "base")

HEADER = re.compile(r"^== (\w+) (setup|hold|checks|arrival (ph\[\d+\]) rise)\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
ARRIVAL = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+data arrival time\s*$")
ENDPOINT = re.compile(r"^Endpoint: (\S+)")


class ReportError(Exception):
    pass


def sections(text):
    """Split the timing report into its titled sections."""
    found = {}
    title = None
    for line in text.splitlines():
        match = HEADER.match(line)
        if line == "== netlist":
            title = ("netlist", "")
        elif match:
            title = (match.group(1), match.group(3) or match.group(2))
        if line == "== netlist" or match:
            if title in found:
                raise ReportError("section %s %s twice" % title)
            found[title] = []
        elif line.startswith("== "):
            raise ReportError("unknown section: %s" % line)
        elif title is not None:
            found[title].append(line)
        elif line.strip():
            raise ReportError("text before the first section: %s" % line)
    return found


def worst_slack(lines, title):
    """Least slack of a section's paths, ns."""
    slacks = []
    for line in lines:
        if "slack" in line:
            match = SLACK.match(line)
            if not match:
                raise ReportError("unread slack line in %s: %s" % (title, line.strip()))
            slacks.append(float(match.group(1)))
    if not slacks:
        raise ReportError("no slack in %s" % title)
    return min(slacks)


def arrival(lines, pin, title):
    """Data arrival time of the path to one port, ns."""
    endpoints = [m.group(1) for m in map(ENDPOINT.match, lines) if m]
    if endpoints != [pin]:
        raise ReportError("%s: endpoints %s, not %s" % (title, endpoints, pin))
    for line in lines:
        match = ARRIVAL.match(line)
        if match:
            return float(match.group(1))
    raise ReportError("no arrival time in %s" % title)


def timing(text):
    """Slacks, check violators and phase spread at each corner."""
    found = sections(text)
    result = {}
    for corner in CORNERS:
        for kind in ("setup", "hold", "checks") + PHASES:
            if (corner, kind) not in found:
                raise ReportError("missing section: %s %s" % (corner, kind))
        arrivals = [arrival(found[(corner, pin)], pin, "%s %s" % (corner, pin)) for pin in PHASES]
        result[corner] = {
            "setup": worst_slack(found[(corner, "setup")], corner + " setup"),
            "hold": worst_slack(found[(corner, "hold")], corner + " hold"),
            "violators": sum("(VIOLATED)" in line for line in found[(corner, "checks")]),
            "skew_ps": (max(arrivals) - min(arrivals)) * 1000.0,
        }
    if ("netlist", "") not in found:
        raise ReportError("missing section: netlist")
    result["netlist_faults"] = netlist_faults(found[("netlist", "")])
    return result


def netlist_faults(lines):
    """Phase ports whose path from the flop is shared, loaded or buffered twice.

    Each line traces a port back through the flow's output buffer to its
    flop, each stage as instance:cell:sinks of its output net.
    """
    chains = {}
    for line in lines:
        if not line.strip():
            continue
        fields = line.split()
        if fields[0] not in TRACED or fields[0] in chains or len(fields) < 2:
            raise ReportError("unread netlist line: %s" % line.strip())
        stages = []
        for item in fields[1:]:
            parts = item.rsplit(":", 2)
            if len(parts) != 3 or not parts[2].isdigit():
                raise ReportError("unread netlist stage: %s" % item)
            stages.append((parts[0], parts[1], int(parts[2])))
        chains[fields[0]] = stages
    if sorted(chains) != sorted(TRACED):
        raise ReportError("netlist traces %s, not %s" % (sorted(chains), sorted(TRACED)))
    faults = 0
    flops = {}
    for port, stages in chains.items():
        name, cell, _ = stages[-1]
        if "__df" not in cell or len(stages) > 2 or any(s[2] != 1 for s in stages):
            print("flow: %s is not one flop, one output buffer and the port: %s" % (port, stages))
            faults += 1
        if name in flops.values():
            print("flow: %s shares its flop %s" % (port, name))
            faults += 1
        flops[port] = name
    return faults


def route_drc(text):
    """Violations listed by the detailed router."""
    count = sum(line.startswith("violation type") for line in text.splitlines())
    if text.strip() and count == 0:
        raise ReportError("the routing DRC report lists no violation type")
    return count


def antenna(text):
    """Antenna violations of the router's last check."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    if not counts:
        raise ReportError("no antenna check in the routing log")
    return int(counts[-1])


def cpu_seconds(text):
    """User and system time of every timed step."""
    total = 0.0
    steps = 0
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and all(re.fullmatch(r"\d+(\.\d+)?", f) for f in fields):
            total += float(fields[0]) + float(fields[1])
            steps += 1
    if steps == 0:
        raise ReportError("no CPU time recorded")
    return total


def read(path):
    if not os.path.isfile(path):
        raise ReportError("missing report: %s" % path)
    with open(path) as handle:
        return handle.read()


def figures(work):
    """Every figure of one flow run."""
    corners = timing(read(os.path.join(work, "phase_report.rpt")))
    faults = corners.pop("netlist_faults")
    drc = route_drc(read(os.path.join(work, "reports", DESIGN, "5_route_drc.rpt")))
    antennas = antenna(read(os.path.join(work, "logs", DESIGN, "5_2_route.log")))
    result = {
        "violations": drc + antennas + faults + sum(c["violators"] for c in corners.values()),
        "route_drc": drc,
        "antenna_nets": antennas,
        "phase_net_faults": faults,
        "setup_slack_ns": min(c["setup"] for c in corners.values()),
        "hold_slack_ns": min(c["hold"] for c in corners.values()),
        "phase_skew_ps": max(c["skew_ps"] for c in corners.values()),
    }
    for corner in CORNERS:
        result["phase_skew_%s_ps" % corner] = corners[corner]["skew_ps"]
    result["flow_cpu_s"] = cpu_seconds(read(os.path.join(work, "cpu.txt")))
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: flow_post.py WORK_FOLDER")
        return 2
    try:
        values = figures(argv[1])
    except ReportError as error:
        print("flow: %s" % error)
        return 1
    for name, value in values.items():
        print("%s = %.4g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
