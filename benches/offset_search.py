"""Trim search and trip-point measurement for the comparator benches."""

import math
import os
import re
import subprocess
from pathlib import Path

MAGNITUDE_BITS = 6
FULL_SCALE = (1 << MAGNITUDE_BITS) - 1


class MeasurementError(RuntimeError):
    pass


# decisions

def majority(decisions):
    """CMP level that most of an odd number of decisions agree on."""
    decisions = list(decisions)
    if not decisions or len(decisions) % 2 == 0:
        raise MeasurementError(f"majority needs an odd number of decisions, got {len(decisions)}")
    for decision in decisions:
        if decision not in (0, 1) or isinstance(decision, float):
            raise MeasurementError(f"decision {decision!r} is not 0 or 1")
    return int(sum(decisions) * 2 > len(decisions))


def level(voltage, supply):
    """Logic level of a sampled CMP voltage. A level between 20% and 80% of the supply is an error."""
    if voltage is None or not math.isfinite(voltage):
        raise MeasurementError(f"CMP sample {voltage!r} is not a number")
    if voltage > 0.8 * supply:
        return 1
    if voltage < 0.2 * supply:
        return 0
    raise MeasurementError(f"CMP at {voltage:.3f} V is neither 0 nor 1 (supply {supply:.3f} V)")


# trim codes

def trim_bits(sign, magnitude):
    """TRIM6..TRIM0 levels for a sign and magnitude, most significant first."""
    if sign not in (0, 1) or not 0 <= magnitude <= FULL_SCALE:
        raise MeasurementError(f"trim code sign {sign!r} magnitude {magnitude!r} is out of range")
    return [sign] + [(magnitude >> bit) & 1 for bit in range(MAGNITUDE_BITS - 1, -1, -1)]


def signed_code(sign, magnitude):
    """Signed trim code: +m with TRIM6 high, -m with TRIM6 low."""
    return magnitude if sign else -magnitude


def sar_search(decide):
    """Calibration search as the state machine runs it.

    decide(sign, magnitude) returns the three CMP decisions taken at that code with both inputs on
    VREF. The sign is the majority at code zero, then each magnitude bit from the top is kept when
    the majority of its three decisions still equals the sign. Returns (sign, magnitude).
    """
    sign = majority(decide(0, 0))
    magnitude = 0
    for bit in range(MAGNITUDE_BITS - 1, -1, -1):
        trial = magnitude | (1 << bit)
        if majority(decide(sign, trial)) == sign:
            magnitude = trial
    return sign, magnitude


# trip point

def _narrow(decide, low, high, resolution):
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def bisect_trip(decide, low, high, resolution):
    """Input difference at which CMP toggles from 0 to 1, found by bisection.

    decide(v) returns CMP with INP - INN = v. It must give 0 at low and 1 at high, otherwise the
    trip point is not bracketed and the search fails. Returns the middle of the last bracket,
    which is narrower than resolution.
    """
    if not high > low or not resolution > 0:
        raise MeasurementError(f"bad bracket {low!r} to {high!r} or resolution {resolution!r}")
    if decide(low) != 0:
        raise MeasurementError(f"CMP is already 1 at {low:.6g}, below the bracket")
    if decide(high) != 1:
        raise MeasurementError(f"CMP is still 0 at {high:.6g}, above the bracket")
    return _narrow(decide, low, high, resolution)


def find_trip(decide, guess, span, limit, resolution):
    """Trip point near guess. The bracket starts at guess +- span and widens until it holds, up to +- limit."""
    low, high = guess - span, guess + span
    while True:
        low_level = decide(low)
        high_level = decide(high)
        if low_level == 0 and high_level == 1:
            break
        if low_level == 1:
            low -= 2 * (high - low)
        if high_level == 0:
            high += 2 * (high - low)
        if low < -limit or high > limit:
            raise MeasurementError(f"no trip point between {-limit:.6g} and {limit:.6g}")
    return _narrow(decide, low, high, resolution)


