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


def test_ideal_loop_sndr(tmp_path):
    states = ideal_sine(0.5, 9, CYCLES)
    names, rows = idealloop.table(states, step=62.5e-9 / 32)
    idealloop.write(tmp_path / "sine.dat", names, rows)
    env = dict(os.environ, SIGNOFF_VDD="1.2")
    done = subprocess.run([sys.executable, str(POST), str(tmp_path)], env=env,
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert figures["sine_cycles"] == "4096"
    # an ideal second-order loop at OSR 64 and -6 dBFS lies far above any transistor figure
    assert float(figures["sndr_db"]) > 60


def test_no_supply_is_an_error(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    done = subprocess.run([sys.executable, str(POST), str(tmp_path)], env=env,
                          capture_output=True, text=True, check=False)
    assert done.returncode == 2
    assert done.stdout == ""
