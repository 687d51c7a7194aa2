#!/usr/bin/env python3
"""Level-1 model of the VTC's series starving pair, and the five-corner scan of its bias point."""
import json
import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
KIT_TABLE = os.path.join(HERE, "kit_vtkp.json")

FULL_SCALE_VD = 0.080          # wide window: +-80 mV differential
WINDOW_TOP_PER_SIDE = 0.040    # each half sees VREF +- vd/2
N_FFT = 64
SINE_BIN = 7                   # coherent: 7 cycles in 64 samples (odd, prime to 64)


def load_kit(path=KIT_TABLE):
    with open(path) as fh:
        return json.load(fh)["corners"]


def vt_kp(kit_corner, l_um):
    """VT and KP at length l_um, interpolated linearly in 1/L between the extracted lengths."""
    table = sorted((float(l), v) for l, v in kit_corner["by_length_um"].items())
    lengths = [t[0] for t in table]
    if not lengths[0] <= l_um <= lengths[-1]:
        raise ValueError(f"length {l_um} um outside the extracted range {lengths[0]}..{lengths[-1]} um")
    for (la, va), (lb, vb) in zip(table, table[1:]):
        if la <= l_um <= lb:
            f = (1 / l_um - 1 / la) / (1 / lb - 1 / la) if lb != la else 0.0
            return va["vt"] + f * (vb["vt"] - va["vt"]), va["kp"] + f * (vb["kp"] - va["kp"])
    return table[-1][1]["vt"], table[-1][1]["kp"]


# Square law, lambda = 0, no body effect:
#     M3 saturated:  I = (b3/2) (VIN - VS - VT3)^2                       b3 = KP3 W3/L3
#     M4 in triode:  I = b4 ((VC - VT4) VS - VS^2/2)    for VS < VC - VT4,  b4 = KP4 W4/L4
#     M4 saturated:  I = (b4/2) (VC - VT4)^2             (it then takes the whole current)
class Stack:
    """One corner's starving stack: M3 (W3, L3) over M4 (W4, L4), sizes in um."""

    def __init__(self, vt3, kp3, vt4, kp4, w3, l3, w4, l4):
        self.vt3, self.vt4 = vt3, vt4
        self.b3 = kp3 * w3 / l3
        self.b4 = kp4 * w4 / l4

    def current(self, vin, vc):
        """Stack current (A) at gate voltages vin (M3) and vc (M4)."""
        return self.operating_point(vin, vc)[0]

    def source_voltage(self, vin, vc):
        """DC voltage (V) of node S, between M3 and M4."""
        return self.operating_point(vin, vc)[1]

    def operating_point(self, vin, vc):
        """Stack current (A) and VS (V) at gate voltages vin (M3) and vc (M4)."""
        vov4 = vc - self.vt4
        if vov4 <= 0 or vin - self.vt3 <= 0:
            return 0.0, 0.0
        isat4 = 0.5 * self.b4 * vov4 ** 2
        vs_edge = min(vov4, vin - self.vt3)           # M4's saturation edge, or M3 off
        i3_edge = 0.5 * self.b3 * (vin - vs_edge - self.vt3) ** 2
        if vs_edge >= vov4 and i3_edge >= isat4:
            # M4 saturated: it sets the current, and M3 sets VS
            return isat4, vin - self.vt3 - math.sqrt(2 * isat4 / self.b3)
        lo, hi = 0.0, vs_edge                          # I3(VS) falls, I4(VS) rises: bisect on VS
        for _ in range(80):
            vs = 0.5 * (lo + hi)
            i3 = 0.5 * self.b3 * (vin - vs - self.vt3) ** 2
            i4 = self.b4 * (vov4 * vs - 0.5 * vs * vs)
            if i3 > i4:
                lo = vs
            else:
                hi = vs
        vs = 0.5 * (lo + hi)
        return self.b4 * (vov4 * vs - 0.5 * vs * vs), vs

    def saturation_vin(self, vc):
        """Lowest VIN at which M4 saturates (M3 still saturated): I3(VS = VC - VT4) = Isat4."""
        vov4 = vc - self.vt4
        if vov4 <= 0:
            return -math.inf
        return vov4 + self.vt3 + vov4 * math.sqrt(self.b4 / self.b3)


def sndr_db(samples, sine_bin=SINE_BIN):
    """SNDR (dB) of coherently sampled data: power in the signal bin over all other bins but DC."""
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or len(x) < 8 or not np.all(np.isfinite(x)):
        raise ValueError("sndr_db needs a finite 1-D record of at least 8 samples")
    spec = np.abs(np.fft.rfft(x - x.mean())) ** 2
    signal = spec[sine_bin]
    rest = spec[1:].sum() - signal
    if signal <= 0:
        return -math.inf                    # no gain at all (M4 saturated over the whole swing)
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def enob(sndr):
    return (sndr - 1.76) / 6.02


