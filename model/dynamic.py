#!/usr/bin/env python3
"""Dynamic Level-1 model of the starving stack: the quasi-static pair of level1.py with the charge of S."""
import math

import numpy as np

import level1 as l1

COX_F_PER_UM2 = 13e-15        # sg13_lv gate capacitance per area (oxide 2.24 nm, with depletion)


def node_s_capacitance(sizes):
    """C_S (F): half of M4's channel (triode) and two thirds of M3's (saturated), sizes in um."""
    return COX_F_PER_UM2 * (0.5 * sizes["w4"] * sizes["l4"] + 2.0 / 3.0 * sizes["w3"] * sizes["l3"])


def _i3(stack, vin, vs):
    vov = np.maximum(vin - vs - stack.vt3, 0.0)
    return 0.5 * stack.b3 * vov ** 2


def _i4(stack, vc, vs):
    vov4 = max(vc - stack.vt4, 0.0)
    vs_t = np.minimum(vs, vov4)
    return stack.b4 * (vov4 * vs_t - 0.5 * vs_t ** 2)


# M3 saturated over M4 in triode (or saturated), S reset to VSS in precharge:
#     C_S dVS/dt = I3(VS) - I4(VS)          I3 = (b3/2) (VIN - VS - VT3)^2
#     C_X dVX/dt = -I3(VS)                  I4 = b4 ((VC - VT4) VS - VS^2/2), or (b4/2) (VC - VT4)^2
# The delay is the time for X to fall from VDD to the trip point VM.
def ramp_delays(stack, vins, vc, c_s, c_x, swing, step=0.5e-12, t_max=20e-9, with_vs=False):
    """Delay (s) for X to fall by `swing` volts, one per gate voltage in vins (numpy array); with
    with_vs, also VS at that moment."""
    vins = np.asarray(vins, dtype=float)
    vs = np.zeros_like(vins)
    charge = np.zeros_like(vins)              # charge drawn from X, C_X times its fall
    delay = np.full_like(vins, np.nan)
    vs_trip = np.full_like(vins, np.nan)
    q_end = c_x * swing
    t = 0.0
    while t < t_max and np.isnan(delay).any():
        # solve C_S (vs_new - vs) / step = I3(vs_new) - I4(vs_new) by Newton: an implicit step, since
        # the VS equation is stiff for small C_S
        v = vs.copy()
        for _ in range(6):
            f = c_s * (v - vs) / step - _i3(stack, vins, v) + _i4(stack, vc, v)
            h = 1e-6
            df = (c_s * (v + h - vs) / step - _i3(stack, vins, v + h) + _i4(stack, vc, v + h) - f) / h
            v = v - f / df
        vs = np.maximum(v, 0.0)
        i3 = _i3(stack, vins, vs)
        q_next = charge + i3 * step
        crossed = np.isnan(delay) & (q_next >= q_end)
        frac = np.where(i3 > 0, (q_end - charge) / np.maximum(i3 * step, 1e-30), 0.0)
        delay = np.where(crossed, t + frac * step, delay)
        vs_trip = np.where(crossed, vs, vs_trip)
        charge = q_next
        t += step
    if np.isnan(delay).any():
        raise ValueError("X never reached the trip point: the stack carries no current")
    return (delay, vs_trip) if with_vs else delay


def settled_fraction(stack, vin, vc, c_s, c_x, swing):
    """VS at the trip over its DC value at the same gate voltages: 1 when S settles within the ramp."""
    vs_dc = stack.source_voltage(vin, vc)
    if vs_dc <= 0:
        raise ValueError("the stack carries no current at these gate voltages")
    _, vs = ramp_delays(stack, np.array([vin]), vc, c_s, c_x, swing, with_vs=True)
    return float(vs[0]) / vs_dc


def vtc_figures(stack, vc, vref, c_s, c_x, swing):
    """ENOB of dt for a full-scale sine, gain G (s/V) and mid-scale delay d0, dynamic stack."""
    n = np.arange(l1.N_FFT)
    vd = l1.FULL_SCALE_VD * np.sin(2 * np.pi * l1.SINE_BIN * n / l1.N_FFT)
    h = 1e-3
    vins = np.concatenate([vref - vd / 2, vref + vd / 2, [vref - h, vref, vref + h]])
    d = ramp_delays(stack, vins, vc, c_s, c_x, swing)
    m = len(vd)
    dt = d[:m] - d[m:2 * m]
    s = l1.sndr_db(dt)
    gain = (d[-3] - d[-1]) / (2 * h)
    return {"enob": l1.enob(s) if math.isfinite(s) else 99.0, "gain_s_per_v": gain, "d0": d[-2]}


# Vconst-device sizes of the comparison (um): the same W/L, so the same DC current, and three areas
SIZES = {"4 x 3 / 3": dict(w3=2.4, l3=1.85, w4=12.0, l4=3.0, wr=3.0),
         "4 x 1.5 / 1.5": dict(w3=2.4, l3=1.85, w4=6.0, l4=1.5, wr=1.5),
         "4 x 0.75 / 0.75": dict(w3=2.4, l3=1.85, w4=3.0, l4=0.75, wr=0.75)}
IBIAS_UA = (6, 20, 60)
C_X = 40e-15                  # node X, mostly the output inverter (cells/vtc.sp)
SWING = 0.6                   # X falls from VDD to about the output inverter's trip point


def main():
    kit = l1.load_kit()
    print("ENOB of dt for a +-80 mV sine, dynamic / quasi-static Level-1 (model), d0 (ns) and VS at the trip "
          "over its DC value (S)")
    for label, sizes in SIZES.items():
        for ib in IBIAS_UA:
            cells = []
            for name, kc in kit.items():
                st, vc = l1.corner_stack(kc, sizes, ib * 1e-6)
                dyn = vtc_figures(st, vc, kc["vref"], node_s_capacitance(sizes), C_X, SWING)
                qs = l1.vtc_figures(st, vc, kc["vref"], kc["vref"], kc["vdd"])
                qs_enob = f"{qs['enob']:.2f}" if qs["enob"] > -99 else "cliff"
                settled = settled_fraction(st, kc["vref"], vc, node_s_capacitance(sizes), C_X, SWING)
                cells.append(f"{name} {dyn['enob']:.2f}/{qs_enob} d0 {dyn['d0'] * 1e9:.2f} S {settled:.2f}")
            print(f"M4 {label} um, IBIAS {ib} uA: " + ", ".join(cells), flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
