"""Diff pair offset, second path."""
from __future__ import annotations

import os
import sys
from pathlib import Path

from tekmatchcell.measure.ngspice import MeasureError, at, printed, read_wrdata

COMMON_MODE_V = 0.9  # the sweep point of the deck's .meas


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = read_wrdata(folder / "diffpair_op.txt", ("inp", "inn", "outp", "outn"))
        meas = printed(folder / "run.log", "offset_mv_meas")
        offset_mv = 1000 * (at(table, "inp", COMMON_MODE_V) - at(table, "inn", COMMON_MODE_V))
    except MeasureError as error:
        print(f"diffpair_post: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {offset_mv:.9g}")
    print(f"offset_twice_mv = {abs(offset_mv - meas):.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
