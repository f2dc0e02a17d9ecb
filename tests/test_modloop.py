"""Tests of the whole-modulator bench's measurement."""

import subprocess
import sys
from pathlib import Path

import pytest

import idealloop
from modloop import Run, extract, figures, worst
from wavetable import TableError, read_table

CASES = Path(__file__).parent / "cases"
POST = Path(__file__).resolve().parent.parent / "tools" / "mod_post.py"
CYCLES = 289


@pytest.fixture
def ideal_table(tmp_path):
    states = idealloop.ideal(0.25, CYCLES + 2)
    names, rows = idealloop.table(states)
    path = tmp_path / "mod.dat"
    idealloop.write(path, names, rows)
    return path, states


def test_ideal_loop_gives_five_ones_in_eight():
    states = idealloop.ideal(0.25, 300)
    window = [y for _, _, y in states[32:288]]
    assert window.count(1) == 160
    assert all(window[i:i + 8].count(1) == 5 for i in range(0, 256, 8))


def test_bits_and_states_follow_the_ideal_loop(ideal_table):
    path, states = ideal_table
    run = extract(read_table(path), 1.2, CYCLES)
    assert run.bits == [y for _, _, y in states[:CYCLES]]
    assert run.v1[40] == pytest.approx(states[40][0], abs=1e-6)
    assert run.v2[40] == pytest.approx(states[40][1], abs=1e-6)

    result = figures(run, 0.25)
    assert result["density_fs"] == pytest.approx(0.25)
    assert result["density_err_fs"] == pytest.approx(0.0, abs=1e-12)
    assert result["ones"] == 160
    assert result["loop1_err_fs"] < 1e-6
    assert result["loop2_err_fs"] < 1e-6
    assert result["blocks_off"] == 0


def test_coarse_grid_keeps_the_next_phase_out_of_the_states(tmp_path):
    # slow-mode grid of T/64, with the first integrator moving at the CLK fall
    states = idealloop.ideal(0.25, CYCLES + 2)
    period = 500e-9
    names, rows = idealloop.table(states, period=period, start=2e-6, step=period / 64, next_phase=0.5)
    path = tmp_path / "mod.dat"
    idealloop.write(path, names, rows)
    run = extract(read_table(path), 1.2, CYCLES)
    assert run.v1[40] == pytest.approx(states[40][0], abs=1e-6)
    assert figures(run, 0.25)["loop1_err_fs"] < 1e-6


def test_first_p1_ahead_of_clk_is_found(tmp_path):
    # P1 crossing mid-supply ahead of CLK, as the clock generator gives at ss_cold
    states = idealloop.ideal(0.25, CYCLES + 2)
    names, rows = idealloop.table(states, step=0.25e-9, p1_lead=0.02 * 62.5e-9 + 0.5e-9)
    path = tmp_path / "mod.dat"
    idealloop.write(path, names, rows)
    run = extract(read_table(path), 1.2, CYCLES)
    assert run.bits == [y for _, _, y in states[:CYCLES]]
    assert run.v1[40] == pytest.approx(states[40][0], abs=1e-6)


def test_blocks_off_counts_blocks_without_five_ones(ideal_table):
    path, _ = ideal_table
    run = extract(read_table(path), 1.2, CYCLES)
    bits = list(run.bits)
    bits[32] = -bits[32]
    bits[33 + 8] = 1 if bits[33 + 8] < 0 else -1
    assert figures(Run(bits, run.v1, run.v2), 0.25)["blocks_off"] == 2


def test_density_error_of_another_input(tmp_path):
    # x = -0.5 gives density -0.5, so against 0.25 the error is 0.75
    states = idealloop.ideal(-0.5, CYCLES + 2)
    names, rows = idealloop.table(states, x=-0.5)
    idealloop.write(tmp_path / "mod.dat", names, rows)
    result = figures(extract(read_table(tmp_path / "mod.dat"), 1.2, CYCLES), 0.25)
    assert result["density_fs"] == pytest.approx(-0.5, abs=0.01)
    assert result["density_err_fs"] == pytest.approx(0.75, abs=0.01)


def test_missing_feedforward_shows_in_second_loop_equation(ideal_table):
    path, states = ideal_table
    run = extract(read_table(path), 1.2, CYCLES)
    # a second integrator without the input path: v2 grows by x less each cycle
    v2 = [0.0]
    for n in range(1, CYCLES):
        v2.append(v2[-1] + run.v1[n] - run.bits[n - 1])
    broken = Run(run.bits, run.v1, v2)
    assert figures(broken, 0.25)["loop2_err_fs"] == pytest.approx(0.25, abs=1e-6)
    assert figures(broken, 0.25)["loop1_err_fs"] < 1e-6


