"""Bits and loop states of the whole-modulator bench.

Loop units: FS is the differential DAC reference (0.5 V). The first integrator's
differential output is a1 * v1 * FS, the second's -k * v2 * FS, because the
second integrator inverts. Cycle n starts at the CLK rise that begins its P1.
The comparator decides y[n] at the end of that P1, and BIT carries y[n] at the
next CLK rise. The loop equations are

    v1[n+1] = v1[n] + x - y[n]
    v2[n]   = v2[n-1] + v1[n] + x - y[n-1]

An input-referred offset of the first integrator adds to x in the first
equation alone, so the mean error of that equation over the window is the
offset, switch charge injection included. 1 FS at the input is FS_VOLTS
differential, as the bench drives VINP - VINN = x * FS_VOLTS.
"""

from dataclasses import dataclass

from wavetable import TableError, before, column, crossings, sample

A1 = 0.5
K = 0.2
FS_VOLTS = 0.5


@dataclass
class Run:
    bits: list      # y[n] as +1 or -1
    v1: list        # v1[n], loop units, at the end of P1 of cycle n
    v2: list        # v2[n], loop units, at the end of P1 of cycle n


def _cycle_starts(table, vdd):
    """CLK rises and falls, the period and the index of the rise that starts the first P1."""
    time = column(table, "time")
    clk = column(table, "v(clk)")
    p1 = column(table, "v(xdut.p1)")

    half = vdd / 2
    p1_rises = crossings(time, p1, half)
    if not p1_rises:
        raise TableError("P1 never rises: the clocks did not start")
    rises = crossings(time, clk, half)
    falls = crossings(time, clk, half, rising=False)
    if len(rises) < 2:
        raise TableError("CLK has fewer than two rising edges")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)

    # the CLK rise that starts the first P1, which may cross mid-supply a few
    # tens of picoseconds ahead of CLK itself
    starts = [t for t in rises if abs(p1_rises[0] - t) < period / 4]
    if not starts:
        raise TableError("no CLK rise within a quarter period of the first P1")
    return rises, falls, period, rises.index(starts[0])


def cycles_held(table, vdd):
    """Whole cycles in the table from the first P1, each with the CLK rise that ends it."""
    rises, _, _, first = _cycle_starts(table, vdd)
    return len(rises) - first - 1


def extract(table, vdd, cycles, guard=1e-9):
    """Cut a bench table into cycles from the first P1 and read y, v1 and v2."""
    time = column(table, "time")
    bit = column(table, "v(bit)")
    out1 = [p - n for p, n in zip(column(table, "v(xdut.out1p)"), column(table, "v(xdut.out1n)"))]
    out2 = [p - n for p, n in zip(column(table, "v(xdut.out2p)"), column(table, "v(xdut.out2n)"))]

    half = vdd / 2
    rises, falls, period, first = _cycle_starts(table, vdd)
    if len(rises) < first + cycles + 1:
        raise TableError(f"the run holds {len(rises) - first - 1} cycles after the first P1, "
                         f"{cycles} are needed")

    bits, v1, v2 = [], [], []
    for n in range(cycles):
        start = rises[first + n]
        end = [t for t in falls if start < t < start + period]
        if not end:
            raise TableError(f"cycle {n} has no CLK fall")
        # take the last table point before the CLK fall, because an interpolated
        # sample on a coarse grid mixes in the edge of the next phase
        at = end[0] - guard
        v1.append(before(time, out1, at) / (A1 * FS_VOLTS))
        v2.append(-before(time, out2, at) / (K * FS_VOLTS))
        bits.append(1 if sample(time, bit, rises[first + n + 1]) > half else -1)
    return Run(bits, v1, v2)


def worst(values):
    """Largest magnitude, whatever the order and sign."""
    if not values:
        raise ValueError("no values")
    return max(abs(value) for value in values)


def figures(run, x, settle=32, window=256):
    """The mod bench's figures over the window of bits after settle cycles.

    At x = 0.25 the ideal loop gives five ones in every block of eight bits
    counted from the start of the window; blocks_off counts the blocks that do not.
    offset_mv is the mean of the first equation's error, in mV differential at
    the input.
    """
    if len(run.bits) < settle + window + 1:
        raise ValueError(f"{len(run.bits)} cycles, need {settle + window + 1}")
    span = range(settle, settle + window)
    bits = [run.bits[n] for n in span]
    density = sum(bits) / window

    loop1 = [run.v1[n + 1] - run.v1[n] - x + run.bits[n] for n in span]
    loop2 = [run.v2[n] - run.v2[n - 1] - run.v1[n] - x + run.bits[n - 1] for n in span]
    blocks = [bits[i:i + 8].count(1) for i in range(0, window - 7, 8)]

    return {
        "density_fs": density,
        "density_err_fs": abs(density - x),
        "ones": bits.count(1),
        "v1_start_fs": run.v1[settle],
        "v1_end_fs": run.v1[settle + window],
        "v1_peak_fs": worst([run.v1[n] for n in span]),
        "v2_peak_fs": worst([run.v2[n] for n in span]),
        "loop1_err_fs": worst(loop1),
        "loop2_err_fs": worst(loop2),
        "offset_mv": 1e3 * FS_VOLTS * sum(loop1) / window,
        "blocks_off": sum(1 for ones in blocks if ones != 5),
    }
