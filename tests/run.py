#!/usr/bin/env python3
"""Measurement tests."""
import contextlib
import importlib.util
import io
import os
import sys
import traceback

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


def load(path):
    name = os.path.splitext(os.path.basename(path))[0]
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def known_misses():
    path = os.path.join(HERE, "known_misses")
    misses = {}
    if os.path.exists(path):
        for line in open(path):
            line = line.strip()
            if line and not line.startswith("#"):
                name, _, reason = line.partition(" ")
                misses[name] = reason.strip()
    return misses


def main():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    sys.path.insert(0, os.path.join(HERE, "cases"))
    misses = known_misses()
    files = sorted(f for f in os.listdir(HERE) if f.startswith("test_") and f.endswith(".py"))
    if not files:
        print("tests: no test files found")
        return 1
    passed = failed = listed = 0
    seen = set()
    for f in files:
        module = load(os.path.join(HERE, f))
        tests = [n for n in sorted(dir(module)) if n.startswith("test_")]
        for name in tests:
            full = "%s.%s" % (f[:-3], name)
            seen.add(full)
            print("run %s ... " % full, end="", flush=True)
            captured = io.StringIO()
            try:
                with contextlib.redirect_stdout(captured), contextlib.redirect_stderr(captured):
                    getattr(module, name)()
            except Exception:
                print(captured.getvalue(), end="")
                if full in misses:
                    listed += 1
                    print("FAILED, a listed miss: %s" % misses[full])
                else:
                    failed += 1
                    print("FAILED")
                    traceback.print_exc()
                continue
            passed += 1
            print("ok" + ("  (listed as a miss: remove it from tests/known_misses)" if full in misses else ""))
    for name in sorted(set(misses) - seen):
        print("tests/known_misses names %s, which does not exist" % name)
        failed += 1
    if listed:
        print("%d listed misses (tests/known_misses)" % listed)
    print("%d passed, %d failed" % (passed, failed + listed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
