#!/usr/bin/env python3
"""Worst deviation of the decimated bitstream from the decimated input, after a ramp or sine run."""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from meissa.measure import conversion_error, read_wrdata  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", choices=["ramp", "sine"])
    parser.add_argument("--period", type=float, required=True, help="clock period, s")
    parser.add_argument("--first", type=float, required=True, help="first strobe instant, s")
    parser.add_argument("--count", type=int, required=True, help="number of strobes")
    parser.add_argument("--delay", type=int, default=0, help="loop delay in clock cycles")
    parser.add_argument("--ratio", type=int, default=64, help="decimation ratio")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("convert_post: SIGNOFF_DIR is not set")
    try:
        data = read_wrdata(pathlib.Path(folder) / "conversion.txt")
        result = conversion_error(data, arguments.period, arguments.first, arguments.count,
                                  arguments.delay, arguments.ratio)
    except (OSError, ValueError) as error:
        sys.exit(f"convert_post {arguments.name}: {error}")

    print(f"{arguments.name}: {result['bits']} bits, {result['outputs']} decimated outputs, "
          f"density {result['density']:.4f}, supply {result['vdd']:.3f} V")
    print(f"error_pct = {result['error_pct']:.4f}")


if __name__ == "__main__":
    main()
