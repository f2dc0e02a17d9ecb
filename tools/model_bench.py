#!/usr/bin/env python3
"""Model bench: parameter file and transistor density at one corner."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from modloop import extract  # noqa: E402
from modparams import (  # noqa: E402
    ParamError, band_rms, cubic_fit, flat_floor, own_noise, peak_slope, read_noise_parts, switch_point,
    unity_crossing, value_at, write_params)
from spectrum import density_fs  # noqa: E402
from wavetable import TableError, column, read_table, sample  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SETTLE = 32
WINDOW = 256
XIN = 0.25
OSR = 64
FCLK = {1: 16e6, 0: 2e6}

# Capacitors of the integrators per side: subcircuit, then the node pairs of
# the positive and the negative side
CAPACITORS = {
    "cs1": ("int1net", ("TOPP", "BOTP"), ("TOPN", "BOTN")),
    "ci1": ("int1net", ("SUMN", "OUTP"), ("SUMP", "OUTN")),
    "c12": ("int2net", ("TOPP", "B12P"), ("TOPN", "B12N")),
    "cff": ("int2net", ("TOPP", "BFFP"), ("TOPN", "BFFN")),
    "ci2": ("int2net", ("SUMN", "OUTP"), ("SUMP", "OUTN")),
}


class BenchError(RuntimeError):
    """A simulation that failed or gave no usable result."""


def say(message):
    print(f"model_bench: {message}", file=sys.stderr, flush=True)


def environment():
    """Corner, supply, mode and the files that signoff supplies."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_MODE", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (run under signoff with --at mode=0 or 1)")
    mode = float(os.environ["SIGNOFF_MODE"])
    if mode not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_MODE is {os.environ['SIGNOFF_MODE']}, not 0 or 1")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]) + 273.15,
        "mode": int(mode),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def compose(body, env, name):
    """Write a deck: its title, the corner header, the cells, then its body.

    The cells come before the body's own includes, and ngspice keeps the first
    definition of a subcircuit, so a listed cell (the extracted int1) replaces
    the deck's schematic copy as it does in signoff's own decks.
    """
    lines = body.splitlines()
    title, rest = lines[0], lines[1:]
    # the deck's own default mode gives way to the run's
    rest = [line for line in rest if not re.match(r"\s*\.param\s+mode\s*=", line, re.I)]
    text = "\n".join([title, f".include {env['header']}", f".include {env['netlist']}",
                      f".param mode={env['mode']}"] + rest) + "\n"
    path = env["folder"] / name
    path.write_text(text)
    return path


def ngspice(deck, env):
    """Run one deck in batch mode; return its log lines."""
    log = deck.with_suffix(".log")
    start = time.monotonic()
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=env["folder"], stdout=out,
                                stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    text = log.read_text(errors="replace")
    say(f"{deck.name}: {minutes:.2f} min, exit {result.returncode}")
    failures = [line for line in text.splitlines()
                if re.search(r"\berror\b|fatal|timestep too small|singular matrix|"
                             r"no convergence|simulation\(s\) aborted", line, re.I)]
    if result.returncode != 0 or failures:
        detail = failures[0] if failures else f"exit status {result.returncode}"
        raise BenchError(f"{deck.name} failed: {detail} (log {log})")
    return text.splitlines(), minutes


def echoed(lines, name):
    """A value that a deck printed as 'name = number'."""
    found = [line for line in lines if re.match(rf"\s*{name}\s*=", line)]
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} lines in the log, expected one")
    try:
        return float(found[0].split("=", 1)[1])
    except ValueError:
        raise BenchError(f"unparsed line: {found[0]!r}") from None


# Capacitors

