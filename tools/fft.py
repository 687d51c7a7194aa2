#!/usr/bin/env python3
"""SNDR of a code record"""
import math
import sys

import numpy as np


class RecordError(ValueError):
    pass


def read_codes(path):
    """Codes and tone cycles of a record: a '# cycles M' line, then one integer code a line."""
    cycles, codes = None, []
    try:
        fh = open(path, encoding="ascii")
    except OSError as err:
        raise RecordError(f"{path}: {err.strerror}")
    with fh:
        for number, line in enumerate(fh, 1):
            text = line.strip()
            if text.startswith("# cycles"):
                try:
                    cycles = int(text.split()[2])
                except (IndexError, ValueError):
                    raise RecordError(f"{path}:{number}: expected '# cycles M', got {text!r}")
                continue
            if not text or text.startswith("#"):
                continue
            try:
                codes.append(int(text))
            except ValueError:
                raise RecordError(f"{path}:{number}: expected one integer code, got {text!r}")
    if cycles is None:
        raise RecordError(f"{path}: no '# cycles M' line")
    return codes, cycles


def sndr(samples, cycles):
    """SNDR (dB), ENOB and amplitude of a coherent tone of `cycles` periods in the record.

    The tone is coherent (a whole number of periods in the record), so all its power falls in one
    bin and no window is needed. Noise and distortion are every other bin but DC, up to Nyquist.
    """
    x = np.asarray(samples, dtype=float)
    n = len(x)
    if n < 16 or not np.all(np.isfinite(x)):
        raise RecordError(f"{n} samples, at least 16 finite ones needed")
    if not 0 < cycles < n / 2:
        raise RecordError(f"tone of {cycles} cycles in {n} samples is not below Nyquist")

    # one-sided power: bins 1 to N/2 - 1 twice, Nyquist once
    power = np.abs(np.fft.rfft(x)) ** 2
    power[1:(n + 1) // 2] *= 2
    power[0] = 0.0

    peak = int(np.argmax(power))
    if peak != cycles:
        raise RecordError(f"largest bin is {peak}, the tone should be at {cycles}")
    signal = power[cycles]
    noise = np.delete(power, cycles).sum()
    if noise <= 0:
        raise RecordError("no noise or distortion at all: the record holds a bare tone")
    sndr_db = 10 * math.log10(signal / noise)
    return {
        "sndr_db": sndr_db,
        "enob": (sndr_db - 1.76) / 6.02,
        "amplitude": math.sqrt(2 * signal) / n,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: fft.py CODES_FILE", file=sys.stderr)
        return 2
    try:
        codes, cycles = read_codes(argv[1])
        result = sndr(codes, cycles)
    except RecordError as err:
        print(f"fft: {err}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"enob = {result['enob']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
