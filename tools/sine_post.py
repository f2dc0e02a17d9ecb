#!/usr/bin/env python3
"""SNDR of the whole-modulator sine run from its table."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from modloop import cycles_held, extract  # noqa: E402
from postrun import post  # noqa: E402
from spectrum import sndr_db  # noqa: E402
from wavetable import TableError, column  # noqa: E402

SETTLE = 64
CYCLES = 4096
TONE_BIN = 9
OSR = 64


def compute(table, vdd):
    """Keep the bits after settling and take the in-band SNDR of the tone."""
    # Count the cycles first, because a run that stopped still writes its
    # table, and a short record must fail rather than give a spectrum.
    needed = SETTLE + CYCLES
    held = cycles_held(table, vdd)
    end_us = column(table, "time")[-1] * 1e6
    print(f"sine_post: the table holds {held} cycles after the first P1 and ends at {end_us:.3f} us",
          file=sys.stderr)
    if held < needed:
        raise TableError(f"the record needs {needed} cycles ({SETTLE} to settle and {CYCLES} measured), "
                         f"the table holds {held}: the run stopped early")

    run = extract(table, vdd, needed)
    bits = run.bits[SETTLE:]
    sndr = sndr_db(bits, TONE_BIN, CYCLES // (2 * OSR))
    return [f"sine_cycles = {len(bits)}", f"sndr_db = {sndr:.2f}"]


if __name__ == "__main__":
    sys.exit(post("sine_post", "sine.dat", compute, sys.argv))
