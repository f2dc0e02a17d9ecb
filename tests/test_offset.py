"""Tests of the first integrator's offset figure."""

import subprocess
import sys
from pathlib import Path

import pytest

import idealloop
from modloop import Run, extract, figures
from wavetable import read_table

POST = Path(__file__).resolve().parent.parent / "tools" / "mod_post.py"
CYCLES = 289


def run_of(tmp_path, x, offset):
    states = idealloop.ideal(x, CYCLES + 2, offset=offset)
    names, rows = idealloop.table(states, x=x)
    idealloop.write(tmp_path / "mod.dat", names, rows)
    return extract(read_table(tmp_path / "mod.dat"), 1.2, CYCLES)


def test_ideal_loop_has_no_offset(tmp_path):
    print("ideal loop at 0.25 FS")
    assert figures(run_of(tmp_path, 0.25, 0.0), 0.25)["offset_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("offset_fs, offset_mv", [(0.004, 2.0), (-0.006, -3.0), (0.0131, 6.55)])
def test_known_offset_is_recovered(tmp_path, offset_fs, offset_mv):
    # 1 FS is 0.5 V differential at the input
    print(f"ideal loop with {offset_fs} FS of offset")
    result = figures(run_of(tmp_path, 0.25, offset_fs), 0.25)
    assert result["offset_mv"] == pytest.approx(offset_mv, abs=1e-4)
    assert result["loop1_err_fs"] == pytest.approx(abs(offset_fs), abs=1e-6)


def test_offset_at_another_input(tmp_path):
    print("ideal loop at -0.5 FS with 0.01 FS of offset")
    result = figures(run_of(tmp_path, -0.5, 0.01), -0.5)
    assert result["offset_mv"] == pytest.approx(5.0, abs=1e-4)


def test_offset_is_the_mean_not_the_worst():
    # errors of +0.02 and -0.01 FS on alternate cycles average to 0.005 FS
    cycles = CYCLES
    bits = [1 if n % 2 else -1 for n in range(cycles)]
    v1 = [0.0]
    for n in range(cycles - 1):
        error = 0.02 if n % 2 else -0.01
        v1.append(v1[-1] + 0.0 - bits[n] + error)
    run = Run(bits, v1, [0.0] * cycles)
    result = figures(run, 0.0)
    assert result["offset_mv"] == pytest.approx(1e3 * 0.5 * 0.005, abs=1e-6)
    assert result["loop1_err_fs"] == pytest.approx(0.02, abs=1e-9)


def test_post_script_prints_the_offset(tmp_path):
    print("post script on a loop with -0.006 FS of offset")
    states = idealloop.ideal(0.25, CYCLES + 2, offset=-0.006)
    names, rows = idealloop.table(states)
    idealloop.write(tmp_path / "mod.dat", names, rows)
    done = subprocess.run([sys.executable, str(POST), str(tmp_path)], capture_output=True,
                          text=True, env={"SIGNOFF_VDD": "1.2"})
    assert done.returncode == 0, done.stderr
    line = next(line for line in done.stdout.splitlines() if line.startswith("offset_mv = "))
    assert float(line.split("=")[1]) == pytest.approx(-3.0, abs=1e-3)
