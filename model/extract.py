#!/usr/bin/env python3
"""Level-1 parameters VT and KP of the kit's sg13_lv NMOS at each corner, by the two-current method.

Usage: extract.py [--out model/kit_vtkp.json] [--work build/model/extract]
"""
import argparse
import json
import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import corners as kc  # noqa: E402

LENGTHS_UM = [0.13, 0.3, 0.5, 1.0, 2.0, 3.0]   # lengths the cells use or may use
WIDTH_PER_L = 4.0                          # W = 4 L: four squares, wide enough to keep narrow-width effects small
# currents per square that bracket the input device's operating point
I1_PER_SQ = 8e-6
I2_PER_SQ = 24e-6
VG_START, VG_STOP, VG_STEP = 0.2, 1.3, 0.002


def two_current(v1, v2, i1, i2, w, l):
    """VT and KP from the gate voltages v1, v2 of a saturated device at currents i1 < i2.

    With the square law I = (KP/2)(W/L)(VGS - VT)^2, sqrt(I) = sqrt(KP W / 2L) (VGS - VT), so
        VT = (V1 sqrt(I2) - V2 sqrt(I1)) / (sqrt(I2) - sqrt(I1))
        KP = (2 L / W) ((sqrt(I2) - sqrt(I1)) / (V2 - V1))^2
    """
    if not (i2 > i1 > 0) or v2 <= v1:
        raise ValueError(f"two-current method needs i2 > i1 > 0 and v2 > v1 (got {i1}, {i2}, {v1}, {v2})")
    s1, s2 = math.sqrt(i1), math.sqrt(i2)
    vt = (v1 * s2 - v2 * s1) / (s2 - s1)
    kp = (2.0 * l / w) * ((s2 - s1) / (v2 - v1)) ** 2
    return vt, kp


def gate_voltage_at(vg, idrain, target):
    """Linear interpolation of the gate voltage where the (rising) drain current crosses target."""
    for k in range(1, len(vg)):
        if idrain[k - 1] <= target <= idrain[k]:
            frac = (target - idrain[k - 1]) / (idrain[k] - idrain[k - 1])
            return vg[k - 1] + frac * (vg[k] - vg[k - 1])
    raise ValueError(f"current {target:g} A not reached between {vg[0]} and {vg[-1]} V")


def deck(corner):
    lines = [f"two-current extraction at {corner['name']}", kc.lib_lines(corner), f".temp {corner['temp']}",
             "Vg g 0 0.5"]
    for k, l in enumerate(LENGTHS_UM):
        w = WIDTH_PER_L * l
        lines.append(f"Vd{k} d{k} g 0")
        lines.append(f"X{k} d{k} g 0 0 sg13_lv_nmos w={w:.3f}u l={l:.3f}u")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append(f"dc Vg {VG_START} {VG_STOP} {VG_STEP}")
    cols = " ".join(f"i(Vd{k})" for k in range(len(LENGTHS_UM)))
    lines.append(f"wrdata idvg.txt {cols}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def read_wrdata(path, ncols):
    """wrdata writes x y pairs for each vector; returns (x, [y_k])."""
    xs, ys = [], [[] for _ in range(ncols)]
    with open(path) as fh:
        for line in fh:
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 2 * ncols:
                raise ValueError(f"{path}: expected {2 * ncols} columns, got {len(parts)}")
            vals = [float(p) for p in parts]
            xs.append(vals[0])
            for k in range(ncols):
                ys[k].append(vals[2 * k + 1])
    if len(xs) < 10:
        raise ValueError(f"{path}: too few points ({len(xs)})")
    return xs, ys


def extract_corner(corner, work):
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "run.sp"), "w") as fh:
        fh.write(deck(corner))
    spiceinit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    with open(spiceinit) as src, open(os.path.join(work, ".spiceinit"), "w") as dst:
        dst.write(src.read())
    env = dict(os.environ, PDK="ihp-sg13g2")
    res = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=env, capture_output=True, text=True)
    with open(os.path.join(work, "run.log"), "w") as fh:
        fh.write(res.stdout + res.stderr)
    if res.returncode != 0 or not os.path.exists(os.path.join(work, "idvg.txt")):
        raise RuntimeError(f"ngspice failed at {corner['name']} (see {work}/run.log)")
    vg, currents = read_wrdata(os.path.join(work, "idvg.txt"), len(LENGTHS_UM))
    out = {}
    for l, cur in zip(LENGTHS_UM, currents):
        w = WIDTH_PER_L * l
        idrain = [-c for c in cur]          # current into the drain is negative in ngspice's source sense
        i1, i2 = I1_PER_SQ * w / l, I2_PER_SQ * w / l
        v1, v2 = gate_voltage_at(vg, idrain, i1), gate_voltage_at(vg, idrain, i2)
        vt, kp = two_current(v1, v2, i1, i2, w * 1e-6, l * 1e-6)
        out[f"{l:g}"] = {"vt": round(vt, 5), "kp": kp, "v1": round(v1, 5), "v2": round(v2, 5)}
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join(kc.ROOT, "model", "kit_vtkp.json"))
    ap.add_argument("--work", default=os.path.join(kc.ROOT, "build", "model", "extract"))
    args = ap.parse_args(argv)
    table = {"generated_by": "model/extract.py (two-current method on the kit's PSP models; do not edit)",
             "i1_per_square_A": I1_PER_SQ, "i2_per_square_A": I2_PER_SQ, "corners": {}}
    for corner in kc.load_corners():
        table["corners"][corner["name"]] = {"vdd": corner["vdd"], "temp": corner["temp"], "vref": corner["vref"],
                                            "by_length_um": extract_corner(corner, os.path.join(args.work, corner["name"]))}
    with open(args.out, "w") as fh:
        json.dump(table, fh, indent=1)
        fh.write("\n")
    for name, c in table["corners"].items():
        row = "  ".join(f"L={l}: VT={v['vt']:.3f} KP={v['kp'] * 1e6:.0f}u" for l, v in c["by_length_um"].items())
        print(f"{name:10s} {row}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
