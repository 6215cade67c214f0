#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rca4_sweep.py   supply sweep of RCA4 for signoff at tt
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from seven_carry import sweep                     # noqa: E402
from seven_carry.measure import MeasureError      # noqa: E402

VOLTS   = (1.2, 0.8, 0.4)
PROCESS = "tt"


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"rca4_sweep: {', '.join(missing)} not set; signoff runs this bench", file=sys.stderr)
        return 1
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process != PROCESS:
        print(f"rca4_sweep: the sweep runs at {PROCESS} only, not at '{process}'", file=sys.stderr)
        return 1

    try:
        simulate = sweep.Spice(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                               Path(os.environ["SIGNOFF_DIR"]) / "sweep")
        points = sweep.sweep(VOLTS, simulate)
    except (sweep.SweepError, MeasureError, OSError) as error:
        print(f"rca4_sweep: {error}", file=sys.stderr)
        return 1

    for point in points:
        windows = " ".join(f"{window:.4g}" for window in point.windows)
        state = f"miss: {point.miss}" if point.missed else f"worst edge {point.worst}"
        print(f"rca4_sweep: {point.vdd:g} V, windows {windows} s, {point.cpu:.1f} CPU s, {state}", file=sys.stderr)
    print("\n".join(sweep.figures(points)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
