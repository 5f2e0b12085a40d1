#!/usr/bin/env python3
"""Records of the biasgen Verilog-A model over ranges too long for the transistor benches."""

import argparse
import math
import os
import sys
import time as clock

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import CircuitFailure, MeasureError  # noqa: E402
from model_bench import drift_ppm_per_k, product_settle, run_ngspice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(ROOT, "build", "model", "biasgen.osdi")
CORNERS = ("tt", "slow_cold", "fast_hot")
RECORDS = ("temperature", "supply", "duty", "standby")
OUTPUTS = ("iref", "sink", "source")
CSV_HEADER = "temp_c,vdd,iref_ua,sink_ua,source_ua"
VECTORS = "v(vdd) v(en) v(stby) i(vmon) i(vsink) i(vsrc) i(vdd)"

CARD_KEYS = ("i0", "tnom", "vnom", "a", "b", "c", "sink_ratio", "source_ratio", "tau", "tau_line", "supply_ratio",
             "standby_ratio")
CARD_OPTIONAL = ("ioff", "vsat", "ven")

TEMPERATURE_C = (-40.0, 85.0, 1.0)
SUPPLY_V = (1.08, 1.32, 0.01)
SPEC_SUPPLY_V = (1.14, 1.32)
LOW_SUPPLY_V = 1.08

DUTY_WAKES = 100
DUTY_PERIOD_S = 100e-6
DUTY_ON_S = 1e-6
DUTY_DELAY_S = 1e-6
EDGE_S = 2e-9
# The step is bounded only loosely, so the 99 us off spells stay cheap. The tight reltol
# makes the solver take short steps through each wake, and the first wake is checked
# against the lag's own settling time to prove it.
DUTY_MAX_STEP_S = 100e-9
DUTY_RELTOL = 1e-6
LAG_AGREEMENT = 0.01

# A burst of 3 us every period, with the macro in power-down or in standby between bursts
BURST_S = 3e-6
BURST_PERIODS_S = (4e-6, 6e-6, 10e-6, 20e-6, 40e-6, 100e-6, 200e-6, 400e-6, 1e-3)
BURST_MAX_STEP_S = 50e-9

# limits of the specification rows that these records can miss
OUTPUT_RANGE_UA = (7.0, 14.0)
WAKE_LIMIT_NS = 1000.0

# the model follows its card to within this, or the run did not apply the card
CARD_AGREEMENT = 1e-4


class RecordError(Exception):
    """A record cannot be made: a missing or garbled card, or a sweep that is not the one asked for."""


# Model cards

def card_path(run, corner):
    return os.path.join(run, "spec", "model", corner, "model.spice")


