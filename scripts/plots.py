#!/usr/bin/env python3
"""Datasheet plots of biasgen, made from the folders of a sign-off run."""

import argparse
import csv
import io
import os
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "biasgen.limits.toml")

CORNERS = ("slow_cold", "tt", "fast_hot")
COLOURS = {"slow_cold": "tab:blue", "tt": "black", "fast_hot": "tab:red"}
TEMPERATURE_COLUMNS = ("temp_c", "vdd", "iref_ua", "sink_ua", "source_ua")
BURST_COLUMNS = ("period_us", "powerdown_ua", "standby_ua")
WAKE_CURRENTS = (("sink", "sink", "-"), ("source", "source", "--"), ("monitor", "iref", ":"))
WAKE_WINDOW_NS = (-50.0, 600.0)

POWERDOWN_SKIP_S = 100e-9

LOAD_COLUMNS = ("corner", "receivers", "cline_pf", "result", "t_wake_ns", "sink_peak", "source_peak", "stage_peak")
LOAD_PANELS = (("t_wake_ns", "wake (ns)", 1000.0), ("sink_peak", "sink peak / final", 1.10),
               ("source_peak", "source peak / final", 1.10), ("stage_peak", "stage peak / Iq", 1.20))
LOAD_STYLES = {1: ":", 2: "-.", 4: "--", 8: "-"}

SIZE_INCHES = (6.4, 4.2)
DPI = 100
PALETTE_COLOURS = 128


class PlotError(Exception):
    """An input of a plot is missing or garbled."""


# Inputs

def read_table(path, names):
    """Read a record's CSV and check that its header holds exactly the named columns."""
    try:
        columns = measure.read_columns(path, separator=",")
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    if sorted(columns) != sorted(names):
        raise PlotError(f"{path}: header {','.join(columns)}, expected {','.join(names)}")
    return columns


def read_temperature(path):
    """Read a temperature CSV (temp_c, vdd, iref_ua, sink_ua, source_ua) into arrays sorted by temperature."""
    columns = read_table(path, TEMPERATURE_COLUMNS)
    order = np.argsort(columns["temp_c"], kind="stable")
    return {name: values[order] for name, values in columns.items()}


def read_waves(path, names):
    """Read a deck's wrdata file and check that it holds the named columns."""
    try:
        columns = measure.read_bench(path)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    missing = [name for name in names if name not in columns]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    return columns


def supply_of(columns, path):
    vdd = float(np.median(columns["vdd"]))
    if not 0.5 < vdd < 2.0:
        raise PlotError(f"{path}: supply of {vdd:g} V")
    return vdd


def cell_views(path):
    """Map each cell in a bench's cells.spice to schematic, C (extracted) or RC (extracted)."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    views = {}
    comment = ""
    cell = None
    with open(path) as stream:
        for line in stream:
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword.startswith("*"):
                comment = line
            elif keyword == ".subckt" and len(fields) > 1:
                cell = fields[1]
                views[cell] = "C" if "extracted" in comment else "schematic"
            elif keyword == ".ends":
                cell = None
            elif cell and views[cell] == "C" and keyword.startswith("r") and len(fields) > 3:
                # The extracted netlists tie floating nets to ground through 1e15 ohm, which is no parasitic.
                try:
                    if spice_number(fields[3]) < 1e12:
                        views[cell] = "RC"
                except ValueError:
                    pass
    if not views:
        raise PlotError(f"{path}: no subcircuit")
    return views


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3,
             "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    text = text.lower()
    for suffix in sorted(scale, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * scale[suffix]
    return float(text)


def powerdown_limit_na():
    try:
        with open(LIMITS, "rb") as stream:
            limits = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{LIMITS}: {error}") from None
    for row in limits.get("spec", []):
        if row.get("name") == "powerdown_current":
            return float(row["max"])
    raise PlotError(f"{LIMITS}: no powerdown_current row")


def read_load(path):
    """Read the load record's CSV into its run line and its points, with no figures where a point failed."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path, newline="") as stream:
        first = stream.readline()
        if not first.startswith("# run: "):
            raise PlotError(f"{path}: no run line")
        reader = csv.DictReader(stream)
        if tuple(reader.fieldnames or ()) != LOAD_COLUMNS:
            raise PlotError(f"{path}: header {','.join(reader.fieldnames or ())}, expected {','.join(LOAD_COLUMNS)}")
        points = []
        for number, row in enumerate(reader, start=3):
            try:
                point = {"corner": row["corner"], "receivers": int(row["receivers"]),
                         "cline_pf": float(row["cline_pf"]), "result": row["result"]}
                failed = row["result"].startswith("failed")
                for name in LOAD_COLUMNS[4:]:
                    point[name] = None if failed else float(row[name])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: garbled row") from None
            if point["corner"] not in CORNERS or any(value is not None and not np.isfinite(value)
                                                     for value in point.values() if isinstance(value, float)):
                raise PlotError(f"{path}:{number}: garbled row")
            points.append(point)
    if not points:
        raise PlotError(f"{path}: no points")
    return first[len("# run: "):].strip(), points


