#!/usr/bin/env python3
"""Delay INL of the VTC from the per-point file of benches/vtc_inl.sp."""
import math
import os
import sys

FILE_NAME = "vtc_dt.txt"


def read_points(path):
    points = []
    with open(path, encoding="ascii") as f:
        for number, line in enumerate(f, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected 'vd_mV dt_ps', got {text!r}")
            vd, dt = float(fields[0]), float(fields[1])
            if not (math.isfinite(vd) and math.isfinite(dt)):
                raise ValueError(f"{path}:{number}: value is not finite")
            points.append((vd, dt))
    if len(points) < 3:
        raise ValueError(f"{path}: {len(points)} points, at least 3 needed")
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError(f"{path}: vd is not strictly increasing")
    return points


def inl(points):
    """Return (inl_pct, gain_ps_per_mv, monotonic_errors) of (vd_mV, dt_ps) points."""
    (v0, d0), (v1, d1) = points[0], points[-1]
    span = d1 - d0
    if span == 0:
        raise ValueError("zero delay span")
    gain = span / (v1 - v0)
    worst = max(abs(d - (d0 + gain * (v - v0))) for v, d in points)
    sign = 1 if span > 0 else -1
    monotonic_errors = sum(1 for a, b in zip(points, points[1:]) if sign * (b[1] - a[1]) <= 0)
    return 100.0 * worst / abs(span), gain, monotonic_errors


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("vtc_inl: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
            return 2
        path = os.path.join(folder, FILE_NAME)
    try:
        inl_pct, gain, nonmono = inl(read_points(path))
    except (OSError, ValueError) as err:
        print(f"vtc_inl: {err}", file=sys.stderr)
        return 1
    print(f"inl_pct = {inl_pct:.4f}")
    print(f"endpoint_gain_ps_per_mv = {gain:.5f}")
    print(f"monotonic_errors = {nonmono}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
