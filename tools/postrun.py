"""Frame shared by the bench post-processors: run folder, supply and table."""

import os
import sys
from pathlib import Path

from wavetable import TableError, read_table


def post(tool, table_name, compute, argv):
    """Read TABLE_NAME from the run folder and print what compute(table, vdd) returns.

    The folder is the first argument or $SIGNOFF_DIR, the supply $SIGNOFF_VDD.
    Exit status 2 means no supply was given, 1 that the table could not be read
    or measured; nothing goes to stdout then, so no figure is half-printed.
    """
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ""))
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        print(f"{tool}: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    print(f"{tool}: reading {folder / table_name}", file=sys.stderr)
    try:
        lines = compute(read_table(folder / table_name), float(vdd))
    except (TableError, ValueError) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
