"""Tests of the model bench's measurements."""

import math

import pytest

from modparams import (PARAMS, ParamError, band_rms, cubic_fit, flat_floor, own_noise, peak_slope,
                       read_noise_parts, switch_point, unity_crossing, value_at, write_params)


def test_cubic_fit_recovers_gain_and_cubic_term():
    vout = [-0.5 + 0.05 * k for k in range(21)]
    vin = [2e-6 + v / 1000 + 4e-3 * v ** 3 for v in vout]
    fit = cubic_fit(vout, vin)
    assert fit["a0"] == pytest.approx(1000, rel=1e-9)
    assert fit["c3"] == pytest.approx(4e-3, rel=1e-6)
    assert fit["offset"] == pytest.approx(2e-6, rel=1e-6)
    assert fit["residual"] < 1e-15


def test_cubic_fit_keeps_the_sign_of_the_cubic_term():
    vout = [-0.5 + 0.05 * k for k in range(21)]
    fit = cubic_fit(vout, [v / 500 - 2e-3 * v ** 3 for v in vout])
    assert fit["a0"] == pytest.approx(500, rel=1e-9)
    assert fit["c3"] == pytest.approx(-2e-3, rel=1e-6)


def test_cubic_fit_reports_what_it_cannot_follow():
    vout = [-0.5 + 0.05 * k for k in range(21)]
    fit = cubic_fit(vout, [v / 1000 + 1e-4 * v ** 2 for v in vout])
    assert fit["residual"] > 1e-6


def test_cubic_fit_refuses_an_inverted_or_short_curve():
    vout = [-0.5 + 0.1 * k for k in range(11)]
    with pytest.raises(ParamError):
        cubic_fit(vout, [-v / 1000 for v in vout])
    with pytest.raises(ParamError):
        cubic_fit(vout[:3], vout[:3])


def single_pole(gain, pole):
    frequency = [10 ** (3 + k / 20) for k in range(141)]
    return frequency, [gain / math.sqrt(1 + (f / pole) ** 2) for f in frequency]


def test_unity_crossing_of_a_single_pole():
    frequency, magnitude = single_pole(1000, 1e5)
    assert unity_crossing(frequency, magnitude) == pytest.approx(1e8, rel=2e-3)
    frequency, magnitude = single_pole(2000, 1e5)
    assert unity_crossing(frequency, magnitude) == pytest.approx(2e8, rel=2e-3)


def test_unity_crossing_needs_a_crossing():
    frequency, magnitude = single_pole(1000, 1e5)
    with pytest.raises(ParamError):
        unity_crossing(frequency[:60], magnitude[:60])
    with pytest.raises(ParamError):
        unity_crossing(frequency, [m / 2000 for m in magnitude])


def test_value_at_interpolates_on_log_frequency():
    frequency = [1e5, 1e6, 1e7]
    assert value_at(frequency, [1.0, 2.0, 3.0], 10 ** 6.5) == pytest.approx(2.5)
    with pytest.raises(ParamError):
        value_at(frequency, [1.0, 2.0, 3.0], 1e8)


def test_flat_floor_between_flicker_and_the_rise():
    frequency = [10 ** (3 + k / 10) for k in range(61)]
    spectrum = [3e-9 * math.sqrt(1 + 1e6 / f + (f / 3e8) ** 2) for f in frequency]
    floor, at = flat_floor(frequency, spectrum)
    assert floor == pytest.approx(3e-9, rel=0.05)
    assert 1e7 <= at <= 1e8
    with pytest.raises(ParamError):
        flat_floor(frequency, [float("nan")] * len(frequency))
    with pytest.raises(ParamError):
        flat_floor(frequency[:10], spectrum[:10])


def test_band_rms_of_a_white_density():
    frequency = [1e3 * k for k in range(1, 201)]
    assert band_rms(frequency, [1e-8] * 200, 1e3, 125e3) == pytest.approx(1e-8 * math.sqrt(124e3))
    assert band_rms(frequency, [2e-8] * 200, 1e3, 125e3) == pytest.approx(2e-8 * math.sqrt(124e3))
    with pytest.raises(ParamError):
        band_rms(frequency, [1e-8] * 200, 1e3, 1e6)


def kicked_ramp(time, slope, kick):
    """A step that first jumps by -kick and then slews at slope to 0.5."""
    values = []
    for t in time:
        if t < 5e-9:
            values.append(0.0)
        else:
            values.append(min(-kick + (t - 5e-9) * slope, 0.5))
    return values


def test_peak_slope_skips_the_kick_in_both_directions():
    time = [k * 1e-10 for k in range(300)]
    rise = kicked_ramp(time, 1e8, 0.4)
    assert peak_slope(time, rise, 0, 2.9e-8) == pytest.approx(1e8, rel=1e-6)
    fall = [-v for v in rise]
    assert peak_slope(time, fall, 0, 2.9e-8) == pytest.approx(1e8, rel=1e-6)
    assert peak_slope(time, kicked_ramp(time, 2e8, 0.1), 0, 2.9e-8) == pytest.approx(2e8, rel=1e-6)
    with pytest.raises(ParamError):
        peak_slope(time, rise, 0, 5e-10)
    with pytest.raises(ParamError):
        peak_slope(time, [0.0] * len(time), 0, 2.9e-8)


