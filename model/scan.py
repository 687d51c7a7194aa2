#!/usr/bin/env python3
"""Five-corner Level-1 scan of the VTC bias point, and its PSP confirmation plot.

For each width ratio W4/W3 in RATIOS and each bench current IBIAS in the scan range, the Level-1
model (model/level1.py) gives at every corner: VTC ENOB, code gain relative to typical, gm/I, the
Vconst pair's offset gain, the distance from the cliff (M4 saturating inside the wide window) and
the mid-scale delay relative to typical. The table goes to build/model/scan.csv.

The design point (DESIGN below) must match cells/vtc.sp; `--plot` also reads the PSP sweep of the VTC
at typical (benches/blocks/vtc_sweep.sp writes `ibias_uA vconst_V vd_mV dt_ps` lines) and draws VTC ENOB
against VCONST, Level-1 beside PSP, in doc/vtc_enob_vs_vconst.png.

Usage: scan.py [--csv build/model/scan.csv] [--plot] [--psp FILE] [--png doc/vtc_enob_vs_vconst.png]
"""
import argparse
import csv
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import level1 as l1  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Design point of cells/vtc.sp (um, A). Input devices M3: W3/L3; Vconst devices M4: W4/L4; replica
# of M4 fed by IBIAS: Wr (same L). Replica stack gate at VRG = VRG_RATIO * VREF.
DESIGN = {"w3": 2.4, "l3": 1.85, "w4": 12.0, "l4": 3.0, "wr": 3.0, "ibias": 20e-6, "vrg_ratio": 0.6 / 0.7}
RATIOS = [1.0, 2.0, 12.0 / 2.4, 8.0]
IBIAS_UA = [round(x, 2) for x in np.geomspace(2.0, 200.0, 41)]
FIELDS = ["w4_over_w3", "ibias_uA", "corner", "vconst", "enob", "code_gain", "gm_over_i", "offset_gain",
          "sat_margin_mV", "d0_rel"]


def scan(kit, design=DESIGN, ratios=RATIOS, ibias_ua=IBIAS_UA):
    rows = []
    for k in ratios:
        sizes = dict(design, w4=design["w3"] * k)
        for ib in ibias_ua:
            fig = l1.point(kit, sizes, ib * 1e-6, design["vrg_ratio"])
            for name, f in fig.items():
                rows.append({"w4_over_w3": k, "ibias_uA": ib, "corner": name, "vconst": round(f["vconst"], 4),
                             "enob": round(f["enob"], 3), "code_gain": round(f["code_gain"], 4),
                             "gm_over_i": round(f["gm_over_i"], 4), "offset_gain": round(f["offset_gain"], 4),
                             "sat_margin_mV": round(f["sat_margin"] * 1e3, 1), "d0_rel": round(f["d0_rel"], 4)})
    return rows


SIGMA_VT_MV_UM = 3.9          # kit mismatch: sigma(VT) = 3.9 mV um / sqrt(W L) per device
LIMITS = {"cliff_margin_V": 0.15,         # M4 stays out of saturation 150 mV past the window's top
          "code_gain_spread": 1.3,        # of the 1.6 that the SNDR window (0.75..1.2) allows
          "vconst_pair_3sigma_mV": 8.0,   # the Vconst pair's share of the offset budget
          "gm_over_i_min": 3.0}           # d0 = G / (gm/I) <= 0.67 ns for G = 2 ps/mV


def vconst_pair_3sigma_mv(sizes, offset_gain):
    """3-sigma input-referred offset of the two Vconst devices: sqrt(2) sigma(VT) times the offset gain."""
    return 3 * math.sqrt(2) * SIGMA_VT_MV_UM / math.sqrt(sizes["w4"] * sizes["l4"]) * offset_gain


def choose(kit, design=DESIGN, ratios=RATIOS, ibias_ua=IBIAS_UA):
    """For each W4/W3, the feasible bench current nearest the linearity peak (lowest VCONST)."""
    picks = {}
    for k in ratios:
        sizes = dict(design, w4=design["w3"] * k)
        for ib in ibias_ua:                       # rising IBIAS: from the cliff towards the plateau
            s = l1.summary(l1.point(kit, sizes, ib * 1e-6, design["vrg_ratio"]))
            ok = (s["sat_margin_min"] >= LIMITS["cliff_margin_V"]
                  and s["code_gain_spread"] <= LIMITS["code_gain_spread"]
                  and vconst_pair_3sigma_mv(sizes, s["offset_gain_max"]) <= LIMITS["vconst_pair_3sigma_mV"]
                  and s["gm_over_i_typ"] >= LIMITS["gm_over_i_min"])
            if ok:
                picks[k] = dict(s, ibias_uA=ib, vconst_pair_3sigma_mV=vconst_pair_3sigma_mv(sizes, s["offset_gain_max"]))
                break
    return picks


