#!/usr/bin/env python3
"""SNDR of the real-number model"""
import math
import os
import resource
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import command_deck  # noqa: E402
import fft  # noqa: E402
import model_params  # noqa: E402

MODEL = [os.path.join(command_deck.ROOT, "model", "tadc_model.sv"),
         os.path.join(command_deck.ROOT, "rtl", "encoder.sv")]
SINE_BENCH = os.path.join(command_deck.ROOT, "model", "tb_sine.sv")
TRANSITIONS_BENCH = os.path.join(command_deck.ROOT, "model", "tb_transitions.sv")
LSB_MV = {"wide": 10.0, "narrow": 5.0}
MID_SCALE_MV = 20.0


class ModelError(RuntimeError):
    pass


def icarus(bench, folder, name, plusargs):
    """Compile the model with one bench and run it; the simulator's output."""
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if not (iverilog and vvp):
        raise ModelError("iverilog or vvp not found")
    image = os.path.join(folder, f"{name}.vvp")
    res = subprocess.run([iverilog, "-g2012", "-o", image, *MODEL, bench], capture_output=True, text=True)
    if res.returncode != 0:
        raise ModelError(f"iverilog failed on {bench}: {res.stderr.strip()[:500]}")
    res = subprocess.run([vvp, "-n", image, *plusargs], capture_output=True, text=True, cwd=folder)
    log = res.stdout + res.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as fh:
        fh.write(log)
    if res.returncode != 0 or "FATAL" in log or "$finish called" not in log:
        raise ModelError(f"{name} failed: {log.strip()[-500:]}")
    return log


def model_transitions(params_file, window):
    """The model's 15 code transitions (k-1 to k, volts) in one window."""
    if window not in LSB_MV:
        raise ModelError(f"no window {window!r}")
    folder = os.path.dirname(os.path.abspath(params_file))
    out = os.path.join(folder, f"model_transitions_{window}.txt")
    icarus(TRANSITIONS_BENCH, folder, f"model_transitions_{window}",
           [f"+params={os.path.abspath(params_file)}", f"+narrow={int(window == 'narrow')}", f"+out={out}"])
    found = {}
    with open(out, encoding="ascii") as fh:
        for line in fh:
            if line.startswith("#") or not line.strip():
                continue
            k, vd = line.split()
            found[int(k)] = float(vd)
    if sorted(found) != list(range(1, 16)):
        raise ModelError(f"{out}: {len(found)} transitions, 15 expected")
    return [found[k] for k in range(1, 16)]


def sine_codes(params_file):
    """Codes and tone cycles of the model's -1 dBFS sine in the wide window."""
    folder = os.path.dirname(os.path.abspath(params_file))
    out = os.path.join(folder, "model_sine.txt")
    icarus(SINE_BENCH, folder, "model_sine", [f"+params={os.path.abspath(params_file)}", f"+out={out}"])
    return fft.read_codes(out)


def code_gain(params, window):
    # code gain: line gain times the VTC table's least-squares slope within +-20 mV times the LSB, over tau
    points = [(params[f"vtc_vd_mv_{i}"], params[f"vtc_dt_ps_{i}"]) for i in range(1, model_params.POINTS + 1)]
    middle = [(v, d) for v, d in points if abs(v) <= MID_SCALE_MV + 1e-9]
    if len(middle) < 3:
        raise ModelError(f"{len(middle)} VTC points within +-{MID_SCALE_MV} mV, at least 3 needed")
    v0 = sum(v for v, _ in middle) / len(middle)
    d0 = sum(d for _, d in middle) / len(middle)
    slope = sum((v - v0) * (d - d0) for v, d in middle) / sum((v - v0) ** 2 for v, _ in middle)
    return params[f"line_gain_{window}"] * slope * LSB_MV[window] / params[f"tau_{window}_ps"]


def main():
    # simulate the blocks at signoff's corner
    header, netlist, folder = command_deck.signoff_inputs()
    print("model_sndr: block simulations for the model's parameters", flush=True)
    params_file = model_params.build(header, netlist, folder)
    params = model_params.read_params(params_file)

    # run the model on the sine and take the spectrum of its codes
    print("model_sndr: model in Icarus, -1 dBFS sine, wide window", flush=True)
    codes, cycles = sine_codes(params_file)
    print(f"model_sndr: {len(codes)} codes, {min(codes)} to {max(codes)}, tone at bin {cycles}", flush=True)
    result = fft.sndr(codes, cycles)
    gains = {w: code_gain(params, w) for w in LSB_MV}
    if not all(math.isfinite(v) for v in [result["sndr_db"], result["enob"], *gains.values()]):
        raise ModelError("a figure is not finite")

    # report the CPU time, then the figures
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(u.ru_utime + u.ru_stime for u in usage)
    print(f"model_sndr: CPU time {cpu:.1f} s, simulators included", flush=True)
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"enob = {result['enob']:.3f}")
    print(f"code_gain_wide = {gains['wide']:.4f}")
    print(f"code_gain_narrow = {gains['narrow']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, model_params.ParameterError, fft.RecordError, RuntimeError, OSError, ValueError) as exc:
        print(f"model_sndr: {exc}", file=sys.stderr)
        sys.exit(1)