# Footnotes

VIEW_NAMES = {"C": "extracted layout (C only)", "RC": "extracted layout (RC)", "schematic": "schematic"}


def describe_run(runs, folders):
    """One line naming the run folder and which cells were simulated from which view."""
    views = {}
    for folder in folders:
        path = os.path.join(folder, "cells.spice")
        for cell, view in cell_views(path).items():
            if views.setdefault(cell, view) != view:
                raise PlotError(f"{path}: {cell} is {view} here and {views[cell]} in another bench")

    kind = "signoff run" if os.path.isfile(os.path.join(runs, "report.json")) else "run"
    grouped = {}
    for cell, view in sorted(views.items()):
        grouped.setdefault(view, []).append(cell)
    parts = []
    for view, sources in VIEW_NAMES.items():
        if view in grouped:
            parts.append(f"{join_names(grouped[view])} from {sources}")
    return f"{os.path.normpath(runs)} ({kind}). " + ", ".join(parts) + "."


def join_names(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# Figure handling

def new_figure(panels=1):
    figure, axes = plt.subplots(1, panels, figsize=SIZE_INCHES, dpi=DPI, squeeze=False)
    return figure, list(axes[0])


def finish(figure, note, path):
    figure.text(0.01, 0.01, note, fontsize=6.5, color="0.35", ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # a small palette keeps each file near 20 kB instead of 50 to 70
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE_COLOURS)
    text = PngImagePlugin.PngInfo()
    text.add_text("Comment", f"generated by scripts/plots.py. {note}")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    image.save(path, optimize=True, pnginfo=text)


def corner_legend(axis, extra=(), **options):
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    axis.legend(handles=handles + list(extra), fontsize=8, **options)


def bench_folder(runs, bench, corner):
    return os.path.join(runs, "spec", bench, corner)


# Plots

def plot_reference_temperature(runs, records, path):
    figure, (axis,) = new_figure()
    folders = []
    for corner in CORNERS:
        folder = bench_folder(runs, "model", corner)
        tables = []
        for file in (os.path.join(records, f"temperature_{corner}.csv"),
                     os.path.join(folder, "transistor.csv")):
            table = read_temperature(file)
            if np.ptp(table["vdd"]) > 1e-6:
                raise PlotError(f"{file}: supplies from {table['vdd'].min():g} to {table['vdd'].max():g} V, "
                                "expected one")
            tables.append(table)
        model, transistors = tables
        folders.append(folder)
        axis.plot(model["temp_c"], model["iref_ua"], color=COLOURS[corner], linewidth=1.2)
        axis.plot(transistors["temp_c"], transistors["iref_ua"], "o", color=COLOURS[corner],
                  markersize=5, markerfacecolor="none")

    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("reference current (uA)")
    axis.grid(True, color="0.9")
    styles = [Line2D([], [], color="0.4", label="Verilog-A model"),
              Line2D([], [], color="0.4", marker="o", linestyle="none", markerfacecolor="none",
                     label="transistors")]
    corner_legend(axis, styles)
    note = (f"Model curve from the Verilog-A model ({os.path.normpath(records)}). "
            f"Transistor points from {describe_run(runs, folders)}")
    finish(figure, note, path)


def plot_compliance(runs, path):
    figure, axes = new_figure(panels=2)
    folders = []
    for axis, (name, swept, meter) in zip(axes, (("sink", "v(sink_hold)", "i(vsink)"),
                                                 ("source", "v(src_hold)", "i(vsrc)"))):
        for corner in CORNERS:
            folder = bench_folder(runs, "compliance", corner)
            file = os.path.join(folder, f"{name}.txt")
            columns = read_waves(file, (swept, meter, "vdd"))
            vdd = supply_of(columns, file)
            order = np.argsort(columns[swept])
            colour = COLOURS[corner]
            axis.plot(columns[swept][order], columns[meter][order] * 1e6, color=colour, linewidth=1.2)
            axis.axvline(vdd - measure.COMPLIANCE_MARGIN_V, color=colour, linestyle=":", linewidth=0.9)
            if folder not in folders:
                folders.append(folder)
        axis.axvline(measure.COMPLIANCE_MARGIN_V, color="0.5", linestyle=":", linewidth=0.9)
        axis.set_title(f"{name} output", fontsize=9)
        axis.set_xlabel(f"{name} output voltage (V)")
        axis.set_ylabel(f"delivered {name} current (uA)")
        axis.set_ylim(bottom=0)
        axis.grid(True, color="0.9")

    margin = Line2D([], [], color="0.5", linestyle=":", label="250 mV and vdd - 250 mV")
    corner_legend(axes[0], [margin], loc="lower right")
    finish(figure, describe_run(runs, folders), path)


def enable_run(folder, names):
    """A bench's waveforms with the times at which en rises and falls through half the supply."""
    file = os.path.join(folder, "waves.txt")
    columns = read_waves(file, names)
    try:
        rises, falls = measure.enable_edges(columns["time"], columns["en"], supply_of(columns, file))
    except measure.MeasureError as error:
        raise PlotError(f"{file}: en: {error}") from None
    return file, columns, rises, falls


def plot_settling(axis, file, columns, start, stop, currents, corner):
    """Each current from start on over its final value, the mean over the last fifth of [start, stop]."""
    time = columns["time"]
    shown = (time - start) * 1e9
    window = (shown >= WAKE_WINDOW_NS[0]) & (shown <= WAKE_WINDOW_NS[1])
    tail = (time >= stop - (stop - start) / 5) & (time <= stop)
    for name, key, style in currents:
        current = columns[f"i_{key}"] * 1e6
        final = float(np.mean(current[tail]))
        if final < measure.LIVE_FRACTION * measure.NOMINAL_UA[key]:
            raise PlotError(f"{file}: final {name} current is {final:.3g} uA")
        axis.plot(shown[window], current[window] / final, color=COLOURS[corner], linestyle=style, linewidth=1.0)


def plot_wake(runs, path):
    figure, axes = new_figure(panels=2)
    folders = []
    for corner in CORNERS:
        folder = bench_folder(runs, "wake", corner)
        file, columns, rises, falls = enable_run(folder, ["time", "en"] + [f"i_{key}" for _, key, _ in WAKE_CURRENTS])
        time = columns["time"]
        if len(rises) != 2:
            raise PlotError(f"{file}: {len(rises)} enable rises, expected a wake and a wake after power-down")

        for axis, rise in zip(axes, rises):
            stop = min([fall for fall in falls if fall > rise] + [time[-1]])
            plot_settling(axis, file, columns, rise, stop, WAKE_CURRENTS, corner)
        folders.append(folder)

    tolerance = measure.SETTLE_TOLERANCE
    for axis, title in zip(axes, ("from the operating point", "after 2.5 us of power-down")):
        axis.axhspan(1 - tolerance, 1 + tolerance, color="0.85", linewidth=0)
        axis.axvline(0, color="0.5", linewidth=0.8)
        axis.set_xlim(*WAKE_WINDOW_NS)
        axis.set_xlabel("time from en rising (ns)")
        axis.set_title(title, fontsize=9)
        axis.grid(True, color="0.9")
    axes[0].set_ylabel("delivered current / final value")
    styles = [Line2D([], [], color="0.4", linestyle=style, label=name) for name, _, style in WAKE_CURRENTS]
    styles.append(Patch(color="0.85", label=f"within {tolerance:.0%} of final"))
    corner_legend(axes[1], styles, loc="upper right", ncol=1)
    finish(figure, describe_run(runs, folders), path)


def plot_powerdown(runs, path):
    limit = powerdown_limit_na()
    figure, (axis,) = new_figure()
    folder = bench_folder(runs, "powerdown", "fast_hot")
    file, columns, rises, falls = enable_run(folder, ("time", "en", "i(vdd)", "i(vmon)"))
    time = columns["time"]
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise PlotError(f"{file}: expected one enable rise followed by one fall")

    # from the end of the fall edge's kick on, where the row's window lies
    after = time >= falls[0] + POWERDOWN_SKIP_S
    if np.count_nonzero(after) < 2:
        raise PlotError(f"{file}: ends within {POWERDOWN_SKIP_S * 1e9:g} ns of en falling")
    supply = columns["i_vdd"][after] * 1e9
    axis.plot((time[after] - falls[0]) * 1e6, supply, color=COLOURS["fast_hot"], linewidth=1.2,
              label="fast_hot")
    axis.axhline(limit, color="0.3", linestyle="--", linewidth=1.0, label=f"{limit:g} nA limit")
    axis.set_ylim(0, 1.2 * max(limit, float(np.max(supply))))
    axis.set_xlabel("time from en falling through vdd/2 (us)")
    axis.set_ylabel("supply current without monitor (nA)")
    axis.grid(True, color="0.9")
    axis.legend(fontsize=8, loc="upper right")
    finish(figure, describe_run(runs, [folder]), path)


def plot_load(records, path):
    run, points = read_load(os.path.join(records, "load.csv"))
    figure, axes = new_figure(panels=len(LOAD_PANELS))
    for axis, (name, label, limit) in zip(axes, LOAD_PANELS):
        for corner in CORNERS:
            for receivers, style in LOAD_STYLES.items():
                shown = sorted((point["cline_pf"], point[name]) for point in points
                               if point["corner"] == corner and point["receivers"] == receivers
                               and point[name] is not None)
                if shown:
                    axis.plot(*zip(*shown), color=COLOURS[corner], linestyle=style, marker="o", markersize=2.5,
                              linewidth=1.0)
        axis.axhline(limit, color="0.3", linestyle="--", linewidth=0.8)
        axis.set_xscale("log", base=2)
        axis.set_xticks([1, 2, 4, 8], ["1", "2", "4", "8"])
        axis.set_xlabel("wiring on every line (pF)", fontsize=8)
        axis.set_title(label, fontsize=9)
        axis.tick_params(labelsize=7)
        axis.grid(True, color="0.9")

    corner_legend(axes[0], loc="upper left")
    styles = [Line2D([], [], color="0.4", linestyle=style, label=f"{receivers} receiver{'s' if receivers > 1 else ''}")
              for receivers, style in LOAD_STYLES.items()]
    axes[-1].legend(handles=styles, fontsize=7, loc="upper right")
    failed = sum(point["result"].startswith("failed") for point in points)
    figure.suptitle(f"Wake against load, run {run.split(' ')[0]}", fontsize=10)
    note = f"{run}. Dashed lines: 1 us, and 10 % and 20 % overshoot."
    if failed:
        note += f" {failed} of {len(points)} points failed and are not drawn."
    finish(figure, note, path)


def plot_standby(runs, path):
    """The wake from standby at each corner, from stby's fall, with the stage that the datasheet names."""
    figure, (axis,) = new_figure()
    folders = []
    currents = WAKE_CURRENTS + (("class-AB stage", "stage", "-."),)
    for corner in CORNERS:
        folder = bench_folder(runs, "standby", corner)
        file = os.path.join(folder, "waves.txt")
        columns = read_waves(file, ["time", "stby"] + [f"i_{key}" for _, key, _ in currents])
        time = columns["time"]
        try:
            rises, falls = measure.enable_edges(time, columns["stby"], supply_of(columns, file))
        except measure.MeasureError as error:
            raise PlotError(f"{file}: stby: {error}") from None
        if not falls or not rises or rises[0] < falls[0]:
            raise PlotError(f"{file}: expected stby to fall and then rise")
        plot_settling(axis, file, columns, falls[0], rises[0], currents, corner)
        folders.append(folder)

    tolerance = measure.SETTLE_TOLERANCE
    axis.axhspan(1 - tolerance, 1 + tolerance, color="0.85", linewidth=0)
    axis.axvline(0, color="0.5", linewidth=0.8)
    axis.set_xlim(*WAKE_WINDOW_NS)
    axis.set_ylim(-0.05, 1.3)
    axis.set_xlabel("time from stby falling (ns)")
    axis.set_ylabel("delivered current / final value")
    axis.set_title("wake from standby, en high throughout", fontsize=9)
    axis.grid(True, color="0.9")
    styles = [Line2D([], [], color="0.4", linestyle=style, label=name) for name, _, style in currents]
    styles.append(Patch(color="0.85", label=f"within {tolerance:.0%} of final"))
    corner_legend(axis, styles, loc="lower right", ncol=2)
    finish(figure, describe_run(runs, folders), path)


def read_burst(path):
    return read_table(path, BURST_COLUMNS)


def plot_burst(records, path):
    figure, (axis,) = new_figure()
    for corner in CORNERS:
        columns = read_burst(os.path.join(records, f"burst_{corner}.csv"))
        axis.plot(columns["period_us"], columns["powerdown_ua"], color=COLOURS[corner], linestyle="-", marker="o",
                  markersize=2.5, linewidth=1.0)
        axis.plot(columns["period_us"], columns["standby_ua"], color=COLOURS[corner], linestyle="--", marker="o",
                  markersize=2.5, linewidth=1.0)
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel("period T of a 3 us burst (us)")
    axis.set_ylabel("mean supply current (uA)")
    axis.grid(True, color="0.9", which="both")
    styles = [Line2D([], [], color="0.4", linestyle="-", label="power-down between bursts"),
              Line2D([], [], color="0.4", linestyle="--", label="standby between bursts")]
    corner_legend(axis, styles, loc="lower left")
    note = (f"Verilog-A model with the cards of the sign-off run, {os.path.normpath(records)}/burst_CORNER.csv "
            "from scripts/records.py standby. Power-down leakage is not in the model.")
    finish(figure, note, path)


PLOTS = ("reference_temperature", "compliance", "wake", "powerdown", "load", "standby", "burst")


def make(which, runs, records, out):
    path = os.path.join(out, f"plot_{which}.png")
    if which == "reference_temperature":
        plot_reference_temperature(runs, records, path)
    elif which == "compliance":
        plot_compliance(runs, path)
    elif which == "wake":
        plot_wake(runs, path)
    elif which == "load":
        plot_load(records, path)
    elif which == "standby":
        plot_standby(runs, path)
    elif which == "burst":
        plot_burst(records, path)
    else:
        plot_powerdown(runs, path)
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run.")
    parser.add_argument("--runs", default="build/signoff/biasgen",
                        help="run folder that holds spec/BENCH/CORNER")
    parser.add_argument("--records", default="build/records", help="folder of temperature_CORNER.csv and load.csv")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("which", nargs="*", metavar="PLOT", help=f"any of {', '.join(PLOTS)} (all if none)")
    options = parser.parse_args(arguments)
    unknown = [which for which in options.which if which not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    chosen = options.which or PLOTS
    # the load and burst plots read only their records
    if any(which not in ("load", "burst") for which in chosen) and not os.path.isdir(options.runs):
        print(f"plots.py: {options.runs}: no such run folder", file=sys.stderr)
        return 1

    for which in chosen:
        try:
            print(make(which, options.runs, options.records, options.out))
        except PlotError as error:
            print(f"plots.py: {which}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
