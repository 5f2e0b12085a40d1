#!/usr/bin/env python3
"""Fits the Verilog-A model of biasgen at one corner and compares it with the transistors."""

import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import CircuitFailure, MeasureError  # noqa: E402

# The fit and the comparison use different temperatures, so the comparison shows how the
# polynomial does between and beyond its points. Both ends of the range are comparison points.
FIT_TEMPS_C = (-25.0, 5.0, 35.0, 65.0)
CHECK_TEMPS_C = (-40.0, -10.0, 20.0, 50.0, 70.0, 85.0)
FIT_SUPPLIES_V = (1.14, 1.32)
OUTPUTS = ("iref", "sink", "source")
WAVES = "v(vdd) v(en) i(vsink) i(vsrc) i(vmon) i(vstage) i(vdd)"
MODEL_WAVES = "v(vdd) v(en) v(stby) i(vsink) i(vsrc) i(vmon) i(vdd)"
STANDBY_WAVES = "v(vdd) v(en) v(stby) i(vsink) i(vsrc) i(vmon) i(vstage) i(vdd)"
SETTLED_FRACTION = measure.SETTLE_TOLERANCE
STEADY_STOP_S = 2.5e-6
WAKE_STOP_S = 3e-6
# en rises with stby high, and stby falls once the reference has long settled
STANDBY_EN = "ven en_src 0 pwl(0 0 0.5u 0 0.502u {vdd})"
STANDBY_STBY = "vstby stby_src 0 pwl(0 {vdd} 1.5u {vdd} 1.502u 0)"
STANDBY_STOP_S = 3e-6


# Fit

