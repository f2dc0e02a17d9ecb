#!/usr/bin/env python3
"""Bit stream of the ideal Enscif loop with a sine input."""

import argparse
import math
import sys


def ideal_bits(amplitude, cycle, length):
    """Bits of the ideal loop from the reset state, as 0 and 1."""
    v1, v2, y_previous = 0.0, 0.0, -1
    bits = []
    for n in range(length):
        x = amplitude * math.sin(2 * math.pi * cycle * n / length)
        v2 = v2 + v1 + x - y_previous
        y = 1 if v2 >= 0 else -1
        v1 = v1 + x - y
        y_previous = y
        bits.append((y + 1) // 2)
    return bits


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--amplitude", type=float, default=0.5, help="peak in FS")
    parser.add_argument("--cycles", type=int, default=11, help="sine periods in the stream")
    parser.add_argument("--length", type=int, default=8192, help="bits")
    args = parser.parse_args()

    if not 0 <= args.amplitude < 1 or args.length < 1:
        sys.exit("amplitude must lie in [0, 1) FS and length be positive")

    bits = ideal_bits(args.amplitude, args.cycles, args.length)
    with open(args.output, "w") as handle:
        handle.write(f"# ideal loop, made by tools/ideal_bits.py: {args.amplitude} FS sine, "
                     f"{args.cycles} periods in {args.length} bits\n")
        handle.writelines(f"{bit}\n" for bit in bits)
    print(f"ideal_bits: {len(bits)} bits, density {sum(bits) / len(bits):.4f}, in {args.output}")


if __name__ == "__main__":
    main()
