#!/usr/bin/env python3
"""SNDR of the whole-modulator sine run from its table."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from modloop import extract  # noqa: E402
from postrun import post  # noqa: E402
from spectrum import sndr_db  # noqa: E402

SETTLE = 64
CYCLES = 4096
TONE_BIN = 9
OSR = 64


def compute(table, vdd):
    """Keep the bits after settling and take the in-band SNDR of the tone."""
    run = extract(table, vdd, SETTLE + CYCLES)
    bits = run.bits[SETTLE:]
    sndr = sndr_db(bits, TONE_BIN, CYCLES // (2 * OSR))
    return [f"sine_cycles = {len(bits)}", f"sndr_db = {sndr:.2f}"]


if __name__ == "__main__":
    sys.exit(post("sine_post", "sine.dat", compute, sys.argv))
