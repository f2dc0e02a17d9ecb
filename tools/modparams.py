"""Measurements behind the model's parameter file."""

import math
from pathlib import Path

from wavetable import sample

# Names of the parameter file, in the order written
PARAMS = [
    "mode", "fclk", "temp", "vref",
    "cs1", "ci1", "c12", "cff", "ci2", "cp1", "cp2",
    "ota1_a0", "ota1_c3", "ota1_gbw", "ota1_sr", "ota1_psd", "ota1_kf",
    "ota2_a0", "ota2_c3", "ota2_gbw", "ota2_sr", "ota2_psd", "ota2_kf",
    "comp_vos",
]


class ParamError(ValueError):
    """A measurement that has no sound answer."""


def cubic_fit(vout, vin):
    """Least-squares fit of vin = offset + vout / a0 + c3 * vout^3.

    Returns a0, c3, the offset and the rms residual, all in volts where they
    have a unit.
    """
    if len(vout) != len(vin) or len(vout) < 5:
        raise ParamError(f"{len(vout)} points for the cubic fit, need at least 5")
    basis = [[1.0, v, v ** 3] for v in vout]
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * y for row, y in zip(basis, vin)) for i in range(3)]
    offset, slope, c3 = _solve(normal, right)
    if slope <= 0:
        raise ParamError(f"the input does not follow the output (slope {slope:.3g})")
    residual = math.sqrt(sum((offset + slope * v + c3 * v ** 3 - y) ** 2
                             for v, y in zip(vout, vin)) / len(vout))
    return {"a0": 1 / slope, "c3": c3, "offset": offset, "residual": residual}


def _solve(matrix, right):
    """Gaussian elimination with partial pivoting for a small system."""
    size = len(right)
    rows = [list(matrix[i]) + [right[i]] for i in range(size)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(rows[r][col]))
        if abs(rows[pivot][col]) < 1e-300:
            raise ParamError("singular fit: the sweep points do not span the range")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(col + 1, size):
            share = rows[r][col] / rows[col][col]
            rows[r] = [a - share * b for a, b in zip(rows[r], rows[col])]
    solution = [0.0] * size
    for r in reversed(range(size)):
        solution[r] = (rows[r][size] - sum(rows[r][c] * solution[c] for c in range(r + 1, size))) / rows[r][r]
    return solution


def unity_crossing(frequency, magnitude):
    """First frequency at which a falling magnitude crosses 1, log-interpolated."""
    if magnitude[0] <= 1:
        raise ParamError(f"the gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, below 1")
    for i in range(1, len(frequency)):
        if magnitude[i] <= 1 < magnitude[i - 1]:
            low, high = math.log(magnitude[i - 1]), math.log(magnitude[i])
            share = low / (low - high)
            return math.exp(math.log(frequency[i - 1]) + share * math.log(frequency[i] / frequency[i - 1]))
    raise ParamError(f"the gain stays above 1 up to {frequency[-1]:g} Hz")