def read_card(path):
    """Parameters of the biasgen_fit card written by the model bench."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such model card")
    with open(path) as stream:
        lines = [line.strip() for line in stream if line.strip() and not line.lstrip().startswith("*")]
    if len(lines) != 1:
        raise RecordError(f"{path}: {len(lines)} lines besides comments, expected one .model line")
    fields = lines[0].split()
    if len(fields) < 3 or fields[0].lower() != ".model" or fields[1:3] != ["biasgen_fit", "biasgen"]:
        raise RecordError(f"{path}: not a .model biasgen_fit biasgen line")

    parameters = {}
    for field in fields[3:]:
        name, equals, value = field.partition("=")
        if not equals or name not in CARD_KEYS + CARD_OPTIONAL or name in parameters:
            raise RecordError(f"{path}: unexpected field {field}")
        try:
            parameters[name] = float(value)
        except ValueError:
            raise RecordError(f"{path}: not a number in {field}") from None
        if not math.isfinite(parameters[name]):
            raise RecordError(f"{path}: {field} is not finite")
    missing = [name for name in CARD_KEYS if name not in parameters]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    for name in ("i0", "tau", "tau_line", "vnom"):
        if parameters[name] <= 0:
            raise RecordError(f"{path}: {name} is not positive")
    parameters.setdefault("ioff", 0.0)
    return parameters


def read_cards(run):
    paths = {corner: card_path(run, corner) for corner in CORNERS}
    missing = [path for path in paths.values() if not os.path.isfile(path)]
    if missing:
        raise RecordError(f"no model card {', '.join(missing)}")
    return {corner: read_card(path) for corner, path in paths.items()}


def card_currents(card, temp_c, supply):
    """Delivered currents (uA) that the card gives, enabled and settled."""
    dt = np.asarray(temp_c, dtype=float) - card["tnom"]
    dv = np.asarray(supply, dtype=float) - card["vnom"]
    current = card["i0"] * 1e6 * (1 + card["a"] * dt + card["b"] * dt * dt) * (1 + card["c"] * dv)
    return {"iref": current, "sink": card["sink_ratio"] * current, "source": card["source_ratio"] * current}


# Decks

def deck(title, card, vdd, enable, analysis, standby="vstby stby_src 0 0"):
    """The model alone, its outputs held at vdd/2 by ideal sources that stand for the user's bench."""
    lines = [
        f"* {title}",
        f".include {os.path.abspath(card)}",
        "nbias vdd 0 en iref sink source stby biasgen_fit",
        f".param vdd={vdd:g}",
        "vdd vdd 0 {vdd}",
        "ren en_src en 1k",
        enable,
        "rstby stby_src stby 1k",
        standby,
        "vmon iref mon_hold 0",
        "emonhold mon_hold 0 vdd 0 0.5",
        "vsink sink_hold sink 0",
        "esinkhold sink_hold 0 vdd 0 0.5",
        "vsrc source src_hold 0",
        "esrchold src_hold 0 vdd 0 0.5",
        "",
        ".control",
        f"pre_osdi {OSDI}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    return "\n".join(lines + analysis + [".endc", ".end", ""])


def simulate(folder, name, text):
    """Run one deck and return its waveforms, named as measure.read_bench names them."""
    deck_path = os.path.abspath(os.path.join(folder, f"{name}.sp"))
    waves = os.path.join(folder, f"{name}.txt")
    if os.path.exists(waves):
        os.remove(waves)
    with open(deck_path, "w") as stream:
        stream.write(text.replace("WAVES", f"{name}.txt"))
    log = run_ngspice(deck_path, folder)
    if "aborted" in log:
        raise MeasureError(f"ngspice aborted {deck_path} (see {os.path.splitext(deck_path)[0]}.log)")
    return measure.read_bench(waves)


def sweep_points(first, last, step):
    return np.linspace(first, last, int(round((last - first) / step)) + 1)


def check_sweep(values, expected, what):
    if len(values) != len(expected) or np.max(np.abs(values - expected)) > 1e-6:
        raise RecordError(f"the {what} sweep has {len(values)} points, not the {len(expected)} asked for")


def check_card(card, temps, supplies, currents, what):
    expected = card_currents(card, temps, supplies)
    for name in OUTPUTS:
        error = np.max(np.abs(currents[name] / expected[name] - 1))
        if error > CARD_AGREEMENT:
            raise RecordError(f"the {what} sweep departs from its card by {error:.2%} on {name}")


def write_table(path, temps, supplies, currents):
    temps = np.broadcast_to(temps, currents["iref"].shape)
    supplies = np.broadcast_to(supplies, currents["iref"].shape)
    with open(path, "w") as stream:
        stream.write(CSV_HEADER + "\n")
        for temp_c, vdd, iref, sink, source in zip(temps, supplies, *(currents[name] for name in OUTPUTS)):
            stream.write(f"{temp_c:g},{vdd:.6g},{iref:.6g},{sink:.6g},{source:.6g}\n")


def range_misses(currents, points, unit):
    """Outputs that leave the delivered-current range anywhere on a sweep."""
    low, high = OUTPUT_RANGE_UA
    misses = []
    for name in OUTPUTS:
        values = currents[name]
        if values.min() < low:
            misses.append(f"{name} falls to {values.min():.3f} uA at {points[np.argmin(values)]:g} {unit}")
        if values.max() > high:
            misses.append(f"{name} rises to {values.max():.3f} uA at {points[np.argmax(values)]:g} {unit}")
    return misses


# Temperature

def temperature_summary(temps, iref):
    temps = np.asarray(temps, dtype=float)
    iref = np.asarray(iref, dtype=float)
    return {
        "least_ua": float(iref.min()), "least_at_c": float(temps[np.argmin(iref)]),
        "greatest_ua": float(iref.max()), "greatest_at_c": float(temps[np.argmax(iref)]),
        "drift_ppm_per_k": drift_ppm_per_k(temps, iref),
    }


def record_temperature(card, folder, out, corner):
    analysis = [f"dc temp {TEMPERATURE_C[0]:g} {TEMPERATURE_C[1]:g} {TEMPERATURE_C[2]:g}", f"wrdata WAVES {VECTORS}"]
    text = deck(f"biasgen model over temperature at {corner}", card["path"], card["vnom"],
                "een en_src 0 vdd 0 1", analysis)
    columns = simulate(folder, f"temperature_{corner}", text)
    temps = measure.column(columns, "temp-sweep")
    check_sweep(temps, sweep_points(*TEMPERATURE_C), "temperature")
    currents = {name: measure.column(columns, f"i_{name}") * 1e6 for name in OUTPUTS}
    check_card(card, temps, card["vnom"], currents, "temperature")
    write_table(os.path.join(out, f"temperature_{corner}.csv"), temps, measure.column(columns, "vdd"), currents)
    summary = temperature_summary(temps, currents["iref"])
    summary["misses"] = range_misses(currents, temps, "C")
    return summary


# Supply

def supply_summary(supplies, iref, vnom):
    """Reference current at the ends of the supply range and at 1.08 V, against the corner's own supply."""
    supplies = np.asarray(supplies, dtype=float)
    iref = np.asarray(iref, dtype=float)
    for point in SPEC_SUPPLY_V + (LOW_SUPPLY_V, vnom):
        if not supplies.min() - 1e-9 <= point <= supplies.max() + 1e-9:
            raise RecordError(f"the supply sweep from {supplies.min():g} to {supplies.max():g} V misses {point:g} V")
    order = np.argsort(supplies)
    at = {point: float(np.interp(point, supplies[order], iref[order])) for point in SPEC_SUPPLY_V + (LOW_SUPPLY_V, vnom)}
    low, high = SPEC_SUPPLY_V
    return {
        "low_ua": at[low], "high_ua": at[high], "nominal_ua": at[vnom],
        "change_pct": (at[high] - at[low]) / at[vnom] * 100,
        "extrapolated_ua": at[LOW_SUPPLY_V],
        "extrapolated_pct": (at[LOW_SUPPLY_V] / at[vnom] - 1) * 100,
    }


def record_supply(card, folder, out, corner):
    analysis = [f"option temp={card['tnom']:g}", f"dc vdd {SUPPLY_V[0]:g} {SUPPLY_V[1]:g} {SUPPLY_V[2]:g}",
                f"wrdata WAVES {VECTORS}"]
    text = deck(f"biasgen model over supply at {corner}", card["path"], card["vnom"],
                "een en_src 0 vdd 0 1", analysis)
    columns = simulate(folder, f"supply_{corner}", text)
    supplies = measure.column(columns, "vdd")
    check_sweep(supplies, sweep_points(*SUPPLY_V), "supply")
    currents = {name: measure.column(columns, f"i_{name}") * 1e6 for name in OUTPUTS}
    check_card(card, card["tnom"], supplies, currents, "supply")
    write_table(os.path.join(out, f"supply_{corner}.csv"), card["tnom"], supplies, currents)
    summary = supply_summary(supplies, currents["iref"], card["vnom"])
    summary["misses"] = range_misses(currents, supplies, "V")
    return summary


# Duty cycle

def window_mean(time, values, start, stop):
    # The ends are interpolated, because the solver's steps are long where the currents are flat.
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(times, time, values), times) / (stop - start))