def fit_temperature(temps_c, currents, tnom):
    """I0, a and b of I0 (1 + a dT + b dT^2) by least squares, dT from tnom."""
    temps_c = np.asarray(temps_c, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(temps_c) != len(currents) or len(temps_c) < 3:
        raise MeasureError(f"a quadratic fit needs three or more points, got {len(temps_c)}")
    if np.any(currents <= 0):
        raise CircuitFailure("a fit current is not positive")
    quadratic, linear, constant = np.polyfit(temps_c - tnom, currents, 2)
    return float(constant), float(linear / constant), float(quadratic / constant)


def fit_supply(supplies, currents, i0):
    """c of (1 + c dV), from the current at two supplies, relative to I0."""
    (low, high), (i_low, i_high) = supplies, currents
    if high == low:
        raise MeasureError("the supply fit needs two different supplies")
    return float((i_high - i_low) / (high - low) / i0)


def lag_time_constant(wake_s):
    """Time constant of a first-order lag that is within the settling band after wake_s."""
    if wake_s <= 0:
        raise CircuitFailure("the wake time is not positive")
    return wake_s / math.log(1 / SETTLED_FRACTION)


def product_settle(tau, tau_line):
    """Time at which the product of two first-order lags from zero comes within the settling band."""
    def short(time):
        return (1 - math.exp(-time / tau)) * (1 - math.exp(-time / tau_line)) < 1 - SETTLED_FRACTION

    low, high = 0.0, 100 * max(tau, tau_line)
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if short(middle) else (low, middle)
    return high


def reference_time_constant(wake_s, tau_line):
    """The reference's lag that, with the lines' lag, puts the wake from power-down at wake_s."""
    line_wake = tau_line * math.log(1 / SETTLED_FRACTION)
    if wake_s <= line_wake:
        raise CircuitFailure(f"the wake from power-down ({wake_s * 1e9:.1f} ns) is not longer than the wake "
                             f"from standby ({line_wake * 1e9:.1f} ns)")
    low, high = 0.0, wake_s
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if product_settle(middle, tau_line) < wake_s else (low, middle)
    return high


def worst_error_pct(model, transistor):
    """Largest deviation of model from transistor in percent, with its sign."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or len(model) == 0:
        raise MeasureError("model and transistor points do not pair up")
    errors = (model / transistor - 1) * 100
    return float(errors[np.argmax(np.abs(errors))])


def drift_ppm_per_k(temps_c, currents):
    """Box drift: the spread over the range, per kelvin, relative to the mean."""
    currents = np.asarray(currents, dtype=float)
    span = max(temps_c) - min(temps_c)
    if span <= 0:
        raise MeasureError("drift needs two temperatures")
    return float((currents.max() - currents.min()) / currents.mean() / span * 1e6)


# Decks

def control(points, vectors, alter_supply):
    """One transient for each point, each written to its own file."""
    lines = ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for name, temp_c, supply, step, stop in points:
        if alter_supply:
            lines += [f"alterparam vdd={supply:g}", "reset"]
        lines += [f"option temp={temp_c:g}", f"tran {step} {stop:g}", f"wrdata {name}.txt {vectors}", "destroy all"]
    return lines + [".endc", ".end", ""]


def transistor_lines(title, root, header, netlist, sources):
    return [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/benches/loads/loads.sp",
        f".include {root}/benches/loads/classab_stage.sp",
        f".include {root}/benches/harness.sp",
        "",
        "vdd vdd 0 {vdd}",
    ] + sources


def transistor_deck(root, header, netlist, vdd, points, wake_point):
    """One deck for every transistor point: steady runs, then one wake transient."""
    lines = transistor_lines("biasgen over temperature and supply, for the model fit", root, header, netlist,
                             ["ven en_src 0 pwl(0 0 0.5u 0 0.502u {vdd})", "vstby stby_src 0 0"])
    return "\n".join(lines + control(points + [wake_point], WAVES, alter_supply=True))


def standby_deck(root, header, netlist, vdd, point):
    """The transistors entering standby with en and woken by stby."""
    lines = transistor_lines("biasgen woken from standby, for the model fit", root, header, netlist,
                             [STANDBY_EN, STANDBY_STBY])
    return "\n".join(lines + control([point], STANDBY_WAVES, alter_supply=True))


def model_card(parameters, name="biasgen_fit"):
    values = " ".join(f"{key}={value:.8g}" for key, value in parameters.items())
    return f".model {name} biasgen {values}\n"


def model_deck(card, vdd, points, wake_point, title="over temperature and its wake transient",
               enable="ven en_src 0 pwl(0 0 0.5u 0 0.502u {vdd})", standby="vstby stby_src 0 0"):
    """The model with its pins held as the harness holds the macro's outputs. The compiled model
    comes from the sign-off run's own spiceinit."""
    lines = [
        f"* biasgen model {title}",
        f".include {card}",
        "nbias vdd 0 en iref sink source stby biasgen_fit",
        f".param vdd={vdd:g}",
        "vdd vdd 0 {vdd}",
        "ren en_src en 1k",
        enable,
        "rstby stby_src stby 1k",
        standby,
        "vmon iref mon_hold 0",
        "vmonhold mon_hold 0 {vdd/2}",
        "vsink sink_hold sink 0",
        "vsinkhold sink_hold 0 {vdd/2}",
        "vsrc source src_hold 0",
        "vsrchold src_hold 0 {vdd/2}",
    ]
    return "\n".join(lines + control(points + ([wake_point] if wake_point else []), MODEL_WAVES,
                                      alter_supply=False))


def run_ngspice(deck_path, folder):
    log = os.path.splitext(deck_path)[0] + ".log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    with open(log) as stream:
        text = stream.read()
    if result.returncode != 0 or "\nError" in text or text.startswith("Error"):
        raise MeasureError(f"ngspice failed on {deck_path} (see {log})")
    return text


# Measurements of the runs

def delivered(columns):
    return {name: measure.column(columns, f"i_{name}") * 1e6 for name in OUTPUTS}


def one_wake(path):
    """A run's waveforms, with the time of its one enable rise."""
    columns = measure.read_bench(path)
    time = measure.column(columns, "time")
    vdd = float(np.median(measure.column(columns, "vdd")))
    rises, _ = measure.enable_edges(time, measure.column(columns, "en"), vdd)
    if len(rises) != 1:
        raise MeasureError(f"{path}: {len(rises)} enable rises, expected one")
    return columns, time, rises[0]


def steady_currents(path):
    """Final delivered currents (uA) and supply current (uA) of a steady run."""
    columns, time, rise = one_wake(path)
    finals = measure.live_finals(time, delivered(columns), rise, time[-1])
    supply = measure.flat_final(time, measure.column(columns, "i_vdd") * 1e6, rise, time[-1])
    if supply is None:
        raise CircuitFailure(f"{path}: supply current is not settled")
    finals["supply"] = supply
    return finals


def wake_seconds(path):
    """Time from en's rise until every modelled output is within the band of its final value."""
    columns, time, rise = one_wake(path)
    times, _ = measure.wake_times(time, delivered(columns), rise, time[-1])
    return max(times.values())


def standby_wake(path):
    """Time from stby's fall until every modelled output is within its band, and the supply current in
    standby against the final monitor current."""
    columns, time, rise = one_wake(path)
    vdd = float(np.median(measure.column(columns, "vdd")))
    _, falls = measure.enable_edges(time, measure.column(columns, "stby"), vdd)
    if len(falls) != 1 or falls[0] <= rise:
        raise MeasureError(f"{path}: expected one stby fall after en's rise")
    currents = delivered(columns)
    times, finals = measure.wake_times(time, currents, falls[0], time[-1])
    # a mean over the last fifth before the release, as the standby bench reads it
    before = measure.edge_start(time, measure.column(columns, "stby"), falls[0], vdd)
    begin = before - (before - rise) / 5
    supply = measure.mean_over(time, measure.column(columns, "i_vdd"), begin, before) * 1e6
    return max(times.values()), supply / finals["iref"]


def write_csv(path, rows, vdd):
    with open(path, "w") as stream:
        stream.write("temp_c,vdd,iref_ua,sink_ua,source_ua\n")
        for row in rows:
            stream.write(f"{row['temp_c']:g},{vdd:g},{row['iref']:.6g},{row['sink']:.6g},{row['source']:.6g}\n")


# Bench

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def bench(root):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    tnom = float(environment("SIGNOFF_TEMP"))
    vnom = float(environment("SIGNOFF_VDD"))
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file")

    # transistor runs
    points = [(f"fit_{index}", temp_c, vnom, "1n", STEADY_STOP_S) for index, temp_c in enumerate(FIT_TEMPS_C)]
    points += [(f"supply_{index}", tnom, supply, "1n", STEADY_STOP_S) for index, supply in enumerate(FIT_SUPPLIES_V)]
    points += [(f"check_{index}", temp_c, vnom, "1n", STEADY_STOP_S) for index, temp_c in enumerate(CHECK_TEMPS_C)]
    wake_point = ("wake", tnom, vnom, "0.5n", WAKE_STOP_S)
    deck = os.path.join(folder, "transistor.sp")
    with open(deck, "w") as stream:
        stream.write(transistor_deck(root, header, netlist, vnom, points, wake_point))
    run_ngspice(deck, folder)
    standby_point = ("standby", tnom, vnom, "0.5n", STANDBY_STOP_S)
    deck = os.path.join(folder, "standby.sp")
    with open(deck, "w") as stream:
        stream.write(standby_deck(root, header, netlist, vnom, standby_point))
    run_ngspice(deck, folder)

    steady = {name: steady_currents(os.path.join(folder, f"{name}.txt")) for name, *_ in points}

    # fit
    fit = [steady[f"fit_{index}"] for index in range(len(FIT_TEMPS_C))]
    i0, a, b = fit_temperature(FIT_TEMPS_C, [point["iref"] for point in fit], tnom)
    supplies = [steady[f"supply_{index}"]["iref"] for index in range(len(FIT_SUPPLIES_V))]
    c = fit_supply(FIT_SUPPLIES_V, supplies, i0)
    wake = wake_seconds(os.path.join(folder, "wake.txt"))
    standby, standby_ratio = standby_wake(os.path.join(folder, "standby.txt"))
    tau_line = lag_time_constant(standby)
    parameters = {
        "i0": i0 * 1e-6, "tnom": tnom, "vnom": vnom, "a": a, "b": b, "c": c,
        "sink_ratio": float(np.mean([point["sink"] / point["iref"] for point in fit])),
        "source_ratio": float(np.mean([point["source"] / point["iref"] for point in fit])),
        "tau": reference_time_constant(wake, tau_line),
        "tau_line": tau_line,
        "supply_ratio": float(np.mean([point["supply"] / point["iref"] for point in fit])),
        "standby_ratio": standby_ratio,
    }
    card = os.path.join(folder, "model.spice")
    with open(card, "w") as stream:
        stream.write(f"* biasgen model fitted at {os.environ.get('SIGNOFF_CORNER', 'this corner')}, "
                     "written by scripts/model_bench.py\n")
        stream.write(model_card(parameters))

    # model runs at the comparison temperatures, then its wake at the corner's own
    model_points = [(f"model_{name}", temp_c, supply, step, stop)
                    for name, temp_c, supply, step, stop in points if name.startswith("check_")]
    deck = os.path.join(folder, "model.sp")
    with open(deck, "w") as stream:
        stream.write(model_deck(card, vnom, model_points, ("model_wake",) + wake_point[1:]))
    run_ngspice(deck, folder)
    modelled = [dict(steady_currents(os.path.join(folder, f"{name}.txt")), temp_c=temp_c)
                for name, temp_c, *_ in model_points]
    model_wake = wake_seconds(os.path.join(folder, "model_wake.txt"))
    deck = os.path.join(folder, "model_standby.sp")
    with open(deck, "w") as stream:
        stream.write(model_deck(card, vnom, [("model_standby",) + standby_point[1:]], None,
                                "woken from standby", STANDBY_EN, STANDBY_STBY))
    run_ngspice(deck, folder)
    model_standby, _ = standby_wake(os.path.join(folder, "model_standby.txt"))

    checks = [dict(steady[f"check_{index}"], temp_c=temp_c) for index, temp_c in enumerate(CHECK_TEMPS_C)]
    write_csv(os.path.join(folder, "transistor.csv"), checks, vnom)
    write_csv(os.path.join(folder, "model.csv"), modelled, vnom)

    figures = [("iref_error_pct", abs(worst_error_pct([m["iref"] for m in modelled], [t["iref"] for t in checks])))]
    for name in ("sink", "source"):
        figures.append((f"{name}_error_pct",
                        abs(worst_error_pct([m[name] for m in modelled], [t[name] for t in checks]))))
    figures += [
        ("i0_ua", i0),
        ("a_ppm_per_k", a * 1e6),
        ("b_ppm_per_k2", b * 1e6),
        ("c_pct_per_v", c * 100),
        ("sink_ratio", parameters["sink_ratio"]),
        ("source_ratio", parameters["source_ratio"]),
        ("supply_ratio", parameters["supply_ratio"]),
        ("tau_ns", parameters["tau"] * 1e9),
        ("tau_line_ns", tau_line * 1e9),
        ("standby_ratio", standby_ratio),
        ("t_wake_ns", wake * 1e9),
        ("model_t_wake_ns", model_wake * 1e9),
        ("t_standby_wake_ns", standby * 1e9),
        ("model_t_standby_wake_ns", model_standby * 1e9),
        ("standby_wake_error_pct", abs(model_standby / standby - 1) * 100),
        ("drift_ppm_per_k", drift_ppm_per_k(CHECK_TEMPS_C, [t["iref"] for t in checks])),
    ]
    return figures


def main(arguments):
    if arguments:
        print("usage: model_bench.py, from the project's root in a sign-off run", file=sys.stderr)
        return 2
    return measure.print_figures("model_bench.py", lambda: bench(os.getcwd()))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
