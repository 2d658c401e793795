#!/usr/bin/env python3
"""Clock generator benches in Icarus and Verilator."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = {
    "bench": ["tb/clkgen_tb.sv", "rtl/clkgen.sv", "model/digsieve.sv"],
    "reset": ["tb/clkgen_reset.sv", "rtl/clkgen.sv"],
}
TOPS = {"bench": "clkgen_tb", "reset": "clkgen_reset"}
FIGURES = {"bench": "failures", "reset": "unknown_outputs"}


def run(command, folder, log):
    """Run one step, keep its output in a log and return it."""
    print("  %s" % " ".join(command), flush=True)
    with open(os.path.join(folder, log), "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
        handle.write(done.stdout)
    if done.returncode != 0:
        print(done.stdout[-3000:])
        raise RuntimeError("%s exited with %d" % (command[0], done.returncode))
    return done.stdout


def count(output, name, simulator):
    """The figure that one simulation prints."""
    values = re.findall(r"^%s = (\d+)\s*$" % name, output, re.M)
    if len(values) != 1:
        print(output[-3000:])
        raise RuntimeError("%s printed %d counts of %s" % (simulator, len(values), name))
    return int(values[0])


def icarus(kind, folder):
    sources = [os.path.join(ROOT, s) for s in SOURCES[kind]]
    image = TOPS[kind] + ".vvp"
    run(["iverilog", "-g2012", "-s", TOPS[kind], "-o", image] + sources, folder, "iverilog_build.log")
    return run(["vvp", "-n", image], folder, "iverilog_run.log")


def verilator(kind, folder):
    sources = [os.path.join(ROOT, s) for s in SOURCES[kind]]
    build = os.path.join(folder, "verilator")
    run(["verilator", "--binary", "-j", "1", "-Wno-fatal", "--top-module", TOPS[kind],
         "-Mdir", build] + sources, folder, "verilator_build.log")
    return run([os.path.join(build, "V" + TOPS[kind])], folder, "verilator_run.log")


def main(argv):
    kind = argv[1] if len(argv) == 2 else ""
    if kind not in SOURCES:
        print("usage: run_logic.py bench|reset")
        return 2
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "tb", kind)
    os.makedirs(folder, exist_ok=True)
    simulators = [("icarus", icarus)] + ([("verilator", verilator)] if kind == "bench" else [])
    name = FIGURES[kind]
    total = 0
    try:
        for simulator, simulate in simulators:
            print("%s: %s in %s" % (TOPS[kind], simulator, folder), flush=True)
            value = count(simulate(kind, folder), name, simulator)
            print("%s %s = %d" % (simulator, name, value), flush=True)
            total += value
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print("%s: %s" % (TOPS[kind], error))
        return 1
    print("%s = %d" % (name, total))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
