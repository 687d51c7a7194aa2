"""Short tests of the PSP side of the bias scan: the sweep's figures, offset gain, timing and code gain."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import scan  # noqa: E402

HEADER = "ibias_uA vconst_V ivdb_uA vd_mV dt_ps d_ps\n"


def record(gain=2.0, d0=500.0, third=0.0):
    """32 samples of the bench's sine: dt = gain vd + third vd^3, d = d0 + 0.1 |vd|."""
    vd = 80 * np.sin(2 * np.pi * 3 * np.arange(32) / 32)
    vd[np.abs(vd) < 1e-9] = 0.0
    return [(v, gain * v + third * v ** 3, d0 + 0.1 * abs(v)) for v in vd]


def write_sweep(path, sweep):
    with open(path, "w") as fh:
        fh.write(HEADER)
        for ib, rec in sweep.items():
            for vd, dt, d in rec["points"]:
                fh.write(f"{ib:g} {rec['vconst']} {rec['ivdb_uA']} {float(vd)!r} {float(dt)!r} {float(d)!r}\n")


def test_psp_figures_known_answer():
    f = scan.psp_figures(record(gain=2.0, d0=500.0))
    assert f["gain_ps_per_mV"] == pytest.approx(2.0, rel=1e-9)
    assert f["d0_ps"] == pytest.approx(500.0, abs=1e-9)
    assert f["enob"] > 40                                  # a straight line: no distortion
    # a cubic of 1e-5 /mV^2 against 2 ps/mV: third harmonic 80^3 1e-5 / 4 = 1.28 ps, fundamental
    # 160 + 3 x 1.28 = 163.84 ps, so SNDR = 20 log10(163.84 / 1.28) = 42.14 dB
    f3 = scan.psp_figures(record(gain=2.0, third=1e-5))
    assert f3["enob"] == pytest.approx((42.14 - 1.76) / 6.02, abs=0.01)


def test_psp_figures_need_a_mid_scale_sample():
    rec = [p for p in record() if p[0] != 0.0]
    with pytest.raises(ValueError):
        scan.psp_figures(rec)


def test_offset_gain_known_answer():
    # d0 falls 1 ps per mV of VCONST and G is 2 ps/mV: offset gain 0.5 at every bench current
    sweep = {ib: {"vconst": 0.5 + 0.01 * k, "ivdb_uA": 10.0, "points": record(gain=2.0, d0=600.0 - 10.0 * k)}
             for k, ib in enumerate([4.0, 8.0, 20.0])}
    assert scan.psp_offset_gains(sweep) == pytest.approx({4.0: 0.5, 8.0: 0.5, 20.0: 0.5})


def test_offset_gain_rejects_a_garbled_sweep():
    one = {20.0: {"vconst": 0.5, "ivdb_uA": 10.0, "points": record()}}
    with pytest.raises(ValueError):
        scan.psp_offset_gains(one)
    flat = {4.0: dict(one[20.0]), 20.0: dict(one[20.0])}     # VCONST does not move with IBIAS
    with pytest.raises(ValueError):
        scan.psp_offset_gains(flat)


def test_d0_max_and_code_gain_known_answers():
    assert scan.d0_max_ps(570.0, 242.7) == pytest.approx(662.7)
    # G 10 % lower and I(VDB) 21 % higher: tau 10 % lower, so the code gain stays
    assert scan.code_gain_estimate(1.0, 0.9, 1.0, 12.1, 10.0) == pytest.approx(0.99)
    with pytest.raises(ValueError):
        scan.code_gain_estimate(1.0, 2.0, 2.0, -1.0, 10.0)


def test_sweep_round_trip_and_garbled_lines(tmp_path):
    sweep = {4.0: {"vconst": 0.36, "ivdb_uA": 4.7, "points": record(d0=580.0)},
             20.0: {"vconst": 0.52, "ivdb_uA": 10.1, "points": record(d0=560.0)}}
    good = tmp_path / "good.txt"
    write_sweep(good, sweep)
    back = scan.read_psp_sweep(str(good))
    assert sorted(back) == [4.0, 20.0] and len(back[20.0]["points"]) == 32
    assert back[4.0]["ivdb_uA"] == 4.7
    missing = tmp_path / "missing.txt"
    missing.write_text(HEADER + "20 0.52 10.1 44.4 edge-missing\n")
    with pytest.raises(ValueError):
        scan.read_psp_sweep(str(missing))
    old = tmp_path / "old.txt"
    old.write_text("ibias_uA vconst_V vd_mV dt_ps\n20 0.52 44.4 88.8\n")
    with pytest.raises(ValueError):
        scan.read_psp_sweep(str(old))
    words = tmp_path / "words.txt"
    words.write_text(HEADER + "20 0.52 10.1 44.4 88.8 abc\n")
    with pytest.raises(ValueError):
        scan.read_psp_sweep(str(words))


def test_runs_folder_without_sweeps_fails(tmp_path):
    with pytest.raises(ValueError):
        scan.read_runs(str(tmp_path))
    run = tmp_path / "sweep_w3.typical"
    run.mkdir()
    write_sweep(run / "vtc_sweep.txt", {20.0: {"vconst": 0.52, "ivdb_uA": 10.1, "points": record()}})
    assert list(scan.read_runs(str(tmp_path))) == [("3", "typical")]
    points = scan.read_runs(str(tmp_path))[("3", "typical")][20.0]["points"]
    assert scan.psp_figures(points)["gain_ps_per_mV"] == pytest.approx(2.0)


def test_psp_reader_fails_on_missing_and_garbled(tmp_path):
    with pytest.raises(OSError):
        scan.read_psp_sweep(str(tmp_path / "absent.txt"))
    bad = tmp_path / "bad.txt"
    bad.write_text("20 0.55 10\n")
    with pytest.raises(ValueError):
        scan.read_psp_sweep(str(bad))
    empty = tmp_path / "empty.txt"
    empty.write_text("# nothing\n")
    with pytest.raises(ValueError):
        scan.read_psp_sweep(str(empty))
