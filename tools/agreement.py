#!/usr/bin/env python3
"""Agreement of the model with the transistors"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import command_deck  # noqa: E402

LSB_WIDE = 0.010
HALF_BRACKET_LSB = 0.75
DECK = os.path.join(command_deck.ROOT, "benches", "agreement.sp")


class RecordError(ValueError):
    pass


def read_transitions(path):
    """{k: (vd_V, moved_lo, moved_hi)} from the deck's record, checked against its count."""
    if not os.path.exists(path):
        raise RecordError(f"{path}: missing")
    found, expect = {}, None
    with open(path, encoding="ascii") as fh:
        for number, line in enumerate(fh, 1):
            text = line.strip()
            if text.startswith("# expect"):
                expect = int(text.split()[2])
                continue
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            try:
                k, vd, lo, hi = int(fields[0]), float(fields[1]), int(float(fields[2])), int(float(fields[3]))
            except (ValueError, IndexError):
                raise RecordError(f"{path}:{number}: expected 'k vd_V moved_lo moved_hi', got {text!r}")
            if len(fields) != 4 or not 1 <= k <= 15 or k in found or not math.isfinite(vd):
                raise RecordError(f"{path}:{number}: bad record {text!r}")
            found[k] = (vd, lo, hi)
    if expect is None or len(found) != expect or expect != 15:
        raise RecordError(f"{path}: {len(found)} transitions, expected 15")
    return found


def errors_lsb(model, transistors):
    """Per transition, |model - transistor| in wide LSB; a search that never moved one end of its
    bracket lies outside it, and counts as the bracket's half-width (a lower bound)."""
    if sorted(model) != list(range(1, 16)):
        raise RecordError("the model gave no 15 transitions")
    out = {}
    for k in range(1, 16):
        vd, moved_lo, moved_hi = transistors[k]
        if moved_lo and moved_hi:
            out[k] = abs(vd - model[k]) / LSB_WIDE
        else:
            out[k] = HALF_BRACKET_LSB
    return out


def worst(errors):
    k = max(errors, key=lambda j: (errors[j], -j))
    return k, errors[k]


def main():
    import model_params
    import model_sndr

    header, netlist, folder = command_deck.signoff_inputs()
    print("agreement: block simulations for the model's parameters", flush=True)
    params = model_params.build(header, netlist, folder)
    model = dict(enumerate(model_sndr.model_transitions(params, "wide"), 1))
    print("agreement: model transitions (mV): "
          + " ".join(f"{model[k] * 1e3:.2f}" for k in range(1, 16)), flush=True)

    print("agreement: whole converter, 60 bisection steps", flush=True)
    text = command_deck.assemble(DECK, header, netlist, [f"mt{k}={model[k]:.6e}" for k in range(1, 16)])
    command_deck.run(text, folder, "agreement")
    transistors = read_transitions(os.path.join(folder, "transitions.txt"))

    errors = errors_lsb(model, transistors)
    for k in range(1, 16):
        vd, moved_lo, moved_hi = transistors[k]
        where = "" if moved_lo and moved_hi else " (outside the bracket: at least this)"
        print(f"transition {k:2d}: model {model[k] * 1e3:8.3f} mV, transistors {vd * 1e3:8.3f} mV,"
              f" {errors[k]:.3f} LSB{where}")
    k, err = worst(errors)
    print(f"transition_error_lsb = {err:.4f}")
    print(f"worst_transition = {k}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, RuntimeError, OSError) as exc:
        print(f"agreement: {exc}", file=sys.stderr)
        sys.exit(1)
