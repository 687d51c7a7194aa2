#!/usr/bin/env python3
"""Five-corner Level-1 scan of the VTC bias point, and its PSP confirmation plot.

Usage: scan.py [--csv FILE] [--runs DIR] [--psp-csv FILE] [--plot] [--png FILE] [--corners-png FILE]
"""
import argparse
import csv
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dynamic as dy  # noqa: E402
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


PSP_COLUMNS = ["ibias_uA", "vconst_V", "ivdb_uA", "vd_mV", "dt_ps", "d_ps"]
PSP_SINE_BIN = 3              # benches/blocks/vtc_sweep.sp: 3 cycles in 32 samples
CORNERS = ["typical", "slow", "fast", "slow_cold", "fast_hot"]

# Vconst-device sizes of the PSP sweeps: folder tag (w4u = l4 in um) -> model/dynamic.py's SIZES key
PSP_SIZES = {"3": "4 x 3 / 3", "1.5": "4 x 1.5 / 1.5", "0.75": "4 x 0.75 / 0.75"}

# Timing: d0 may grow by the tie margin above 150 ps (timing bench, clean-clone CI run of 191dd88,
# schematic, at IBIAS 20 uA and M4 4 x 3 um / 3 um). Fast with a 55 % clock and 300 ps edges: 124.4 ps.
TIE_MARGIN_PS = {"typical": 242.7, "slow": 359.7, "fast": 170.9, "slow_cold": 361.8, "fast_hot": 183.3}
TIE_MARGIN_FAST_55_PS = 124.4
TIE_REQUIRED_PS = 150.0

# Wide code gain at IBIAS 20 uA and M4 4 x 3 um / 3 um (gain bench, CI run of 191dd88, schematic)
CODE_GAIN_DESIGN = {"typical": 1.029, "slow": 0.837, "fast": 1.025, "slow_cold": 1.078, "fast_hot": 1.021}
CODE_GAIN_LIMITS = (0.8, 1.2)


def read_psp_sweep(path):
    """PSP sweep table -> {ibias_uA: {"vconst", "ivdb_uA", "points": [(vd_mV, dt_ps, d_ps), ...]}}.

    Fails on a garbled or short line (a missing edge included) and on a file without data.
    """
    data = {}
    with open(path) as fh:
        for lineno, line in enumerate(fh, 1):
            parts = line.split()
            if not parts or parts[0].startswith("#") or parts == PSP_COLUMNS:
                continue
            if len(parts) != len(PSP_COLUMNS):
                raise ValueError(f"{path}:{lineno}: expected {len(PSP_COLUMNS)} columns, got {len(parts)}")
            try:
                ib, vc, ivdb, vd, dt, d = (float(p) for p in parts)
            except ValueError:
                raise ValueError(f"{path}:{lineno}: not a number in {line.strip()!r}") from None
            rec = data.setdefault(ib, {"vconst": vc, "ivdb_uA": ivdb, "points": []})
            rec["points"].append((vd, dt, d))
    if not data:
        raise ValueError(f"{path}: no data")
    return data


def psp_figures(points, sine_bin=PSP_SINE_BIN):
    """ENOB of the dt record (in the order written), the VTC gain G (least-squares slope of dt
    against vd, ps/mV) and d0 (mean delay at the samples with vd = 0, ps)."""
    vd = np.array([p[0] for p in points])
    dt = np.array([p[1] for p in points])
    mid = [p[2] for p in points if abs(p[0]) < 1e-3]
    if not mid:
        raise ValueError("the record has no sample at vd = 0")
    gain = np.polyfit(vd, dt, 1)[0]
    return {"enob": l1.enob(l1.sndr_db(dt, sine_bin=sine_bin)), "gain_ps_per_mV": gain, "d0_ps": float(np.mean(mid))}


def psp_offset_gains(sweep):
    """{ibias_uA: offset gain of the Vconst device}: |d d0 / d VCONST| over G between neighbouring
    bench currents (a VT shift of one M4 acts like the opposite shift of its gate)."""
    ibs = sorted(sweep)
    if len(ibs) < 2:
        raise ValueError("the offset gain needs at least two bench currents")
    fig = {ib: psp_figures(sweep[ib]["points"]) for ib in ibs}
    out = {}
    for i, ib in enumerate(ibs):
        lo, hi = ibs[max(i - 1, 0)], ibs[min(i + 1, len(ibs) - 1)]
        dvc_mv = (sweep[hi]["vconst"] - sweep[lo]["vconst"]) * 1e3
        if dvc_mv <= 0:
            raise ValueError(f"VCONST does not rise with the bench current near {ib} uA")
        out[ib] = abs(fig[hi]["d0_ps"] - fig[lo]["d0_ps"]) / dvc_mv / fig[ib]["gain_ps_per_mV"]
    return out


