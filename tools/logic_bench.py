#!/usr/bin/env python3
"""Decimator bench in Verilator and reset test in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "sinc3_decimator.sv"]
BENCH = ROOT / "benches" / "sinc3_tb.sv"
RESET_TEST = ROOT / "benches" / "sinc3_reset_tb.sv"

# The model's stream on the plan's parameters: the words do not depend on
# the corner, only on the bits
PLAN = ROOT / "tests" / "cases" / "plan.params"
MODEL_CYCLES = 8192
MODEL_TONE = 11 * 16e6 / MODEL_CYCLES

sys.path.insert(0, str(ROOT / "tools"))
import model_run  # noqa: E402


def run(command, log):
    """Run one step, keep its output in log, and return its exit code and text."""
    print("logic: " + " ".join(str(part) for part in command), flush=True)
    result = subprocess.run([str(part) for part in command], stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    return result.returncode, result.stdout


def figure(name, text):
    """The last 'name = integer' line of a run, or None."""
    values = re.findall(rf"^{name} = (-?\d+)\s*$", text, re.MULTILINE)
    return int(values[-1]) if values else None


def echo(text, names):
    """Print a run's progress lines, leaving its figures to the summary."""
    for line in text.splitlines():
        if not any(line.startswith(f"{name} =") for name in names):
            print("  " + line)


def bench(out, bits):
    """Build and run the self-checking bench on one bit file."""
    build = out / "verilator"
    status, text = run(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint",
                        "-Wno-style", "-Wno-ZERODLY", "--top-module", "sinc3_tb", "-Mdir", build,
                        "-o", "sinc3_tb", BENCH, *RTL], out / "verilator_build.log")
    if status != 0:
        print(text[-3000:])
        print(f"logic: the Verilator build failed with exit code {status}")
        return None

    status, text = run([build / "sinc3_tb", f"+bits={bits}"], out / "bench.log")
    echo(text, ["failures"])
    failures = figure("failures", text)
    if status != 0:
        print(f"logic: the bench stopped with exit code {status}")
        return max(failures or 0, 1), False
    if failures is None:
        print("logic: the bench printed no failure count")
        return None
    return failures, True


def reset_test(out):
    """Build and run the reset test in Icarus."""
    image = out / "sinc3_reset_tb.vvp"
    status, text = run(["iverilog", "-g2012", "-o", image, "-s", "sinc3_reset_tb",
                        RESET_TEST, *RTL], out / "iverilog_build.log")
    if status != 0:
        print(text[-3000:])
        print(f"logic: the Icarus build failed with exit code {status}")
        return None

    status, text = run(["vvp", "-n", image], out / "reset.log")
    echo(text, ["unknown_outputs"])
    unknown = figure("unknown_outputs", text)
    if status != 0 or unknown is None or "$finish called" not in text:
        print(f"logic: the reset test did not finish (exit code {status})")
        return None
    return unknown


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", help="bit stream, one 0 or 1 a line; default: the model's")
    parser.add_argument("--out", help="work folder; default: $SIGNOFF_DIR or build/logic")
    args = parser.parse_args()

    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    out.mkdir(parents=True, exist_ok=True)

    # Run the model for the bit stream unless one is given
    if args.bits:
        bits = Path(args.bits).resolve()
    else:
        bits = out / "model.bits"
        try:
            binary = model_run.build(out / "model")
            model_run.run(binary, PLAN, bits, MODEL_CYCLES,
                          {"amplitude": 0.5, "frequency": f"{MODEL_TONE:.12g}", "seed": 1})
        except (model_run.RunError, ValueError, OSError) as error:
            print(f"logic: the model gave no bit stream: {error}")
            return 1
        print(f"logic: {MODEL_CYCLES} bits of the model on {PLAN.name}, -6 dBFS at {MODEL_TONE:g} Hz")

    # Run the bench, then the reset test
    checked = bench(out, bits)
    unknown = reset_test(out)

    ok = True
    if checked is None:
        ok = False
    else:
        failures, finished = checked
        print(f"failures = {failures}")
        ok = ok and finished
    if unknown is None:
        ok = False
    else:
        print(f"unknown_outputs = {unknown}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
