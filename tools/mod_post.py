#!/usr/bin/env python3
"""Figures of the whole-modulator bench from its table."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from modloop import extract, figures  # noqa: E402
from postrun import post  # noqa: E402
from wavetable import column  # noqa: E402

SETTLE = 32
WINDOW = 256


def compute(table, vdd):
    """Cut the table into cycles and measure the window; the bits go to stderr for the record."""
    x_in = column(table, "v(xin)")[0]
    run = extract(table, vdd, SETTLE + WINDOW + 1)
    result = figures(run, x_in, SETTLE, WINDOW)
    print("bits: " + "".join("1" if y > 0 else "0" for y in run.bits), file=sys.stderr)
    return [f"{name} = {value:.6g}" for name, value in result.items()]


if __name__ == "__main__":
    sys.exit(post("mod_post", "mod.dat", compute, sys.argv))