# Delay d = Q / I with Q = C_X (VDD - VM); the differential delay keeps odd orders only:
#     dt(vd) = d(VREF - vd/2) - d(VREF + vd/2),  G = Q gm / I^2 = d0 (gm/I)
# tau follows 1/I(VRG) of the stack replica, so the code gain goes as gm(VREF) I(VRG) / I(VREF)^2.
def vtc_figures(stack, vc, vref, vrg, vdd):
    """Figures of one corner at one bias. Q is taken as VDD (C and VM/VDD fixed).

    enob         ENOB of dt for a full-scale (+-80 mV) sine, from an FFT of 64 coherent samples
    gm_over_i    gm/I of the stack at VIN = VREF (1/V)
    offset_gain  (dI/dVC)/(dI/dVIN) at VREF: how M4's VT mismatch reaches the input
    sat_margin   VIN at which M4 saturates, minus the top of the wide window per side (V)
    i_vref, gain_q, code_gain_abs, d0_abs: current at VREF, G per unit Q, and the two figures that
    point() makes relative to the typical corner
    """
    q = vdd
    i0 = stack.current(vref, vc)
    if i0 <= 0:
        raise ValueError("stack carries no current at VREF")
    h = 1e-4
    gm = (stack.current(vref + h, vc) - stack.current(vref - h, vc)) / (2 * h)
    gc = (stack.current(vref, vc + h) - stack.current(vref, vc - h)) / (2 * h)
    n = np.arange(N_FFT)
    vd = FULL_SCALE_VD * np.sin(2 * np.pi * SINE_BIN * n / N_FFT)
    dt = [q / stack.current(vref - v / 2, vc) - q / stack.current(vref + v / 2, vc) for v in vd]
    s = sndr_db(dt)
    i_rep = stack.current(vrg, vc)
    return {
        "i_vref": i0,
        "gm_over_i": gm / i0,
        "gain_q": q * gm / i0 ** 2,                  # G in units of Q: seconds per volt per (C)
        "enob": enob(s) if math.isfinite(s) else (99.0 if s > 0 else -99.0),
        "offset_gain": gc / gm if gm > 0 else math.inf,
        "sat_margin": stack.saturation_vin(vc) - (vref + WINDOW_TOP_PER_SIDE),
        "code_gain_abs": q * gm / i0 ** 2 * (i_rep / q),   # G / tau up to a constant (tau = q_cell / i_rep)
        "d0_abs": q / i0,
    }


# VC = VT4 + sqrt(2 IBIAS / (KP4 Wr/L4)): the diode-connected replica of M4 fed by IBIAS
def vconst(kit_corner, ibias, wr, l4):
    vt4, kp4 = vt_kp(kit_corner, l4)
    return vt4 + math.sqrt(2 * ibias / (kp4 * wr * 1e-6 / (l4 * 1e-6)))


def corner_stack(kit_corner, sizes, ibias):
    """One corner's stack at the given sizes (um) and its VCONST at bench current ibias (A)."""
    vt3, kp3 = vt_kp(kit_corner, sizes["l3"])
    vt4, kp4 = vt_kp(kit_corner, sizes["l4"])
    st = Stack(vt3, kp3, vt4, kp4, sizes["w3"], sizes["l3"], sizes["w4"], sizes["l4"])
    return st, vconst(kit_corner, ibias, sizes["wr"], sizes["l4"])


def point(kit, sizes, ibias, vrg_ratio):
    """All corners at one design point. sizes: dict w3 l3 w4 l4 wr (um). Returns {corner: figures}."""
    out = {}
    for name, kc in kit.items():
        st, vc = corner_stack(kc, sizes, ibias)
        f = vtc_figures(st, vc, kc["vref"], vrg_ratio * kc["vref"], kc["vdd"])
        f["vconst"] = vc
        out[name] = f
    typ = out["typical"]
    for f in out.values():
        f["code_gain"] = f["code_gain_abs"] / typ["code_gain_abs"] if typ["code_gain_abs"] > 0 else math.nan
        f["d0_rel"] = f["d0_abs"] / typ["d0_abs"]
    return out


def summary(fig):
    """Worst-case figures over the corners of one design point."""
    cg = [f["code_gain"] for f in fig.values()]
    spread = max(cg) / min(cg) if min(cg) > 0 else math.inf      # nan or 0 gain: no usable spread
    return {
        "enob_min": min(f["enob"] for f in fig.values()),
        "code_gain_spread": spread,
        "sat_margin_min": min(f["sat_margin"] for f in fig.values()),
        "offset_gain_max": max(f["offset_gain"] for f in fig.values()),
        "gm_over_i_typ": fig["typical"]["gm_over_i"],
        "vconst_typ": fig["typical"]["vconst"],
        "d0_rel_max": max(f["d0_rel"] for f in fig.values()),
    }