def measure_wakes(time, en, currents, vdd):
    """Wake time and charge share of every enabled window, in the order of the wakes."""
    rises, falls = measure.enable_edges(time, en, vdd)
    if not rises:
        raise MeasureError("en never rises")
    wakes = []
    for number, rise in enumerate(rises, start=1):
        fall = next((fall for fall in falls if fall > rise), None)
        if fall is None:
            raise MeasureError(f"wake {number}: en never falls")
        stop = measure.edge_start(time, en, fall, vdd)
        try:
            settle, finals = measure.wake_times(time, currents, rise, stop)
        except CircuitFailure as error:
            raise CircuitFailure(f"wake {number} at {rise * 1e6:g} us: {error}") from None

        shares = [window_mean(time, currents[name], rise, fall) / finals[name] for name in finals]
        wakes.append({"wake": number, "rise_s": rise, "on_s": fall - rise, "wake_s": max(settle.values()),
                      "share": min(shares), "finals": finals})
    return wakes


def lag_seconds(card):
    """Time that the model's two lags take to come within the settling band from power-down."""
    return product_settle(card["tau"], card["tau_line"])


def duty_summary(wakes, lag_s):
    worst = max(wakes, key=lambda wake: wake["wake_s"])
    first = wakes[0]["wake_s"]
    return {
        "first_ns": first * 1e9,
        "worst_ns": worst["wake_s"] * 1e9,
        "worst_wake": worst["wake"],
        "share": min(wake["share"] for wake in wakes),
        "lag_ns": lag_s * 1e9,
        "lag_pct": (first / lag_s - 1) * 100,
    }