def d0_max_ps(d0_design_ps, tie_margin_ps):
    """Largest d0 that the tie at arbiter 15 allows, from the d0 at which the margin was measured."""
    return d0_design_ps + tie_margin_ps - TIE_REQUIRED_PS


def code_gain_estimate(code_gain_design, gain, gain_design, ivdb, ivdb_design):
    """Code gain at another bias: G moves it directly and tau as I(VDB)^-0.5 (vdl_tau at 8 to 12 uA)."""
    if min(gain, gain_design, ivdb, ivdb_design) <= 0:
        raise ValueError("gain and VDB current must be positive")
    return code_gain_design * gain / gain_design * math.sqrt(ivdb / ivdb_design)


def read_runs(folder):
    """{(size tag, corner): sweep} from folder/sweep_w<tag>.<corner>/vtc_sweep.txt; absent runs are left out."""
    runs = {}
    for tag in PSP_SIZES:
        for corner in CORNERS:
            path = os.path.join(folder, f"sweep_w{tag}.{corner}", "vtc_sweep.txt")
            if os.path.exists(path):
                runs[(tag, corner)] = read_psp_sweep(path)
                print(f"read {path}", flush=True)
    if not runs:
        raise ValueError(f"{folder}: no PSP sweep")
    return runs


def compare(kit, runs):
    """One row per PSP run and bench current: PSP figures beside the dynamic and quasi-static Level-1."""
    rows = []
    for (tag, corner), sweep in sorted(runs.items(), key=lambda r: (-float(r[0][0]), CORNERS.index(r[0][1]))):
        sizes = dy.SIZES[PSP_SIZES[tag]]
        kc = kit[corner]
        ref = runs.get(("3", corner), {}).get(DESIGN["ibias"] * 1e6)
        ref_fig = psp_figures(ref["points"]) if ref else None
        ogs = psp_offset_gains(sweep)
        for ib in sorted(sweep):
            p = psp_figures(sweep[ib]["points"])
            st, vc = l1.corner_stack(kc, sizes, ib * 1e-6)
            # X's swing to the output inverter's trip point follows VDD
            dyn = dy.vtc_figures(st, vc, kc["vref"], dy.node_s_capacitance(sizes), dy.C_X, dy.SWING * kc["vdd"] / 1.2)
            qs = l1.vtc_figures(st, vc, kc["vref"], kc["vref"], kc["vdd"])
            settled = dy.settled_fraction(st, kc["vref"], vc, dy.node_s_capacitance(sizes), dy.C_X,
                                          dy.SWING * kc["vdd"] / 1.2)
            row = {"size": PSP_SIZES[tag], "corner": corner, "ibias_uA": ib, "vconst": sweep[ib]["vconst"],
                   "ivdb_uA": sweep[ib]["ivdb_uA"], "enob": p["enob"], "gain": p["gain_ps_per_mV"], "d0": p["d0_ps"],
                   "offset_gain": ogs[ib], "vconst_pair_mV": vconst_pair_3sigma_mv(sizes, ogs[ib]),
                   "dyn_enob": dyn["enob"], "dyn_gain": dyn["gain_s_per_v"] * 1e9, "dyn_d0": dyn["d0"] * 1e12,
                   "qs_enob": qs["enob"], "dyn_s_settled": settled, "code_gain": math.nan, "d0_max": math.nan}
            if ref_fig:
                row["d0_max"] = d0_max_ps(ref_fig["d0_ps"], TIE_MARGIN_PS[corner])
                row["code_gain"] = code_gain_estimate(CODE_GAIN_DESIGN[corner], p["gain_ps_per_mV"],
                                                      ref_fig["gain_ps_per_mV"], sweep[ib]["ivdb_uA"], ref["ivdb_uA"])
            rows.append(row)
        print(f"compared M4 {PSP_SIZES[tag]} um at {corner}" + ("" if ref_fig else
              " (no design run at this corner: d0_max and code gain left out)"), flush=True)
    return rows


COLOURS = {"typical": "C0", "slow": "C1", "fast": "C2", "slow_cold": "C3", "fast_hot": "C4"}
MARKERS = {"3": "o", "1.5": "s", "0.75": "^"}


