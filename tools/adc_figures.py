#!/usr/bin/env python3
"""Figures of the converter benches, from the records that their decks write.

Usage: adc_figures.py KIND [--dir DIR]
"""
import argparse
import math
import os
import sys

LSB_WIDE = 0.010
LSB_NARROW = 0.005
UNKNOWN_ERROR = 16          # an unknown code counts as wrong by more than any code can be


class RecordError(ValueError):
    pass


class PartialFigures(RecordError):
    """Some figures were made before a record failed: they are printed, and the run still fails."""

    def __init__(self, figures, cause):
        super().__init__(str(cause))
        self.figures = figures


def read_records(path, ncols):
    """Rows of floats from a record file; checks '# expect N' when the file states it."""
    if not os.path.exists(path):
        raise RecordError(f"{path}: missing")
    rows, expect = [], None
    with open(path) as fh:
        for lineno, line in enumerate(fh, 1):
            s = line.strip()
            if not s:
                continue
            if s.startswith("#"):
                parts = s[1:].split()
                if parts[:1] == ["expect"]:
                    if len(parts) != 2 or not parts[1].isdigit():
                        raise RecordError(f"{path}:{lineno}: garbled count line")
                    expect = int(parts[1])
                continue
            parts = s.split()
            if len(parts) != ncols:
                raise RecordError(f"{path}:{lineno}: expected {ncols} fields, got {len(parts)}")
            try:
                vals = [float(p) for p in parts]
            except ValueError as exc:
                raise RecordError(f"{path}:{lineno}: {exc}") from None
            if not all(math.isfinite(v) for v in vals):
                raise RecordError(f"{path}:{lineno}: not a finite number")
            rows.append(vals)
    if expect is None:
        raise RecordError(f"{path}: no '# expect N' line")
    if len(rows) != expect:
        raise RecordError(f"{path}: {len(rows)} records, {expect} expected")
    return rows


def ideal_code(vd, lsb):
    return min(15, max(0, math.floor(vd / lsb + 8 + 1e-9)))


def code_error(vd, narrow, code):
    lsb = LSB_NARROW if narrow > 0.5 else LSB_WIDE
    if code < 0:
        return UNKNOWN_ERROR
    return abs(int(round(code)) - ideal_code(vd, lsb))


def convert_figures(samples):
    return {"code_error_max": max(code_error(vd, nar, c) for nar, vd, c in samples)}


def fast_figures(samples):
    return {"code_errors": sum(1 for nar, vd, c in samples if code_error(vd, nar, c) != 0)}


def ramp_figures(samples):
    codes = [int(round(c)) for _, c in samples]
    seen = {c for c in codes if c >= 0}
    order = sum(1 for a, b in zip(codes, codes[1:]) if b < a)
    unknown = sum(1 for c in codes if c < 0)
    return {"missing_codes": sum(1 for c in range(16) if c not in seen),
            "order_errors": order, "unknown_codes": unknown}


def fit_slope(xs, ys):
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx <= 0:
        raise RecordError("transitions do not span any input range")
    return sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx


def dnl_figures(transitions):
    """DNL of codes 1..14 from the 15 transitions, LSB = mean code width."""
    t = {int(round(k)): v for k, v in transitions}
    if sorted(t) != list(range(1, 16)):
        raise RecordError(f"need transitions 1..15, got {sorted(t)}")
    lsb = (t[15] - t[1]) / 14
    if lsb <= 0:
        raise RecordError("transitions run backwards: no code width")
    dnl = [(t[k + 1] - t[k]) / lsb - 1 for k in range(1, 15)]
    ks = list(range(1, 16))
    return {"dnl_peak_lsb": max(abs(d) for d in dnl),
            "gain_codes_per_v": fit_slope([t[k] for k in ks], ks),
            "lsb_mv": lsb * 1e3}


def gain_figures(transitions):
    by = {}
    for nar, k, v in transitions:
        by.setdefault(int(nar > 0.5), {})[int(round(k))] = v
    out = {}
    for flag, name in ((0, "wide"), (1, "narrow")):
        t = by.get(flag, {})
        if len(t) < 2:
            raise RecordError(f"{name} window: need two transitions, got {len(t)}")
        ks = sorted(t)
        out[f"gain_{name}"] = fit_slope([t[k] for k in ks], ks)
    if out["gain_wide"] <= 0:
        raise RecordError("wide-window code gain is not positive")
    out["ratio"] = out["gain_narrow"] / out["gain_wide"]
    # code gain as a fraction of ideal: one code per LSB of the window
    out["code_gain_wide"] = out["gain_wide"] * LSB_WIDE
    out["code_gain_narrow"] = out["gain_narrow"] * LSB_NARROW
    return out


def offset_figures(transitions):
    t = {int(round(k)): v for k, v in transitions}
    if 8 not in t:
        raise RecordError("no 7-to-8 transition")
    return {"midscale_mv": t[8] * 1e3}


def zero_crossing(points):
    """Input at which the split crosses zero, on the line through two (vd, split) points."""
    (v1, s1), (v2, s2) = sorted(points)
    if v2 <= v1 or s2 <= s1:
        raise RecordError(f"split does not rise with the input: {points}")
    return v1 - s1 * (v2 - v1) / (s2 - s1), (s2 - s1) / (v2 - v1)


def memory_figures(splits):
    """Shift of the 7-to-8 transition between a previous sample above and one below mid-scale."""
    by = {}
    for prev, vd, split in splits:
        by.setdefault(prev > 0, []).append((vd, split))
    if sorted(by) != [False, True] or any(len(p) != 2 for p in by.values()):
        raise RecordError("need two test conversions after a positive and two after a negative sample")
    (pos, gain_pos), (neg, gain_neg) = zero_crossing(by[True]), zero_crossing(by[False])
    return {"shift_lsb": abs(pos - neg) / LSB_WIDE,
            "split_gain_ps_per_mv": (gain_pos + gain_neg) / 2 * 1e9,
            "transition_after_pos_mv": pos * 1e3,
            "transition_after_neg_mv": neg * 1e3}


def run(kind, folder):
    p = lambda name: os.path.join(folder, name)
    if kind == "convert":
        return convert_figures(read_records(p("samples.txt"), 3))
    if kind == "fast":
        return fast_figures(read_records(p("samples.txt"), 3))
    if kind == "codes":
        return ramp_figures(read_records(p("samples.txt"), 2))
    if kind == "ramp":
        # the code figures are printed even when the transitions cannot be read (then the run fails)
        figs = ramp_figures(read_records(p("samples.txt"), 2))
        try:
            figs.update(dnl_figures(read_records(p("transitions.txt"), 2)))
        except RecordError as exc:
            raise PartialFigures(figs, exc) from None
        return figs
    if kind == "gain":
        return gain_figures(read_records(p("transitions.txt"), 3))
    if kind == "offset":
        return offset_figures(read_records(p("transitions.txt"), 2))
    if kind == "memory":
        return memory_figures(read_records(p("splits.txt"), 3))
    raise RecordError(f"unknown kind {kind}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("kind", choices=["convert", "fast", "codes", "ramp", "gain", "offset", "memory"])
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = ap.parse_args(argv)
    try:
        figs = run(args.kind, args.dir)
    except PartialFigures as exc:
        for name, value in exc.figures.items():
            print(f"{name} = {value:.6g}")
        print(f"adc_figures: {exc}", file=sys.stderr)
        return 2
    except (RecordError, OSError) as exc:
        print(f"adc_figures: {exc}", file=sys.stderr)
        return 2
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