def capacitor_instances(text, subckt, nodes):
    """The cap_cmim lines of one subcircuit between two nodes, either way round."""
    inside = re.search(rf"^\.subckt\s+{subckt}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not inside:
        raise BenchError(f"no subcircuit {subckt}")
    found = []
    for line in inside.group(0).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[3].lower() == "cap_cmim":
            if {fields[1].upper(), fields[2].upper()} == {node.upper() for node in nodes}:
                found.append(" ".join(fields[4:]))
    if not found:
        raise BenchError(f"no cap_cmim between {nodes[0]} and {nodes[1]} in {subckt}")
    return found


def capacitors(env):
    """Each integrator capacitor per side, from its instances at the corner."""
    text = (ROOT / "spice" / "int1.spice").read_text() + (ROOT / "spice" / "int2.spice").read_text()
    body = ["* Integrator capacitors at the corner", "", "* one source per side and capacitor"]
    for name, (subckt, positive, negative) in CAPACITORS.items():
        for side, nodes in (("p", positive), ("n", negative)):
            body.append(f"v{name}{side} {name}{side} 0 dc 0 ac 1")
            for k, params in enumerate(capacitor_instances(text, subckt, nodes)):
                body.append(f"x{name}{side}{k} {name}{side} 0 cap_cmim {params}")
    body += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "ac lin 1 1meg 1meg"]
    for name in CAPACITORS:
        for side in "pn":
            body.append(f"let c_{name}{side} = -imag(i(v{name}{side})) / (2 * pi * real(frequency))")
    columns = " ".join(f"c_{name}{side}" for name in CAPACITORS for side in "pn")
    body += [f"wrdata caps.dat {columns}", ".endc", "", ".end"]
    lines, minutes = ngspice(compose("\n".join(body), env, "caps.sp"), env)
    table = read_table(env["folder"] / "caps.dat")
    values = {}
    for name in CAPACITORS:
        sides = [column(table, f"c_{name}{side}")[0] for side in "pn"]
        if abs(sides[0] - sides[1]) > 1e-3 * sides[0]:
            raise BenchError(f"{name}: sides differ, {sides[0]:.4g} F and {sides[1]:.4g} F")
        values[name] = sum(sides) / 2
    return values, minutes


# OTAs

def otas(env):
    """Gain curve, cubic term, unity-gain frequency, input capacitance and noise of both OTAs."""
    lines, minutes = ngspice(compose((DECKS / "ota.sp").read_text(), env, "ota.sp"), env)
    result = {}
    for ota in ("ota1", "ota2"):
        sweep = read_table(env["folder"] / f"{ota}_dc.dat")
        vout, vin = column(sweep, "vo"), column(sweep, "vi")
        fit = cubic_fit(vout, vin)
        table = read_table(env["folder"] / f"{ota}_ac.dat")
        frequency = column(table, "frequency")
        gbw = unity_crossing(frequency, column(table, "gain_mag"))
        result[ota] = {
            "a0": fit["a0"],
            "c3": fit["c3"],
            "offset": fit["offset"],
            "residual": fit["residual"],
            "cm_shift": max(abs(value) for value in column(sweep, "vcm_out")),
            "gbw": gbw,
            "phase_at_gbw": value_at(frequency, column(table, "gain_ph"), gbw),
            "cin": value_at(frequency, column(table, "cin"), 1e6),
        }
        spectrum = read_table(env["folder"] / f"{ota}_noise.dat")
        floor, at = flat_floor(column(spectrum, "frequency"), column(spectrum, "inoise_spectrum"))
        result[ota]["psd"] = floor ** 2
        result[ota]["psd_at"] = at
        # The closed network's density also holds its switches' noise, so
        # kf is set from the OTA's own in-band share: kf*ln(band/1k) plus
        # the white floor over the band gives the OTA's in-band power.
        band = FCLK[env["mode"]] / (2 * OSR)
        result[ota]["inband"] = band_rms(column(spectrum, "frequency"), column(spectrum, "inoise_spectrum"),
                                         1e3, band)
        instance = "xo1" if ota == "ota1" else "xo2"
        # The input pair's gate-current shot noise flows into the summing
        # node, which a static .noise sees as a capacitor, so it reads as a
        # 1/f^2 voltage. In the loop that current is charge integrated over
        # each cycle, sqrt(2 q Ig B)/(C_S1 fs) on each side, well under 1 uV
        # in band at ff_hot, so it is left out of kf.
        # The other devices' gate-current parts are a hundredth of the pair's.
        own, gate, _ = own_noise(read_noise_parts(env["folder"] / f"{ota}_parts.raw"), instance)
        result[ota]["own"] = own
        result[ota]["gate"] = gate
        result[ota]["kf"] = max((own ** 2 - floor ** 2 * (band - 1e3)) / math.log(band / 1e3), 0.0)
    return result, minutes


