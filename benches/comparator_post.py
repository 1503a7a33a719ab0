"""Decisions of the comparator bench: sign errors, changes of Q between decisions, decision time."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meissa import measure  # noqa: E402

# inputs below this are the +-1 mV decisions whose delay is the row's
SMALL = 5e-3


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = measure.read_wrdata(folder / "comparator.txt")
    times = measure.column(data, "time")
    q, qb = measure.column(data, "q"), measure.column(data, "qb")
    difference = measure.column(data, "inp") - measure.column(data, "vcm")
    level = vdd / 2

    # a warm-up decision, 17 judged ones, and the next clock, which closes the last hold
    edges = measure.crossings(times, measure.column(data, "lat"), level, +1)
    if edges.size != 19:
        raise SystemExit(f"{edges.size} comparator clocks, 19 expected")
    judged = edges[1:-1]
    wrong = measure.wrong_signs(times, q, difference, judged, level, 0.5e-3)
    holds = measure.unexpected_changes(times, q, edges, judged[0], edges[-1], level)

    small = np.abs(measure.sample_at(times, difference, judged - measure.X2_BEFORE)) < SMALL
    delays = measure.decision_delays(times, q, qb, judged[small], level)
    if delays.size != 4:
        raise SystemExit(f"{delays.size} of the four +-1 mV decisions changed Q")

    print(f"decisions = {judged.size}")
    print(f"wrong_decisions = {wrong}")
    print(f"hold_errors = {holds}")
    print(f"decision_ns = {delays.max() * 1e9:.4f}")


if __name__ == "__main__":
    main()
