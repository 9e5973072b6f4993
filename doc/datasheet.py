#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from the folders of a signoff run."""

import argparse
import csv
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice_raw  # noqa: E402

# source of each bench's figures
EXTRACTED = "extracted layout (pump and driver extracted, other blocks schematic)"
SOURCES = {
    "top": EXTRACTED,
    "pump_open": EXTRACTED,
    "comparator_cal": "schematic",
    "trim_scan": "schematic",
    "comparator_trim_step": "schematic",
    "comparator_noise": "schematic",
    "divider_ratio": "schematic",
    "divider_track": "schematic",
    "divider_startup": "schematic",
    "model": "model",
    "logic": "RTL",
    "flow": "routed layout (OpenROAD flow)",
}

NOISE_FIGURES = [
    ("noise_tap_uv", "Divider tap through cal_mux, at the comparator inputs", "uV"),
    ("noise_input_pair_uv", "Input pair at the start of evaluation", "uV"),
    ("noise_total_uv", "Total, input-referred", "uV"),
    ("noise_vout_mv", "Total, VOUT-referred", "mV"),
    ("integration_time_ns", "Integration time of the evaluation", "ns"),
    ("noise_bandwidth_mhz", "Noise bandwidth, 1/(2 T)", "MHz"),
]

NOISE_NAMES = {name for name, _, _ in NOISE_FIGURES}

# the noise deck prints this for a run that failed its own checks
NOISE_INVALID = 1e6

PORTS = [
    ("VDD", "supply", "1.62 to 1.98 V supply"),
    ("VSS", "ground", "ground"),
    ("CLKIN", "input", "10 MHz clock at VDD levels"),
    ("VREF", "input", "1.2 V reference, also the comparator's calibration input"),
    ("EN", "input", "enable, starts calibration and then the pump"),
    ("RST_N", "input", "reset, active low. The state registers power up unknown, so hold RST_N low until VDD "
     "and CLKIN are up, or else hold EN low until then and for two CLKIN cycles after, because EN passes a "
     "one-stage synchroniser"),
    ("VOUT", "output", "5.00 V bias for the MEMS element, 50 pF on-chip reservoir"),
    ("READY", "output", "high once VOUT first reaches the regulation point after calibration; its high level is "
     "VDDL, the local rail of the 1.8 V devices, which sits below VDD and is clamped near 17/11 of VREF (1.855 V) "
     "when VDD is above that"),
]

CONDITIONS = [
    ("Supply VDD", "1.62", "1.8", "1.98", "V"),
    ("Temperature", "-20", "27", "85", "C"),
    ("Clock CLKIN", "", "10", "", "MHz"),
    ("Reference VREF", "", "1.2", "", "V"),
    ("Sensor load on VOUT", "", "1", "", "uA"),
]

WHERE = re.compile(r"^([a-z][a-z0-9_]*)(?: sample (\d+))?(?:[ ,].*)?$")
FIGURE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")
PLOT_DPI = 100
PLOT_BYTES_MAX = 150_000


class DatasheetError(Exception):
    pass


# signoff's values table

def read_values(path):
    """Rows of spec/values.csv as dicts, each with its corner and sample parsed from 'where'."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    values = []
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: header is not row,where,value,unit,netlist")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not 5")
        row, where, text, unit, netlist = fields
        match = WHERE.match(where)
        if not row or not netlist or not match:
            raise DatasheetError(f"{path}:{number}: cannot read {fields}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value '{text}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value '{text}' is not finite")
        sample = int(match.group(2)) if match.group(2) else None
        values.append({"row": row, "where": where, "corner": match.group(1), "sample": sample,
                       "value": value, "unit": unit})
    return values


def summarize(values, typical="tt"):
    """Least, typical and greatest value of each row, with where each was seen.

    The typical value is the one at the typical corner, or the mean of its samples.
    """
    summary = {}
    for entry in values:
        summary.setdefault(entry["row"], []).append(entry)
    result = {}
    for row, entries in summary.items():
        least = min(entries, key=lambda entry: entry["value"])
        greatest = max(entries, key=lambda entry: entry["value"])
        nominal = [entry["value"] for entry in entries if entry["corner"] == typical and entry["sample"] is None]
        sampled = [entry["value"] for entry in entries if entry["corner"] == typical and entry["sample"] is not None]
        if len(nominal) > 1:
            raise DatasheetError(f"row {row} has {len(nominal)} values at {typical}")
        if nominal:
            middle, note = nominal[0], ""
        elif sampled:
            middle, note = sum(sampled) / len(sampled), f"mean of {len(sampled)} samples"
        else:
            middle, note = None, ""
        result[row] = {
            "min": least["value"], "min_where": least["where"],
            "typ": middle, "typ_note": note,
            "max": greatest["value"], "max_where": greatest["where"],
            "unit": entries[0]["unit"], "count": len(entries),
            "corners": list(dict.fromkeys(entry["corner"] for entry in entries)),
        }
    return result


def read_status(path):
    """Status words of spec/table.md, keyed by the row's description."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    status = {}
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise DatasheetError(f"{path}: not a signoff table")
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}:{number}: {len(cells)} columns, not 8")
        status[cells[0].replace(r"\|", "|")] = cells[7]
    return status


