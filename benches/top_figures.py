"""Figures of the whole-circuit bench, read from its raw file after the run.

signoff runs this after each run of benches/top.sp, in the run's folder
(SIGNOFF_DIR), where the deck wrote top.raw beside run.sp.
"""

import os
import sys

import numpy as np

import spice_raw
import stress_scan

# bench nodes (benches/top.sp)
NODES = {
    "vdd": "vdd_pin",
    "en": "en_pin",
    "vout": "vout",
    "ready": "ready",
    "pump_en": "xdut.pump_en",
    "vddl": "xdut.vddl",
    "supply": "i(vsupply)",
    "og": "xdut.og",
    "gate": "xdut.xcore.xout.gate",
    "top": "xdut.xcore.top3",
    "well": "xdut.xcore.xout.well",
    "bottom1": "xdut.xcore.xu1.b",
    "bottom2": "xdut.xcore.xu2.b",
    "bottom3": "xdut.xcore.xu3.b",
    "clk": "xdut.clk",
    "outp": "xdut.xcomparator.outp",
    "outn": "xdut.xcomparator.outn",
    "ph": "xdut.ph",
    "s1g": "xdut.s1g",
    "sw1": "xdut.sw1",
    "sw2": "xdut.sw2",
    "sw3": "xdut.sw3",
    "ogb": "xdut.ogb",
}
PUMP_EDGES = ("ph", "s1g", "sw1", "sw2", "sw3", "og", "ogb")
DECISION_WAIT = 10e-9
# The state machine reads its first decision, the first of the sign vote, at
# the tenth rising edge after EN (synchroniser, park and eight settling
# cycles). Decisions before that are ties of equal inputs that nothing reads.
FIRST_READ = 0.95e-6
TARGET = 5.0
BAND = 0.02
WINDOW = 15e-6


