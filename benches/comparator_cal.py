#!/usr/bin/env python3
"""Calibration search and trimmed offset of the comparator, one mismatch sample per run."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from comparator_bench import VREF, Fixture, fail
from offset_search import MeasurementError, environment_value, find_trip, sar_search, signed_code

RESOLUTION = 0.05e-3
SETTLE = 1
SPAN = 5e-3
LIMIT = 0.15


def main():
    try:
        fixture = Fixture(environment_value("SIGNOFF_DIR"), "comparator calibration search and offset",
                          settle=SETTLE)
        try:
            # search with CAL high, the tap held at 0 V as it is before the pump starts
            fixture.set_input(-VREF)
            fixture.set_cal(True)
            sign, magnitude = sar_search(fixture.decide_code)

            # trip points with CAL low, INP driven from the tap source
            fixture.set_cal(False)
            fixture.set_code(sign, magnitude)
            trimmed = find_trip(fixture.decide_input, 0.0, SPAN, LIMIT, RESOLUTION)
            fixture.set_code(0, 0)
            untrimmed = find_trip(fixture.decide_input, 0.0, SPAN, LIMIT, RESOLUTION)
        finally:
            fixture.close()
    except MeasurementError as error:
        fail(str(error))

    print(f"offset_mv = {abs(trimmed) * 1e3:.4f}")
    print(f"offset_untrimmed_mv = {abs(untrimmed) * 1e3:.4f}")
    print(f"trip_trimmed_mv = {trimmed * 1e3:.4f}")
    print(f"trip_untrimmed_mv = {untrimmed * 1e3:.4f}")
    print(f"trim_code = {signed_code(sign, magnitude)}")
    print(f"transients = {fixture.runs}")


if __name__ == "__main__":
    main()
