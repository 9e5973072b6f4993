#!/usr/bin/env python3
"""Trip point of the nominal comparator at every trim code."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from comparator_bench import Fixture, fail
from offset_search import MeasurementError, environment_value, range_and_step, scan_order, signed_code, track_trip

RESOLUTION = 0.05e-3
STEP = 0.1e-3
LIMIT = 0.2


def main():
    folder = Path(environment_value("SIGNOFF_DIR"))
    trips = {}
    try:
        fixture = Fixture(folder, "comparator trim scan")
        try:
            fixture.set_cal(False)
            guess, slope = -0.05, 0.0
            first = scan_order()[0]
            fixture.set_code(*first)
            fixture.set_input(guess)
            fixture.start_running()
            for sign, magnitude in scan_order():
                fixture.set_code(sign, magnitude)
                trip = track_trip(fixture.decide_running, guess + slope, STEP, LIMIT, RESOLUTION)
                if trips:
                    slope = trip - guess
                trips[(sign, magnitude)] = guess = trip
        finally:
            fixture.close()
        trim_range, step = range_and_step(trips)
    except MeasurementError as error:
        fail(str(error))

    with open(folder / "trim_scan.csv", "w") as table:
        table.write("code,trim6,magnitude,vtrip_mv\n")
        for sign, magnitude in scan_order():
            table.write(f"{signed_code(sign, magnitude)},{sign},{magnitude},{trips[(sign, magnitude)] * 1e3:.4f}\n")

    print(f"range_mv = {trim_range * 1e3:.3f}")
    print(f"step_mv = {step * 1e3:.3f}")
    print(f"offset_zero_mv = {trips[(1, 0)] * 1e3:.3f}")
    print(f"decisions = {fixture.edge}")


if __name__ == "__main__":
    main()
