"""Tests of tools/fft.py"""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "fft.py")
sys.path.insert(0, os.path.join(HERE, ".."))
import fft  # noqa: E402

SAMPLES = 1024
CYCLES = 103


def tone(amplitude, cycles=CYCLES, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(SAMPLES) / SAMPLES + phase)


def quantised(vd, lsb=0.010):
    """Ideal 4-bit mid-riser quantiser: code 8 from 0 to one LSB."""
    return np.clip(np.floor(vd / lsb) + 8, 0, 15).astype(int)


def write(tmp_path, lines):
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{line}\n" for line in lines))
    return str(path)


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def test_pure_tone_has_its_amplitude_and_no_noise():
    print("pure tone, amplitude 0.3")
    result = fft.sndr(tone(0.3), CYCLES)
    assert result["amplitude"] == pytest.approx(0.3, rel=1e-9)
    assert result["sndr_db"] > 200


def test_tone_in_known_white_noise():
    print("tone in white noise 30 dB below it")
    rng = np.random.default_rng(7)
    sigma = math.sqrt(0.5 / 10 ** 3)
    result = fft.sndr(tone(1.0) + rng.normal(0, sigma, SAMPLES), CYCLES)
    assert result["sndr_db"] == pytest.approx(30.0, abs=1.0)


def test_ideal_quantiser_at_minus_one_dbfs():
    # 6.02 N + 1.76 dB at full scale, 1 dB less at -1 dBFS; a factor of 2 in noise (3 dB) fails
    print("ideal 4-bit quantiser, -1 dBFS")
    expected = 6.02 * 4 + 1.76 - 1.0
    result = fft.sndr(quantised(tone(0.080 * 10 ** (-1 / 20))), CYCLES)
    assert result["sndr_db"] == pytest.approx(expected, abs=1.0)
    assert result["enob"] == pytest.approx((expected - 1.76) / 6.02, abs=1.0 / 6.02)


def test_tone_at_another_bin_fails():
    print("tone one bin off")
    with pytest.raises(fft.RecordError):
        fft.sndr(tone(0.3, cycles=CYCLES + 1), CYCLES)


def test_record_round_trip_through_the_command(tmp_path):
    print("record through the command line")
    codes = quantised(tone(0.080 * 10 ** (-1 / 20)))
    path = write(tmp_path, [f"# cycles {CYCLES}"] + [str(c) for c in codes])
    res = run(path)
    assert res.returncode == 0, res.stderr
    figures = dict(line.split(" = ") for line in res.stdout.splitlines())
    assert float(figures["sndr_db"]) == pytest.approx(fft.sndr(codes, CYCLES)["sndr_db"], abs=1e-3)


def test_missing_file_fails(tmp_path):
    print("missing record")
    res = run(str(tmp_path / "absent.txt"))
    assert res.returncode != 0
    assert "sndr_db" not in res.stdout


def test_garbled_code_fails(tmp_path):
    print("garbled code line")
    codes = [str(c) for c in quantised(tone(0.07))]
    codes[100] = "1x"
    res = run(write(tmp_path, [f"# cycles {CYCLES}"] + codes))
    assert res.returncode != 0
    assert "sndr_db" not in res.stdout


def test_record_without_its_cycles_fails(tmp_path):
    print("record without its tone's cycles")
    res = run(write(tmp_path, [str(c) for c in quantised(tone(0.07))]))
    assert res.returncode != 0
