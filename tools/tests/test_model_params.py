"""Tests of the model's parameters: the file, the line's and arbiter's figures, the model reading them"""
import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
import fft  # noqa: E402
import model_params  # noqa: E402
import model_sndr  # noqa: E402

CASES = os.path.join(HERE, "..", "..", "tests", "cases", "model")


def case(tmp_path, name):
    """A copy of a case file in its own folder (the model writes beside its parameter file)."""
    path = tmp_path / name
    shutil.copyfile(os.path.join(CASES, name), path)
    return str(path)


TABLE = [(-80 + 10 * i, 2.0 * (-80 + 10 * i) + 1.0) for i in range(17)]


def conversion(vd_mv, gain, tau, error, offsets, table=TABLE):
    """Leads of one conversion at vd of a line with known parameters, on the table's dt."""
    dt = model_params.table_dt(table, vd_mv)
    return vd_mv, {k: gain * dt + (8 - k) * tau + error + offsets[k - 1] for k in range(1, 16)}


def clean(offsets):
    """Tap offsets with no mean and no slope, as the decomposition leaves them."""
    x = np.array([8 - k for k in range(1, 16)])
    o = np.array(offsets) - np.mean(offsets)
    return list(o - x * (o @ x) / (x @ x))


def test_known_file_reads_back():
    print("known parameter file")
    params = model_params.read_params(os.path.join(CASES, "params_known.txt"))
    assert len(params) == len(model_params.NAMES)
    assert params["line_gain_wide"] == 1.04
    assert params["line_gain_narrow"] == 1.02
    assert params["tau_wide_ps"] == 17.5
    assert params["tau_narrow_ps"] == 8.75
    assert params["offset_error_wide_ps"] == -0.34
    assert params["offset_error_narrow_ps"] == 0.27
    assert params["threshold_ps"] == -0.4
    assert params["vtc_vd_mv_1"] == -80 and params["vtc_vd_mv_17"] == 80
    assert params["vtc_dt_ps_17"] == pytest.approx(1.8 * 80 + 2e-4 * 80 ** 3 + 0.7)
    assert params["tap_offset_wide_ps_1"] == pytest.approx(0.7)
    assert params["tap_offset_narrow_ps_15"] == pytest.approx(-0.35)


def test_written_file_reads_back(tmp_path):
    print("write and read back")
    values = model_params.read_params(os.path.join(CASES, "params_known.txt"))
    path = str(tmp_path / "p.txt")
    model_params.write_params(path, [("first half", dict(list(values.items())[:30])),
                                      ("second half", dict(list(values.items())[30:]))])
    assert model_params.read_params(path) == values
    assert open(path).read().count("#") == 2


def test_missing_parameter_fails():
    print("a parameter left out")
    with pytest.raises(model_params.ParameterError, match="tau_narrow_ps"):
        model_params.read_params(os.path.join(CASES, "params_missing.txt"))


def test_garbled_and_repeated_parameters_fail(tmp_path):
    print("garbled value, repeated name, missing file")
    text = open(os.path.join(CASES, "params_known.txt")).read()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text.replace("threshold_ps -0.4", "threshold_ps -0.4x"))
    with pytest.raises(model_params.ParameterError):
        model_params.read_params(str(garbled))
    repeated = tmp_path / "repeated.txt"
    repeated.write_text(text + "tau_wide_ps 18\n")
    with pytest.raises(model_params.ParameterError):
        model_params.read_params(str(repeated))
    with pytest.raises(model_params.ParameterError):
        model_params.read_params(str(tmp_path / "absent.txt"))


def test_line_parameters_recover_a_known_line():
    print("line with known gain, tau, offset-cell error and tap offsets")
    o = clean([0.3, -0.2, 0.1, 0.0, -0.4, 0.2, 0.1, -0.1, 0.3, -0.3, 0.2, 0.0, -0.1, 0.1, -0.2])
    conversions = [conversion(vd, 1.04, 17.5, -0.34, o) for vd in (0.0, 1.0, -0.5, -60.0, 60.0)]
    gain, tau, error, found = model_params.line_parameters(conversions, TABLE)
    assert gain == pytest.approx(1.04, abs=1e-9)
    assert tau == pytest.approx(17.5, abs=1e-9)
    assert error == pytest.approx(-0.34, abs=1e-9)
    assert found == pytest.approx(o, abs=1e-9)


