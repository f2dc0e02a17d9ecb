"""Waveform tables written by ngspice's wrdata."""

from pathlib import Path


class TableError(ValueError):
    """A table that is missing, empty or cannot be read."""


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to list of floats, in file order.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")

    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{path}: empty table")

    names = lines[0].split()
    if len(names) < 2 or len(set(names)) != len(names):
        raise TableError(f"{path}: bad header {lines[0]!r}")

    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from None
        for name, value in zip(names, values):
            columns[name].append(value)

    if not columns[names[0]]:
        raise TableError(f"{path}: header but no rows")
    time = columns[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise TableError(f"{path}: scale is not increasing")

    # ngspice can put two time points closer than the printed digits at a
    # breakpoint; of rows with one time, the last holds the solution that the
    # run went on from
    keep = [i for i in range(len(time)) if i + 1 == len(time) or time[i + 1] != time[i]]
    if len(keep) != len(time):
        columns = {name: [values[i] for i in keep] for name, values in columns.items()}
    return columns


def column(table, name):
    """Return a column, matching ngspice's names without regard to case."""
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise TableError(f"no column {name!r} in table (have {', '.join(table)})")


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, linearly interpolated."""
    found = []
    for i in range(1, len(time)):
        before, after = values[i - 1], values[i]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[i - 1] + share * (time[i] - time[i - 1]))
    return found


def _bracket(time, at):
    """Indices of the two table points around time at, which must lie inside the table."""
    if not time[0] <= at <= time[-1]:
        raise TableError(f"sample at {at:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    return low, high


def sample(time, values, at):
    """Value at time at, linearly interpolated; at must lie inside the table."""
    low, high = _bracket(time, at)
    span = time[high] - time[low]
    share = (at - time[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def before(time, values, at):
    """Value at the last point of the table at or before time at, not interpolated.

    Use it where the next point may already hold the next phase's edge.
    """
    low, high = _bracket(time, at)
    return values[high] if time[high] <= at else values[low]