# configuration

def read_config(path, root):
    """Corners and rows of a signoff configuration and the files it includes.

    A row whose bench simulates no corner carries that bench's reason as 'no_corners'.
    """
    corners, rows, benches = read_config_files(path, root)
    for row in rows:
        bench = benches.get(row["figure"].split(".")[0], {})
        if "no_corners" in bench:
            row["no_corners"] = bench["no_corners"]
    return corners, rows


def read_config_files(path, root):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    corners, rows, benches = [], [], {}
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        inner_corners, inner_rows, inner_benches = read_config_files(Path(root) / name, root)
        corners += inner_corners
        rows += inner_rows
        benches.update(inner_benches)
    corners += config.get("corner", [])
    rows += config.get("spec", [])
    for bench in config.get("bench", []):
        if "name" not in bench:
            raise DatasheetError(f"{path}: a bench has no name")
        benches[bench["name"]] = bench
    for row in rows:
        if "name" not in row or "figure" not in row or "." not in row["figure"]:
            raise DatasheetError(f"{path}: row {row.get('name', '?')} has no BENCH.NAME figure")
    return corners, rows, benches


def source_of(bench):
    if bench not in SOURCES:
        raise DatasheetError(f"bench {bench} has no source in doc/datasheet.py")
    return SOURCES[bench]


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"{low:g} min"
    if high is not None:
        return f"{high:g} max"
    return ""


def passives(corner):
    return f"{corner['res']} R and C" if "res" in corner else "typical"


def number(value):
    # five digits, so that 5.4999 against a 5.5 limit does not print as 5.5
    return "" if value is None else f"{value:.5g}"


# comparator noise

def read_noise(folder, corners):
    """Noise figures of the comparator_noise bench at each corner, from its run logs."""
    found = {}
    for corner in corners:
        log = Path(folder) / "spec" / "comparator_noise" / corner / "run.log"
        if not log.is_file():
            raise DatasheetError(f"{log} not found")
        figures = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match and match.group(1) in NOISE_NAMES:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise DatasheetError(f"{log}: cannot read '{line.strip()}'") from None
        for name, _, _ in NOISE_FIGURES:
            if name not in figures:
                raise DatasheetError(f"{log} prints no {name}")
            if not math.isfinite(figures[name]) or figures[name] <= 0 or figures[name] >= NOISE_INVALID:
                raise DatasheetError(f"{log}: {name} = {figures[name]:g}, the run failed its own checks")
        found[corner] = figures
    return found


# logic power from the flow

LOGIC_POWER = (("power_clocked_uw", "State registers clocked every cycle (calibration)"),
               ("power_gated_uw", "Clock gate closed (regulation)"))


def read_logic_power(folder):
    """The flow bench's power figures, from its command log."""
    log = Path(folder) / "spec" / "flow" / "tt" / "command.log"
    if not log.is_file():
        raise DatasheetError(f"{log} not found")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in dict(LOGIC_POWER):
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{log}: cannot read '{line.strip()}'") from None
    for name, _ in LOGIC_POWER:
        if name not in figures:
            raise DatasheetError(f"{log} prints no {name}")
        if not math.isfinite(figures[name]) or figures[name] < 0:
            raise DatasheetError(f"{log}: {name} = {figures[name]:g}")
    return figures