def summing_nodes(env):
    """Capacitance per side at each summing node with the OTAs taken out."""
    lines, minutes = ngspice(compose((DECKS / "sumnode.sp").read_text(), env, "sumnode.sp"), env)
    table = read_table(env["folder"] / "sumnode.dat")
    return {"ctot1": column(table, "ctot1")[0], "ctot2": column(table, "ctot2")[0]}, minutes


def slew(env):
    """Largest differential output slope of each OTA after its full-scale step."""
    lines, minutes = ngspice(compose((DECKS / "slew.sp").read_text(), env, "slew.sp"), env)
    table = read_table(env["folder"] / "slew.dat")
    time_axis = column(table, "time")
    result = {}
    for ota, step in (("ota1", "step1"), ("ota2", "step2")):
        start, stop = echoed(lines, f"{step}_start"), echoed(lines, f"{step}_stop")
        out = [p - n for p, n in zip(column(table, f"v(out{ota[-1]}p)"), column(table, f"v(out{ota[-1]}n)"))]
        result[ota] = {"sr": peak_slope(time_axis, out, start, stop),
                       "step": sample(time_axis, out, stop) - sample(time_axis, out, start)}
    return result, minutes


def comparator(env):
    """Comparator offset: mean of the switch points of the rising and the falling staircase."""
    lines, minutes = ngspice(compose((DECKS / "comp_vos.sp").read_text(), env, "comp_vos.sp"), env)
    table = read_table(env["folder"] / "comp_vos.dat")
    time_axis = column(table, "time")
    level = [p - n for p, n in zip(column(table, "v(inp)"), column(table, "v(inn)"))]
    decision = [y - yb for y, yb in zip(column(table, "v(y)"), column(table, "v(yb)"))]
    start, period = echoed(lines, "t0"), echoed(lines, "tclk")
    levels = int(round(echoed(lines, "levels")))
    # the level at the strobe edge, the decision at the end of the cycle
    rows = [(sample(time_axis, level, start + (k + 0.5) * period),
             1 if sample(time_axis, decision, start + (k + 0.95) * period) > 0 else 0)
            for k in range(2 * levels)]
    rising = switch_point([r[0] for r in rows[:levels]], [r[1] for r in rows[:levels]])
    falling = switch_point([r[0] for r in rows[levels:]], [r[1] for r in rows[levels:]])
    return {"vos": (rising + falling) / 2, "hysteresis": rising - falling}, minutes


# Transistor density run

def transistor_run(env):
    """The mod bench's deck at this corner and mode: bits and their density over the window."""
    lines, minutes = ngspice(compose((ROOT / "benches" / "mod.sp").read_text(), env, "mod.sp"), env)
    table = read_table(env["folder"] / "mod.dat")
    x_in = column(table, "v(xin)")[0]
    if abs(x_in - XIN) > 1e-9:
        raise BenchError(f"the mod bench ran at {x_in:g} FS, not {XIN:g} FS")
    run = extract(table, env["vdd"], SETTLE + WINDOW + 1)
    bits = run.bits[:SETTLE + WINDOW]
    (env["folder"] / "transistor_bits.txt").write_text(
        "".join("1\n" if bit > 0 else "0\n" for bit in bits))
    return density_fs(bits, SETTLE, WINDOW), minutes


# Model

