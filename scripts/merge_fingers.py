"""Merge the parallel fingers of a Magic extraction."""
import argparse
import re
import sys
from collections import OrderedDict

PARAM = re.compile(r"^(\w+)=([-+0-9.eE]+)(meg|[kmunpf])?$", re.IGNORECASE)
SUMMED = ("ad", "as", "pd", "ps")

# Magic writes a large junction, such as a decoupling device's whole supply
# diffusion, with a SPICE scale suffix
SCALE = {None: 1.0, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


class MergeError(Exception):
    pass


def parse_device(line):
    words = line.split()
    terms, params = [], OrderedDict()
    for word in words[1:]:
        match = PARAM.match(word)
        if match:
            suffix = match.group(3).lower() if match.group(3) else None
            params[match.group(1).lower()] = float(match.group(2)) * SCALE[suffix]
        elif params:
            raise MergeError("unparsed device line: %s" % line.strip())
        else:
            terms.append(word)
    if len(terms) != 5 or not all(k in params for k in SUMMED + ("w", "l")):
        raise MergeError("unparsed device line: %s" % line.strip())
    return terms, params


def merge(lines):
    """Group MOSFET fingers by model, W, L, gate, bulk and the drain-source pair."""
    groups = OrderedDict()
    others = []
    header = None
    for line in lines:
        if line.lower().startswith(".subckt"):
            if header is not None:
                raise MergeError("more than one .subckt: %s" % line.strip())
            header = line.strip()
        elif line.startswith("X") and "fet_" in line:
            terms, params = parse_device(line)
            d, g, s, b, model = terms
            key = (model, params["w"], params["l"], g, b, tuple(sorted((d, s))))
            group = groups.setdefault(key, {"terms": terms, "count": 0,
                                            "sums": dict.fromkeys(SUMMED, 0.0)})
            group["count"] += 1

            # a finger drawn the other way round adds its drain to the source
            swapped = d != group["terms"][0]
            for name in SUMMED:
                target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if swapped else name
                group["sums"][target] += params[name]
        elif line.startswith(("X", "C")):
            others.append(line.rstrip("\n"))
        elif line.strip() and not line.startswith(("*", ".ends", ".end")):
            raise MergeError("unexpected line: %s" % line.strip())
    if header is None or len(header.split()) < 3:
        raise MergeError("no .subckt line with ports")
    devices = []
    for index, ((model, w, l, _, _, _), group) in enumerate(groups.items()):
        n = group["count"]
        each = " ".join("%s=%.9g" % (k, group["sums"][k] / n) for k in SUMMED)
        devices.append("XM%d %s %s %s w=%.6g l=%.6g m=%d mult=%d"
                       % (index, " ".join(group["terms"][:4]), model, each, w, l, n, n))
    return header, devices, others


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("flat", help="the flat extraction, one line a finger")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    print("merge_fingers: reading %s" % args.flat)
    try:
        with open(args.flat) as f:
            lines = f.readlines()
        header, devices, others = merge(lines)
    except (OSError, MergeError) as err:
        print("merge_fingers: %s" % err, file=sys.stderr)
        return 1
    fingers = sum(1 for l in lines if l.startswith("X") and "fet_" in l)
    if not fingers:
        print("merge_fingers: %s holds no MOSFET" % args.flat, file=sys.stderr)
        return 1
    print("merge_fingers: writing %s" % args.output)
    with open(args.output, "w") as out:
        out.write("* %s, parallel fingers merged by scripts/merge_fingers.py "
                  "(generated)\n" % args.flat)
        out.write(header + "\n")
        out.write("\n".join(devices + others) + "\n")
        out.write(".ends\n")
    print("merge_fingers: %d fingers into %d MOSFETs, %d other elements"
          % (fingers, len(devices), len(others)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