# plots

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    # a dense record can outgrow the size bound, so it steps down in resolution
    for dpi in (PLOT_DPI, 80, 64):
        figure.savefig(path, dpi=dpi)
        size = path.stat().st_size
        if size <= PLOT_BYTES_MAX:
            break
    pyplot().close(figure)
    if size > PLOT_BYTES_MAX:
        raise DatasheetError(f"{path} is {size} bytes at {dpi} dpi, over {PLOT_BYTES_MAX}")


def signal(names, data, label, path):
    for name in (f"v({label})", label):
        if name in names:
            return data[names.index(name)]
    raise DatasheetError(f"{path} holds no {label}")


def read_top(run):
    path = Path(run) / "spec" / "top" / "tt" / "top.raw"
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    try:
        names, data = spice_raw.read(path)
    except (spice_raw.RawError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    return {"time": data[0], "vout": signal(names, data, "vout", path), "ready": signal(names, data, "ready", path),
            "en": signal(names, data, "en_pin", path)}


def plot_startup(top, path):
    plt = pyplot()
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 4.8), gridspec_kw={"height_ratios": [3, 1, 1]})
    time = top["time"] * 1e6
    axes[0].plot(time, top["vout"], linewidth=0.8)
    axes[0].set_ylabel("VOUT (V)")
    axes[1].plot(time, top["en"], linewidth=0.8, color="tab:green")
    axes[1].set_ylabel("EN (V)")
    axes[2].plot(time, top["ready"], linewidth=0.8, color="tab:red")
    axes[2].set_ylabel("READY (V)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.suptitle("Start-up from enable to READY, typical corner")
    figure.tight_layout()
    save(figure, path)


def plot_regulation(top, path, window=3e-6):
    time = top["time"]
    if time[-1] - time[0] < 2 * window:
        raise DatasheetError(f"the whole-circuit record is shorter than {2 * window * 1e6:g} us")
    chosen = time >= time[-1] - window
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 3.4))
    axis.plot(time[chosen] * 1e6, top["vout"][chosen], linewidth=0.8)
    axis.axhline(float(np.mean(top["vout"][chosen])), color="gray", linewidth=0.6, linestyle="--")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title(f"VOUT in regulation, last {window * 1e6:g} us of the record, typical corner")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, path)


def read_table(path, columns):
    """Columns of a small CSV table as float arrays."""
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != columns:
        raise DatasheetError(f"{path}: header is not {','.join(columns)}")
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds fewer than two lines of data")
    table = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            if len(fields) != len(columns):
                raise ValueError
            table.append([float(field) for field in fields])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: cannot read {fields}") from None
    return {name: np.array(column) for name, column in zip(columns, zip(*table))}


def plot_trim(run, corners, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 3.8))
    for corner in corners:
        table_path = Path(run) / "spec" / "trim_scan" / corner / "trim_scan.csv"
        if not table_path.is_file():
            raise DatasheetError(f"{table_path} not found")
        table = read_table(table_path, ["code", "trim6", "magnitude", "vtrip_mv"])
        code = np.where(table["trim6"] > 0, table["magnitude"], -table["magnitude"])
        axis.plot(code, table["vtrip_mv"], marker=".", markersize=3, linewidth=0.7, label=corner)
    axis.set_xlabel("signed trim code")
    axis.set_ylabel("trip point, INP - INN (mV)")
    axis.set_title("Comparator trip point against trim code")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    save(figure, path)


