"""Datasheet plots from the runs of a sign-off folder."""

import argparse
import pathlib
import sys

import numpy as np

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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff", help="folder of the sign-off runs")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args()
    root = pathlib.Path(args.signoff)
    out = pathlib.Path(args.out)

    # Wake-up and extracted settling at tt
    wake = root / "enscif/spec/wake/tt_mode_1/wake.dat"
    plot_wake(wake, out / "wake.png", wake)
    settle = root / "int1/spec/settle/tt_mode_1/settle.dat"
    plot_settle(settle, out / "int1_settle.png", settle)
    return 0


if __name__ == "__main__":
    sys.exit(main())