def track_trip(decide, guess, step, limit, resolution):
    """Trip point near guess, with decisions taken one after another in a running transient.

    The first pair of decisions sits step either side of guess. A pair that does not bracket the trip
    point moves outward, doubling its stride, until it does or passes +- limit. The bracket is then
    bisected to resolution, as in find_trip.
    """
    if not step > 0 or not resolution > 0:
        raise MeasurementError(f"bad step {step!r} or resolution {resolution!r}")
    low, high = guess - step, guess + step
    if decide(low) == 1:
        while True:
            high, low = low, low - step
            step *= 2
            if low < -limit:
                raise MeasurementError(f"no trip point above {-limit:.6g}")
            if decide(low) == 0:
                break
    else:
        while decide(high) == 0:
            low, high = high, high + step
            step *= 2
            if high > limit:
                raise MeasurementError(f"no trip point below {limit:.6g}")
    return _narrow(decide, low, high, resolution)


# trim scan

def scan_order():
    """Codes in signed order as (sign, magnitude): -63 ... -1, -0, +0, +1 ... +63."""
    return [(0, magnitude) for magnitude in range(FULL_SCALE, -1, -1)] + \
           [(1, magnitude) for magnitude in range(FULL_SCALE + 1)]


def range_and_step(trips):
    """Trim range and largest adjacent step from trip points keyed by (sign, magnitude).

    The range is the smaller of Vtrip(+63) - Vtrip(+0) and Vtrip(-0) - Vtrip(-63). A direction
    that moves the wrong way gives a negative range. The step is the largest magnitude of the
    difference between neighbours in signed order, the -0 to +0 pair included.
    """
    order = scan_order()
    missing = [code for code in order if code not in trips]
    if missing:
        raise MeasurementError(f"{len(missing)} trim codes have no trip point, first {missing[0]}")
    values = [trips[code] for code in order]
    for code, value in zip(order, values):
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"trip point of code {code} is {value!r}")
    up = trips[(1, FULL_SCALE)] - trips[(1, 0)]
    down = trips[(0, 0)] - trips[(0, FULL_SCALE)]
    step = max(abs(right - left) for left, right in zip(values, values[1:]))
    return min(up, down), step


# ngspice session

_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"no such (vector|command)|incomplete or empty netlist|unable to open", re.I)
_MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)")
_MARK = "@@ready@@"


class Ngspice:
    """One interactive ngspice process on a deck. Mismatch drawn at load is kept for its whole life."""

    def __init__(self, deck, folder, log_name="ngspice.log"):
        self.folder = Path(folder)
        self.log = open(self.folder / log_name, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=self.folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set num_threads=1")

    def command(self, text):
        """Send one command and return its output lines. Any error line fails the measurement."""
        if self.process.poll() is not None:
            raise MeasurementError(f"ngspice exited with code {self.process.returncode}")
        self.process.stdin.write(f"{text}\necho {_MARK}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == _MARK:
                break
            lines.append(line)
        else:
            raise MeasurementError(f"ngspice stopped during '{text}'")
        bad = [line.strip() for line in lines if _ERROR.search(line)]
        if bad:
            raise MeasurementError(f"ngspice failed on '{text}': {bad[0]}")
        return lines

    def tran(self, step, stop):
        lines = self.command(f"tran {step} {stop}")
        if not any(line.startswith("No. of Data Rows") for line in lines):
            raise MeasurementError("transient run gave no data")

    def run_until(self, time, start=None):
        """Starts the transient with the tran arguments start, or resumes it, up to a pause at time (s).

        Only a paused run deletes the pause before it, because "delete all" also removes the save list,
        which the transient reads when it starts.
        """
        if start is None:
            self.command("delete all")
        self.command(f"stop when time = {time:.6e}")
        lines = self.command(f"tran {start}" if start is not None else "resume")
        if not any("condition met" in line for line in lines):
            raise MeasurementError(f"transient did not pause at {time:.6g} s")

    def measure(self, name, expression):
        lines = self.command(f"meas tran {name} {expression}")
        for line in lines:
            match = _MEASURE.match(line)
            if match and match.group(1).lower() == name.lower():
                return float(match.group(2))
        raise MeasurementError(f"measure {name} printed no value")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()
        if self.process.returncode not in (0, None):
            raise MeasurementError(f"ngspice exited with code {self.process.returncode}")


def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value