def plot_load(table, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 3.6))
    axis.plot(table["load_ua"], table["vout_model_v"], marker="o", markersize=3, label="model")
    axis.plot(table["load_ua"], table["vout_transistor_v"], marker="s", markersize=3, label="transistors (where the held-VOUT runs deliver the load)")
    axis.set_xlabel("load (uA)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("Open-loop VOUT against load (pump running every cycle), typical corner")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    save(figure, path)


# document

def relative(path, folder):
    return Path(os.path.relpath(path, folder)).as_posix()


def figure_table(rows, summary, status):
    lines = ["| Figure | Min | Typ | Max | Unit | Limit | Corners | Source | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        about = row.get("about", row["name"]).replace("|", r"\|")
        words = status.get(row.get("about", row["name"]))
        found = summary.get(row["name"])
        if words is None and found is not None:
            raise DatasheetError(f"row {row['name']} has values but is not in spec/table.md")
        if words is None:
            words = "not in this run"
        elif row.get("stretch") and "stretch" not in words:
            words += " (stretch)"
        if found is None:
            cells = ["", "", "", row.get("unit", ""), limit_text(row), "not measured"]
        else:
            typical = number(found["typ"]) + (f" ({found['typ_note']})" if found["typ_note"] else "")
            if "no_corners" in row:
                # one figure, at no process corner: no spread to show
                if found["count"] != 1:
                    raise DatasheetError(f"row {row['name']} has no corners but {found['count']} values")
                cells = ["", number(found["min"]), "", found["unit"], limit_text(row),
                         f"none: {row['no_corners']}"]
            else:
                cells = [f"{number(found['min'])} ({found['min_where']})", typical,
                         f"{number(found['max'])} ({found['max_where']})", found["unit"], limit_text(row),
                         ", ".join(found["corners"])]
        lines.append("| " + " | ".join([about, *cells, source_of(bench), words]) + " |")
    return lines


def noise_table(noise, corners):
    lines = ["| Quantity | " + " | ".join(corners) + " | Unit |", "|---" * (len(corners) + 2) + "|"]
    for name, words, unit in NOISE_FIGURES:
        lines.append(f"| {words} | " + " | ".join(number(noise[corner][name]) for corner in corners) + f" | {unit} |")
    return lines


def write_datasheet(arguments):
    run = Path(arguments.run_dir)
    if not run.is_dir():
        raise DatasheetError(f"run folder {run} not found")
    out = Path(arguments.out)
    plots = Path(arguments.plots)
    corners, rows = read_config(arguments.config, arguments.root)
    corner_names = [corner["name"] for corner in corners]
    values = read_values(run / "spec" / "values.csv")
    status = read_status(run / "spec" / "table.md")
    known = {row["name"] for row in rows}
    for entry in values:
        if entry["row"] not in known:
            raise DatasheetError(f"values.csv row {entry['row']} is not in {arguments.config}")
        if entry["corner"] not in corner_names:
            raise DatasheetError(f"values.csv row {entry['row']} is at an unknown corner '{entry['where']}'")
    summary = summarize(values)
    for row in rows:
        source_of(row["figure"].split(".")[0])
    noise = read_noise(arguments.noise or run, corner_names)
    logic_power = read_logic_power(run)
    transistor_power = [entry["value"] for entry in values if entry["row"] == "supply_power" and entry["corner"] == "tt"]
    if len(transistor_power) != 1:
        raise DatasheetError("values.csv holds no single supply_power figure at tt")

    # plots
    plots.mkdir(parents=True, exist_ok=True)
    top = read_top(run)
    plot_startup(top, plots / "startup.png")
    plot_regulation(top, plots / "regulation.png")
    trim_corners = sorted({entry["corner"] for entry in values if entry["row"] in
                           {row["name"] for row in rows if row["figure"].startswith("trim_scan.")}},
                          key=corner_names.index)
    if not trim_corners:
        raise DatasheetError("values.csv holds no trim_scan row, so there is no trim curve to plot")
    plot_trim(run, trim_corners, plots / "trim_transfer.png")
    load_path = run / "spec" / "model" / "tt" / "model_load_curve.csv"
    if load_path.is_file():
        plot_load(read_table(load_path, ["load_ua", "vout_model_v", "vout_transistor_v"]), plots / "load_curve.png")
        load_line = f"![Open-loop VOUT against load]({relative(plots / 'load_curve.png', out.parent)})"
    else:
        (plots / "load_curve.png").unlink(missing_ok=True)
        load_line = f"Open-loop VOUT against load: not available, because the run holds no {relative(load_path, run)}."
        print(load_line)
    layouts = sorted((ROOT / "doc" / "layout").glob("*.png"))
    if not layouts:
        raise DatasheetError("doc/layout holds no layout plot")

    noise_run = arguments.noise_run or arguments.run
    text = [
        f"Generated by doc/datasheet.py from {arguments.run}. Edit the script, not this file.",
        "",
        "# lilheap",
        "",
        "lilheap is a self-calibrating 5.00 V bias generator for the capacitive MEMS element of a sensor-interface "
        "chip. It is SKY130 analog IP and regulates VOUT at 5.00 V from a 1.62 to 1.98 V supply over -20 to 85 C. "
        "A three-stage switched Cockcroft-Walton pump charges a 50 pF on-chip reservoir, and a StrongARM comparator "
        "compares VOUT/4.17 from a resistive divider with the 1.2 V reference once a clock cycle and skips pump "
        "transfers while VOUT is high. At enable, a successive-approximation search trims the comparator's offset "
        "before the pump starts, and READY is asserted once VOUT first reaches the regulation point. A restart "
        "after VDD has been removed must begin with VOUT discharged: while VDD is low with VREF present, the "
        "tap clamp holds the divider's tap, which the comparator reads, at ground, and after VDD returns the tap "
        "recovers only through the divider, so the loop reads VOUT low.",
        "",
        "## Ports",
        "",
        "| Port | Direction | Description |",
        "|---|---|---|",
        *[f"| {name} | {direction} | {words} |" for name, direction, words in PORTS],
        "",
        "## Operating conditions",
        "",
        "| Condition | Min | Typ | Max | Unit |",
        "|---|---|---|---|---|",
        *[f"| {' | '.join(condition)} |" for condition in CONDITIONS],
        "",
        "The figures are simulated at these corners:",
        "",
        "| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
        *[f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
          f"{passives(corner)} |" for corner in corners],
        "",
        "## Characteristics",
        "",
        f"Every figure below comes from {arguments.run}. Min and Max name the corner (and mismatch sample) that "
        "gave them, and Typ is the typical corner's value. The source says what was simulated: the model, the "
        "schematic, or the extracted layout. The status is the sign-off tool's, in its words; it reads 'on the "
        "schematic' on every simulated row of this configuration, also where the bench simulates the pump and "
        "driver extracted, and the Source column says what each bench simulated. A row that no process corner "
        "bears on has one figure, under Typ.",
        "",
        *figure_table(rows, summary, status),
        "",
        "## Supply power",
        "",
        f"The transistor figure at tt is {transistor_power[0]:.4g} uW (row supply_power, extracted pump and driver, "
        "other blocks schematic). The calibration logic runs in d_cosim, so that run draws its supply current "
        "from VDDL as a cycle average sized from the flow's power report of the routed cal_fsm (typical Liberty, "
        f"10 MHz, activities set rather than simulated), which {arguments.run} gives as:",
        "",
        "| Logic state | Power (uW) |",
        "|---|---|",
        *[f"| {words} | {logic_power[name]:.3g} |" for name, words in LOGIC_POWER],
        "",
        "## Comparator noise",
        "",
        "This is an estimate from .noise, because ngspice has no periodic noise analysis. The comparator is held "
        "at its operating point at the start of evaluation, and the noise is integrated from 1 Hz to the noise "
        "bandwidth of the evaluation's integration time. Noise figures are rms. The tap figure contains the "
        f"divider string and the mux switches on both inputs. Source: schematic, from {noise_run}.",
        "",
        *noise_table(noise, corner_names),
        "",
        "## Plots",
        "",
        f"![Start-up from enable to READY]({relative(plots / 'startup.png', out.parent)})",
        "",
        f"![VOUT in regulation]({relative(plots / 'regulation.png', out.parent)})",
        "",
        load_line,
        "",
        f"![Trim transfer curve]({relative(plots / 'trim_transfer.png', out.parent)})",
        "",
        "The drawn cells of the pump core and its driver:",
        "",
        *[line for path in layouts for line in (f"![{path.stem}]({relative(path, out.parent)})", "")],
    ]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    print(f"wrote {out} and {len(list(plots.glob('*.png')))} plots in {plots}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="the run's output folder, e.g. build/signoff/lilheap")
    parser.add_argument("--run", required=True, help="the run, in words, e.g. 'signoff run on a clean clone of commit abc1234'")
    parser.add_argument("--noise", help="output folder of the comparator_noise runs (default: the run folder)")
    parser.add_argument("--noise-run", help="the noise run, in words (default: --run)")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "lilheap.toml"))
    parser.add_argument("--root", default=str(ROOT), help="folder that the configuration's includes are relative to")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--plots", default=str(ROOT / "doc" / "plots"))
    arguments = parser.parse_args(argv)
    try:
        write_datasheet(arguments)
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
