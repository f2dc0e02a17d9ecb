#!/usr/bin/env python3
"""Figures of the whole-modulator bench from its table."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from modloop import extract, figures  # noqa: E402
from wavetable import TableError, column, read_table  # noqa: E402

SETTLE = 32
WINDOW = 256


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ""))
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        print("mod_post: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2

    # read the table and cut it into cycles
    print(f"mod_post: reading {folder / 'mod.dat'}", file=sys.stderr)
    try:
        table = read_table(folder / "mod.dat")
        x_in = column(table, "v(xin)")[0]
        run = extract(table, float(vdd), SETTLE + WINDOW + 1)
        result = figures(run, x_in, SETTLE, WINDOW)
    except (TableError, ValueError) as error:
        print(f"mod_post: {error}", file=sys.stderr)
        return 1

    # print figures and the bits for the record
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print("bits: " + "".join("1" if y > 0 else "0" for y in run.bits), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
