#!/usr/bin/env python3
"""Crossed corners: each block's shortest bench at the corners of benches/crossed.toml.

Usage: crossed.py [-j JOBS] [--corner NAME ...] [--bench NAME ...]
"""
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import corners as kc  # noqa: E402

CONFIG = "benches/crossed.toml"
# block decks, each with the parameters that keep it to the corner's own case
BLOCK_DECKS = {"vtc_codegain": ("benches/blocks/vtc_codegain.sp", ["ncase=1"]),
               "vdl_line": ("benches/blocks/vdl_line.sp", []),
               "arb_split": ("benches/blocks/arb_split.sp", []),
               "clkgen_t": ("benches/blocks/clkgen_t.sp", [])}
CONVERTER_BENCHES = ["vtc_inl", "convert"]


def command(bench, corner, out):
    """The command line of one run."""
    if bench in BLOCK_DECKS:
        deck, params = BLOCK_DECKS[bench]
        return ([sys.executable, os.path.join(HERE, "blocksim.py"), corner, deck, "--corners", CONFIG, "--out", out]
                + [f"--param={p}" for p in params])
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out]


def run(bench, corner, build):
    out = os.path.join(build, f"{bench}.{corner}")
    print(f"crossed: start {bench} at {corner}", flush=True)
    res = subprocess.run(command(bench, corner, out), cwd=ROOT, capture_output=True, text=True)
    log = res.stdout + res.stderr
    with open(out + ".log", "w") as fh:
        fh.write(log)
    print(f"crossed: {bench} at {corner}: {'done' if res.returncode == 0 else f'FAILED ({res.returncode})'}", flush=True)
    return bench, corner, res.returncode, log


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", type=int, default=2)
    ap.add_argument("--corner", action="append", default=None)
    ap.add_argument("--bench", action="append", default=None)
    ap.add_argument("--build", default=os.path.join(ROOT, "build", "crossed"))
    args = ap.parse_args(argv)
    names = [c["name"] for c in kc.load_corners(os.path.join(ROOT, CONFIG))]
    known = list(BLOCK_DECKS) + CONVERTER_BENCHES
    for c in args.corner or []:
        if c not in names:
            print(f"crossed: unknown corner {c} (have {', '.join(names)})", file=sys.stderr)
            return 2
    for b in args.bench or []:
        if b not in known:
            print(f"crossed: unknown bench {b} (have {', '.join(known)})", file=sys.stderr)
            return 2
    os.makedirs(args.build, exist_ok=True)
    jobs = [(b, c) for c in (args.corner or names) for b in (args.bench or known)]

    # run the longest benches first so that the pool ends together
    jobs.sort(key=lambda job: job[0] != "convert")
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        results = list(pool.map(lambda job: run(job[0], job[1], args.build), jobs))

    failed = 0
    for bench, corner, rc, log in results:
        print(f"== {bench} at {corner}: {'ok' if rc == 0 else 'FAILED'}")
        lines = [l for l in log.splitlines()
                 if l.startswith(("row ", f"{bench} ", "case ")) or (" = " in l and not l.startswith("m_"))]
        print("\n".join(lines[-30:]))
        failed += rc != 0
    print(f"crossed: {len(results) - failed} of {len(results)} runs ended without a failure or a missed row")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
