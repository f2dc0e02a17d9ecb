"""Datasheet plots from the runs of a sign-off folder."""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_run  # noqa: E402
from spectrum import coherent_bin, read_bits, sndr_db  # noqa: E402

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

STAMP = "made by tools/plots.py from {}"


def read_table(path):
    """Columns of a wrdata table with vector names, by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such table")
    with open(path) as table:
        names = table.readline().split()
        rows = np.loadtxt(table, ndmin=2)
    if not names or rows.shape[1] != len(names) or len(rows) < 10:
        raise ValueError(f"{path}: not a wrdata table with vector names")
    return {name: rows[:, i] for i, name in enumerate(names)}


def finish(figure, out, source):
    figure.text(0.99, 0.01, STAMP.format(source), ha="right", va="bottom", fontsize=6, color="0.5")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=100)
    plt.close(figure)
    print(f"plots: wrote {out}")


def plot_wake(table, out, source, release=0.2e-6, span=3e-6):
    """Bias current and both output common modes after the first PD release."""
    wave = read_table(table)
    time = wave["time"]
    keep = (time >= release - 0.2e-6) & (time <= release + span)
    t_us = (time[keep] - release) * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(t_us, wave["wake_ib"][keep] * 1e6, color="C0")
    top.set_ylabel("OTA1 bias (uA)")
    edge = top.twinx()
    edge.plot(t_us, wave["wake_bgood"][keep], color="C3", lw=0.8)
    edge.set_ylabel("BGOOD (V)", color="C3")
    bottom.plot(t_us, wave["cm1"][keep], label="first integrator")
    bottom.plot(t_us, wave["cm2"][keep], label="second integrator")
    bottom.set_ylabel("output CM (V)")
    bottom.set_xlabel("time after PD release (us)")
    bottom.legend(fontsize=8)
    for axis in (top, bottom):
        axis.axvline(1.5, color="0.6", ls=":")
        axis.grid(alpha=0.3)
    top.set_title("Wake-up from power-down, fast mode")
    finish(figure, out, source)


def plot_settle(table, out, source, window=28e-9):
    """int1's differential output after the full-scale DAC step, with the error band."""
    wave = read_table(table)
    time, vout, dac = wave["time"], wave["vout"], wave["v(dn)"]
    rises = np.flatnonzero((dac[:-1] < 0.6) & (dac[1:] >= 0.6))
    if len(rises) < 5:
        raise ValueError(f"{table}: fewer than five DAC edges")
    start = time[rises[4]]
    final = vout[-1]
    keep = (time >= start - 2e-9) & (time <= start + 40e-9)
    error = (vout[keep] - final) / abs(final) * 100
    t_ns = (time[keep] - start) * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(t_ns, vout[keep])
    top.set_ylabel("differential output (V)")
    top.set_title("int1 settling, extracted, tt, fast mode")
    bottom.plot(t_ns, error)
    bottom.axhspan(-0.1, 0.1, color="C2", alpha=0.15, label="0.1 % band")
    bottom.set_ylim(-1, 1)
    bottom.set_xlabel("time after the DAC switch closes (ns)")
    bottom.set_ylabel("error (%)")
    for axis in (top, bottom):
        axis.axvline(window * 1e9, color="0.5", ls=":")
        axis.grid(alpha=0.3)
    bottom.legend(fontsize=8, loc="lower right")
    finish(figure, out, source)


def plot_spectrum(bits_file, tone_bin, out, source, fclk=16e6, settle=model_run.SETTLE):
    """Output spectrum of one model tone, Hann window, in dBFS."""
    bits = read_bits(bits_file)[settle:]
    count = len(bits)
    window = np.hanning(count + 1)[:count]
    spectrum = np.abs(np.fft.rfft(bits * window)) / (window.sum() / 2)
    frequency = np.arange(len(spectrum)) * fclk / count
    level = 20 * np.log10(np.maximum(spectrum, 1e-12))
    band_bins = count // (2 * model_run.OSR)
    figure, axis = plt.subplots(figsize=(6, 3.8))
    axis.semilogx(frequency[1:], level[1:], lw=0.5)
    axis.axvline(fclk / (2 * model_run.OSR), color="0.5", ls=":", label="125 kHz band edge")
    axis.set_xlim(frequency[1], fclk / 2)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output (dBFS)")
    found = sndr_db(read_bits(bits_file)[settle:], tone_bin, band_bins)
    axis.set_title(f"Model spectrum, -6 dBFS at {tone_bin * fclk / count / 1e3:.1f} kHz, SNDR {found:.1f} dB")
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(alpha=0.3)
    finish(figure, out, source)


