#!/usr/bin/env python3
"""Record of biasgen's wake into a chip's load: receivers and line capacitance at each corner."""

import argparse
import csv
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import threading

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plots  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
RECEIVERS = (1, 2, 4, 8)
CLINES_PF = (1, 2, 4, 8)
FIGURES = ("t_wake_ns", "sink_peak", "source_peak", "stage_peak")
WAKE_LIMIT_NS = 1000.0
PEAK_LIMIT = 1.10
STAGE_PEAK_LIMIT = 1.20
MAX_WORKERS = 6

CSV_COLUMNS = ("corner", "receivers", "cline_pf", "result") + FIGURES
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
POINT_OPTIONS = re.compile(r"--(corner|at|out) \S+")


class LoadError(Exception):
    """The sweep cannot be run or recorded."""


def point_name(corner, receivers, cline):
    return f"{corner}_r{receivers}_c{cline}"


# Sweep

def run_point(config, flags, commit, folder, points, corner, receivers, cline):
    """One signoff sim of the load bench, kept as points/NAME.txt (figures) and NAME.log (signoff's output)."""
    command = ["signoff", "sim", config, "load", "--corner", corner,
               "--at", f"receivers={receivers}", "--at", f"cline={cline}",
               "--samples", "0", "-j", "1", "--out", folder] + flags
    name = point_name(corner, receivers, cline)
    with open(os.path.join(points, f"{name}.log"), "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode

    header = [f"# command: {' '.join(command)}", f"# commit: {commit}", f"# exit: {status}"]
    figures = []
    bench = os.path.join(folder, "spec", "load")
    runs = sorted(os.listdir(bench)) if os.path.isdir(bench) else []
    if len(runs) != 1:
        header.append(f"# runs: {len(runs)} folders in {bench}")
    else:
        run = os.path.join(bench, runs[0])
        cells = os.path.join(run, "cells.spice")
        try:
            views = plots.cell_views(cells)
            header.append("# cells: " + " ".join(f"{cell}={view}" for cell, view in views.items()))
        except plots.PlotError as error:
            header.append(f"# note: no cell views, {error}")
        post = os.path.join(run, "post.log")
        if os.path.isfile(post):
            with open(post) as stream:
                for line in stream:
                    line = line.rstrip("\n")
                    if FIGURE_LINE.match(line):
                        figures.append(line)
                    elif line.strip():
                        header.append(f"# post: {line}")
    with open(os.path.join(points, f"{name}.txt"), "w") as stream:
        stream.write("\n".join(header + figures) + "\n")


def design_commit():
    """The commit that the sweep simulates, marked when the work tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head.stdout.strip() + (" with local changes" if changes.stdout.strip() else "")


def sweep(config, out, workers, flags):
    if not 1 <= workers <= MAX_WORKERS:
        raise LoadError(f"{workers} workers, expected 1 to {MAX_WORKERS}")
    if shutil.which("signoff") is None:
        raise LoadError("no signoff command on the path")
    commit = design_commit()

    # Earlier points must not mix into this record.
    shutil.rmtree(out, ignore_errors=True)
    points = os.path.join(out, "points")
    os.makedirs(points)

    pending = queue.Queue()
    for corner in CORNERS:
        for receivers in RECEIVERS:
            for cline in CLINES_PF:
                pending.put((corner, receivers, cline))

    # Each worker keeps one --out folder, since runs of one bench in one folder empty each other.
    def work(number):
        folder = os.path.join(out, f"worker{number}")
        while True:
            try:
                point = pending.get_nowait()
            except queue.Empty:
                return
            # A run that stops before signoff empties the folder must not leave the last point's files.
            shutil.rmtree(folder, ignore_errors=True)
            run_point(config, flags, commit, folder, points, *point)
            print(f"loads.py: {point_name(*point)} done", flush=True)

    threads = [threading.Thread(target=work, args=(number,)) for number in range(1, workers + 1)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()


# Record

def read_point(path):
    """Figures of one point and its header, or a result string that says why it has none."""
    header = {}
    figures = {}
    if not os.path.isfile(path):
        return header, figures, "failed: no run"
    with open(path) as stream:
        lines = [line.rstrip("\n") for line in stream if line.strip()]
    for number, line in enumerate(lines, start=1):
        if line.startswith("#"):
            key, _, value = line[1:].strip().partition(": ")
            header.setdefault(key, []).append(value)
            continue
        match = FIGURE_LINE.match(line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            return header, {}, f"failed: garbled line {number}"
        figures[match.group(1)] = value

    if "exit" not in header:
        return header, {}, "failed: no exit status"
    # signoff sim exits 1 when a row of the configuration is missed, and the rated-load rows are
    # judged at one load only, so such a run still counts when it printed every figure.
    status = header["exit"][0]
    missing = [name for name in FIGURES if name not in figures]
    if status not in ("0", "1") or (status == "1" and missing):
        return header, {}, f"failed: signoff exit {status}"
    if missing:
        return header, {}, "failed: no figure" if len(missing) == len(FIGURES) else f"failed: no {', '.join(missing)}"
    return header, figures, None


def judge(figures):
    reasons = []
    if figures["t_wake_ns"] > WAKE_LIMIT_NS:
        reasons.append("wake")
    if max(figures["sink_peak"], figures["source_peak"]) >= PEAK_LIMIT:
        reasons.append("overshoot")
    if figures["stage_peak"] >= STAGE_PEAK_LIMIT:
        reasons.append("stage overshoot")
    return "met" if not reasons else "missed: " + ", ".join(reasons)


def collect(points):
    """Every point of the sweep with its result, in the order of CORNERS, RECEIVERS and CLINES_PF."""
    rows = []
    views = {}
    runs = {"command": set(), "commit": set()}
    for corner in CORNERS:
        for receivers in RECEIVERS:
            for cline in CLINES_PF:
                path = os.path.join(points, f"{point_name(corner, receivers, cline)}.txt")
                header, figures, failure = read_point(path)
                for entry in header.get("cells", [""])[0].split():
                    cell, _, view = entry.partition("=")
                    views.setdefault(cell, set()).add(view)
                for command in header.get("command", []):
                    runs["command"].add(" ".join(POINT_OPTIONS.sub("", command).split()))
                runs["commit"].update(header.get("commit", []))
                rows.append({"corner": corner, "receivers": receivers, "cline_pf": cline,
                             "result": failure or judge(figures), **figures})
    return rows, views, runs


def largest_loads(rows):
    """The largest loads that meet at every corner, together with every lighter load of the sweep."""
    met = {}
    for row in rows:
        key = (row["receivers"], row["cline_pf"])
        met[key] = met.get(key, True) and row["result"] == "met"
    rated = [key for key in met
             if all(passed for (receivers, cline), passed in met.items() if receivers <= key[0] and cline <= key[1])]
    return sorted(key for key in rated
                  if not any(other != key and other[0] >= key[0] and other[1] >= key[1] for other in rated))


def describe_views(views):
    if not views:
        return "cell views unknown"
    grouped = {}
    for cell, seen in views.items():
        grouped.setdefault(" or ".join(sorted(seen)), []).append(cell)
    parts = []
    for view, cells in grouped.items():
        sources = " or ".join(plots.VIEW_NAMES.get(part, part) for part in view.split(" or "))
        parts.append(f"{plots.join_names(cells)} from {sources}")
    return ", ".join(parts)


def closing_line(rows):
    loads = largest_loads(rows)
    if not loads:
        return "No load of the sweep wakes within 1 us with its peaks within their limits at every corner."
    named = [f"{receivers} receiver{'s' if receivers > 1 else ''} with {cline} pF" for receivers, cline in loads]
    return (f"Largest load that wakes within 1 us with its peaks within their limits at every corner, lighter loads "
            f"included: {plots.join_names(named)} on every line.")


def number(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def write_record(rows, run, path):
    lines = [
        "# Wake into a chip's load",
        "",
        "Each point is the load bench at one corner with `receivers` unit receivers (a cascode sink, a "
        "cascode source and a class-AB test stage) and `cline` pF of wiring on every bias line. The wake is "
        "the slower of a wake from the operating point and one after 2.5 us of power-down, and each peak is "
        "the larger peak over final of the two. A point meets when it wakes within 1000 ns and the sink and "
        "source peak below 1.10 times their final values, and the stage's below 1.20 times its quiescent current.",
        "",
        f"Run: {run}.",
    ]
    for corner in CORNERS:
        lines += ["", f"## {corner}", "",
                  "| Receivers | Line (pF) | Wake (ns) | Sink peak | Source peak | Stage peak | Result |",
                  "|---|---|---|---|---|---|---|"]
        for row in rows:
            if row["corner"] == corner:
                lines.append(f"| {row['receivers']} | {row['cline_pf']} | {number(row.get('t_wake_ns'), 0)} | "
                             f"{number(row.get('sink_peak'), 3)} | {number(row.get('source_peak'), 3)} | "
                             f"{number(row.get('stage_peak'), 3)} | {row['result']} |")
    lines += ["", closing_line(rows), ""]
    with open(path, "w") as stream:
        stream.write("\n".join(lines))


def write_csv(rows, run, path):
    with open(path, "w", newline="") as stream:
        stream.write(f"# run: {run}\n")
        writer = csv.DictWriter(stream, fieldnames=CSV_COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: row.get(name, "") for name in CSV_COLUMNS})


def record(out, records):
    """Write load.md and load.csv from out/points, and return how many points failed."""
    points = os.path.join(out, "points")
    if not os.path.isdir(points):
        raise LoadError(f"{points}: no such folder")
    rows, views, runs = collect(points)
    commands = " and ".join(f"`{command}`" for command in sorted(runs["command"])) or "no command"
    commits = " and ".join(sorted(runs["commit"])) or "unknown"
    run = f"{os.path.normpath(out)} ({commands} at each point, commit {commits}), {describe_views(views)}"
    os.makedirs(records, exist_ok=True)
    write_record(rows, run, os.path.join(records, "load.md"))
    write_csv(rows, run, os.path.join(records, "load.csv"))
    return sum(row["result"].startswith("failed") for row in rows)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Wake into receivers and line capacitance at every corner.")
    parser.add_argument("step", choices=("run", "record"))
    parser.add_argument("--config", default="signoff/biasgen.toml")
    parser.add_argument("--out", default="build/loads", help="folder of the workers' runs and the points")
    parser.add_argument("--records", default="build/records", help="folder for load.md and load.csv")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--schematic", action="store_true", help="every cell from its schematic")
    options = parser.parse_args(arguments)
    try:
        if options.step == "run":
            sweep(options.config, options.out, options.workers, ["--schematic"] if options.schematic else [])
            return 0
        failed = record(options.out, options.records)
    except LoadError as error:
        print(f"loads.py: {error}", file=sys.stderr)
        return 1
    print(os.path.join(options.records, "load.md"))
    if failed:
        print(f"loads.py: {failed} of {len(CORNERS) * len(RECEIVERS) * len(CLINES_PF)} points failed "
              "(see the record)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