def value_at(frequency, values, at):
    """A column read at one frequency inside the sweep, interpolated on log frequency."""
    if not frequency[0] <= at <= frequency[-1]:
        raise ParamError(f"{at:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    logs = [math.log(f) for f in frequency]
    return sample(logs, values, math.log(at))


def flat_floor(frequency, density, low=1e5, high=1e8):
    """White floor of a noise density: the lowest value between low and high.

    Flicker noise lifts the density below the floor and the output stage above
    it, so the minimum over the band is the flat part. Returns the floor and the
    frequency where it lies.
    """
    band = [(d, f) for f, d in zip(frequency, density) if low <= f <= high]
    if len(band) < 3:
        raise ParamError(f"{len(band)} noise points between {low:g} and {high:g} Hz")
    if any(not math.isfinite(d) or d <= 0 for d, _ in band):
        raise ParamError("the noise density is not positive and finite in the band")
    return min(band)


def read_noise_parts(path):
    """Names and values of an ASCII rawfile of one integrated-noise point."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values = [float(token) for line in lines[lines.index("Values:") + 1:] for token in line.split()]
    except (StopIteration, ValueError, IndexError) as error:
        raise ParamError(f"{path}: not an ASCII rawfile of integrated noise ({error})") from error
    if len(values) != count + 1:
        raise ParamError(f"{path}: {len(values) - 1} values for {count} names")
    return dict(zip(names, values[1:]))


GATE_CURRENT = ("igd", "igs", "igig")


def own_noise(parts, instance):
    """In-band input noise of one instance's devices, its gate-current share, and every source's.

    Each device's total stands under its own name, and its separate sources
    under that name with a suffix (_flicker, _igs), so only the totals are
    added. The first figure leaves out the gate-current shot noise
    (GATE_CURRENT), which is returned apart.
    """
    total = parts.get("v(inoise_total)")
    if total is None or not math.isfinite(total) or total <= 0:
        raise ParamError("the noise parts hold no positive inoise_total")
    sources = {name[len("v(inoise_total_"):-1]: value for name, value in parts.items()
               if name.startswith("v(inoise_total_")}
    own = 0.0
    gate = 0.0
    every = 0.0
    for source, value in sources.items():
        cuts = [index for index, character in enumerate(source) if character == "_"]
        if any(source[:index] in sources for index in cuts):
            continue
        every += value * value
        if source.startswith(f"n.{instance}."):
            own += value * value
            gate += sum(sources.get(f"{source}_{part}", 0.0) ** 2 for part in GATE_CURRENT)
    if not sources or abs(math.sqrt(every) / total - 1) > 0.01:
        raise ParamError(f"the device totals add up to {math.sqrt(every):.4g} V, not {total:.4g} V")
    if gate > own * (1 + 1e-9):
        raise ParamError(f"the gate-current parts of {instance} exceed its devices' totals")
    return math.sqrt(max(own - gate, 0.0)), math.sqrt(gate), total


def band_rms(frequency, density, low, high):
    """Root of the integral of a density squared from low to high, trapezoidal on the sweep points."""
    band = [(f, d) for f, d in zip(frequency, density) if low <= f <= high]
    if len(band) < 2 or band[0][0] > low * 1.01 or band[-1][0] < high / 1.5:
        raise ParamError(f"the sweep does not cover {low:g} to {high:g} Hz")
    total = sum((f2 - f1) * (d1 ** 2 + d2 ** 2) / 2 for (f1, d1), (f2, d2) in zip(band, band[1:]))
    return math.sqrt(total)


def peak_slope(time, values, start, stop):
    """Largest slope toward the final value between start and stop.

    A switched-capacitor step first kicks the output away from its final
    value through the integrating capacitor, faster than the OTA can move it.
    The slope is therefore taken in the direction of the step and only after
    the farthest point of that kick.
    """
    inside = [i for i in range(len(time)) if start <= time[i] <= stop]
    if len(inside) < 10:
        raise ParamError(f"{len(inside)} table points between {start:g} and {stop:g} s")
    direction = 1 if values[inside[-1]] >= values[inside[0]] else -1
    kick = min(inside, key=lambda i: direction * values[i])
    slopes = [direction * (values[i] - values[i - 1]) / (time[i] - time[i - 1])
              for i in inside if i > kick]
    if not slopes or max(slopes) <= 0:
        raise ParamError("the output never moves toward its final value")
    return max(slopes)


def switch_point(level, decision):
    """Input level at which a sorted sweep of decisions changes from 0 to 1."""
    pairs = sorted(zip(level, decision))
    ones = [d > 0.5 for _, d in pairs]
    if all(ones) or not any(ones):
        raise ParamError("the decisions never change over the sweep")
    flips = [i for i in range(1, len(ones)) if ones[i] != ones[i - 1]]
    if len(flips) != 1 or not ones[-1]:
        raise ParamError(f"the decisions change {len(flips)} times over the sweep, not once from 0 to 1")
    i = flips[0]
    return (pairs[i - 1][0] + pairs[i][0]) / 2


def write_params(path, params, source):
    """Write the parameter file: one 'name = value' line each, SI units."""
    missing = [name for name in PARAMS if name not in params]
    extra = [name for name in params if name not in PARAMS]
    if missing or extra:
        raise ParamError(f"parameter set: missing {missing}, unknown {extra}")
    for name in PARAMS:
        if not math.isfinite(params[name]):
            raise ParamError(f"{name} is {params[name]}")
    lines = [f"# Model parameters at {source}"]
    lines += [f"{name} = {params[name]:.6g}" for name in PARAMS]
    path.write_text("\n".join(lines) + "\n")
