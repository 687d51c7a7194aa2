#!/usr/bin/env python3
"""Decks of the command benches"""
import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.inc(lude)?\s+(\S+)\s*$", re.IGNORECASE)


def defined_cells(netlist):
    with open(netlist) as fh:
        return {m.group(1).lower() for m in map(SUBCKT.match, fh) if m}


def expanded(path, drop, seen=()):
    """Lines of a file with its relative includes expanded and the subcircuits in drop left out."""
    path = os.path.abspath(path)
    if path in seen:
        raise ValueError(f"{path} includes itself")
    lines, skipping = [], False
    with open(path) as fh:
        for line in fh.read().splitlines():
            opened = SUBCKT.match(line)
            if opened and opened.group(1).lower() in drop:
                skipping = True
            if skipping:
                skipping = not ENDS.match(line)
                continue
            inc = INCLUDE.match(line)
            if inc and not os.path.isabs(inc.group(2)):
                child = os.path.join(os.path.dirname(path), inc.group(2))
                lines += expanded(child, drop, seen + (path,))
                continue
            lines.append(line)
    if skipping:
        raise ValueError(f"{path}: a .subckt without .ends")
    return lines


def assemble(deck, header, netlist, params=()):
    """A deck on signoff's corner and cells: title, header, netlist, the deck's body and params."""
    body = expanded(deck, defined_cells(netlist))
    text = [body[0], f".include {header}", f".include {netlist}"]
    text += [line.replace("$ROOT", ROOT) for line in body[1:]]
    ends = [i for i, line in enumerate(text) if line.strip().lower() == ".end"]
    at = ends[-1] if ends else len(text)
    text[at:at] = [f".param {p}" for p in params]
    return "\n".join(text) + "\n"


def run(text, folder, name):
    """Run one deck in its folder with the kit's OSDI models; the log's text, or an error."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as fh:
        fh.write(text)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
    shutil.copyfile(os.path.join(kit, ".spiceinit"), os.path.join(folder, ".spiceinit"))
    env = dict(os.environ, PDK="ihp-sg13g2", ROOT=ROOT)
    res = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                         capture_output=True, text=True)
    log = res.stdout + res.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as fh:
        fh.write(log)
    bad = [line for line in log.splitlines() if line.lower().startswith("error")]
    if res.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck}: {' | '.join(bad[:3]) or res.returncode}")
    return log


def signoff_inputs():
    """Header, netlist and run folder that signoff gives a command bench."""
    missing = [v for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(v)]
    if missing:
        raise RuntimeError(f"not run by signoff: {', '.join(missing)} unset")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]