def test_switch_point_in_either_order():
    levels = [-1e-3 + 1e-4 * k for k in range(21)]
    decisions = [1 if v > 2.5e-4 else 0 for v in levels]
    assert switch_point(levels, decisions) == pytest.approx(2.5e-4)
    assert switch_point(levels[::-1], decisions[::-1]) == pytest.approx(2.5e-4)
    decisions = [1 if v > -4.5e-4 else 0 for v in levels]
    assert switch_point(levels, decisions) == pytest.approx(-4.5e-4)


def test_switch_point_refuses_no_or_many_switches():
    levels = [1e-4 * k for k in range(10)]
    with pytest.raises(ParamError):
        switch_point(levels, [0] * 10)
    with pytest.raises(ParamError):
        switch_point(levels, [0, 1] * 5)
    with pytest.raises(ParamError):
        switch_point(levels, [1] * 5 + [0] * 5)


def test_parameter_file_round_trip(tmp_path):
    params = {name: 1.0 + k for k, name in enumerate(PARAMS)}
    path = tmp_path / "params.txt"
    write_params(path, params, "test")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    assert [line.split(" = ")[0] for line in lines] == PARAMS
    assert float(lines[PARAMS.index("cs1")].split(" = ")[1]) == params["cs1"]


def test_parameter_file_refuses_missing_unknown_or_nan(tmp_path):
    params = {name: 1.0 for name in PARAMS}
    path = tmp_path / "params.txt"
    with pytest.raises(ParamError):
        write_params(path, {k: v for k, v in params.items() if k != "cp1"}, "test")
    with pytest.raises(ParamError):
        write_params(path, dict(params, cp3=1.0), "test")
    with pytest.raises(ParamError):
        write_params(path, dict(params, ota1_psd=float("nan")), "test")



def write_parts(path, values):
    values = dict(values)
    total = values.pop("__total__")
    names = ["v(onoise_total)", "v(inoise_total)"] + [f"v(inoise_total_{name})" for name in values]
    numbers = [1.0, total] + list(values.values())
    lines = ["Title: test", "Plotname: Integrated Noise", f"No. Variables: {len(names)}", "No. Points: 1",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:", " 0\t" + "\n\t".join(f"{number:.9e}" for number in numbers)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_own_noise_adds_device_totals_only(tmp_path):
    parts = {"n.xo1.xm11.nsg13_lv_pmos": 3e-6, "n.xo1.xm11.nsg13_lv_pmos_flicker": 2.9e-6,
             "n.xnet1.xsts.nsg13_lv_nmos": 4e-6, "n.xnet1.xsts.nsg13_lv_nmos_igs": 1e-6,
             "rrefp": 1e-7, "rrefp_thermal": 1e-7}
    total = math.sqrt(3e-6 ** 2 + 4e-6 ** 2 + 1e-7 ** 2)
    path = write_parts(tmp_path / "parts.raw", dict(parts, __total__=total))
    own, gate, found = own_noise(read_noise_parts(path), "xo1")
    assert own == pytest.approx(3e-6, rel=1e-6)
    assert gate == 0
    assert found == pytest.approx(total, rel=1e-6)
    other, other_gate, _ = own_noise(read_noise_parts(path), "xnet1")
    assert other == pytest.approx(math.sqrt(4e-6 ** 2 - 1e-6 ** 2), rel=1e-6)
    assert other_gate == pytest.approx(1e-6, rel=1e-6)


def test_own_noise_leaves_out_gate_current(tmp_path):
    parts = {"n.xo1.xm11.nsg13_lv_pmos": 5e-6, "n.xo1.xm11.nsg13_lv_pmos_flicker": 3e-6,
             "n.xo1.xm11.nsg13_lv_pmos_igs": 3e-6, "n.xo1.xm11.nsg13_lv_pmos_igd": 2e-6,
             "n.xo1.xm11.nsg13_lv_pmos_igig": 1e-6, "n.xo1.xm11.nsg13_lv_pmos_idid": 1e-6}
    path = write_parts(tmp_path / "parts.raw", dict(parts, __total__=5e-6))
    own, gate, _ = own_noise(read_noise_parts(path), "xo1")
    assert gate == pytest.approx(math.sqrt(14) * 1e-6, rel=1e-6)
    assert own == pytest.approx(math.sqrt(25 - 14) * 1e-6, rel=1e-6)


def test_own_noise_refuses_parts_that_miss_the_total(tmp_path):
    path = write_parts(tmp_path / "parts.raw", {"n.xo1.xm11.nsg13_lv_pmos": 3e-6, "__total__": 6e-6})
    with pytest.raises(ParamError):
        own_noise(read_noise_parts(path), "xo1")


def test_read_noise_parts_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "parts.raw"
    path.write_text("Title: test\nNo. Variables: 3\nVariables:\n\t0\tv(a)\tvoltage\n")
    with pytest.raises(ParamError):
        read_noise_parts(path)
    with pytest.raises(FileNotFoundError):
        read_noise_parts(tmp_path / "missing.raw")