def check_lag(summary):
    if abs(summary["lag_pct"]) > LAG_AGREEMENT * 100:
        raise MeasureError(f"first wake {summary['first_ns']:.2f} ns is {summary['lag_pct']:+.2f} % from "
                           f"the lags' own {summary['lag_ns']:.2f} ns, so the transient step is too coarse")


def record_duty(card, folder, out, corner):
    stop = DUTY_DELAY_S + DUTY_WAKES * DUTY_PERIOD_S
    enable = (f"ven en_src 0 pulse(0 {{vdd}} {DUTY_DELAY_S:g} {EDGE_S:g} {EDGE_S:g} "
              f"{DUTY_ON_S - EDGE_S:g} {DUTY_PERIOD_S:g})")
    analysis = [f"option temp={card['tnom']:g} reltol={DUTY_RELTOL:g}",
                f"tran 1n {stop:g} 0 {DUTY_MAX_STEP_S:g}", f"wrdata WAVES {VECTORS}"]
    text = deck(f"biasgen model through {DUTY_WAKES} wakes at {corner}", card["path"], card["vnom"], enable, analysis)
    columns = simulate(folder, f"duty_{corner}", text)
    time = measure.column(columns, "time")
    currents = {name: measure.column(columns, f"i_{name}") * 1e6 for name in OUTPUTS}

    wakes = measure_wakes(time, measure.column(columns, "en"), currents, card["vnom"])
    if len(wakes) != DUTY_WAKES:
        raise MeasureError(f"{len(wakes)} wakes in the duty run, expected {DUTY_WAKES}")
    summary = duty_summary(wakes, lag_seconds(card))
    check_lag(summary)

    # vdd pin less the monitor and source currents, which it also carries
    supply = (columns["i_vdd"] - measure.column(columns, "i(vsrc)")) * 1e6
    summary["supply_ua"] = window_mean(time, supply, DUTY_DELAY_S, stop)
    summary["misses"] = [f"wake {wake['wake']} takes {wake['wake_s'] * 1e9:.1f} ns" for wake in wakes
                         if wake["wake_s"] * 1e9 > WAKE_LIMIT_NS]

    with open(os.path.join(out, f"duty_{corner}.csv"), "w") as stream:
        stream.write("wake,rise_us,on_us,wake_ns,charge_share,iref_ua,sink_ua,source_ua\n")
        for wake in wakes:
            finals = ",".join(f"{wake['finals'][name]:.6g}" for name in OUTPUTS)
            stream.write(f"{wake['wake']},{wake['rise_s'] * 1e6:.6f},{wake['on_s'] * 1e6:.6f},"
                         f"{wake['wake_s'] * 1e9:.3f},{wake['share']:.6f},{finals}\n")
    return summary


# Bursts with power-down or standby between them

def burst_sources(mode, period):
    """en and stby for one period that starts with a burst; the operating point is the state between bursts."""
    if mode == "powerdown":
        return (f"ven en_src 0 pulse(0 {{vdd}} 0 {EDGE_S:g} {EDGE_S:g} {BURST_S - EDGE_S:g} {period:g})",
                "vstby stby_src 0 0")
    if mode == "standby":
        return ("ven en_src 0 {vdd}",
                f"vstby stby_src 0 pulse({{vdd}} 0 0 {EDGE_S:g} {EDGE_S:g} {BURST_S - EDGE_S:g} {period:g})")
    raise RecordError(f"no mode {mode}")


