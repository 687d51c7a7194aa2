"""Short tests of the Level-1 model and the two-current extraction."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import extract  # noqa: E402
import level1 as l1  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tests", "cases")


def stack(b4_scale=1.0):
    # KP 300 uA/V^2, VT 0.3 V for both; W3/L3 = 1, W4/L4 = b4_scale
    return l1.Stack(0.3, 300e-6, 0.3, 300e-6, 1.0, 1.0, b4_scale, 1.0)


def test_current_tends_to_input_device_alone_when_m4_is_huge():
    st = stack(b4_scale=1e6)
    assert st.current(0.7, 1.2) == pytest.approx(0.5 * 300e-6 * 0.4 ** 2, rel=1e-3)


def test_current_is_m4_saturation_current_when_m4_starves():
    st = stack(b4_scale=1.0)
    vc = 0.4                                   # 0.1 V overdrive on M4, 0.4 V on M3
    assert st.current(0.7, vc) == pytest.approx(0.5 * 300e-6 * 0.1 ** 2, rel=1e-9)
    assert st.saturation_vin(vc) == pytest.approx(0.1 + 0.3 + 0.1, rel=1e-9)


def test_series_solution_balances_both_devices():
    st = stack(b4_scale=2.0)
    vin, vc = 0.7, 0.9
    i = st.current(vin, vc)
    # recover VS from M4's triode law and check M3's square law gives the same current
    vov4 = vc - 0.3
    vs = vov4 - math.sqrt(vov4 ** 2 - 2 * i / st.b4)
    assert 0.5 * st.b3 * (vin - vs - 0.3) ** 2 == pytest.approx(i, rel=1e-6)


def test_differential_delay_sign_and_gain():
    st = stack(b4_scale=4.0)
    f = l1.vtc_figures(st, vc=0.9, vref=0.7, vrg=0.7, vdd=1.2)
    # higher VINP makes P faster: dt = tN - tP > 0 for vd > 0, and G = Q gm / I^2 > 0
    assert f["gain_q"] > 0
    d = lambda v: 1.2 / st.current(v, 0.9)
    assert d(0.7 - 0.01) - d(0.7 + 0.01) > 0
    # gm/I of a pure square law with degeneration is below 2/(VIN - VT) = 5 /V, and not half of it
    assert 2.5 < f["gm_over_i"] < 5.0


def test_sndr_known_answer_and_factor_two():
    n = np.arange(64)
    x = np.sin(2 * np.pi * 7 * n / 64) + 0.1 * np.sin(2 * np.pi * 21 * n / 64)
    assert l1.sndr_db(x) == pytest.approx(20.0, abs=1e-6)
    x2 = np.sin(2 * np.pi * 7 * n / 64) + 0.2 * np.sin(2 * np.pi * 21 * n / 64)
    assert l1.sndr_db(x2) == pytest.approx(13.98, abs=0.01)
    assert l1.enob(20.0) == pytest.approx((20.0 - 1.76) / 6.02)


def test_sndr_rejects_garbage():
    with pytest.raises(ValueError):
        l1.sndr_db([1.0, float("nan")] * 8)
    with pytest.raises(ValueError):
        l1.sndr_db([1.0, 2.0])


def test_two_current_recovers_square_law():
    vt, kp, w, l = 0.31, 280e-6, 4e-6, 1e-6
    i1, i2 = 32e-6, 96e-6
    v = lambda i: vt + math.sqrt(2 * i * l / (kp * w))
    got_vt, got_kp = extract.two_current(v(i1), v(i2), i1, i2, w, l)
    assert got_vt == pytest.approx(vt, abs=1e-9)
    assert got_kp == pytest.approx(kp, rel=1e-9)
    with pytest.raises(ValueError):
        extract.two_current(v(i2), v(i1), i2, i1, w, l)   # currents given in the wrong order


def test_gate_voltage_interpolation_and_range():
    vg = [0.0, 0.5, 1.0]
    idr = [0.0, 10e-6, 30e-6]
    assert extract.gate_voltage_at(vg, idr, 20e-6) == pytest.approx(0.75)
    with pytest.raises(ValueError):
        extract.gate_voltage_at(vg, idr, 40e-6)


def test_summary_picks_worst_in_either_order():
    a = {"typical": dict(enob=8.0, code_gain=1.0, sat_margin=0.3, offset_gain=0.2, gm_over_i=3.0, vconst=0.5, d0_rel=1.0),
         "slow": dict(enob=6.0, code_gain=1.3, sat_margin=0.1, offset_gain=0.9, gm_over_i=3.0, vconst=0.6, d0_rel=1.3)}
    b = dict(reversed(list(a.items())))
    for fig in (a, b):
        s = l1.summary(fig)
        assert s["enob_min"] == 6.0 and s["sat_margin_min"] == 0.1 and s["offset_gain_max"] == 0.9
        assert s["code_gain_spread"] == pytest.approx(1.3)


def test_kit_table_covers_every_corner():
    kit = l1.load_kit()
    assert set(kit) == {"typical", "slow", "fast", "slow_cold", "fast_hot"}
    with pytest.raises(ValueError):
        l1.vt_kp(kit["typical"], 5.0)


def test_source_voltage_in_triode_and_with_m4_saturated():
    st = stack(b4_scale=2.0)
    i, vs = st.operating_point(0.7, 0.9)
    assert 0.5 * st.b3 * (0.7 - vs - 0.3) ** 2 == pytest.approx(i, rel=1e-6)
    assert st.source_voltage(0.7, 0.9) == vs
    # M4 saturated at 0.1 V overdrive: M3 carries Isat4 at VS = 0.7 - 0.3 - 0.1 = 0.3 V (W3/L3 = W4/L4)
    sat = stack(b4_scale=1.0)
    assert sat.source_voltage(0.7, 0.4) == pytest.approx(0.3, rel=1e-9)
    assert stack().source_voltage(0.2, 0.9) == 0.0           # M3 off