def test_line_gain_below_and_above_one():
    print("line gain below and above 1, inputs in either order")
    zero = [0.0] * 15
    for gain in (0.9, 1.1):
        for order in ((-30.0, 30.0), (30.0, -30.0)):
            conversions = [conversion(vd, gain, 8.8, 0.27, zero) for vd in order]
            found = model_params.line_parameters(conversions, TABLE)
            assert found[0] == pytest.approx(gain) and found[1] == pytest.approx(8.8)
            assert found[2] == pytest.approx(0.27)


def test_line_parameters_average_the_noise():
    print("line from conversions each off by +-0.5 ps at every tap")
    zero = [0.0] * 15
    conversions = [conversion(vd, 1.0, 18.0, -1.0, [shift] * 15)
                   for vd, shift in ((-60.0, 0.5), (-60.0, -0.5), (60.0, 0.5), (60.0, -0.5))]
    gain, tau, error, offsets = model_params.line_parameters(conversions, TABLE)
    assert gain == pytest.approx(1.0) and tau == pytest.approx(18.0) and error == pytest.approx(-1.0)
    assert offsets == pytest.approx(zero, abs=1e-9)


def test_line_without_a_spread_of_inputs_or_with_the_taps_swapped_fails():
    print("one input only, and P losing on N tap by tap")
    zero = [0.0] * 15
    with pytest.raises(model_params.ParameterError):
        model_params.line_parameters([conversion(0.0, 1.0, 18.0, 0.0, zero)] * 3, TABLE)
    with pytest.raises(model_params.ParameterError):
        model_params.line_parameters([conversion(vd, 1.0, -18.0, 0.0, zero) for vd in (-60.0, 60.0)], TABLE)


def test_table_is_interpolated_and_extended():
    print("VTC table between, on and beyond its points")
    table = [(-80.0, -150.0), (0.0, 0.0), (80.0, 170.0)]
    assert model_params.table_dt(table, 40.0) == pytest.approx(85.0)
    assert model_params.table_dt(table, -40.0) == pytest.approx(-75.0)
    assert model_params.table_dt(table, 0.0) == pytest.approx(0.0)
    assert model_params.table_dt(table, 100.0) == pytest.approx(212.5)
    assert model_params.table_dt(table, -100.0) == pytest.approx(-187.5)


def test_threshold_between_the_closest_reads_in_both_orders():
    print("threshold from arbiter reads, both orders")
    reads = [(1.5, 1), (-0.5, 0), (0.7, 1), (0.1, 0), (0.3, 1), (0.2, 0)]
    assert model_params.threshold(reads) == pytest.approx(0.25)
    assert model_params.threshold(list(reversed(reads))) == pytest.approx(0.25)


def test_threshold_without_a_bracket_fails():
    print("arbiter reads of one value only, or a 0 well above a 1")
    with pytest.raises(model_params.ParameterError):
        model_params.threshold([(0.5, 1), (0.2, 1)])
    with pytest.raises(model_params.ParameterError):
        model_params.threshold([(1.5, 0), (1.2, 1), (-1.0, 0)])


def test_line_record_reads_back_and_a_missing_edge_fails(tmp_path):
    print("line record, and one with a failed measure")
    lines = [f"lead {w} {c} {vd} {k} {1.0 + k + c}" for w in ("wide", "narrow")
             for c, vd in ((1, -30.0), (2, 30.0)) for k in range(1, 16)]
    good = tmp_path / "good.txt"
    good.write_text("\n".join(lines + ["read 0.5 1", "read -0.5 0"]) + "\n")
    leads, reads = model_params.read_line_record(str(good))
    assert leads["narrow"][1] == (30.0, {k: 3.0 + k for k in range(1, 16)})
    assert leads["wide"][0][0] == -30.0
    assert reads == [(0.5, 1), (-0.5, 0)]
    bad = tmp_path / "bad.txt"
    bad.write_text("\n".join(lines[:-1] + ["failed measures or stops: 1"]) + "\n")
    with pytest.raises(model_params.ParameterError):
        model_params.read_line_record(str(bad))
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(model_params.ParameterError):
        model_params.read_line_record(str(short))