def read_psp_sweep(path):
    """PSP sweep table -> {ibias_uA: (vconst, [(vd_mV, dt_ps), ...])}; fails on a garbled line."""
    data = {}
    with open(path) as fh:
        for lineno, line in enumerate(fh, 1):
            parts = line.split()
            if not parts or parts[0].startswith("#") or parts == ["ibias_uA", "vconst_V", "vd_mV", "dt_ps"]:
                continue
            if len(parts) != 4:
                raise ValueError(f"{path}:{lineno}: expected 4 columns, got {len(parts)}")
            ib, vc, vd, dt = (float(p) for p in parts)
            data.setdefault(ib, [vc, []])[1].append((vd, dt))
    if not data:
        raise ValueError(f"{path}: no data")
    return data


def psp_enob(points, sine_bin):
    """ENOB of the PSP dt samples, in the order written (one coherent record)."""
    return l1.enob(l1.sndr_db([dt for _, dt in points], sine_bin=sine_bin))


def plot(rows, psp, png, design=DESIGN):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    k0 = design["w4"] / design["w3"]
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    for corner in ["typical", "slow", "fast", "slow_cold", "fast_hot"]:
        sel = [r for r in rows if r["w4_over_w3"] == k0 and r["corner"] == corner]
        typ = {r["ibias_uA"]: r["vconst"] for r in rows if r["w4_over_w3"] == k0 and r["corner"] == "typical"}
        x = [typ[r["ibias_uA"]] for r in sel]
        ax1.plot(x, [max(r["enob"], 0) for r in sel], label=f"Level-1 {corner}", lw=1)
        ax2.plot(x, [r["code_gain"] for r in sel], label=corner, lw=1)
    if psp:
        xs, ys = zip(*sorted((vc, psp_enob(pts, sine_bin=3)) for vc, pts in psp.values()))
        ax1.plot(xs, [max(y, 0) for y in ys], "ko-", ms=4, label="PSP typical (schematic)")
    vc_design = l1.vconst(l1.load_kit()["typical"], design["ibias"], design["wr"], design["l4"])
    for ax in (ax1, ax2):
        ax.axvline(vc_design, color="grey", ls=":", lw=1)
        ax.set_xlabel("VCONST at typical (V)")
        ax.grid(alpha=0.3)
    ax1.set_ylabel("VTC ENOB, +-80 mV sine (bits)")
    ax1.set_ylim(0, 12)
    ax2.set_ylabel("code gain / typical")
    ax2.set_ylim(0.5, 1.5)
    ax2.axhspan(0.75 / 0.95, 1.2 / 0.95, color="green", alpha=0.08)
    ax1.legend(fontsize=6)
    ax2.legend(fontsize=6)
    fig.suptitle(f"VTC bias scan, W4/W3 = {k0:g}, VRG = {design['vrg_ratio']:.3f} VREF (model: Level-1; dots: PSP)", fontsize=9)
    fig.tight_layout()
    fig.savefig(png)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--csv", default=os.path.join(ROOT, "build", "model", "scan.csv"))
    ap.add_argument("--plot", action="store_true")
    ap.add_argument("--psp", default=None, help="PSP sweep table of benches/blocks/vtc_sweep.sp")
    ap.add_argument("--png", default=os.path.join(ROOT, "doc", "vtc_enob_vs_vconst.png"))
    args = ap.parse_args(argv)
    kit = l1.load_kit()
    rows = scan(kit)
    os.makedirs(os.path.dirname(args.csv), exist_ok=True)
    with open(args.csv, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=FIELDS)
        w.writeheader()
        w.writerows(rows)
    fig = l1.point(kit, DESIGN, DESIGN["ibias"], DESIGN["vrg_ratio"])
    s = l1.summary(fig)
    print("design point (Level-1, model):", ", ".join(f"{k}={v:.3g}" for k, v in s.items()))
    for name, f in fig.items():
        print(f"  {name:10s} VCONST={f['vconst']:.3f} V  I={f['i_vref'] * 1e6:.1f} uA  gm/I={f['gm_over_i']:.2f} /V  "
              f"ENOB={f['enob']:.2f}  code gain={f['code_gain']:.3f}  offset gain={f['offset_gain']:.2f}  "
              f"cliff margin={f['sat_margin'] * 1e3:.0f} mV  d0/d0typ={f['d0_rel']:.2f}")
    print("nearest-peak feasible bench current for each W4/W3 (Level-1, model; limits:",
          ", ".join(f"{k} {v}" for k, v in LIMITS.items()) + ")")
    for k, p in choose(kit).items():
        print(f"  W4/W3 = {k:g}: IBIAS = {p['ibias_uA']:g} uA, VCONST = {p['vconst_typ']:.3f} V, "
              f"ENOB min {p['enob_min']:.2f}, code-gain spread {p['code_gain_spread']:.2f}, "
              f"cliff margin {p['sat_margin_min'] * 1e3:.0f} mV, Vconst pair {p['vconst_pair_3sigma_mV']:.1f} mV 3-sigma, "
              f"gm/I {p['gm_over_i_typ']:.2f} /V")
    if args.plot:
        psp = read_psp_sweep(args.psp) if args.psp else None
        plot(rows, psp, args.png)
        print("plot:", args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
