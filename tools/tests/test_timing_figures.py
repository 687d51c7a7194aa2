"""Short tests of tools/timing_figures.py: a known answer, the worst in both orders, bad input."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
import timing_figures as tf  # noqa: E402

TOOL = os.path.join(HERE, "..", "timing_figures.py")

# k vd_mv split15_ps tclk tclks tclkv tp1 tn1 tp15 tn15 tf1 t15 t15_settle t1 t1_settle rest1 rest15 tie
ROWS = [
    "0 64 1.0 1.0 3.5 3.6 1.8 1.95 3.0 3.001 3.9 1.0 3.8 1.0 3.7 -1 -1 1",
    "1 -120 -100 5.0 7.4 7.5 5.8 5.9 7.0 6.9 7.8 0.0 7.6 1.0 -1 5.5 6.5 0",
    "2 64 0.5 9.0 11.3 11.4 9.8 9.85 11.0 11.0005 11.9 1.0 -1 1.0 -1 9.6 10.5 1",
]


def write(tmp_path, rows, expect=None):
    n = len(rows) if expect is None else expect
    path = tmp_path / "timing.txt"
    path.write_text("# k vd_mv ...\n" + f"# expect {n}\n" + "".join(r + "\n" for r in rows))
    return path


def run(tmp_path):
    return subprocess.run([sys.executable, TOOL, "--dir", str(tmp_path)], capture_output=True, text=True)


def test_known_answer(tmp_path):
    got = tf.figures(tf.read_rows(write(tmp_path, ROWS)))
    # tie: CLKS minus the LATER tap at arbiter 15 (11.3 - 11.0005 ns), not the earlier one (300)
    assert got["tie_margin_ps"] == pytest.approx(299.5, abs=0.05)
    assert got["tie_worst_conversion"] == 2
    # rest: first tap edge of conversion 2 at arbiter 1 (9.8 ns) minus its rest time (9.6 ns)
    assert got["rest_margin_ps"] == pytest.approx(200.0, abs=0.05)
    assert got["rest_worst_conversion"] == 2
    # settle: the NEXT conversion's CLK rise (5.0 ns) minus T15's settling (3.8 ns); a 0.5 ps split
    # (conversion 2) is not judged, and T1 of conversion 1 never left its band (counted from CLKS)
    assert got["settle_margin_ps"] == pytest.approx(1200.0, abs=0.05)
    assert got["settle_worst_conversion"] == 0
    # hold: first fall of a tap of arbiter 1 minus the CLKS rise, in ps (not ns, not doubled)
    assert got["hold_margin_ps"] == pytest.approx(400.0, abs=0.05)
    assert got["decision_errors"] == 0
    assert got["clks_delay_ns"] == pytest.approx(2.5, abs=1e-4)
    assert got["tap15_latest_ns"] == pytest.approx(2.001, abs=1e-4)


def test_worst_picked_in_both_orders(tmp_path):
    # the worse rest margin at arbiter 15 in conversion 1, then in conversion 2
    first = list(ROWS)
    first[1] = first[1].replace(" 6.5 0", " 6.85 0")        # 50 ps at arbiter 15, conversion 1
    second = list(ROWS)
    second[2] = second[2].replace(" 10.5 1", " 10.97 1")    # 30 ps at arbiter 15, conversion 2
    a = tf.figures(tf.read_rows(write(tmp_path, first)))
    assert (a["rest_margin_ps"], a["rest_worst_conversion"]) == (pytest.approx(50.0, abs=0.05), 1)
    b = tf.figures(tf.read_rows(write(tmp_path, second)))
    assert (b["rest_margin_ps"], b["rest_worst_conversion"]) == (pytest.approx(30.0, abs=0.05), 2)
    # the worse tie margin in conversion 0, then in conversion 2
    c = list(ROWS)
    c[0] = c[0].replace("1.0 3.5 3.6", "1.0 3.1 3.6")
    got = tf.figures(tf.read_rows(write(tmp_path, c)))
    assert (got["tie_margin_ps"], got["tie_worst_conversion"]) == (pytest.approx(99.0, abs=0.05), 0)


def test_wrong_bit_counts_as_decision_error(tmp_path):
    rows = list(ROWS)
    rows[0] = rows[0].replace("3.9 1.0 3.8", "3.9 0.0 3.8")    # P15 led by 1 ps, T15 read 0
    assert tf.figures(tf.read_rows(write(tmp_path, rows)))["decision_errors"] == 1


@pytest.mark.parametrize("change", [
    lambda rows: rows[:2],                                              # a record short of its count
    lambda rows: rows + ["transient out of step or edges missing"],     # the deck's failure line
    lambda rows: [rows[0].replace("3.001", "x"), *rows[1:]],            # not a number
    lambda rows: [rows[0] + " 7", *rows[1:]],                           # one field too many
    lambda rows: [rows[0], rows[1].replace(" 6.5 0", " -1 0"), rows[2]],  # arbiter 15 never at rest
    lambda rows: [rows[0].replace("3.0 3.001", "3.0 -1"), *rows[1:]],   # a tap edge missing
    lambda rows: [rows[0].replace("3.9 1.0 3.8", "3.9 0.5 3.8"), *rows[1:]],  # T15 mid-rail at the edge
])
def test_bad_input_fails(tmp_path, change):
    rows = change(list(ROWS))
    write(tmp_path, rows, expect=3)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "tie_margin_ps" not in result.stdout


def test_missing_file_and_count_fail(tmp_path):
    assert run(tmp_path).returncode != 0
    (tmp_path / "timing.txt").write_text("".join(r + "\n" for r in ROWS))   # no '# expect N'
    assert run(tmp_path).returncode != 0


def test_good_record_prints_figures(tmp_path):
    write(tmp_path, ROWS)
    result = run(tmp_path)
    assert result.returncode == 0
    assert "rest_margin_ps = 200.0" in result.stdout
