"""Short tests of tools/adc_figures.py: known answers, both orders of a worst case, bad input."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
import adc_figures as af  # noqa: E402

TOOL = os.path.join(HERE, "..", "adc_figures.py")


def write(tmp_path, name, lines, expect=None):
    n = len(lines) if expect is None else expect
    (tmp_path / name).write_text("# header\n" + f"# expect {n}\n" + "".join(l + "\n" for l in lines))


def test_ideal_code_edges_and_sign():
    assert af.ideal_code(0.0, 0.01) == 8            # code 8 starts at vd = 0
    assert af.ideal_code(-0.0001, 0.01) == 7
    assert af.ideal_code(0.025, 0.01) == 10         # centre of code 10 is +25 mV wide
    assert af.ideal_code(-0.025, 0.01) == 5
    assert af.ideal_code(0.0125, 0.005) == 10       # narrow: LSB 5 mV, not 10
    assert af.ideal_code(1.0, 0.01) == 15 and af.ideal_code(-1.0, 0.01) == 0


def test_convert_known_answer_and_worst_in_both_orders():
    good = [(0, -0.025, 5), (0, 0.025, 10), (1, 0.0125, 10), (1, -0.0025, 7)]
    assert af.convert_figures(good) == {"code_error_max": 0}
    one = [(0, 0.025, 9), (0, -0.005, 7)]
    two = [(0, -0.005, 9), (0, 0.025, 10)]
    assert af.convert_figures(one)["code_error_max"] == 1
    assert af.convert_figures(two)["code_error_max"] == 2
    assert af.convert_figures(list(reversed(one + two)))["code_error_max"] == 2
    # a narrow-window input read with the wide LSB would be off by a factor of 2: code 10 vs 9
    assert af.convert_figures([(1, 0.0125, 9)])["code_error_max"] == 1
    assert af.convert_figures([(0, 0.0, -1)])["code_error_max"] == af.UNKNOWN_ERROR


def test_ramp_missing_and_order():
    samples = [(v, c) for v, c in zip(range(18), [0, 1, 2, 3, 4, 5, 6, 8, 7, 9, 10, 11, 12, 13, 14, 14, 15, 15])]
    f = af.ramp_figures(samples)
    assert f == {"missing_codes": 0, "order_errors": 1, "unknown_codes": 0}
    f = af.ramp_figures([(0, 0), (1, 2), (2, -1), (3, 15)])
    assert f["missing_codes"] == 16 - 3 and f["order_errors"] == 1 and f["unknown_codes"] == 1


def test_dnl_known_answer_both_orders_and_gain():
    lsb = 0.01
    t = [(k, (k - 8) * lsb) for k in range(1, 16)]
    f = af.dnl_figures(t)
    assert f["dnl_peak_lsb"] == pytest.approx(0.0, abs=1e-12)
    assert f["gain_codes_per_v"] == pytest.approx(100.0)        # 1 code per 10 mV
    # widen code 5 by 0.5 LSB (transition 6 moves up): DNL(5) = +0.5 -> after rescaling by the
    # mean width the peak is still the largest |DNL|, found whether the records come in order or not
    t2 = [(k, v + (0.005 if k >= 6 else 0.0)) for k, v in t]
    f2 = af.dnl_figures(t2)
    f2r = af.dnl_figures(list(reversed(t2)))
    mean = (t2[-1][1] - t2[0][1]) / 14
    assert f2["dnl_peak_lsb"] == pytest.approx(0.015 / mean - 1, rel=1e-9)
    assert f2r["dnl_peak_lsb"] == f2["dnl_peak_lsb"]
    with pytest.raises(af.RecordError):
        af.dnl_figures([(k, -v) for k, v in t])                  # a swapped sign has no positive width
    with pytest.raises(af.RecordError):
        af.dnl_figures(t[:-1])


def test_gain_ratio_known_answer_and_sign():
    rec = [(0, 4, -0.040), (0, 12, 0.040), (1, 4, -0.020), (1, 12, 0.020)]
    f = af.gain_figures(rec)
    assert f["gain_wide"] == pytest.approx(100.0)
    assert f["ratio"] == pytest.approx(2.0)
    f = af.gain_figures(list(reversed(rec)))
    assert f["ratio"] == pytest.approx(2.0)
    with pytest.raises(af.RecordError):
        af.gain_figures([(0, 4, 0.04), (0, 12, -0.04), (1, 4, -0.02), (1, 12, 0.02)])


def test_code_gain_of_ideal_per_window():
    # wide: transitions 4 and 12 at -44 and +44 mV (0.91 of ideal); narrow at -20 and +20 mV (1.0)
    f = af.gain_figures([(0, 4, -0.044), (0, 12, 0.044), (1, 4, -0.020), (1, 12, 0.020)])
    assert f["code_gain_wide"] == pytest.approx(8 / 8.8)
    assert f["code_gain_narrow"] == pytest.approx(1.0)
    # the narrow window judged with the wide LSB would read 2.0, the wide with the narrow 0.45
    f = af.gain_figures([(1, 4, -0.044), (1, 12, 0.044), (0, 4, -0.020), (0, 12, 0.020)])
    assert f["code_gain_wide"] == pytest.approx(2.0) and f["code_gain_narrow"] == pytest.approx(4 / 8.8)


def test_offset_units():
    assert af.offset_figures([(8, -0.0032)]) == {"midscale_mv": pytest.approx(-3.2)}


def memory_record(pos_mv, neg_mv, gain_ps_per_mv=2.0):
    """Splits at vd = -2 and +2 mV after +120 and -120 mV samples, zero crossings at pos_mv, neg_mv."""
    rows = []
    for prev, zero in ((0.120, pos_mv), (-0.120, neg_mv)):
        for vd_mv in (-2.0, 2.0):
            rows.append((prev, vd_mv * 1e-3, (vd_mv - zero) * gain_ps_per_mv * 1e-12))
    return rows


def test_memory_known_answer_sign_and_both_orders():
    f = af.memory_figures(memory_record(0.3, -0.2))
    assert f["shift_lsb"] == pytest.approx(0.05)                # 0.5 mV of a 10 mV LSB
    assert f["transition_after_pos_mv"] == pytest.approx(0.3)
    assert f["transition_after_neg_mv"] == pytest.approx(-0.2)
    assert f["split_gain_ps_per_mv"] == pytest.approx(2.0)
    g = af.memory_figures(memory_record(-0.2, 0.3))
    assert g["shift_lsb"] == pytest.approx(0.05)
    assert g["transition_after_pos_mv"] == pytest.approx(-0.2)
    r = af.memory_figures(list(reversed(memory_record(1.5, -0.5, 1.0))))
    assert r["shift_lsb"] == pytest.approx(0.2) and r["split_gain_ps_per_mv"] == pytest.approx(1.0)


def test_memory_rejects_falling_split_and_short_record():
    # a split taken as t(P8) - t(N8) falls with the input: a swapped edge must not pass
    swapped = [(p, v, -s) for p, v, s in memory_record(0.0, 0.0)]
    with pytest.raises(af.RecordError):
        af.memory_figures(swapped)
    with pytest.raises(af.RecordError):
        af.memory_figures(memory_record(0.0, 0.0)[:3])


def test_memory_file_with_missing_edge_fails(tmp_path):
    write(tmp_path, "splits.txt", ["0.12 -0.002 -4e-12", "0.12 0.002 4e-12", "-0.12 -0.002 edge_missing",
                                   "-0.12 0.002 4e-12"])
    with pytest.raises(af.RecordError):
        af.run("memory", str(tmp_path))


def test_files_missing_garbled_or_short_fail(tmp_path):
    with pytest.raises(af.RecordError):
        af.run("convert", str(tmp_path))
    write(tmp_path, "samples.txt", ["0 0.025 10", "0 -0.025"])
    with pytest.raises(af.RecordError):
        af.run("convert", str(tmp_path))
    write(tmp_path, "samples.txt", ["0 0.025 10"], expect=2)
    with pytest.raises(af.RecordError):
        af.run("convert", str(tmp_path))
    (tmp_path / "samples.txt").write_text("0 0.025 10\n")         # no count line
    with pytest.raises(af.RecordError):
        af.run("convert", str(tmp_path))
    write(tmp_path, "samples.txt", ["0 0.025 ten"])
    with pytest.raises(af.RecordError):
        af.run("convert", str(tmp_path))


def test_command_line_prints_figures_and_fails_on_bad_input(tmp_path):
    write(tmp_path, "samples.txt", ["0 0.025 10", "1 -0.0125 5"])
    out = subprocess.run([sys.executable, TOOL, "convert", "--dir", str(tmp_path)], capture_output=True, text=True)
    assert out.returncode == 0 and "code_error_max = 0" in out.stdout
    (tmp_path / "samples.txt").write_text("garbage\n")
    out = subprocess.run([sys.executable, TOOL, "convert", "--dir", str(tmp_path)], capture_output=True, text=True)
    assert out.returncode != 0 and "code_error_max" not in out.stdout


def test_ramp_prints_code_figures_but_fails_without_all_transitions(tmp_path):
    write(tmp_path, "samples.txt", [f"{(c - 7.5) * 0.01} {c}" for c in range(16)])
    write(tmp_path, "transitions.txt", [f"{k} {(k - 8) * 0.01}" for k in range(1, 15)], expect=15)
    out = subprocess.run([sys.executable, TOOL, "ramp", "--dir", str(tmp_path)], capture_output=True, text=True)
    assert out.returncode != 0
    assert "missing_codes = 0" in out.stdout and "dnl_peak_lsb" not in out.stdout
    out = subprocess.run([sys.executable, TOOL, "codes", "--dir", str(tmp_path)], capture_output=True, text=True)
    assert out.returncode == 0 and "order_errors = 0" in out.stdout
