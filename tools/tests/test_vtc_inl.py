"""Tests of tools/vtc_inl.py: known answers, worst picked in both orders, bad input fails."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "vtc_inl.py")
sys.path.insert(0, os.path.join(HERE, ".."))
import vtc_inl  # noqa: E402

VD = [-80 + 10 * k for k in range(17)]


def write(tmp_path, rows):
    path = tmp_path / vtc_inl.FILE_NAME
    path.write_text("".join(f"{v} {d}\n" for v, d in rows))
    return path


def run(tmp_path, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, SCRIPT, *args], env=env, capture_output=True, text=True)


def test_straight_line_has_zero_inl_and_its_gain():
    pts = [(v, 2.0 * v + 3.0) for v in VD]
    inl_pct, gain, nonmono = vtc_inl.inl(pts)
    assert inl_pct == pytest.approx(0.0, abs=1e-12)
    assert gain == pytest.approx(2.0)
    assert nonmono == 0


def test_known_bow():
    # dt = 2 vd plus 3.2 ps at vd = 0 only: span 320 ps, deviation 3.2 ps -> 1.0 %
    pts = [(v, 2.0 * v + (3.2 if v == 0 else 0.0)) for v in VD]
    inl_pct, gain, _ = vtc_inl.inl(pts)
    assert inl_pct == pytest.approx(1.0, rel=1e-9)
    assert gain == pytest.approx(2.0)


def test_negative_slope_gives_the_same_inl_and_a_negative_gain():
    pts = [(v, -2.0 * v + (3.2 if v == 0 else 0.0)) for v in VD]
    inl_pct, gain, nonmono = vtc_inl.inl(pts)
    assert inl_pct == pytest.approx(1.0, rel=1e-9)
    assert gain == pytest.approx(-2.0)
    assert nonmono == 0


@pytest.mark.parametrize("first,second", [(-40, 40), (40, -40)])
def test_worst_deviation_is_picked_in_both_orders(first, second):
    # +4.8 ps at one point and -1.6 ps at the other: worst is 4.8 ps = 1.5 %, whichever comes first
    dev = {first: 4.8, second: -1.6}
    pts = [(v, 2.0 * v + dev.get(v, 0.0)) for v in VD]
    assert vtc_inl.inl(pts)[0] == pytest.approx(1.5, rel=1e-9)
    dev = {first: -1.6, second: 4.8}
    pts = [(v, 2.0 * v + dev.get(v, 0.0)) for v in VD]
    assert vtc_inl.inl(pts)[0] == pytest.approx(1.5, rel=1e-9)


def test_non_monotonic_step_is_counted():
    pts = [(v, 2.0 * v) for v in VD]
    pts[5] = (pts[5][0], pts[4][1] - 1.0)
    assert vtc_inl.inl(pts)[2] == 1


def test_script_prints_figures(tmp_path):
    path = write(tmp_path, [(v, 2.0 * v + (3.2 if v == 0 else 0.0)) for v in VD])
    path.write_text("# vd_mV dt_ps\n" + path.read_text())
    res = run(tmp_path)
    assert res.returncode == 0, res.stderr
    assert "inl_pct = 1.0000" in res.stdout
    assert "endpoint_gain_ps_per_mv = 2.00000" in res.stdout


def test_missing_file_fails(tmp_path):
    res = run(tmp_path)
    assert res.returncode != 0
    assert "inl_pct" not in res.stdout


@pytest.mark.parametrize("text", [
    "-80 -160\n0 garbled\n80 160\n",
    "-80 -160\n80 160\n",
    "edge missing at point 0\n-70 -140\n80 160\n",
    "-80 -160\n0 0 0\n80 160\n",
    "-80 5\n0 5\n80 5\n",
    "-80 -160\n80 160\n0 0\n",
    "-80 -160\n0 nan\n80 160\n",
    "# vd_mV dt_ps\n",
    "",
])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / vtc_inl.FILE_NAME).write_text(text)
    res = run(tmp_path)
    assert res.returncode != 0
    assert "inl_pct" not in res.stdout