def plot(rows, psp_rows, runs, png, design=DESIGN):
    """Level-1 ENOB and code gain against VCONST at five corners, PSP of the design size beside them."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    k0 = design["w4"] / design["w3"]
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    typ = {r["ibias_uA"]: r["vconst"] for r in rows if r["w4_over_w3"] == k0 and r["corner"] == "typical"}
    for corner in CORNERS:
        sel = [r for r in rows if r["w4_over_w3"] == k0 and r["corner"] == corner]
        x = [typ[r["ibias_uA"]] for r in sel]
        ax1.plot(x, [max(r["enob"], 0) for r in sel], color=COLOURS[corner], label=f"Level-1 {corner}", lw=1)
        ax2.plot(x, [r["code_gain"] for r in sel], color=COLOURS[corner], label=f"Level-1 {corner}", lw=1)
    psp_typ = runs.get(("3", "typical"), {})
    for corner in CORNERS:
        sweep = runs.get(("3", corner))
        if not sweep or not psp_typ:
            continue
        ibs = sorted(ib for ib in sweep if ib in psp_typ)
        xs = [psp_typ[ib]["vconst"] for ib in ibs]
        ax1.plot(xs, [psp_figures(sweep[ib]["points"])["enob"] for ib in ibs], "o", color=COLOURS[corner], ms=4)
    cg_typ = {r["ibias_uA"]: r["code_gain"] for r in psp_rows if r["size"] == PSP_SIZES["3"] and r["corner"] == "typical"}
    for corner in CORNERS:
        sel = [r for r in psp_rows if r["size"] == PSP_SIZES["3"] and r["corner"] == corner and r["ibias_uA"] in cg_typ]
        if sel:
            ax2.plot([psp_typ[r["ibias_uA"]]["vconst"] for r in sel], [r["code_gain"] / cg_typ[r["ibias_uA"]] for r in sel],
                     "o", color=COLOURS[corner], ms=4)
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
    fig.suptitle(f"VTC bias scan, W4/W3 = {k0:g}, VRG = {design['vrg_ratio']:.3f} VREF "
                 "(lines: Level-1, model; dots: PSP, schematic, M4 4 x 3 um / 3 um)", fontsize=9)
    fig.tight_layout()
    fig.savefig(png)


def plot_corners(psp_rows, png):
    """Per corner against IBIAS: ENOB, d0 with the largest d0 that the tie at arbiter 15 allows, and
    the code gain; PSP (schematic) and dynamic Level-1 (model), three M4 sizes."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import FixedLocator, NullLocator
    fig, axes = plt.subplots(3, 5, figsize=(12, 7), dpi=72, sharex=True)
    for c, corner in enumerate(CORNERS):
        ax_e, ax_d, ax_g = axes[0][c], axes[1][c], axes[2][c]
        for tag, size in PSP_SIZES.items():
            sel = sorted((r for r in psp_rows if r["size"] == size and r["corner"] == corner), key=lambda r: r["ibias_uA"])
            if not sel:
                continue
            ib = [r["ibias_uA"] for r in sel]
            ax_e.plot(ib, [r["enob"] for r in sel], MARKERS[tag] + "-", color="k", ms=4, lw=1, label=f"PSP {size}")
            ax_e.plot(ib, [r["dyn_enob"] for r in sel], MARKERS[tag] + "--", color="C0", ms=3, lw=1,
                      mfc="none", label=f"dyn. L1 {size}")
            ax_d.plot(ib, [r["d0"] for r in sel], MARKERS[tag] + "-", color="k", ms=4, lw=1)
            ax_d.plot(ib, [r["dyn_d0"] for r in sel], MARKERS[tag] + "--", color="C0", ms=3, lw=1, mfc="none")
            ax_g.plot(ib, [r["code_gain"] for r in sel], MARKERS[tag] + "-", color="k", ms=4, lw=1)
        d0m = [r["d0_max"] for r in psp_rows if r["corner"] == corner and math.isfinite(r["d0_max"])]
        if d0m:
            ax_d.axhline(d0m[0], color="C3", lw=1.2, label="d0_max")
        if corner == "fast" and d0m:
            ax_d.axhline(d0m[0] - TIE_MARGIN_PS["fast"] + TIE_MARGIN_FAST_55_PS, color="C3", ls=":", lw=1.2,
                         label="d0_max, 55 % clock")
            ax_d.legend(fontsize=6)
        ax_g.axhspan(*CODE_GAIN_LIMITS, color="green", alpha=0.08)
        if corner == "typical":
            ax_g.axhspan(0.95, 1.05, color="green", alpha=0.12)
        # scale d0 to PSP and d0_max: the model's d0 may leave the frame
        span = [r["d0"] for r in psp_rows if r["corner"] == corner] + d0m[:1]
        if corner == "fast" and d0m:
            span.append(d0m[0] - TIE_MARGIN_PS["fast"] + TIE_MARGIN_FAST_55_PS)
        if span:
            ax_d.set_ylim(min(span) - 30, max(span) + 30)
        ax_e.set_title(corner, fontsize=9)
        ax_e.set_ylim(6, 11)
        ax_g.set_ylim(0.5, 1.5)
        ax_g.set_xscale("log")
        ax_g.xaxis.set_major_locator(FixedLocator([4, 6, 12, 20, 60]))
        ax_g.xaxis.set_minor_locator(NullLocator())
        ax_g.set_xticklabels(["4", "6", "12", "20", "60"])
        ax_g.set_xlabel("IBIAS (uA)", fontsize=8)
        for ax in (ax_e, ax_d, ax_g):
            ax.grid(alpha=0.3)
            ax.tick_params(labelsize=7)
    axes[0][0].set_ylabel("ENOB, +-80 mV sine (bits)", fontsize=8)
    axes[1][0].set_ylabel("d0 (ps)", fontsize=8)
    axes[2][0].set_ylabel("code gain (estimate)", fontsize=8)
    axes[0][0].legend(fontsize=5)
    fig.suptitle("VTC against IBIAS: PSP (black, schematic, vtc_sweep) and dynamic Level-1 (blue, model)\n"
                 "red: largest d0 that the tie margin allows; code gain: gain bench at 20 uA moved with G and I(VDB)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(png)


PSP_FIELDS = ["size", "corner", "ibias_uA", "vconst", "ivdb_uA", "enob", "gain", "d0", "offset_gain", "vconst_pair_mV",
              "code_gain", "d0_max", "dyn_enob", "dyn_gain", "dyn_d0", "dyn_s_settled", "qs_enob"]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--csv", default=os.path.join(ROOT, "build", "model", "scan.csv"))
    ap.add_argument("--plot", action="store_true")
    ap.add_argument("--runs", default=None, help="folder of PSP sweeps, sweep_w<size>.<corner>/vtc_sweep.txt")
    ap.add_argument("--psp-csv", default=os.path.join(ROOT, "build", "model", "psp_sweeps.csv"))
    ap.add_argument("--png", default=os.path.join(ROOT, "doc", "vtc_enob_vs_vconst.png"))
    ap.add_argument("--corners-png", default=os.path.join(ROOT, "doc", "vtc_d0_vs_ibias.png"))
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
    if not args.runs:
        if args.plot:
            plot(rows, [], {}, args.png)
            print("plot:", args.png)
        return 0

    # read the PSP runs and set the dynamic Level-1 beside them
    runs = read_runs(args.runs)
    psp_rows = compare(kit, runs)
    with open(args.psp_csv, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=PSP_FIELDS)
        w.writeheader()
        w.writerows(psp_rows)
    print("PSP sweeps (schematic) and dynamic Level-1 (model):", args.psp_csv)
    print("  M4 per half      corner     IBIAS  VCONST  I(VDB)  ENOB  G ps/mV  d0 ps  d0_max  code gain  "
          "offset gain  Vconst pair mV | dyn. L1: ENOB  G  d0 | quasi-static ENOB")
    for r in psp_rows:
        print(f"  {r['size']:16s} {r['corner']:10s} {r['ibias_uA']:5g}  {r['vconst']:.3f}  {r['ivdb_uA']:6.2f}  "
              f"{r['enob']:.2f}  {r['gain']:.3f}  {r['d0']:6.1f}  {r['d0_max']:6.1f}  {r['code_gain']:.3f}  "
              f"{r['offset_gain']:.3f}  {r['vconst_pair_mV']:.2f} | {r['dyn_enob']:.2f}  {r['dyn_gain']:.3f}  "
              f"{r['dyn_d0']:6.1f} | " + (f"{r['qs_enob']:.2f}" if r["qs_enob"] > -99 else "cliff"))
    if args.plot:
        plot(rows, psp_rows, runs, args.png)
        plot_corners(psp_rows, args.corners_png)
        print("plots:", args.png, args.corners_png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
