#!/usr/bin/env python3
"""Parameters of the real-number model"""
import argparse
import math
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import command_deck  # noqa: E402
import vtc_inl  # noqa: E402

VTC_DECK = os.path.join(command_deck.ROOT, "benches", "vtc_inl.sp")
LINE_DECK = os.path.join(command_deck.ROOT, "benches", "model", "line_taps.sp")
FILE_NAME = "model_params.txt"
LINE_RECORD = "line_taps.txt"
POINTS = 17
TAPS = 15
WINDOWS = ("wide", "narrow")
# largest overlap of arbiter 8's reads (a 0 above a 1) taken as the simulator's noise
READ_OVERLAP_PS = 0.2


class ParameterError(ValueError):
    pass


def vtc_names():
    return [f"vtc_vd_mv_{i}" for i in range(1, POINTS + 1)] + [f"vtc_dt_ps_{i}" for i in range(1, POINTS + 1)]


def line_names(window):
    return [f"line_gain_{window}", f"tau_{window}_ps", f"offset_error_{window}_ps"] + [
        f"tap_offset_{window}_ps_{k}" for k in range(1, TAPS + 1)]


NAMES = vtc_names() + line_names("wide") + line_names("narrow") + ["threshold_ps"]


def read_params(path):
    """{name: value} of a parameter file: 'name value' lines, '#' comments; every name once."""
    params = {}
    try:
        fh = open(path, encoding="ascii")
    except OSError as err:
        raise ParameterError(f"{path}: {err.strerror}")
    with fh:
        for number, line in enumerate(fh, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            try:
                value = float(fields[1])
            except (IndexError, ValueError):
                value = math.nan
            if len(fields) != 2 or not math.isfinite(value):
                raise ParameterError(f"{path}:{number}: expected 'name value', got {text!r}")
            if fields[0] not in NAMES or fields[0] in params:
                raise ParameterError(f"{path}:{number}: unknown or repeated parameter {fields[0]}")
            params[fields[0]] = value
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing[:5])}{' ...' if len(missing) > 5 else ''}")
    return params


def write_params(path, groups):
    """Write groups of (source comment, {name: value}) in the order of NAMES."""
    with open(path, "w", encoding="ascii") as fh:
        for comment, values in groups:
            fh.write(f"# {comment}\n")
            for name in NAMES:
                if name in values:
                    fh.write(f"{name} {values[name]:.9g}\n")
    read_params(path)


