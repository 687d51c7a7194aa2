#!/usr/bin/env python3
"""Run one block characterisation deck at one corner with plain ngspice.

Usage: blocksim.py CORNER DECK [--out DIR] [--param NAME=VALUE ...] [--corners FILE]
"""
import argparse
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import corners as kc  # noqa: E402


def header(corner):
    return "\n".join([f"* {corner['name']}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C",
                      kc.lib_lines(corner), f".temp {corner['temp']}",
                      f".param vdd={corner['vdd']} vref={corner['vref']}", ""])


def localised(deck, head, params=()):
    """The deck with the corner header after its title line, its relative includes made absolute and
    each NAME=VALUE of params as a .param line before its .end."""
    base = os.path.dirname(deck)
    with open(deck) as fh:
        lines = fh.read().splitlines()
    out = [lines[0], head]
    for line in lines[1:]:
        parts = line.split()
        if parts and parts[0].lower() in (".include", ".inc") and len(parts) == 2 and not os.path.isabs(parts[1]):
            line = f"{parts[0]} {os.path.normpath(os.path.join(base, parts[1]))}"
        out.append(line)
    if params:
        ends = [i for i, line in enumerate(out) if line.strip().lower() == ".end"]
        at = ends[-1] if ends else len(out)
        out[at:at] = [f".param {p}" for p in params]
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("corner")
    ap.add_argument("deck")
    ap.add_argument("--out", default=None)
    ap.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    ap.add_argument("--corners", default=None, metavar="FILE")
    args = ap.parse_args(argv)
    for p in args.param:
        if "=" not in p or not p.split("=", 1)[0].isidentifier():
            print(f"blocksim: --param takes NAME=VALUE, got {p}", file=sys.stderr)
            return 2
    corners = {c["name"]: c for c in kc.load_corners(args.corners or kc.LIMITS)}
    if args.corner not in corners:
        print(f"blocksim: unknown corner {args.corner} (have {', '.join(corners)})", file=sys.stderr)
        return 2
    deck = os.path.abspath(args.deck)
    if not os.path.exists(deck):
        print(f"blocksim: no deck {deck}", file=sys.stderr)
        return 2
    name = os.path.splitext(os.path.basename(deck))[0]
    out = os.path.abspath(args.out or os.path.join(ROOT, "build", "blocks", f"{name}.{args.corner}"))
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "run.sp"), "w") as fh:
        fh.write(localised(deck, header(corners[args.corner]), args.param))
    spiceinit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    with open(spiceinit) as src, open(os.path.join(out, ".spiceinit"), "w") as dst:
        dst.write(src.read())
    env = dict(os.environ, PDK="ihp-sg13g2", ROOT=ROOT)
    res = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=env, capture_output=True, text=True)
    log = res.stdout + res.stderr
    with open(os.path.join(out, "run.log"), "w") as fh:
        fh.write(log)
    bad = [l for l in log.splitlines() if l.lower().startswith("error")]
    if res.returncode != 0 or bad:
        print(f"blocksim: ngspice failed ({out}/run.log): {' | '.join(bad[:3])}", file=sys.stderr)
        return 1
    print(log)
    return 0


if __name__ == "__main__":
    sys.exit(main())