def table_dt(params, vd_mv):
    """The table's dt, its end segments extended outside it."""
    x = np.array([params[f"vtc_vd_mv_{i}"] for i in range(1, 18)])
    y = np.array([params[f"vtc_dt_ps_{i}"] for i in range(1, 18)])
    dt = np.interp(vd_mv, x, y)
    low, high = vd_mv < x[0], vd_mv > x[-1]
    dt[low] = y[0] + (vd_mv[low] - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
    dt[high] = y[-1] + (vd_mv[high] - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
    return dt


def test_model_transitions_of_the_ideal_converter(tmp_path):
    print("model transitions, ideal parameters, both windows")
    path = case(tmp_path, "params_ideal.txt")
    for window, lsb in (("wide", 0.010), ("narrow", 0.005)):
        found = model_sndr.model_transitions(path, window)
        assert found == pytest.approx([(k - 8) * lsb for k in range(1, 16)], abs=1e-6)


def test_model_transitions_follow_threshold_and_offsets(tmp_path):
    print("model transitions, known parameters")
    path = case(tmp_path, "params_known.txt")
    params = model_params.read_params(path)
    vd = np.linspace(-0.12, 0.12, 240001)
    dt = table_dt(params, vd * 1e3)
    expected = []
    for k in range(1, 16):
        lead = (params["line_gain_wide"] * dt + (8 - k) * params["tau_wide_ps"] + params["offset_error_wide_ps"]
                + params[f"tap_offset_wide_ps_{k}"])
        expected.append(vd[np.argmax(lead > params["threshold_ps"])])
    assert model_sndr.model_transitions(path, "wide") == pytest.approx(expected, abs=2e-6)


def test_model_transitions_beyond_the_table(tmp_path):
    print("model transitions of a low code gain, outer ones outside the table")
    path = tmp_path / "low_gain.txt"
    path.write_text(open(os.path.join(CASES, "params_ideal.txt")).read().replace(
        "tau_wide_ps 20", "tau_wide_ps 25"))
    found = model_sndr.model_transitions(str(path), "wide")
    assert found == pytest.approx([(k - 8) * 0.0125 for k in range(1, 16)], abs=1e-6)
    assert found[0] < -0.080 < 0.080 < found[-1]


def test_model_sine_matches_an_ideal_quantiser(tmp_path):
    print("model sine, ideal parameters, against a quantiser in numpy")
    codes, cycles = model_sndr.sine_codes(case(tmp_path, "params_ideal.txt"))
    n = np.arange(len(codes))
    vd = 0.080 * 10 ** (-1 / 20) * np.sin(2 * np.pi * cycles * n / len(codes))
    ideal = np.clip(np.floor(vd / 0.010) + 8, 0, 15)
    # sample 0 is vd = 0, a tie, which the model reads as code 7
    assert np.count_nonzero(np.array(codes) != ideal) <= 1
    assert fft.sndr(codes, cycles)["sndr_db"] == pytest.approx(fft.sndr(ideal, cycles)["sndr_db"], abs=0.01)


def test_model_code_gain_of_known_parameters():
    print("code gain of the known parameters")
    params = model_params.read_params(os.path.join(CASES, "params_known.txt"))
    # five points -20..20 mV of 1.8 v + 2e-4 v^3 + 0.7: least-squares slope 1.8 + 2e-4 * 340
    slope = 1.8 + 2e-4 * 340
    assert model_sndr.code_gain(params, "wide") == pytest.approx(1.04 * slope * 10 / 17.5, rel=1e-3)
    assert model_sndr.code_gain(params, "narrow") == pytest.approx(1.02 * slope * 5 / 8.75, rel=1e-3)


def test_model_stops_on_a_missing_parameter(tmp_path):
    print("model with a parameter left out")
    with pytest.raises(model_sndr.ModelError, match="tau_narrow_ps"):
        model_sndr.model_transitions(case(tmp_path, "params_missing.txt"), "wide")


def test_model_stops_on_an_unreadable_value(tmp_path):
    print("model with a garbled value")
    path = tmp_path / "garbled.txt"
    path.write_text(open(os.path.join(CASES, "params_ideal.txt")).read().replace(
        "threshold_ps 0", "threshold_ps zero"))
    with pytest.raises(model_sndr.ModelError):
        model_sndr.model_transitions(str(path), "wide")
