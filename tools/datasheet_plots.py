#!/usr/bin/env python3
"""Plots of the datasheet

Usage: datasheet_plots.py RUN [--out doc] [--label NAME]
"""
import argparse
import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import adc_figures  # noqa: E402
import fft  # noqa: E402
import vtc_inl  # noqa: E402

CORNERS = ["typical", "slow", "fast", "slow_cold", "fast_hot"]
SIZE = (5.0, 3.2)


def corner_dirs(run, bench):
    found = {c: os.path.join(run, "spec", bench, c) for c in CORNERS}
    found = {c: d for c, d in found.items() if os.path.isdir(d)}
    if not found:
        raise FileNotFoundError(f"{run}: no run of {bench}")
    return found


def save(fig, out, name):
    path = os.path.join(out, name)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    print(f"wrote {path}")


def vtc_plot(run, out, label):
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]))
    for corner, folder in corner_dirs(run, "vtc_inl").items():
        points = vtc_inl.read_points(os.path.join(folder, vtc_inl.FILE_NAME))
        vd = np.array([p[0] for p in points])
        dt = np.array([p[1] for p in points])
        line = dt[0] + (dt[-1] - dt[0]) * (vd - vd[0]) / (vd[-1] - vd[0])
        ax1.plot(vd, dt, marker=".", label=corner)
        ax2.plot(vd, 100 * (dt - line) / abs(dt[-1] - dt[0]), marker=".", label=corner)
    ax1.set(xlabel="vd (mV)", ylabel="dt (ps)", title="VTC transfer, extracted")
    ax2.set(xlabel="vd (mV)", ylabel="INL (% of span)", title=f"VTC INL ({label})")
    ax1.legend(fontsize=7)
    save(fig, out, "vtc_transfer_inl.png")


def dnl_plot(run, out, label):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner, folder in corner_dirs(run, "ramp_wide").items():
        rows = adc_figures.read_records(os.path.join(folder, "transitions.txt"), 2)
        levels = dict((int(k), v) for k, v in rows)
        widths = np.array([levels[k + 1] - levels[k] for k in range(1, 15)])
        lsb = (levels[15] - levels[1]) / 14
        ax.plot(range(1, 15), widths / lsb - 1, marker="o", label=corner)
    ax.axhline(0.6, color="grey", lw=0.8)
    ax.axhline(-0.6, color="grey", lw=0.8)
    ax.set(xlabel="code", ylabel="DNL (LSB)", title=f"DNL, wide window ({label})")
    ax.legend(fontsize=7)
    save(fig, out, "dnl_wide.png")


def gain_plot(run, out, label):
    values = {}
    with open(os.path.join(run, "spec", "values.csv")) as fh:
        for row in csv.DictReader(fh):
            values[(row["row"], row["where"])] = float(row["value"])
    fig, ax = plt.subplots(figsize=SIZE)
    for window, marker in (("wide", "o"), ("narrow", "s")):
        ys = [values.get((f"code_gain_{window}", c), np.nan) for c in CORNERS]
        ax.plot(CORNERS, ys, marker=marker, ls="", label=window)
    ax.axhspan(0.8, 1.2, color="0.9")
    ax.set(ylabel="code gain (of ideal)", title=f"Code gain over corners ({label})")
    ax.legend(fontsize=7)
    save(fig, out, "code_gain_corners.png")


def spectrum_plot(run, out, label):
    folder = corner_dirs(run, "model_sndr").get("typical")
    if folder is None:
        raise FileNotFoundError(f"{run}: no typical run of model_sndr")
    codes, _ = fft.read_codes(os.path.join(folder, "model_sine.txt"))
    codes = np.array(codes, dtype=float)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    db = 10 * np.log10(spectrum / spectrum.max() + 1e-30)
    freq = np.arange(len(db)) * 250.0 / len(codes)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(freq, db, lw=0.8)
    ax.set(xlabel="frequency (MHz)", ylabel="dB of the tone", ylim=(-100, 5),
           title=f"Model spectrum, typical ({label})")
    save(fig, out, "model_spectrum.png")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run")
    ap.add_argument("--out", default="doc")
    ap.add_argument("--label", default=None, help="the run's name in the titles")
    args = ap.parse_args(argv)
    label = args.label or os.path.basename(os.path.normpath(args.run))
    for plot in (vtc_plot, dnl_plot, gain_plot, spectrum_plot):
        plot(args.run, args.out, label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