def model_run(env, params_path):
    """Run the behavioural model on the parameter file and read its figures."""
    runner = ROOT / "tools" / "model_run.py"
    out = env["folder"] / "model"
    mode = "fast" if env["mode"] == 1 else "slow"
    result = subprocess.run([sys.executable, str(runner), "--params", str(params_path), "--mode", mode,
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model_run.py exited {result.returncode}")
    figures = {}
    for line in result.stdout.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = re.match(r"\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$", line)
        if not match:
            raise BenchError(f"unparsed line of model_run.py: {line!r}")
        figures[match.group(1)] = float(match.group(2))
    for name in ("sndr_db", "hd3_dbc", "model_density_fs"):
        if name not in figures:
            raise BenchError(f"model_run.py printed no {name}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spectrum", action="store_true",
                        help="blocks and model only, for make spectrum: no transistor run and no density comparison")
    args = parser.parse_args()

    env = environment()
    say(f"corner {env['corner']}, mode {env['mode']}, {env['vdd']} V, {env['temp'] - 273.15:g} C")
    figures = []

    # Measure the blocks
    say("capacitors")
    caps, _ = capacitors(env)
    say("OTA gain, cubic term, unity-gain frequency and noise")
    ota, _ = otas(env)
    say("summing nodes")
    nodes, _ = summing_nodes(env)
    say("slew")
    slope, _ = slew(env)
    say("comparator offset")
    comp, _ = comparator(env)
    vos = comp["vos"]

    # Collect the parameter file
    fclk = FCLK[env["mode"]]
    params = {
        "mode": env["mode"], "fclk": fclk, "temp": env["temp"], "vref": 0.5,
        "cs1": caps["cs1"], "ci1": caps["ci1"], "c12": caps["c12"], "cff": caps["cff"], "ci2": caps["ci2"],
        "cp1": nodes["ctot1"] - caps["ci1"] - caps["cs1"] + ota["ota1"]["cin"],
        "cp2": nodes["ctot2"] - caps["ci2"] - caps["c12"] - caps["cff"] + ota["ota2"]["cin"],
        "comp_vos": vos,
    }
    for name in ("ota1", "ota2"):
        params[f"{name}_a0"] = ota[name]["a0"]
        params[f"{name}_c3"] = ota[name]["c3"]
        params[f"{name}_gbw"] = ota[name]["gbw"]
        params[f"{name}_sr"] = slope[name]["sr"]
        params[f"{name}_psd"] = ota[name]["psd"]
        params[f"{name}_kf"] = ota[name]["kf"]
    params_path = env["folder"] / "params.txt"
    write_params(params_path, params, f"{env['corner']}, mode {env['mode']}, by tools/model_bench.py")

    for name in ("ota1", "ota2"):
        figures += [
            (f"{name}_a0_db", 20 * math.log10(params[f"{name}_a0"])),
            (f"{name}_c3_per_v2", params[f"{name}_c3"]),
            (f"{name}_fit_residual_uv", 1e6 * ota[name]["residual"]),
            (f"{name}_fit_offset_uv", 1e6 * ota[name]["offset"]),
            (f"{name}_gbw_mhz", 1e-6 * params[f"{name}_gbw"]),
            (f"{name}_phase_at_gbw_deg", ota[name]["phase_at_gbw"]),
            (f"{name}_sr_v_per_us", 1e-6 * params[f"{name}_sr"]),
            (f"{name}_step_v", slope[name]["step"]),
            (f"{name}_psd_nv_rthz", 1e9 * math.sqrt(params[f"{name}_psd"])),
            (f"{name}_psd_at_mhz", 1e-6 * ota[name]["psd_at"]),
            (f"{name}_flicker_1k_nv_rthz", 1e9 * math.sqrt(params[f"{name}_kf"] / 1e3)),
            (f"{name}_inband_noise_uv", 1e6 * ota[name]["inband"]),
            (f"{name}_inband_own_uv", 1e6 * ota[name]["own"]),
            (f"{name}_inband_gate_current_uv", 1e6 * ota[name]["gate"]),
            (f"{name}_inband_white_uv", 1e6 * math.sqrt(params[f"{name}_psd"] * (fclk / (2 * OSR) - 1e3))),
            (f"{name}_cm_shift_mv", 1e3 * ota[name]["cm_shift"]),
            (f"{name}_cin_ff", 1e15 * ota[name]["cin"]),
        ]
    figures += [(f"{name}_ff", 1e15 * params[name]) for name in ("cs1", "ci1", "c12", "cff", "ci2", "cp1", "cp2")]
    figures.append(("comp_vos_mv", 1e3 * vos))
    figures.append(("comp_hysteresis_mv", 1e3 * comp["hysteresis"]))
    for name, value in figures:
        print(f"{name} = {value:.6g}", flush=True)

    # Run the transistors, unless make spectrum asks for the model alone
    transistor_density = None
    if not args.spectrum:
        say("whole modulator at 0.25 FS DC, 288 cycles")
        transistor_density, _ = transistor_run(env)
        print(f"transistor_density_fs = {transistor_density:.6g}", flush=True)

    # Run the model on the same corner
    say("model on the parameter file")
    model = model_run(env, params_path)
    for name, value in model.items():
        print(f"{name} = {value:.6g}")
    if transistor_density is not None:
        print(f"density_diff_fs = {abs(model['model_density_fs'] - transistor_density):.6g}")
    return 0

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ParamError, TableError, ValueError, OSError) as error:
        say(str(error))
        sys.exit(1)
