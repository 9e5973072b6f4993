"""Output well against VOUT, and the charge each pump transfer draws, from a raw file."""

import argparse
import sys

import numpy as np

import spice_raw


class FigureError(Exception):
    pass


def _vector(names, data, name, kind="v"):
    # a bare node or source name, since ngspice's shell command drops quotes
    key = name.lower()
    if "(" not in key and key != "time":
        key = "%s(%s)" % (kind, key)
    if key not in names:
        raise FigureError("raw file has no vector %s" % name)
    return data[names.index(key)]


def well_peak(time, well, vout, after=0.0):
    """Largest WELL - VOUT after a time, and when it happened."""
    time = np.asarray(time, dtype=float)
    excess = np.asarray(well, dtype=float) - np.asarray(vout, dtype=float)
    inside = time >= after
    if time.size < 2 or not inside.any():
        raise FigureError("no samples after %g s" % after)
    if not np.all(np.isfinite(excess[inside])):
        raise FigureError("well or VOUT holds samples that are not numbers")
    index = np.flatnonzero(inside)[np.argmax(excess[inside])]
    return float(excess[index]), float(time[index])


def rising_edges(time, signal, level):
    """Times at which a signal first rises through a level, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    below = signal < level
    crossing = np.flatnonzero(below[:-1] & ~below[1:])
    start = signal[crossing]
    end = signal[crossing + 1]
    share = (level - start) / (end - start)
    return time[crossing] + share * (time[crossing + 1] - time[crossing])


def _cumulative(time, current):
    steps = 0.5 * (current[1:] + current[:-1]) * np.diff(time)
    return np.concatenate(([0.0], np.cumsum(steps)))


def transfer_charges(time, og, reservoir_current, supply_current, level, after=0.0):
    """Charge per transfer, one row per whole period between OG rising edges.

    Each row holds the largest charge that the reservoir gives up after OG
    rises, before the stack starts to refill it, and the charge drawn from
    the supply over the period. Both currents are the ones that ngspice
    reports for a voltage source (positive into its plus terminal), with the
    reservoir source placed from VOUT to the reservoir and the supply source
    from its plus terminal to ground.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise FigureError("time is not a rising sweep")
    reservoir = _cumulative(time, np.asarray(reservoir_current, dtype=float))
    supply = _cumulative(time, np.asarray(supply_current, dtype=float))
    edges = rising_edges(time, og, level)
    edges = edges[edges >= after]
    if edges.size < 2:
        raise FigureError("fewer than two OG rising edges after %g s" % after)
    rows = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time >= begin) & (time <= end)
        given = reservoir[inside]
        drawn = np.interp(end, time, supply) - np.interp(begin, time, supply)
        rows.append((float(np.interp(begin, time, reservoir) - given.min()), float(-drawn)))
    return np.array(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--well", required=True, help="node of the output device well")
    parser.add_argument("--vout", required=True, help="VOUT node")
    parser.add_argument("--after", type=float, default=0.0, help="seconds to leave out")
    parser.add_argument("--og", help="OG node, to count transfers")
    parser.add_argument("--reservoir", help="source in series with the reservoir")
    parser.add_argument("--supply", help="supply source")
    parser.add_argument("--level", type=float, default=0.9, help="OG threshold in volts")
    args = parser.parse_args(argv)

    try:
        names, data = spice_raw.read(args.raw)
        time = _vector(names, data, "time")
        well = _vector(names, data, args.well)
        vout = _vector(names, data, args.vout)
        peak, moment = well_peak(time, well, vout, args.after)
        print("well_kick_max_v = %.5g" % peak)
        print("well_kick_time_us = %.5g" % (moment * 1e6))
        if args.og:
            if not (args.reservoir and args.supply):
                raise FigureError("--og needs --reservoir and --supply")
            rows = transfer_charges(
                time,
                _vector(names, data, args.og),
                _vector(names, data, args.reservoir, "i"),
                _vector(names, data, args.supply, "i"),
                args.level,
                args.after,
            )
            print("transfers = %d" % len(rows))
            print("vout_charge_per_transfer_pc = %.5g" % (rows[:, 0].mean() * 1e12))
            print("vdd_charge_per_transfer_pc = %.5g" % (rows[:, 1].mean() * 1e12))
    except (OSError, spice_raw.RawError, FigureError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