def read_line_record(path):
    """Leads per window, [(vd_mV, {tap: ps})] a conversion, and arbiter 8's reads [(ps, t)]."""
    leads, reads = {w: {} for w in WINDOWS}, []
    try:
        fh = open(path, encoding="ascii")
    except OSError as err:
        raise ParameterError(f"{path}: {err.strerror}")
    with fh:
        for number, line in enumerate(fh, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            try:
                if fields[0] == "lead" and len(fields) == 6 and fields[1] in WINDOWS:
                    conversion, vd, tap, value = int(fields[2]), float(fields[3]), int(fields[4]), float(fields[5])
                    vd_before, taps = leads[fields[1]].setdefault(conversion, (vd, {}))
                    if vd != vd_before or not 1 <= tap <= TAPS or tap in taps or not math.isfinite(value):
                        raise ValueError
                    taps[tap] = value
                elif fields[0] == "read" and len(fields) == 3:
                    value, t = float(fields[1]), int(float(fields[2]))
                    if not math.isfinite(value) or t not in (0, 1):
                        raise ValueError
                    reads.append((value, t))
                else:
                    raise ValueError
            except (ValueError, IndexError):
                raise ParameterError(f"{path}:{number}: unexpected line {text!r}")
    for window in WINDOWS:
        if len(leads[window]) < 2:
            raise ParameterError(f"{path}: fewer than two conversions in the {window} window")
        for conversion, (_, taps) in leads[window].items():
            if sorted(taps) != list(range(1, TAPS + 1)):
                raise ParameterError(f"{path}: {window} conversion {conversion} lacks taps")
    return {w: [leads[w][c] for c in sorted(leads[w])] for w in WINDOWS}, reads


def table_dt(table, vd_mv):
    """dt (ps) of the VTC table [(vd_mV, dt_ps)] at vd, its end segments extended, as in the model."""
    i = next((i for i in range(1, len(table) - 1) if vd_mv <= table[i][0]), len(table) - 1)
    (v0, d0), (v1, d1) = table[i - 1], table[i]
    return d0 + (vd_mv - v0) * (d1 - d0) / (v1 - v0)


def line_parameters(conversions, table):
    """Line gain, tau, offset-cell error and tap offsets (ps) of one window.

    The leads of every conversion are fitted as lead_k = g dt + c_k, dt the VTC table's at the
    conversion's input, with one g for all taps: g is the line's lead per ps of the table's dt.
    With x_k = 8 - k, tau is the slope of the least-squares line c = e + tau x, e (the offset
    cell's error) its value at tap 8 and the tap offsets what is left: c_k = x_k tau + e + o_k.
    """
    dts = [table_dt(table, vd) for vd, _ in conversions]
    mean_dt = sum(dts) / len(dts)
    spread = sum((dt - mean_dt) ** 2 for dt in dts)
    if spread <= 0:
        raise ParameterError("the conversions share one input: no line gain")
    means = [sum(taps[k] for _, taps in conversions) / len(conversions) for k in range(1, TAPS + 1)]
    gain = sum((dt - mean_dt) * (taps[k] - means[k - 1])
               for dt, (_, taps) in zip(dts, conversions) for k in range(1, TAPS + 1)) / (TAPS * spread)
    c = [m - gain * mean_dt for m in means]
    x = [8 - k for k in range(1, TAPS + 1)]
    tau = sum(a * b for a, b in zip(x, c)) / sum(a * a for a in x)
    error = sum(c) / TAPS
    offsets = [b - error - tau * a for a, b in zip(x, c)]
    if tau <= 0 or gain <= 0:
        raise ParameterError(f"line gain {gain:.3f}, step {tau:.3f} ps: the line does not turn dt into a code")
    return gain, tau, error, offsets


def threshold(reads):
    """Lead (ps) at which arbiter 8 turns from 0 to 1, between its closest reads of each."""
    ones = [lead for lead, t in reads if t == 1]
    zeros = [lead for lead, t in reads if t == 0]
    if not ones or not zeros:
        raise ParameterError("arbiter 8 read only " + ("ones" if ones else "zeros") + ": no bracket")
    low, high = max(zeros), min(ones)
    if low - high > READ_OVERLAP_PS:
        raise ParameterError(f"arbiter 8 read 0 at {low:.3f} ps above a 1 at {high:.3f} ps")
    return (low + high) / 2


def simulators_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def vtc_table(header, netlist, folder):
    print("model_params: VTC table, benches/vtc_inl.sp (17 points)", flush=True)
    command_deck.run(command_deck.assemble(VTC_DECK, header, netlist), folder, "vtc_inl")
    points = vtc_inl.read_points(os.path.join(folder, vtc_inl.FILE_NAME))
    if len(points) != POINTS:
        raise ParameterError(f"VTC table of {len(points)} points, {POINTS} expected")
    values = {}
    for i, (vd, dt) in enumerate(points, 1):
        values[f"vtc_vd_mv_{i}"] = vd
        values[f"vtc_dt_ps_{i}"] = dt
    return values


def line_and_arbiter(header, netlist, folder, vtc):
    print("model_params: line and arbiter, benches/model/line_taps.sp (12 conversions)", flush=True)
    record = os.path.join(folder, LINE_RECORD)
    if os.path.exists(record):
        os.remove(record)
    command_deck.run(command_deck.assemble(LINE_DECK, header, netlist), folder, "line_taps")
    leads, reads = read_line_record(record)
    table = [(vtc[f"vtc_vd_mv_{i}"], vtc[f"vtc_dt_ps_{i}"]) for i in range(1, POINTS + 1)]
    values = {}
    for window in WINDOWS:
        gain, tau, error, offsets = line_parameters(leads[window], table)
        values[f"line_gain_{window}"] = gain
        values[f"tau_{window}_ps"] = tau
        values[f"offset_error_{window}_ps"] = error
        for k, offset in enumerate(offsets, 1):
            values[f"tap_offset_{window}_ps_{k}"] = offset
    return values, {"threshold_ps": threshold(reads)}


def build(header, netlist, folder):
    """Simulate the blocks at signoff's corner and write the parameter file; its path."""
    # simulate the VTC, then the line with its arbiters
    os.makedirs(folder, exist_ok=True)
    start = simulators_cpu()
    vtc = vtc_table(header, netlist, folder)
    middle = simulators_cpu()
    print(f"model_params: VTC table took {middle - start:.1f} s of CPU", flush=True)
    line, arbiter = line_and_arbiter(header, netlist, folder, vtc)
    print(f"model_params: line and arbiter took {simulators_cpu() - middle:.1f} s of CPU", flush=True)

    # write the file, each group under the comment that names its source
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    path = os.path.join(folder, FILE_NAME)
    write_params(path, [
        (f"VTC at corner {corner}: benches/vtc_inl.sp on {netlist}, dt = t(OUTN) - t(OUTP) at VDD/2", vtc),
        (f"line at corner {corner}: benches/model/line_taps.sp, leads at the line nodes fitted against"
         " the VTC table's dt (line gain), least-squares step, its value at tap 8 and the residuals", line),
        (f"arbiter at corner {corner}: benches/model/line_taps.sp, bisection at tap 8 against the"
         " lead of line node 8", arbiter),
    ])
    params = read_params(path)
    for window in WINDOWS:
        print("model_params: {} window: line gain {:.4f}, tau {:.3f} ps, offset-cell error {:.3f} ps".format(
            window, params[f"line_gain_{window}"], params[f"tau_{window}_ps"],
            params[f"offset_error_{window}_ps"]), flush=True)
    print(f"model_params: threshold {params['threshold_ps']:.3f} ps", flush=True)
    return path


def main(argv):
    parser = argparse.ArgumentParser(description="parameters of the real-number model at one corner")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv[1:])
    if not (args.header and args.netlist and args.out):
        parser.error("header, netlist and out folder are needed (signoff sets them)")
    try:
        print(f"model_params: written {build(args.header, args.netlist, args.out)}")
    except (ParameterError, RuntimeError, OSError, ValueError) as err:
        print(f"model_params: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
