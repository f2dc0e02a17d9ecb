"""Tests of the Verilator loop model and its runner."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import idealloop
import model_run
from spectrum import read_bits

CASES = Path(__file__).parent / "cases"
PLAN = CASES / "plan.params"
RUNNER = Path(model_run.__file__)

IDEAL = {
    "mode": "1", "fclk": "16e6", "temp": "300.15", "vref": "0.5",
    "cs1": "1.0e-12", "ci1": "2.0e-12", "c12": "1.0e-12", "cff": "0.5e-12", "ci2": "2.5e-12",
    "cp1": "0", "cp2": "0",
    "ota1_a0": "1e15", "ota2_a0": "1e15", "ota1_c3": "0", "ota2_c3": "0",
    "ota1_gbw": "1e15", "ota2_gbw": "1e15", "ota1_sr": "1e15", "ota2_sr": "1e15",
    "ota1_psd": "0", "ota2_psd": "0", "ota1_kf": "0", "ota2_kf": "0", "comp_vos": "0",
}


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model_run.build(tmp_path_factory.mktemp("model") / "obj")


def write_params(path, values):
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return path


def run_model(binary, params, folder, cycles, *plusargs):
    bits = folder / "run.bits"
    done = subprocess.run([str(binary), f"+params={params}", f"+bits={bits}", f"+cycles={cycles}",
                           *plusargs], capture_output=True, text=True, check=False)
    return done, bits


def states(path):
    return [tuple(float(value) for value in line.split()) for line in path.read_text().splitlines()]


def test_ideal_parameters_follow_the_loop_equations(binary, tmp_path):
    params = write_params(tmp_path / "ideal.params", IDEAL)
    done, bits = run_model(binary, params, tmp_path, 1024, "+dc=0.3", "+noise=0",
                           f"+states={tmp_path / 'run.states'}")
    assert done.returncode == 0, done.stdout + done.stderr
    expected = idealloop.ideal(0.3, 1024)
    assert list(read_bits(bits)) == [y for _, _, y in expected]
    for (v1, v2, _), (model_v1, model_v2) in zip(expected, states(tmp_path / "run.states")):
        assert model_v1 == pytest.approx(v1, abs=1e-6)
        assert model_v2 == pytest.approx(v2, abs=1e-6)


def test_first_cycles_from_reset(binary, tmp_path):
    # y[-1] = 0 after reset, so v2[0] = x and v1[1] = x - y[0]
    params = write_params(tmp_path / "ideal.params", IDEAL)
    done, bits = run_model(binary, params, tmp_path, 2, "+dc=0.25", "+noise=0",
                           f"+states={tmp_path / 'run.states'}")
    assert done.returncode == 0, done.stdout + done.stderr
    (v1_0, v2_0), (v1_1, _) = states(tmp_path / "run.states")
    assert (v1_0, v2_0) == pytest.approx((0.0, 0.25), abs=1e-9)
    assert v1_1 == pytest.approx(0.25 - 1.0, abs=1e-9)
    assert list(read_bits(bits))[0] == 1


def test_bits_follow_the_input_sign(binary, tmp_path):
    # STF = +1: the bits correlate with the input, and a negative DC gives a negative density
    ideal = write_params(tmp_path / "ideal.params", IDEAL)
    done, bits = run_model(binary, PLAN, tmp_path, 4096, "+amplitude=0.5", f"+frequency={9 * 16e6 / 4096}")
    assert done.returncode == 0, done.stdout + done.stderr
    sine = np.sin(2 * np.pi * 9 * np.arange(4096) / 4096)
    assert np.dot(read_bits(bits), sine) / np.dot(sine, sine) == pytest.approx(0.5, abs=0.02)
    done, bits = run_model(binary, ideal, tmp_path, 512, "+dc=-0.4", "+noise=0")
    assert read_bits(bits)[64:].mean() == pytest.approx(-0.4, abs=0.02)


def test_seed_sets_the_noise(binary, tmp_path):
    arguments = ("+amplitude=0.5", "+frequency=30e3")
    first = read_bits(run_model(binary, PLAN, tmp_path, 2048, *arguments, "+seed=3")[1])
    again = read_bits(run_model(binary, PLAN, tmp_path, 2048, *arguments, "+seed=3")[1])
    other = read_bits(run_model(binary, PLAN, tmp_path, 2048, *arguments, "+seed=4")[1])
    quiet = read_bits(run_model(binary, PLAN, tmp_path, 2048, *arguments, "+seed=3", "+noise=0")[1])
    quiet_other = read_bits(run_model(binary, PLAN, tmp_path, 2048, *arguments, "+seed=4", "+noise=0")[1])
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.array_equal(quiet, quiet_other)
    assert not np.array_equal(first, quiet)


def test_slow_settling_moves_the_figures(binary, tmp_path):
    # 10 V/us cannot carry a full-scale step through int1 in 29 ns
    slow = write_params(tmp_path / "slow.params", dict(IDEAL, ota1_sr="10e6"))
    ideal = write_params(tmp_path / "ideal.params", IDEAL)
    arguments = ("+dc=0.25", "+noise=0")
    slow_bits = read_bits(run_model(binary, slow, tmp_path, 288, *arguments)[1])
    ideal_bits = read_bits(run_model(binary, ideal, tmp_path, 288, *arguments)[1])
    assert abs(slow_bits[32:].mean() - ideal_bits[32:].mean()) > 0.005


@pytest.mark.parametrize("change, message", [
    (lambda values: values.pop("cs1"), "'cs1' is missing"),
    (lambda values: values.update(cs3="1e-12"), "unknown name 'cs3'"),
    (lambda values: values.update(ci1="2.0e-12x"), "'ci1' is not a number"),
    (lambda values: values.update(ci1=""), "expected 'name = value'"),
    (lambda values: values.update(ota1_gbw="-1"), "'ota1_gbw' must be positive"),
    (lambda values: values.update(mode="2"), "mode must be 0 or 1"),
])
def test_bad_parameter_file_stops_the_model(binary, tmp_path, change, message):
    values = dict(IDEAL)
    change(values)
    params = write_params(tmp_path / "bad.params", values)
    done, _ = run_model(binary, params, tmp_path, 16, "+dc=0.25")
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


def test_missing_parameter_file_stops_the_model(binary, tmp_path):
    done, _ = run_model(binary, tmp_path / "none.params", tmp_path, 16, "+dc=0.25")
    assert done.returncode != 0
    assert "cannot open the parameter file" in done.stdout + done.stderr


def test_input_must_be_dc_or_sine(binary, tmp_path):
    done, _ = run_model(binary, PLAN, tmp_path, 16)
    assert done.returncode != 0
    done, _ = run_model(binary, PLAN, tmp_path, 16, "+dc=0.1", "+amplitude=0.5", "+frequency=1e4")
    assert done.returncode != 0


def test_runner_prints_the_figures(binary, tmp_path):
    done = subprocess.run([sys.executable, str(RUNNER), "--params", str(PLAN), "--mode", "fast",
                           "--out", str(tmp_path), "--points", str(2 ** 16)],
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if not line.startswith("#"))
    tones = [name for name in figures if name.startswith("sndr_") and name != "sndr_db"]
    assert len(tones) >= 6
    assert float(figures["sndr_db"]) == min(float(figures[name]) for name in tones)
    assert float(figures["hd3_dbc"]) < -60
    assert float(figures["model_density_fs"]) == pytest.approx(0.25, abs=0.02)
    assert 60 < float(figures["sine_sndr_db"]) < 80
    assert len(read_bits(tmp_path / "dc.bits")) == 288
    assert "Hann window" in done.stdout


def test_runner_refuses_a_file_of_the_other_mode(binary, tmp_path):
    done = subprocess.run([sys.executable, str(RUNNER), "--params", str(PLAN), "--mode", "slow",
                           "--out", str(tmp_path)], capture_output=True, text=True, check=False)
    assert done.returncode == 1
    assert done.stdout == ""


def test_runner_fails_on_a_bad_parameter_file(binary, tmp_path):
    values = dict(IDEAL)
    values.pop("temp")
    params = write_params(tmp_path / "bad.params", values)
    done = subprocess.run([sys.executable, str(RUNNER), "--params", str(params), "--mode", "fast",
                           "--out", str(tmp_path)], capture_output=True, text=True, check=False)
    assert done.returncode == 1
    assert "'temp' is missing" in done.stderr
    assert done.stdout == ""


def test_label_names_the_tones():
    assert model_run.label(10e3) == "10k"
    assert model_run.label(1.25e3) == "1k25"
    assert model_run.label(5.125e3) == "5k125"


def test_flicker_noise_sets_the_in_band_noise(binary, tmp_path):
    # 1/f noise at the first OTA's input reaches the modulator's input one to
    # one. kf = 5.6e-9 V^2 puts kf*ln(125 kHz / 488 Hz) = 3.1e-8 V^2 in band,
    # 60 dB under the -6 dBFS tone (0.03125 V^2), far above the ideal loop's
    # quantization noise, so the SNDR must come out near 60 dB.
    from spectrum import sndr_db
    points = 2 ** 16
    tone_bin = 41
    values = dict(IDEAL, ota1_kf="5.6e-9")
    params = write_params(tmp_path / "flicker.params", values)
    done, bits = run_model(binary, params, tmp_path, 1024 + points, "+amplitude=0.5",
                           f"+frequency={tone_bin * 16e6 / points:.12g}", "+seed=3")
    assert done.returncode == 0, done.stdout + done.stderr
    found = sndr_db(read_bits(bits)[1024:], tone_bin, points // 128)
    assert 58.0 < found < 61.5