def test_inverted_second_output_is_caught(tmp_path):
    states = idealloop.ideal(0.25, CYCLES + 2)
    names, rows = idealloop.table(states, flip2=True)
    idealloop.write(tmp_path / "mod.dat", names, rows)
    result = figures(extract(read_table(tmp_path / "mod.dat"), 1.2, CYCLES), 0.25)
    assert result["loop2_err_fs"] > 0.5


def test_first_integrator_scale_is_caught(ideal_table):
    path, _ = ideal_table
    run = extract(read_table(path), 1.2, CYCLES)
    doubled = Run(run.bits, [2 * v for v in run.v1], run.v2)
    assert figures(doubled, 0.25)["loop1_err_fs"] > 0.2
    assert figures(doubled, 0.25)["v1_start_fs"] == pytest.approx(2 * run.v1[32])


def test_worst_in_both_orders():
    assert worst([0.1, -0.3, 0.2]) == pytest.approx(0.3)
    assert worst([0.2, -0.3, 0.1][::-1]) == pytest.approx(0.3)
    assert worst([-0.05, 0.04]) == pytest.approx(0.05)
    assert worst([0.04, -0.05]) == pytest.approx(0.05)
    with pytest.raises(ValueError):
        worst([])


def test_short_run_fails(tmp_path):
    states = idealloop.ideal(0.25, 100)
    names, rows = idealloop.table(states)
    idealloop.write(tmp_path / "mod.dat", names, rows)
    with pytest.raises(TableError):
        extract(read_table(tmp_path / "mod.dat"), 1.2, CYCLES)


def test_clocks_that_never_start_fail(tmp_path):
    names = ["time", "v(clk)", "v(xdut.p1)", "v(bit)",
             "v(xdut.out1p)", "v(xdut.out1n)", "v(xdut.out2p)", "v(xdut.out2n)"]
    rows = [[i * 1e-9, 1.2 * (i % 60 < 30), 0, 0, 0.55, 0.55, 0.55, 0.55] for i in range(2000)]
    idealloop.write(tmp_path / "mod.dat", names, rows)
    with pytest.raises(TableError, match="P1 never rises"):
        extract(read_table(tmp_path / "mod.dat"), 1.2, CYCLES)


@pytest.mark.parametrize("case", ["garbled.dat", "ragged.dat", "header_only.dat", "no_p1.dat"])
def test_bad_tables_fail(case):
    with pytest.raises(TableError):
        table = read_table(CASES / case)
        extract(table, 1.2, CYCLES)


def test_repeated_time_keeps_the_last_row(tmp_path):
    (tmp_path / "t.dat").write_text("time v(a)\n0 1\n1e-9 2\n1e-9 3\n2e-9 4\n")
    table = read_table(tmp_path / "t.dat")
    assert table["time"] == [0, 1e-9, 2e-9]
    assert table["v(a)"] == [1, 3, 4]


def test_time_going_back_fails(tmp_path):
    (tmp_path / "t.dat").write_text("time v(a)\n0 1\n2e-9 2\n1e-9 3\n")
    with pytest.raises(TableError, match="not increasing"):
        read_table(tmp_path / "t.dat")


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError):
        read_table(tmp_path / "none.dat")


def test_post_script_prints_figures(ideal_table):
    path, _ = ideal_table
    done = subprocess.run([sys.executable, str(POST), str(path.parent)], capture_output=True,
                          text=True, env={"SIGNOFF_VDD": "1.2"})
    assert done.returncode == 0, done.stderr
    assert "density_err_fs = 0" in done.stdout
    assert "ones = 160" in done.stdout


def test_post_script_takes_the_input_from_the_table(tmp_path):
    states = idealloop.ideal(-0.5, CYCLES + 2)
    names, rows = idealloop.table(states, x=-0.5)
    idealloop.write(tmp_path / "mod.dat", names, rows)
    done = subprocess.run([sys.executable, str(POST), str(tmp_path)], capture_output=True,
                          text=True, env={"SIGNOFF_VDD": "1.2"})
    assert done.returncode == 0, done.stderr
    assert "density_fs = -0.5" in done.stdout
    assert "density_err_fs = 0\n" in done.stdout


def test_post_script_fails_on_missing_table(tmp_path):
    done = subprocess.run([sys.executable, str(POST), str(tmp_path)], capture_output=True,
                          text=True, env={"SIGNOFF_VDD": "1.2"})
    assert done.returncode != 0
    assert "density_err_fs" not in done.stdout


def test_post_script_fails_without_supply(ideal_table):
    path, _ = ideal_table
    done = subprocess.run([sys.executable, str(POST), str(path.parent)], capture_output=True,
                          text=True, env={})
    assert done.returncode != 0
