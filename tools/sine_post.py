#!/usr/bin/env python3
"""SNDR of the whole-modulator sine run from its table."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from modloop import extract  # noqa: E402
from spectrum import sndr_db  # noqa: E402
from wavetable import TableError, read_table  # noqa: E402

SETTLE = 64
CYCLES = 4096
TONE_BIN = 9
OSR = 64


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ""))
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        print("sine_post: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2

    # cut the table into cycles and keep the bits after settling
    print(f"sine_post: reading {folder / 'sine.dat'}", file=sys.stderr)
    try:
        table = read_table(folder / "sine.dat")
        run = extract(table, float(vdd), SETTLE + CYCLES)
        bits = run.bits[SETTLE:]
        sndr = sndr_db(bits, TONE_BIN, CYCLES // (2 * OSR))
    except (TableError, ValueError) as error:
        print(f"sine_post: {error}", file=sys.stderr)
        return 1

    print(f"sine_cycles = {len(bits)}")
    print(f"sndr_db = {sndr:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