def record_standby(card, folder, out, corner):
    rows = []
    for period in BURST_PERIODS_S:
        row = {"period_us": period * 1e6}
        for mode in ("powerdown", "standby"):
            enable, standby = burst_sources(mode, period)
            analysis = [f"option temp={card['tnom']:g} reltol={DUTY_RELTOL:g}",
                        f"tran 1n {period:g} 0 {BURST_MAX_STEP_S:g}", f"wrdata WAVES {VECTORS}"]
            text = deck(f"biasgen model, a {BURST_S * 1e6:g} us burst every {period * 1e6:g} us with {mode} between, "
                        f"at {corner}", card["path"], card["vnom"], enable, analysis, standby)
            columns = simulate(folder, f"burst_{mode}_{corner}", text)
            time = measure.column(columns, "time")
            supply = (columns["i_vdd"] - measure.column(columns, "i(vsrc)")) * 1e6
            row[mode] = window_mean(time, supply, 0.0, period)
        rows.append(row)
    with open(os.path.join(out, f"burst_{corner}.csv"), "w") as stream:
        stream.write("period_us,powerdown_ua,standby_ua\n")
        for row in rows:
            stream.write(f"{row['period_us']:g},{row['powerdown']:.6g},{row['standby']:.6g}\n")
    return {"rows": rows, "misses": []}


def standby_section(summaries, cards):
    lines = [
        "## Bursts with power-down or standby between them",
        "",
        f"The macro runs for a burst of {BURST_S * 1e6:g} us every period T, and sits in power-down (en low) or in "
        "standby (en high, stby high) in between, with 2 ns edges through 1 kOhm as in the harness, at each corner's "
        "own temperature and supply. The supply current is the mean over one period at the model's vdd pin, with the "
        "monitor, sink and source currents taken out, and the run starts from the state between bursts. The model's "
        "power-down leakage is its ioff, which the cards set to 0, so the power-down column holds no leakage. The "
        "powerdown_current row judges that on its own. The figures are in burst_CORNER.csv.",
        "",
        "| T (us) | " + " | ".join(f"{corner} power-down (uA) | {corner} standby (uA)" for corner in summaries) + " |",
        "|---|" + "---|---|" * len(summaries),
    ]
    periods = [row["period_us"] for row in next(iter(summaries.values()))["rows"]]
    for index, period in enumerate(periods):
        cells = []
        for summary in summaries.values():
            row = summary["rows"][index]
            cells += [f"{row['powerdown']:.3f}", f"{row['standby']:.3f}"]
        lines.append(f"| {period:g} | " + " | ".join(cells) + " |")
    return lines


# Report

def verdict(misses):
    return "missed" if misses else "met"


def misses_paragraph(summaries, what):
    lines = [f"- {corner}: {miss}" for corner, summary in summaries.items() for miss in summary["misses"]]
    if not lines:
        return [f"Every corner meets {what}."]
    return [f"Misses of {what}:", ""] + lines


