"""Test of the sine run's measurement on the ideal loop."""

import math
import os
import subprocess
import sys
from pathlib import Path

import idealloop

POST = Path(__file__).resolve().parent.parent / "tools" / "sine_post.py"
CYCLES = 64 + 4096 + 2


def ideal_sine(amplitude, tone_bin, cycles):
    """The ideal loop of idealloop.ideal, driven by a coherent tone from the reset state."""
    v1, v2, y_prev = 0.0, 0.0, 0
    states = []
    for n in range(cycles):
        x = amplitude * math.sin(2 * math.pi * tone_bin * n / 4096)
        v2 = v2 + v1 + x - y_prev
        y = 1 if v2 >= 0 else -1
        states.append((v1, v2, y))
        v1 = v1 + x - y
        y_prev = y
    return states


def run_post(folder, cycles):
    """Write an ideal-loop table of the given length and run the sine post-processor on it."""
    print(f"sine_post on an ideal table of {cycles} cycles")
    states = ideal_sine(0.5, 9, cycles)
    names, rows = idealloop.table(states, step=62.5e-9 / 32)
    idealloop.write(folder / "sine.dat", names, rows)
    env = dict(os.environ, SIGNOFF_VDD="1.2")
    return subprocess.run([sys.executable, str(POST), str(folder)], env=env,
                          capture_output=True, text=True, check=False)


def test_ideal_loop_sndr(tmp_path):
    done = run_post(tmp_path, CYCLES)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert figures["sine_cycles"] == "4096"
    assert "holds 4162 cycles" in done.stderr
    # an ideal second-order loop at OSR 64 and -6 dBFS lies far above any transistor figure
    assert float(figures["sndr_db"]) > 60


def test_stopped_run_fails(tmp_path):
    # a run that stopped about 1,500 cycles in, as the ff_hot run at -3 dBFS did
    done = run_post(tmp_path, 1500)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "holds 1500 cycles" in done.stderr
    assert "needs 4160 cycles" in done.stderr


def test_one_cycle_short_fails(tmp_path):
    done = run_post(tmp_path, 64 + 4096 - 1)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "holds 4159 cycles" in done.stderr


def test_no_supply_is_an_error(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    done = subprocess.run([sys.executable, str(POST), str(tmp_path)], env=env,
                          capture_output=True, text=True, check=False)
    assert done.returncode == 2
    assert done.stdout == ""