class FigureError(Exception):
    pass


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level (linear interpolation)."""
    above = wave >= level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[edges], time[edges + 1]
    v0, v1 = wave[edges], wave[edges + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def average(time, wave, start, stop):
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise FigureError("fewer than two points between %.3g and %.3g s" % (start, stop))
    t, v = time[keep], wave[keep]
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def settle_time(time, wave, low, high):
    """Earliest time after which wave stays inside [low, high] to the end."""
    outside = np.nonzero((wave < low) | (wave > high))[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        return None
    return float(time[last + 1])


def switch_open_vout(time, og, gate, vout, level, after, margin=0.3, wait=20e-9):
    """VOUT at the first OG fall from which on every fall opens the output switch.

    The switch counts as open once its gate has come within margin of VOUT,
    no later than wait after OG fell. Returns None if the last fall fails.
    """
    falls = crossings(time, og, level, rising=False)
    falls = falls[falls > after]
    if len(falls) == 0:
        return None
    opened = []
    for start in falls:
        keep = (time >= start) & (time <= start + wait)
        opened.append(bool(np.any(gate[keep] >= vout[keep] - margin)))
    if not opened[-1]:
        return None
    first = len(opened) - 1
    while first > 0 and opened[first - 1]:
        first -= 1
    return float(np.interp(falls[first], time, vout))


def unresolved_decisions(time, clk, outp, outn, level, after, wait=DECISION_WAIT):
    """Rising CLK edges after which the latch outputs still differ by less than half the rail.

    level is the rail; each edge is judged wait after it crosses half of it.
    Returns (unresolved, judged).
    """
    rises = crossings(time, clk, 0.5 * level)
    rises = rises[(rises > after) & (rises + wait <= time[-1])]
    if len(rises) == 0:
        raise FigureError("no rising CLK edge to judge a decision at")
    split = np.abs(np.interp(rises + wait, time, outp) - np.interp(rises + wait, time, outn))
    return int(np.sum(split < 0.5 * level)), len(rises)


def sequence_margin(time, clk, clk_level, outputs, out_level, after):
    """Worst time from the last pump edge of a transfer to the next rising CLK edge.

    A transfer is a low half of CLK in which any driver output crosses half of
    out_level; its last crossing before the next falling CLK edge is the last
    pump edge. Negative when the sequence runs past the rising edge.
    Returns (worst margin in s, transfers), or (None, 0) with no transfer.
    """
    falls = crossings(time, clk, 0.5 * clk_level, rising=False)
    rises = crossings(time, clk, 0.5 * clk_level)
    falls = falls[falls > after]
    edges = np.sort(np.concatenate(
        [crossings(time, wave, 0.5 * out_level, rising=r) for wave in outputs for r in (True, False)]
    ))
    worst = None
    transfers = 0
    for index, start in enumerate(falls):
        stop = falls[index + 1] if index + 1 < len(falls) else float(time[-1])
        rise = rises[(rises > start) & (rises < stop)]
        inside = edges[(edges > start) & (edges < stop)]
        if len(rise) == 0 or len(inside) == 0:
            continue
        transfers += 1
        margin = float(rise[0] - inside[-1])
        worst = margin if worst is None else min(worst, margin)
    return worst, transfers


def transfer_average(time, wave, og, level, start, stop):
    """Average of wave over a whole number of transfer periods inside [start, stop].

    The span runs from the first rising OG edge in the window to the last, so
    one transfer more or less at the window's ends does not move the figure.
    Returns (average, transfer periods).
    """
    rises = crossings(time, og, level)
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 2:
        raise FigureError("fewer than two transfers between %.3g and %.3g s" % (start, stop))
    first, last = float(rises[0]), float(rises[-1])
    grid = np.concatenate(([first], time[(time > first) & (time < last)], [last]))
    values = np.interp(grid, time, wave)
    mean = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (last - first))
    return mean, len(rises) - 1


def figures(signals):
    """signals: dict of the NODES keys to (time, samples) pairs on one time base."""
    time = signals["time"]
    vdd = signals["vdd"]
    supply_level = float(np.median(vdd[len(vdd) // 2:]))
    half = 0.5 * supply_level
    out = {}
    notes = []
    t_end = float(time[-1])

    en_edges = crossings(time, signals["en"], half)
    if len(en_edges) == 0:
        raise FigureError("EN never rose")
    t_en = float(en_edges[0])

    pump_edges = crossings(time, signals["pump_en"], half)
    ready_edges = crossings(time, signals["ready"], half)
    ready_falls = crossings(time, signals["ready"], half, rising=False)
    vout = signals["vout"]
    low, high = TARGET * (1 - BAND), TARGET * (1 + BAND)

    # regulation window, the last WINDOW of the run
    start = t_end - WINDOW
    out["vout_mean_v"] = average(time, vout, start, t_end)
    keep = time >= start
    out["ripple_mv"] = 1e3 * float(vout[keep].max() - vout[keep].min())
    power = signals["vdd"] * -signals["supply"]
    mean, periods = transfer_average(time, power, signals["og"], half, start, t_end)
    out["power_uw"] = 1e6 * mean
    out["power_transfer_periods"] = periods

    t_band = settle_time(time, vout, low, high)
    ready_ok = len(ready_edges) > 0 and not np.any(ready_falls > ready_edges[0])
    if len(ready_edges) and t_band is not None:
        out["ready_us"] = 1e6 * (max(float(ready_edges[0]), t_band) - t_en)
    else:
        notes.append("ready_us not measured: READY never rose, or VOUT never settled within 2%")

    regulates = (
        len(pump_edges) > 0
        and ready_ok
        and t_band is not None
        and t_band <= float(ready_edges[0]) + 1e-12
        and t_end - float(ready_edges[0]) >= WINDOW
    )
    out["regulates"] = 1 if regulates else 0
    if len(pump_edges) == 0:
        notes.append("calibration never released the pump")
    else:
        out["calibration_us"] = 1e6 * (float(pump_edges[0]) - t_en)
        reach = crossings(time, vout, TARGET)
        reach = reach[reach > pump_edges[0]]
        if len(reach):
            out["ramp_us"] = 1e6 * (float(reach[0]) - float(pump_edges[0]))
        else:
            notes.append("ramp_us not measured: VOUT never reached 5.0 V")

    if len(pump_edges):
        opened = switch_open_vout(
            time, signals["og"], signals["gate"], vout, half, float(pump_edges[0])
        )
        if opened is None:
            notes.append("switch_open_vout_v not measured: the output switch did not open at the last transfer")
        else:
            out["switch_open_vout_v"] = opened
    out["well_forward_max_v"] = float(
        (np.maximum(signals["top"], vout) - signals["well"]).max()
    )
    # well above VOUT in regulation, after READY
    if len(ready_edges):
        after = time >= ready_edges[0]
        out["well_above_vout_max_v"] = float((signals["well"][after] - vout[after]).max())
    else:
        notes.append("well_above_vout_max_v not measured: READY never rose")
    for unit in (1, 2, 3):
        out["c2_bottom_min_u%d_v" % unit] = float(signals["bottom%d" % unit].min())

    vddl_level = float(np.median(signals["vddl"][len(time) // 2:]))
    unresolved, judged = unresolved_decisions(
        time, signals["clk"], signals["outp"], signals["outn"], vddl_level, t_en + FIRST_READ
    )
    out["unresolved_decisions"] = unresolved
    out["decisions"] = judged
    if len(pump_edges):
        margin, transfers = sequence_margin(
            time, signals["clk"], vddl_level,
            [signals[key] for key in PUMP_EDGES], supply_level, float(pump_edges[0]),
        )
        if margin is None:
            notes.append("sequence_margin_ns not measured: no transfer after PUMP_EN")
        else:
            out["sequence_margin_ns"] = 1e9 * margin
            out["transfers"] = transfers

    settled = time >= min(1e-6, 0.5 * t_en)
    drop = signals["vdd"][settled] - signals["vddl"][settled]
    out["vddl_drop_min_mv"] = 1e3 * float(drop.min())
    return out, notes


def load(raw_path):
    names, data = spice_raw.read(raw_path)
    table = {name: index for index, name in enumerate(names)}
    signals = {"time": data[0]}
    for key, node in NODES.items():
        label = node if node.startswith("i(") else "v(%s)" % node
        index = table.get(label, table.get(node))
        if index is None:
            raise FigureError("%s is not in %s" % (label, raw_path))
        signals[key] = data[index]
    return signals


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    raw_path = os.path.join(folder, "top.raw")
    deck = os.path.join(folder, "run.sp")
    signals = load(raw_path)
    out, notes = figures(signals)
    worst = stress_scan.scan(deck, raw_path)
    for name in sorted(out):
        print("%s = %.6g" % (name, out[name]))
    for group, label in (("5v", "stress_5v_v"), ("1v8", "stress_1v8_v")):
        volts, device, when = worst[group]
        if device is None:
            raise FigureError("no %s MOS found in the deck" % group)
        print("%s = %.4f" % (label, volts))
        print("worst %s device %s at %.4g s" % (group, device, when))
    for note in notes:
        print("note: " + note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
