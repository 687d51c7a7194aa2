"""Short tests of tools/agreement.py: known answers, both orders of a worst case, bad records."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
import agreement as ag  # noqa: E402

MODEL = {k: (k - 8) * 0.010 for k in range(1, 16)}


def write(tmp_path, rows, expect=15):
    path = tmp_path / "transitions.txt"
    path.write_text("# k vd_V moved_lo moved_hi\n" + f"# expect {expect}\n"
                    + "".join(f"{k} {v} {lo} {hi}\n" for k, v, lo, hi in rows))
    return str(path)


def test_known_answer_in_lsb_and_sign(tmp_path):
    rows = [(k, MODEL[k], 1, 1) for k in range(1, 16)]
    rows[2] = (3, MODEL[3] + 0.004, 1, 1)          # 0.4 LSB above the model
    rows[11] = (12, MODEL[12] - 0.002, 1, 1)       # 0.2 LSB below
    errors = ag.errors_lsb(MODEL, ag.read_transitions(write(tmp_path, rows)))
    assert errors[3] == pytest.approx(0.4)        # in wide LSB: a 5 mV LSB would give 0.8
    assert errors[12] == pytest.approx(0.2)
    assert ag.worst(errors) == (3, pytest.approx(0.4))


def test_worst_in_both_orders():
    one = {k: 0.1 for k in range(1, 16)}
    one[2], one[14] = 0.3, 0.45
    two = dict(one)
    two[2], two[14] = 0.45, 0.3
    assert ag.worst(one) == (14, 0.45)
    assert ag.worst(two) == (2, 0.45)


def test_search_that_never_moved_counts_as_outside(tmp_path):
    rows = [(k, MODEL[k], 1, 1) for k in range(1, 16)]
    rows[7] = (8, MODEL[8] + 0.007, 1, 0)          # hugged the top of its bracket
    errors = ag.errors_lsb(MODEL, ag.read_transitions(write(tmp_path, rows)))
    assert errors[8] == ag.HALF_BRACKET_LSB and ag.HALF_BRACKET_LSB > 0.5


def test_missing_short_and_garbled_records_fail(tmp_path):
    with pytest.raises(ag.RecordError):
        ag.read_transitions(str(tmp_path / "none.txt"))
    rows = [(k, MODEL[k], 1, 1) for k in range(1, 15)]
    with pytest.raises(ag.RecordError):
        ag.read_transitions(write(tmp_path, rows))
    rows = [(k, MODEL[k], 1, 1) for k in range(1, 16)]
    rows[4] = (5, "nan", 1, 1)
    with pytest.raises(ag.RecordError):
        ag.read_transitions(write(tmp_path, rows))
    path = tmp_path / "transitions.txt"
    path.write_text("# expect 15\n1 0.01 1\n")
    with pytest.raises(ag.RecordError):
        ag.read_transitions(str(path))
    with pytest.raises(ag.RecordError):
        ag.errors_lsb({1: 0.0}, ag.read_transitions(write(tmp_path, [(k, MODEL[k], 1, 1) for k in range(1, 16)])))

