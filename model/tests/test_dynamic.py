"""Short tests of the dynamic Level-1 stack: both limits of C_S, and the sign of the gain."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import dynamic as dy  # noqa: E402
import level1 as l1  # noqa: E402

C_X = 40e-15
SWING = 0.6


def stack():
    # VT 0.3 V and KP 300 uA/V^2 for both; W3/L3 = 1, W4/L4 = 4
    return l1.Stack(0.3, 300e-6, 0.3, 300e-6, 1.0, 1.0, 4.0, 1.0)


def test_small_node_capacitance_gives_the_quasi_static_delay():
    st = stack()
    vins = np.array([0.65, 0.7, 0.75])
    d = dy.ramp_delays(st, vins, 0.6, 1e-18, C_X, SWING)
    expect = [C_X * SWING / st.current(v, 0.6) for v in vins]
    assert d == pytest.approx(expect, rel=2e-3)


def test_large_node_capacitance_leaves_the_input_device_alone():
    st = stack()
    vins = np.array([0.65, 0.75])
    d = dy.ramp_delays(st, vins, 0.6, 1e-9, C_X, SWING)
    expect = [C_X * SWING / (0.5 * st.b3 * (v - 0.3) ** 2) for v in vins]
    assert d == pytest.approx(expect, rel=2e-3)
    # the degenerated stack is slower by about 1.3 here: a lost C_S would show
    assert dy.ramp_delays(st, vins, 0.6, 1e-18, C_X, SWING)[0] > 1.2 * d[0]


def test_gain_is_positive_and_scales_with_the_timing_capacitance():
    st = stack()
    f1 = dy.vtc_figures(st, 0.6, 0.7, 50e-15, C_X, SWING)
    f2 = dy.vtc_figures(st, 0.6, 0.7, 50e-15, 2 * C_X, SWING)
    assert f1["gain_s_per_v"] > 0
    assert f2["gain_s_per_v"] == pytest.approx(2 * f1["gain_s_per_v"], rel=1e-2)
    assert f2["enob"] == pytest.approx(f1["enob"], abs=0.05)


def test_no_current_fails():
    with pytest.raises(ValueError):
        dy.ramp_delays(stack(), np.array([0.2]), 0.6, 50e-15, C_X, SWING, t_max=1e-9)


def test_node_s_settles_only_when_its_capacitance_is_small():
    st = stack()
    assert dy.settled_fraction(st, 0.7, 0.6, 1e-18, C_X, SWING) == pytest.approx(1.0, abs=1e-3)
    assert dy.settled_fraction(st, 0.7, 0.6, 1e-9, C_X, SWING) < 0.01
    with pytest.raises(ValueError):
        dy.settled_fraction(st, 0.2, 0.6, 50e-15, C_X, SWING)     # M3 off: no DC value of S