def temperature_section(summaries, cards):
    low, high = OUTPUT_RANGE_UA
    lines = [
        "## Reference over temperature",
        "",
        "The model runs from -40 to 85 C in 1 C steps at each corner's own supply, with en high and every "
        "output held at vdd/2. Box drift is the spread of iref divided by its mean and by the 125 K of the range. "
        f"Every output is held to the {low:g} to {high:g} uA of the reference_current and function rows.",
        "",
        "| Corner | Supply (V) | Least iref (uA) | at (C) | Greatest iref (uA) | at (C) | Box drift (ppm/K) "
        f"| Outputs in {low:g} to {high:g} uA |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, summary in summaries.items():
        lines.append(f"| {corner} | {cards[corner]['vnom']:g} | {summary['least_ua']:.3f} | {summary['least_at_c']:g} "
                     f"| {summary['greatest_ua']:.3f} | {summary['greatest_at_c']:g} "
                     f"| {summary['drift_ppm_per_k']:.0f} | {verdict(summary['misses'])} |")
    return lines + [""] + misses_paragraph(summaries, "the output range")


def supply_section(summaries, cards):
    low, high = SPEC_SUPPLY_V
    lines = [
        "## Reference over supply",
        "",
        f"The model runs from {SUPPLY_V[0]:g} to {SUPPLY_V[1]:g} V in 10 mV steps at each corner's own temperature. "
        f"The change over the specification's {low:g} to {high:g} V is taken relative to iref at the corner's own "
        f"supply, and so is the figure at {LOW_SUPPLY_V:g} V.",
        "",
        f"Note that below {low:g} V the model extrapolates its linear supply term, because it was fitted at "
        f"{low:g} and {high:g} V only. The {LOW_SUPPLY_V:g} V column is that extrapolation, not a fitted point.",
        "",
        f"| Corner | Temperature (C) | iref at {low:g} V (uA) | iref at {high:g} V (uA) | Change (%) "
        f"| iref at {LOW_SUPPLY_V:g} V (uA) | Against own supply (%) "
        f"| Outputs in {OUTPUT_RANGE_UA[0]:g} to {OUTPUT_RANGE_UA[1]:g} uA |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, summary in summaries.items():
        lines.append(f"| {corner} | {cards[corner]['tnom']:g} | {summary['low_ua']:.3f} | {summary['high_ua']:.3f} "
                     f"| {summary['change_pct']:+.2f} | {summary['extrapolated_ua']:.3f} "
                     f"| {summary['extrapolated_pct']:+.2f} | {verdict(summary['misses'])} |")
    return lines + [""] + misses_paragraph(summaries, "the output range")


def duty_section(summaries, cards):
    leak = sorted({f"{cards[corner]['ioff']:g}" for corner in summaries})
    if leak == ["0"]:
        leakage = "The model's ioff is 0, so its power-down leakage is not in the supply figure."
    else:
        leakage = f"The cards set ioff to {', '.join(leak)} A, and that is all the power-down leakage the figure holds."
    lines = [
        "## Duty-cycled enable",
        "",
        f"en is high for {DUTY_ON_S * 1e6:g} us every {DUTY_PERIOD_S * 1e6:g} us "
        f"({DUTY_ON_S / DUTY_PERIOD_S * 100:g} % duty), {DUTY_WAKES} times, with {EDGE_S * 1e9:g} ns edges through 1 kOhm "
        "as in the harness, at each corner's own temperature and supply. A wake lasts from en's 50 % crossing until "
        f"every output current is within {measure.SETTLE_TOLERANCE * 100:g} % of its final value. The charge share is the "
        "mean current over the enabled window against the final current, the least of the three outputs and of "
        "the wakes. The per-wake figures are in duty_CORNER.csv.",
        "",
        "The supply current is the mean over the whole sequence at the model's vdd pin, with the monitor, sink and "
        f"source currents taken out. {leakage} The transistors' power-down current is judged on its own by the "
        "powerdown_current row.",
        "",
        "A wake from power-down is the product of the reference's lag (tau) and the lines' lag (tau_line), so the "
        f"first wake must come within {LAG_AGREEMENT * 100:g} % of the time at which that product settles. The script "
        "stops with an error if it does not, because a step too long for the lags shows there first.",
        "",
        f"| Corner | tau (ns) | tau_line (ns) | Lags settle (ns) | First wake (ns) | First against the lags (%) "
        "| Worst wake (ns) "
        f"| Worst is wake | Charge share (%) | Mean supply (uA) | Wakes within {WAKE_LIMIT_NS:g} ns |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, summary in summaries.items():
        lines.append(f"| {corner} | {cards[corner]['tau'] * 1e9:.2f} | {cards[corner]['tau_line'] * 1e9:.2f} "
                     f"| {summary['lag_ns']:.1f} "
                     f"| {summary['first_ns']:.1f} | {summary['lag_pct']:+.3f} | {summary['worst_ns']:.1f} "
                     f"| {summary['worst_wake']} | {summary['share'] * 100:.2f} | {summary['supply_ua']:.4f} "
                     f"| {verdict(summary['misses'])} |")
    return lines + [""] + misses_paragraph(summaries, f"the {WAKE_LIMIT_NS:g} ns of the wake_time row")


SECTIONS = {"temperature": temperature_section, "supply": supply_section, "duty": duty_section,
            "standby": standby_section}
RUNNERS = {"temperature": record_temperature, "supply": record_supply, "duty": record_duty,
           "standby": record_standby}


def write_report(out, record, lines, run):
    command = f"python3 scripts/records.py --run {run} --out {out} {record}"
    lines = lines[:2] + [f"Model fitted in {run}, made by `{command}`.", ""] + lines[2:]
    sections = os.path.join(out, "sections")
    os.makedirs(sections, exist_ok=True)
    with open(os.path.join(sections, f"{record}.md"), "w") as stream:
        stream.write("\n".join(lines) + "\n")

    # the report holds the newest section of every record made into this folder
    parts = ["# Records of the biasgen model", "",
             "These records drive the Verilog-A model of biasgen (model/biasgen.va) over ranges that would take "
             "the transistor benches too long. The model bench fits a card to the transistors at each corner, and "
             "every figure below comes from the model with that card, not from the schematic or an extracted layout."]
    for name in RECORDS:
        path = os.path.join(sections, f"{name}.md")
        if os.path.isfile(path):
            with open(path) as stream:
                parts += ["", stream.read().rstrip("\n")]
    with open(os.path.join(out, "records.md"), "w") as stream:
        stream.write("\n".join(parts) + "\n")


def describe(record, corner, summary, seconds):
    if record == "temperature":
        text = (f"iref {summary['least_ua']:.3f} to {summary['greatest_ua']:.3f} uA, "
                f"drift {summary['drift_ppm_per_k']:.0f} ppm/K")
    elif record == "supply":
        text = (f"iref {summary['change_pct']:+.2f} % from {SPEC_SUPPLY_V[0]:g} to {SPEC_SUPPLY_V[1]:g} V, "
                f"{summary['extrapolated_pct']:+.2f} % at {LOW_SUPPLY_V:g} V")
    elif record == "standby":
        first, last = summary["rows"][0], summary["rows"][-1]
        text = (f"T {first['period_us']:g} us: power-down {first['powerdown']:.2f} uA, standby {first['standby']:.2f} uA; "
                f"T {last['period_us']:g} us: power-down {last['powerdown']:.3f} uA, standby {last['standby']:.2f} uA")
    else:
        text = (f"first wake {summary['first_ns']:.1f} ns ({summary['lag_pct']:+.3f} % from the lags), "
                f"worst {summary['worst_ns']:.1f} ns, charge share {summary['share'] * 100:.2f} %, "
                f"supply {summary['supply_ua']:.4f} uA")
    misses = "".join(f"; MISS {miss}" for miss in summary["misses"])
    return f"{record} {corner}: {text}{misses} ({seconds:.2f} s)"


def main(arguments):
    parser = argparse.ArgumentParser(description="Records of the biasgen model over temperature, supply and duty cycle")
    parser.add_argument("--run", default="build/signoff/biasgen", help="sign-off run folder holding the model cards")
    parser.add_argument("--out", default="build/records", help="folder for the tables and records.md")
    parser.add_argument("records", nargs="+", choices=RECORDS)
    options = parser.parse_args(arguments)
    run = os.path.normpath(options.run)
    out = os.path.normpath(options.out)

    try:
        if not os.path.isfile(OSDI):
            raise RecordError(f"{OSDI}: no compiled model, run make model")
        cards = read_cards(run)
        for corner, card in cards.items():
            card["path"] = card_path(run, corner)
        folder = os.path.join(out, "spice")
        os.makedirs(folder, exist_ok=True)

        for record in dict.fromkeys(options.records):
            summaries = {}
            for corner in CORNERS:
                start = clock.monotonic()
                summaries[corner] = RUNNERS[record](cards[corner], folder, out, corner)
                print(describe(record, corner, summaries[corner], clock.monotonic() - start), flush=True)
            write_report(out, record, SECTIONS[record](summaries, cards), run)
    except (RecordError, MeasureError) as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {os.path.join(out, 'records.md')}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
