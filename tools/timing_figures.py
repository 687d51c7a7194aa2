#!/usr/bin/env python3
"""Clock margins of the whole converter, from the record that benches/timing.sp writes.

Usage: timing_figures.py [--dir DIR]
"""
import argparse
import os
import sys

from adc_figures import RecordError, read_records

COLUMNS = ("k vd_mv split15_ps tclk tclks tclkv tp1 tn1 tp15 tn15 tf1 t15 t15_settle t1 t1_settle "
           "rest1 rest15 tie").split()
SPLIT_MIN_PS = 1.0          # a true tie never settles in bounded time (architecture section 4)
BAND = 0.1                  # a bit has settled within 10 % of VDD from its rail


def read_rows(path):
    """Rows of timing.txt as dicts, read and checked as every converter record is."""
    rows = [dict(zip(COLUMNS, values)) for values in read_records(path, len(COLUMNS))]
    if len(rows) < 3:
        raise RecordError(f"{path}: {len(rows)} records, at least 3 needed")
    return rows


def need(row, *names):
    """The named times of a row; a missing one (-1) is an error."""
    values = [row[n] for n in names]
    if any(v < 0 for v in values):
        missing = [n for n, v in zip(names, values) if v < 0]
        raise RecordError(f"conversion {row['k']:.0f}: no {', '.join(missing)}")
    return values


def settle_margin(row, bit, settle, encoder_edge):
    """Encoder edge minus the time the bit entered its band (the CLKS rise if it never left it)."""
    value = row[bit]
    if BAND < value < 1 - BAND:
        raise RecordError(f"conversion {row['k']:.0f}: {bit} at {value:.2f} VDD at the encoder's edge")
    last = row[settle] if row[settle] >= 0 else row["tclks"]
    return (encoder_edge - last) * 1e3


def figures(rows):
    tie, rest, settle, hold = [], [], [], []
    errors = 0
    for i, row in enumerate(rows):
        tclk, tclks, tp1, tn1, tp15, tn15, tf1 = need(row, "tclk", "tclks", "tp1", "tn1", "tp15", "tn15", "tf1")
        hold.append(((tf1 - tclks) * 1e3, row["k"]))
        if row["tie"] > 0.5:
            tie.append(((tclks - max(tp15, tn15)) * 1e3, row["k"]))
        if i >= 1:
            for tap_p, tap_n, name in ((tp1, tn1, "rest1"), (tp15, tn15, "rest15")):
                if row[name] < 0:
                    raise RecordError(f"conversion {row['k']:.0f}: arbiter {name[4:]} not at rest before its first tap edge")
                rest.append(((min(tap_p, tap_n) - row[name]) * 1e3, row["k"]))
        if i + 1 < len(rows):
            (edge,) = need(rows[i + 1], "tclk")
            for bit, settle_name, split_ps in (("t15", "t15_settle", row["split15_ps"]),
                                               ("t1", "t1_settle", (tn1 - tp1) * 1e3)):
                if abs(split_ps) >= SPLIT_MIN_PS:
                    settle.append((settle_margin(row, bit, settle_name, edge), row["k"]))
                    if (row[bit] > 0.5) != (split_ps > 0):
                        errors += 1
    if not tie:
        raise RecordError("no tie conversion in the record")
    if not rest or not settle:
        raise RecordError("no conversion to judge rest or settling")
    worst_tie, worst_rest, worst_settle = min(tie), min(rest), min(settle)
    late = max(rows, key=lambda r: max(r["tp15"], r["tn15"]) - r["tclk"])
    return {
        "tie_margin_ps": round(worst_tie[0], 1),
        "tie_worst_conversion": int(worst_tie[1]),
        "rest_margin_ps": round(worst_rest[0], 1),
        "rest_worst_conversion": int(worst_rest[1]),
        "settle_margin_ps": round(worst_settle[0], 1),
        "settle_worst_conversion": int(worst_settle[1]),
        "hold_margin_ps": round(min(hold)[0], 1),
        "decision_errors": errors,
        "clks_delay_ns": round(max(r["tclks"] - r["tclk"] for r in rows), 4),
        "clkv_fall_delay_ns": round(max(r["tclkv"] - r["tclk"] for r in rows), 4),
        "tap15_latest_ns": round(max(late["tp15"], late["tn15"]) - late["tclk"], 4),
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = ap.parse_args(argv)
    print("timing_figures: reading timing.txt", file=sys.stderr)
    try:
        result = figures(read_rows(os.path.join(args.dir, "timing.txt")))
    except RecordError as err:
        print(f"timing_figures: {err}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
