#!/usr/bin/env python3
"""Enscif model run: tones, DC density and the noiseless sine."""

import argparse
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spectrum import coherent_bin, density_fs, read_bits, sndr_db, tone, worst_hd3, worst_sndr  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "enscif_model_pkg.sv", ROOT / "model" / "enscif_model.sv"]

OSR = 64
FCLK = {"fast": 16e6, "slow": 2e6}
MODE_VALUE = {"fast": 1, "slow": 0}

# Fast-mode tones; slow mode scales them by 1/8 with the clock
TONES_FAST = (10e3, 15e3, 20e3, 25e3, 30e3, 35e3, 41e3)
AMPLITUDE = 0.5
POINTS = 2 ** 18
SETTLE = 1024

# DC run from the reset state, as in the whole-modulator bench
DC_LEVEL = 0.25
DC_CYCLES = 288
DC_SKIP = 32
DC_WINDOW = 256

# Tone of the transistor sine run: bin 9 of 4096 after 64 cycles
SINE_CYCLES = 4096
SINE_SKIP = 64
SINE_BIN = 9


class RunError(Exception):
    pass


def log(message):
    print(f"model_run: {message}", file=sys.stderr, flush=True)


def build(folder):
    """Verilate the model into folder and return the binary.

    Every run folder gets its own build, because benches run in parallel
    and share nothing.
    """
    for source in SOURCES:
        if not source.is_file():
            raise RunError(f"missing model source {source}")
    binary = Path(folder).resolve() / "enscif_model"
    log(f"building the model with Verilator in {folder}")
    Path(folder).mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "-j", "2", "-Wall", "-Wno-DECLFILENAME", "-Wno-VARHIDDEN",
               "--top-module", "enscif_model", "--Mdir", str(folder), "-o", "enscif_model",
               *map(str, SOURCES)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, check=False)
    except FileNotFoundError as error:
        raise RunError(f"verilator is not installed: {error}") from error
    if done.returncode != 0 or not binary.is_file():
        sys.stderr.write(done.stdout[-4000:] + done.stderr[-4000:])
        raise RunError(f"the Verilator build failed with exit status {done.returncode}")
    return binary


def run(binary, params, bits, cycles, plusargs):
    """Run the model for cycles and return its bits as +1 and -1."""
    command = [str(binary), f"+params={params}", f"+bits={bits}", f"+cycles={cycles}",
               *(f"+{name}={value}" for name, value in plusargs.items())]
    done = subprocess.run(command, capture_output=True, text=True, check=False)
    if done.returncode != 0:
        sys.stderr.write(done.stdout[-4000:] + done.stderr[-4000:])
        raise RunError(f"the model stopped with exit status {done.returncode}")
    result = read_bits(bits)
    if len(result) != cycles:
        raise RunError(f"{bits} holds {len(result)} bits, not {cycles}")
    return result


def setting(params, name):
    """One value of the parameter file, for the mode check; the model reads the rest."""
    for line in Path(params).read_text().splitlines():
        fields = line.split("#")[0].split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            return float(fields[1])
    raise RunError(f"{params} gives no {name}")


def label(frequency):
    """10000 Hz gives 10k and 1250 Hz gives 1k25."""
    kilohertz = f"{frequency / 1e3:.4g}"
    return kilohertz.replace(".", "k") if "." in kilohertz else kilohertz + "k"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter file of one corner")
    parser.add_argument("--mode", required=True, choices=sorted(FCLK))
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--noise", choices=("on", "off"), default="on", help="noise in the tone runs")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--points", type=int, default=POINTS)
    args = parser.parse_args(argv)

    params = Path(args.params).resolve()
    out = Path(args.out)
    fclk = FCLK[args.mode]
    band = fclk / (2 * OSR)
    band_bins = args.points // (2 * OSR)
    noise = 1 if args.noise == "on" else 0

    try:
        if not params.is_file():
            raise RunError(f"no parameter file {params}")
        if setting(params, "mode") != MODE_VALUE[args.mode] or setting(params, "fclk") != fclk:
            raise RunError(f"{params} is not a {args.mode}-mode file")
        out.mkdir(parents=True, exist_ok=True)
        binary = build(out / "obj")

        # Run the tones at -6 dBFS
        results = {}
        seconds = []
        for index, fast_frequency in enumerate(TONES_FAST):
            frequency = fast_frequency * fclk / FCLK["fast"]
            tone_bin = coherent_bin(frequency, fclk, args.points)
            name = label(frequency)
            log(f"tone {name} in bin {tone_bin} of {args.points}, noise {args.noise}")
            start = time.monotonic()
            bits = run(binary, params, out / f"tone_{name}.bits", SETTLE + args.points,
                       {"amplitude": AMPLITUDE, "frequency": f"{tone_bin * fclk / args.points:.12g}",
                        "noise": noise, "seed": args.seed + index})
            seconds.append(time.monotonic() - start)
            results[name] = tone(bits[SETTLE:], tone_bin, band_bins)

        # Run DC from the reset state, without noise like the transistor runs
        log(f"DC {DC_LEVEL} FS for {DC_CYCLES} cycles from reset, noise off")
        dc_bits = run(binary, params, out / "dc.bits", DC_CYCLES,
                      {"dc": DC_LEVEL, "noise": 0, "states": out / "dc.states"})
        density = density_fs(dc_bits, DC_SKIP, DC_WINDOW)

        # Run the tone of the transistor sine run, without noise
        log(f"sine in bin {SINE_BIN} of {SINE_CYCLES} after {SINE_SKIP} cycles, noise off")
        sine_bits = run(binary, params, out / "sine.bits", SINE_SKIP + SINE_CYCLES,
                        {"amplitude": AMPLITUDE, "frequency": f"{SINE_BIN * fclk / SINE_CYCLES:.12g}",
                         "noise": 0})
        sine = sndr_db(sine_bits[SINE_SKIP:], SINE_BIN, SINE_CYCLES // (2 * OSR))
    except (RunError, ValueError, OSError) as error:
        log(str(error))
        return 1

    # Print the figures
    print(f"# model, {args.mode} mode, {params.name}, noise {args.noise}, -6 dBFS, "
          f"Hann window, {args.points} points after {SETTLE} settling cycles, "
          f"band {band / 1e3:g} kHz, {len(results)} tones")
    for name, result in results.items():
        print(f"sndr_{name}_db = {result.sndr_db:.2f}")
    for name, result in results.items():
        print(f"hd3_{name}_dbc = {result.hd3_dbc:.1f}")
    print(f"sndr_db = {worst_sndr(results)[1]:.2f}")
    print(f"hd3_dbc = {worst_hd3(results)[1]:.1f}")
    print(f"# DC {DC_LEVEL} FS from reset, bits {DC_SKIP + 1} to {DC_SKIP + DC_WINDOW}, noise off")
    print(f"model_density_fs = {density:.6f}")
    print(f"# tone in bin {SINE_BIN} of {SINE_CYCLES} after {SINE_SKIP} cycles, noise off, Hann window")
    print(f"sine_sndr_db = {sine:.2f}")
    print(f"# model run time for one tone of {SETTLE + args.points} cycles: {max(seconds):.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