def plot_levels(params, out, source, folder, frequency=20e3, fclk=16e6, points=2 ** 16):
    """SNDR of the model against input level at one tone."""
    binary = model_run.build(pathlib.Path(folder) / "obj")
    tone_bin = coherent_bin(frequency, fclk, points)
    levels = np.array(sorted(set(range(-80, 1, 4)) | {-6}), dtype=float)
    found = []
    for index, level in enumerate(levels):
        amplitude = 10 ** (level / 20)
        bits = model_run.run(binary, params, pathlib.Path(folder) / "level.bits", model_run.SETTLE + points,
                             {"amplitude": f"{amplitude:.6g}", "frequency": f"{tone_bin * fclk / points:.12g}",
                              "seed": 1 + index})
        try:
            found.append(sndr_db(bits[model_run.SETTLE:], tone_bin, points // (2 * model_run.OSR)))
        except ValueError:
            found.append(np.nan)
        print(f"plots: {level:+.0f} dBFS gives {found[-1]:.2f} dB")
    figure, axis = plt.subplots(figsize=(6, 3.8))
    axis.plot(levels, found, marker="o", ms=3)
    axis.axhline(68, color="C3", ls=":", label="68 dB at -6 dBFS")
    axis.axvline(-6, color="0.6", ls=":")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title(f"Model SNDR against level, {tone_bin * fclk / points / 1e3:.1f} kHz, 125 kHz band, "
                   f"{points} points")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    finish(figure, out, source)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff", help="folder of the sign-off runs")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args()
    root = pathlib.Path(args.signoff)
    out = pathlib.Path(args.out)

    def named(path):
        return "build/signoff/" + str(pathlib.Path(path).relative_to(root))

    # Wake-up and extracted settling at tt
    wake = root / "enscif/spec/wake/tt_mode_1/wake.dat"
    plot_wake(wake, out / "wake.png", named(wake))
    settle = root / "int1/spec/settle/tt_mode_1/settle.dat"
    plot_settle(settle, out / "int1_settle.png", named(settle))

    # Model at tt from the model bench's own parameter file
    model = root / "enscif/spec/model/tt_mode_1.0"
    if not (model / "params.txt").is_file():
        model = root / "enscif/spec/model/tt_mode_1"
    worst = worst_tone(model / "command.log")
    plot_spectrum(model / "model" / f"tone_{worst}.bits", tone_bin_of(worst), out / "model_spectrum.png",
                  named(model / "model" / f"tone_{worst}.bits"))
    plot_levels(model / "params.txt", out / "model_levels.png", named(model / "params.txt"), root / "plots")
    return 0


def worst_tone(log):
    """Name of the tone with the lowest SNDR in a model bench log, e.g. 41k."""
    found = {}
    for line in pathlib.Path(log).read_text().splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=" and parts[0].startswith("sndr_") and parts[0] != "sndr_db":
            found[parts[0][len("sndr_"):-len("_db")]] = float(parts[2])
    if not found:
        raise ValueError(f"{log}: no tone SNDR")
    return min(found, key=found.get)


def tone_bin_of(name, fclk=16e6, points=model_run.POINTS):
    """Bin of one of model_run's fast-mode tones, found by its name (10k, 41k)."""
    for frequency in model_run.TONES_FAST:
        if model_run.label(frequency) == name:
            return coherent_bin(frequency, fclk, points)
    raise ValueError(f"no model tone is named {name}")

if __name__ == "__main__":
    sys.exit(main())
