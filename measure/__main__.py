"""Testbench measurement command."""

import argparse
import math
import os
import sys
from pathlib import Path

from .benches import BENCHES
from .waveform import MeasureError


def _number(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure", description="Print the figures of one Digrail testbench run."
    )
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("--dir", help="run folder, $SIGNOFF_DIR when not given")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no run folder, set SIGNOFF_DIR or give --dir")

    try:
        result = BENCHES[args.bench](Path(folder))
        for name, value in result.figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"figure {name} is not a number")
    except MeasureError as error:
        print(f"measure: {args.bench}: cannot measure: {error}", file=sys.stderr)
        return 2

    for name, value in result.figures.items():
        print(f"{name} = {_number(value)}")
    for line in result.info:
        print(line)
    for failure in result.failures:
        print(f"measure: {args.bench} fails: {failure}", file=sys.stderr)
    return 1 if result.failures else 0


if __name__ == "__main__":
    sys.exit(main())
