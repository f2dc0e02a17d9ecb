"""Parallel reduction of a Magic extraction"""

import argparse
import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREAS = ("ad", "as", "pd", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ExtractionError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ExtractionError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def join_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parameters(words):
    found = OrderedDict()
    for word in words:
        if "=" not in word:
            raise ExtractionError(f"'{word}' is not a parameter")
        name, text = word.split("=", 1)
        found[name.lower()] = text
    return found


def reduce(text):
    """Return the netlist with parallel fingers, parallel capacitors and shorted parts merged away."""
    head, body, tail = [], [], []
    devices = OrderedDict()
    capacitors = OrderedDict()
    counts = {"mos_in": 0, "mos_out": 0, "cap_in": 0, "cap_out": 0, "dropped": 0}
    inside = False
    for line in join_lines(text):
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = True
            head.append(line)
            continue
        if first == ".ends":
            inside = False
            tail.append(line)
            continue
        if not inside or first.startswith("*"):
            (head if not body and not devices else tail).append(line)
            continue

        # Transistors: the fingers of one device share every net and size.
        # The kit's mismatch models divide the threshold and mobility spread
        # by sqrt(m), so one merged instance keeps the fingers' mean spread.
        if first.startswith("x") and len(words) > 5 and words[5] in MOS:
            counts["mos_in"] += 1
            drain, gate, source, bulk, model = words[1:6]
            sizes = parameters(words[6:])
            if "m" in sizes:
                raise ExtractionError(f"{words[0]} already has m")
            if drain == gate == source == bulk:
                counts["dropped"] += 1
                continue
            areas = [value(sizes.pop(name, "0")) for name in AREAS]
            if source < drain:
                drain, source = source, drain
                areas = [areas[1], areas[0], areas[3], areas[2]]
            key = (model, drain, gate, source, bulk, tuple(sizes.items()))
            entry = devices.setdefault(key, [0, [0.0] * 4])
            entry[0] += 1
            entry[1] = [total + area for total, area in zip(entry[1], areas)]
            continue

        # Wiring capacitors: one between each pair of nets
        if first.startswith("c"):
            if len(words) != 4:
                raise ExtractionError(f"cannot read the capacitor line '{line}'")
            counts["cap_in"] += 1
            if words[1] == words[2]:
                counts["dropped"] += 1
                continue
            pair = tuple(sorted(words[1:3]))
            capacitors[pair] = capacitors.get(pair, 0.0) + value(words[3])
            continue

        # MIM capacitors with both plates on one net
        if first.startswith("x") and len(words) > 3 and words[3] == "cap_cmim" and words[1] == words[2]:
            counts["dropped"] += 1
            continue
        body.append(line)

    lines = list(head) + body
    for index, ((model, drain, gate, source, bulk, sizes), (count, areas)) in enumerate(devices.items()):
        shared = " ".join(f"{name}={text}" for name, text in sizes)
        each = " ".join(f"{name}={area / count:.6g}" for name, area in zip(AREAS, areas))
        lines.append(f"XM{index} {drain} {gate} {source} {bulk} {model} {shared} {each} m={count}")
    for index, ((plus, minus), farads) in enumerate(capacitors.items()):
        lines.append(f"CW{index} {plus} {minus} {farads:.6g}")
    counts["mos_out"] = len(devices)
    counts["cap_out"] = len(capacitors)
    return "\n".join(lines + tail) + "\n", counts


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extraction")
    parser.add_argument("output")
    args = parser.parse_args(argv)

    # Read, merge and write
    try:
        with open(args.extraction) as handle:
            text, counts = reduce(handle.read())
    except (OSError, ExtractionError) as error:
        print(f"reduce_ext: {error}", file=sys.stderr)
        return 1
    if counts["mos_in"] == 0:
        print(f"reduce_ext: no transistor in {args.extraction}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"reduce_ext: {counts['mos_in']} transistors to {counts['mos_out']}, "
          f"{counts['cap_in']} capacitors to {counts['cap_out']}, {counts['dropped']} shorted parts dropped",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
