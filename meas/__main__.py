import os
import sys
from pathlib import Path

import numpy as np

from meas.benches import BENCHES
from meas.errors import MeasError


def figure_line(name, value):
    number = np.format_float_positional(value, precision=6, fractional=False, trim="0")
    return f"{name} = {number}"


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m meas {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"meas {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    if not Path(folder).is_dir():
        print(f"meas {bench}: SIGNOFF_DIR {folder} is not a folder", file=sys.stderr)
        return 2

    # collect every figure first
    try:
        figures = BENCHES[bench](Path(folder), os.environ)
        for name, value in figures:
            if not np.isfinite(value):
                raise MeasError(f"{name} is not finite")
    except MeasError as error:
        print(f"meas {bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(figure_line(name, value) for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
