#!/usr/bin/env python3
"""CPU seconds per conversion of the whole converter on one thread.

Usage: cpu_per_conversion.py [--corner typical]
"""
import argparse
import os
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
DECK = os.path.join(ROOT, "benches", "blocks", "cpu_cycles.sp")
CONVERSIONS = 10


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="typical")
    args = ap.parse_args(argv)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    res = subprocess.run([sys.executable, os.path.join(HERE, "blocksim.py"), args.corner, DECK,
                          "--out", os.path.join(ROOT, "build", "blocks", f"cpu_cycles.{args.corner}")],
                         capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if res.returncode != 0:
        print(res.stderr, file=sys.stderr)
        return 1
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"cpu_s_per_conversion = {cpu / CONVERSIONS:.2f}   ({args.corner}, {CONVERSIONS} conversions, {cpu:.1f} s CPU)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
