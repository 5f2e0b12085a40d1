#!/usr/bin/env python3
"""Figures of the biasgen benches, read from the waveforms that each deck writes."""

import os
import sys

import numpy as np

NOMINAL_UA = {"sink": 10.0, "source": 10.0, "iref": 10.0, "stage": 100.0}
LIVE_FRACTION = 0.5
FLAT_TOLERANCE = 0.005
SETTLE_TOLERANCE = 0.02
OFF_RAIL_V = 0.02
OFF_CURRENT_FRACTION = 0.05
COMPLIANCE_MARGIN_V = 0.25
ROUT_POINT_V = 0.6
LOOP_DRIVE_MAX = 0.9
# The vcp and vbp assists' gates sit at vdd in power-down and must stay there through the enable edge.
ASSISTS = ("vcp_assist", "vbp_assist")
ASSIST_WINDOW = 20e-9
# Start-up counts from the end of the ramp, because the currents follow the supply until then.
RAMP_END_FRACTION = 0.99999
HIGH_FRACTION = 0.99
# The offset bench steps each receiver's rail either side of the macro's and holds it there.
OFFSETS = {"sink": "ground_offset", "source": "supply_offset"}
PLATEAU_TOLERANCE_V = 1e-6
OFFSET_STEP_MIN_V = 0.1e-3
# The entry into standby is judged by the delivered currents falling under this share of their
# running values. While parked they must stay under the power-down check's share.
STANDBY_FRACTION = 0.01
# The start-up kick couples into the monitor through its copy's gate-drain capacitance when en rises
# into standby, so the monitor is judged parked from this long after en.
MONITOR_SETTLE_S = 200e-9
# A toggle of stby with en low may not raise the supply current above the power-down level by more than this.
TOGGLE_LIMIT_UA = 0.5


class MeasureError(Exception):
    """The waveforms cannot be measured: a missing or garbled file, a missing column or event."""


class CircuitFailure(MeasureError):
    """The circuit did not do what the bench measures, so the figure is withheld."""


# Waveform files

def read_columns(path, separator=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames, or a CSV file with its header."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform file")
    with open(path) as stream:
        lines = [[field.strip() for field in line.split(separator)] for line in stream if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


# Names that the decks write, by the figures' own names
DECK_NAMES = {
    "vdd": "v(vdd)", "en": "v(en)",
    "vbn": "v(vbn)", "vcn": "v(vcn)", "vbp": "v(vbp)", "vcp": "v(vcp)",
    "vabn": "v(vabn)", "vabp": "v(vabp)", "gn": "v(gn)", "gp": "v(gp)",
    "drive": "v(drive)", "stby": "v(stby)", "i_sink": "i(vsink)", "i_source": "i(vsrc)", "i_iref": "i(vmon)", "i_stage": "i(vstage)",
    "i_receiver_sink": "i(vreceiver_sink)", "i_receiver_source": "i(vreceiver_source)",
}

# Inner nodes, by their names in the flat extraction of the top cell and in the schematic
INNER_NAMES = {
    "vcp_assist": ("v(xdut.xcascode_vcp_assist)", "v(xdut.xcascode.vcp_assist)"),
    "vbp_assist": ("v(xdut.xcascode_vbp_assist)", "v(xdut.xcascode.vbp_assist)"),
}


def read_bench(path):
    """Read a deck's waveforms and name them as the figures do; i_vdd excludes the monitor current."""
    columns = read_columns(path)
    for name, written in DECK_NAMES.items():
        if written in columns:
            columns[name] = columns[written]
    for name, choices in INNER_NAMES.items():
        for written in choices:
            if written in columns:
                columns[name] = columns[written]
    if "i(vdd)" in columns and "i(vmon)" in columns:
        columns["i_vdd"] = -columns["i(vdd)"] - columns["i(vmon)"]
    return columns


def column(columns, name):
    if name not in columns:
        raise MeasureError(f"no column {name}; have {', '.join(columns)}")
    return columns[name]


# Basic measures

def window(time, start, stop):
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    return mask


def mean_over(time, values, start, stop):
    mask = window(time, start, stop)
    return float(np.trapezoid(values[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


def crossing(time, values, level, rising=True, after=None):
    """First time that values cross level in the given direction, linearly interpolated."""
    above = values >= level if rising else values <= level
    for index in range(1, len(time)):
        if after is not None and time[index] < after:
            continue
        if above[index] and not above[index - 1]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def settle_time(time, values, start, final, tolerance=SETTLE_TOLERANCE, stop=None):
    """Time from start until values stay within tolerance of final up to stop, or 0 if never outside."""
    stop = time[-1] if stop is None else stop
    band = tolerance * abs(final)
    outside = np.nonzero((time >= start) & (time <= stop) & (np.abs(values - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    index = outside[-1]
    if index + 1 >= len(time) or time[index + 1] > stop:
        raise CircuitFailure("never settles within the window")
    # interpolate the exit from the band
    edge = final + band if values[index] > final else final - band
    step = values[index + 1] - values[index]
    fraction = 0.0 if step == 0 else (edge - values[index]) / step
    fraction = min(max(fraction, 0.0), 1.0)
    return float(time[index] + fraction * (time[index + 1] - time[index]) - start)


def flat_final(time, values, start, stop, tolerance=FLAT_TOLERANCE):
    """Mean over the last fifth of [start, stop], or None if it moves by more than tolerance."""
    begin = stop - (stop - start) / 5
    mask = window(time, begin, stop)
    final = mean_over(time, values, begin, stop)
    spread = np.max(np.abs(values[mask] - final))
    if final == 0 or spread > tolerance * abs(final):
        return None
    return final


def live_finals(time, currents, start, stop, nominal=NOMINAL_UA):
    """Final value of each delivered current (uA) over [start, stop], or raise if one is dead."""
    finals = {}
    for name, values in currents.items():
        final = flat_final(time, values, start, stop)
        if final is None:
            raise CircuitFailure(f"{name} is not settled within {FLAT_TOLERANCE:.1%} over the last fifth")
        if final < LIVE_FRACTION * nominal[name]:
            raise CircuitFailure(f"{name} is {final:.3g} uA, under half its nominal {nominal[name]:g} uA")
        finals[name] = final
    return finals


def compliance_error(voltage, current, middle, low, high):
    """Largest deviation in percent from the current at middle, over outputs from low to high."""
    if voltage[0] > low or voltage[-1] < high:
        raise MeasureError(f"sweep {voltage[0]:g} to {voltage[-1]:g} V does not cover {low:g} to {high:g} V")
    reference = float(np.interp(middle, voltage, current))
    if reference < LIVE_FRACTION * NOMINAL_UA["sink"]:
        raise CircuitFailure(f"current at {middle:g} V is {reference:.3g} uA, under half nominal")
    mask = (voltage >= low) & (voltage <= high)
    inside = np.concatenate([current[mask], np.interp([low, high], voltage, current)])
    return float(np.max(np.abs(inside - reference)) / reference * 100)


# Benches

def delivered(columns):
    """Delivered currents in uA: sink, source, monitor and test stage."""
    return {name: column(columns, f"i_{name}") * 1e6 for name in NOMINAL_UA}


def enable_edges(time, en, vdd):
    rises, falls = [], []
    level = vdd / 2
    for index in range(1, len(time)):
        if en[index - 1] < level <= en[index]:
            rises.append(crossing(time, en, level, True, time[index - 1]))
        elif en[index - 1] >= level > en[index]:
            falls.append(crossing(time, en, level, False, time[index - 1]))
    return rises, falls


def edge_start(time, en, fall, vdd):
    """Last time before the fall crossing at which en is still fully high."""
    high = np.nonzero((time <= fall) & (en >= HIGH_FRACTION * vdd))[0]
    if len(high) == 0:
        raise MeasureError(f"en is never high before its fall at {fall:g} s")
    return float(time[high[-1]])


def window_end(time, en, rise, falls, vdd):
    """End of the enabled window that starts at rise: where en starts to fall, or the end of the run."""
    return min([edge_start(time, en, fall, vdd) for fall in falls if fall > rise] + [time[-1]])


def bench_reference(folder):
    columns = read_bench(os.path.join(folder, "waves.txt"))
    time = column(columns, "time")
    finals = live_finals(time, delivered(columns), time[0], time[-1])
    return [("iref_ua", finals["iref"])]


def bench_supply(folder):
    columns = read_bench(os.path.join(folder, "waves.txt"))
    time = column(columns, "time")
    live_finals(time, delivered(columns), time[0], time[-1])
    supply = flat_final(time, column(columns, "i_vdd") * 1e6, time[0], time[-1])
    if supply is None:
        raise CircuitFailure("supply current is not settled")
    return [("idd_ua", supply)]


def bench_function(folder):
    columns = read_bench(os.path.join(folder, "waves.txt"))
    time = column(columns, "time")
    vdd = float(np.median(column(columns, "vdd")))
    en = column(columns, "en")
    rises, falls = enable_edges(time, en, vdd)
    if len(rises) < 2 or len(falls) < 1:
        raise MeasureError(f"{len(rises)} enable rises and {len(falls)} falls, expected two cycles")
    currents = delivered(columns)
    figures = []
    deviation = {"sink": 0.0, "source": 0.0}
    cycles = {"sink": [], "source": []}
    # The enabled window ends where en starts to fall, since the edge couples into the currents.
    for rise in rises[:2]:
        stop = window_end(time, en, rise, falls, vdd)
        finals = live_finals(time, currents, rise, stop)
        figures += [("iout_ua", finals["sink"]), ("iout_ua", finals["source"])]
        for name in deviation:
            cycles[name].append(finals[name])
            percent = (finals[name] / finals["iref"] - 1) * 100
            deviation[name] = max(deviation[name], percent, key=abs)

    # one value a run for the mismatch statistics
    figures += [(f"{name}_ua", float(np.mean(values))) for name, values in cycles.items()]
    figures += [(f"{name}_from_monitor_pct", value) for name, value in deviation.items()]
    for fall in falls:
        following = [rise for rise in rises if rise > fall]
        stop = following[0] if following else time[-1]
        check_off(columns, time, fall, stop, vdd)
    return figures


def check_off(columns, time, start, stop, vdd):
    """Raise unless every line sits at its off rail and the delivered currents are off over the last
    fifth of [start, stop]."""
    check_parked(columns, time, stop - (stop - start) / 5, stop, vdd, "in power-down")


def bench_powerdown(folder):
    columns = read_bench(os.path.join(folder, "waves.txt"))
    time = column(columns, "time")
    vdd = float(np.median(column(columns, "vdd")))
    en = column(columns, "en")
    rises, falls = enable_edges(time, en, vdd)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise MeasureError("expected one enable rise followed by one fall")
    live_finals(time, delivered(columns), rises[0], edge_start(time, en, falls[0], vdd))
    check_off(columns, time, falls[0], time[-1], vdd)
    begin = time[-1] - (time[-1] - falls[0]) / 5
    supply = mean_over(time, column(columns, "i_vdd"), begin, time[-1]) * 1e9
    return [("idd_na", supply)]


def wake_times(time, currents, start, stop):
    """Settling time of each delivered current from start, and its final value."""
    finals = live_finals(time, currents, start, stop)
    return {name: settle_time(time, currents[name], start, finals[name], stop=stop) for name in finals}, finals


def assist_fall(time, gate, rise, vdd):
    """How far an assist's gate falls below vdd within ASSIST_WINDOW of the enable edge."""
    mask = window(time, rise, rise + ASSIST_WINDOW)
    return float(vdd - np.min(gate[mask]))


def bench_wake(folder):
    columns = read_bench(os.path.join(folder, "waves.txt"))
    time = column(columns, "time")
    vdd = float(np.median(column(columns, "vdd")))
    en = column(columns, "en")
    rises, falls = enable_edges(time, en, vdd)
    if not rises:
        raise MeasureError("no enable rise")
    currents = delivered(columns)
    figures = []
    worst = 0.0
    peaks = {name: 0.0 for name in currents}
    falls_mv = {name: 0.0 for name in ASSISTS}
    # Each wake ends where en starts to fall again, or at the end of the run.
    for number, rise in enumerate(rises, start=1):
        suffix = "" if number == 1 else f"_{number}"
        stop = window_end(time, en, rise, falls, vdd)
        times, finals = wake_times(time, currents, rise, stop)
        slowest = max(times.values()) * 1e9
        figures += [(f"t_{name}_ns{suffix}", value * 1e9) for name, value in times.items()]
        inside = (time >= rise) & (time <= stop)
        for name in currents:
            peak = float(np.max(currents[name][inside])) / finals[name]
            figures.append((f"{name}_peak_over_final{suffix}", peak))
            peaks[name] = max(peaks[name], peak)
        for line in ("vbn", "vcn", "vbp", "vcp", "vabn", "vabp"):
            values = column(columns, line)
            final = flat_final(time, values, rise, stop)
            if final is None:
                raise CircuitFailure(f"{line} is not settled after wake {number}")
            figures.append((f"t_{line}_ns{suffix}", settle_time(time, values, rise, final, stop=stop) * 1e9))
        for name in ASSISTS:
            fall = assist_fall(time, column(columns, name), rise, vdd) * 1e3
            figures.append((f"{name}_fall_mv{suffix}", fall))
            falls_mv[name] = max(falls_mv[name], fall)
        figures.append((f"t_wake_ns_{number}", slowest))
        worst = max(worst, slowest)
    figures.append(("t_wake_ns", worst))
    figures += [(f"{name}_peak", value) for name, value in peaks.items()]
    figures += [(f"{name}_fall_mv", value) for name, value in falls_mv.items()]
    return figures


def bench_startup(folder):
    figures = []
    for name in ("fast", "slow"):
        columns = read_bench(os.path.join(folder, f"{name}.txt"))
        time = column(columns, "time")
        supply = column(columns, "vdd")
        start = crossing(time, supply, RAMP_END_FRACTION * float(supply[-1]), True)
        times, _ = wake_times(time, delivered(columns), start, time[-1])
        figures.append((f"t_{name}_ns", max(times.values()) * 1e9))
    return figures + [("t_settle_ns", value) for _, value in figures]


def bench_compliance(folder):
    figures = []
    sink_at_point = None
    for name, swept, meter in (("sink", "v(sink_hold)", "i(vsink)"), ("source", "v(src_hold)", "i(vsrc)")):
        columns = read_bench(os.path.join(folder, f"{name}.txt"))
        voltage = column(columns, swept)
        current = column(columns, meter) * 1e6
        vdd = float(np.median(column(columns, "vdd")))
        monitor = column(columns, "i_iref") * 1e6
        if np.min(monitor) < LIVE_FRACTION * NOMINAL_UA["iref"]:
            raise CircuitFailure(f"monitor current falls to {np.min(monitor):.3g} uA in the {name} sweep")
        order = np.argsort(voltage)
        error = compliance_error(voltage[order], current[order], vdd / 2,
                                 COMPLIANCE_MARGIN_V, vdd - COMPLIANCE_MARGIN_V)
        figures.append((f"{name}_error_pct", error))
        if name == "sink":
            sink_at_point = float(np.interp(ROUT_POINT_V, voltage[order], current[order]))
    if sink_at_point < LIVE_FRACTION * NOMINAL_UA["sink"]:
        raise CircuitFailure(f"sink carries {sink_at_point:.3g} uA at {ROUT_POINT_V} V")
    columns = read_bench(os.path.join(folder, "rout.txt"))
    admittance = column(columns, "y_sink")
    if admittance[0] <= 0:
        raise CircuitFailure("sink admittance is not positive")
    figures.append(("sink_rout_mohm", 1 / admittance[0] / 1e6))
    return figures


def bench_classab(folder):
    columns = read_bench(os.path.join(folder, "waves.txt"))
    time = column(columns, "time")
    vdd = float(np.median(column(columns, "vdd")))
    finals = live_finals(time, delivered(columns), time[0], time[-1])
    begin = time[-1] - (time[-1] - time[0]) / 5
    mask = window(time, begin, time[-1])
    for node in ("gn", "gp"):
        values = column(columns, node)[mask]
        if np.min(values) < COMPLIANCE_MARGIN_V or np.max(values) > vdd - COMPLIANCE_MARGIN_V:
            raise CircuitFailure(f"feed at {node} leaves its compliance range "
                               f"({np.min(values):.3f} to {np.max(values):.3f} V)")
    drive = column(columns, "drive")[mask]
    if np.max(np.abs(drive)) > LOOP_DRIVE_MAX:
        raise CircuitFailure(f"the holding loop drives {np.max(np.abs(drive)):.0%} of its limit")
    return [("iq_ratio", finals["stage"] / (10 * finals["iref"]))]


def last_plateau(time, offset, level, start):
    """Start and end of the last stretch after start over which offset holds level."""
    held = (time >= start) & (np.abs(offset - level) <= PLATEAU_TOLERANCE_V)
    indices = np.nonzero(held)[0]
    if len(indices) < 2:
        raise MeasureError(f"offset never holds {level * 1e3:g} mV after {start:g} s")
    end = indices[-1]
    begin = end
    while begin > 0 and held[begin - 1]:
        begin -= 1
    if begin == end:
        raise MeasureError(f"offset holds {level * 1e3:g} mV for a single sample")
    return float(time[begin]), float(time[end])


def offset_slope(time, offset, current, start):
    """Slope of current between its low and high offset, in percent of its current at zero offset per mV."""
    after = offset[time >= start]
    low, high = float(np.min(after)), float(np.max(after))
    if low > -OFFSET_STEP_MIN_V or high < OFFSET_STEP_MIN_V:
        raise MeasureError(f"offset runs from {low * 1e3:g} to {high * 1e3:g} mV, not to either side of zero")
    finals = []
    for level in (low, 0.0, high):
        begin, end = last_plateau(time, offset, level, start)
        final = flat_final(time, current, begin, end)
        if final is None:
            raise CircuitFailure(f"current is not settled at an offset of {level * 1e3:g} mV")
        finals.append(final)
    return (finals[2] - finals[0]) / ((high - low) * 1e3) / finals[1] * 100


def bench_offset(folder):
    columns = read_bench(os.path.join(folder, "waves.txt"))
    time = column(columns, "time")
    vdd = float(np.median(column(columns, "vdd")))
    rises, _ = enable_edges(time, column(columns, "en"), vdd)
    if len(rises) != 1:
        raise MeasureError(f"{len(rises)} enable rises, expected one")
    figures = []
    for name, rail in (("sink", "ground"), ("source", "supply")):
        offset = column(columns, OFFSETS[name])
        current = column(columns, f"i_receiver_{name}") * 1e6

        # liveness at zero offset, the macro's own loads and this receiver
        begin, end = last_plateau(time, offset, 0.0, rises[0])
        currents = dict(delivered(columns), receiver=current)
        live_finals(time, currents, begin, end, dict(NOMINAL_UA, receiver=NOMINAL_UA[name]))

        figures.append((f"{name}_{rail}_pct_per_mv", offset_slope(time, offset, current, rises[0])))
    return figures


def check_parked(columns, time, start, stop, vdd, what, monitor_from=None):
    """Raise unless every line sits at its off rail and the delivered currents are off over [start, stop],
    the monitor from monitor_from on."""
    mask = window(time, start, stop)
    for line in ("vbn", "vcn", "vabn"):
        worst = np.max(np.abs(column(columns, line)[mask]))
        if worst > OFF_RAIL_V:
            raise CircuitFailure(f"{line} is {worst * 1e3:.1f} mV from vss {what}")
    for line in ("vbp", "vcp", "vabp"):
        worst = np.max(np.abs(vdd - column(columns, line)[mask]))
        if worst > OFF_RAIL_V:
            raise CircuitFailure(f"{line} is {worst * 1e3:.1f} mV from vdd {what}")
    currents = delivered(columns)
    for name in ("sink", "source", "iref"):
        span = window(time, monitor_from, stop) if name == "iref" and monitor_from is not None else mask
        worst = np.max(np.abs(currents[name][span]))
        if worst > OFF_CURRENT_FRACTION * NOMINAL_UA[name]:
            raise CircuitFailure(f"{name} carries {worst:.3g} uA {what}")


def off_time(time, values, start, stop, limit):
    """Time from start after which values stay under limit up to stop."""
    outside = np.nonzero((time >= start) & (time <= stop) & (np.abs(values) > limit))[0]
    if len(outside) == 0:
        return 0.0
    index = outside[-1]
    if index + 1 >= len(time) or time[index + 1] > stop:
        raise CircuitFailure("never falls under its standby limit within the window")
    return float(time[index + 1] - start)


def bench_standby(folder):
    """Standby entered with en, a wake, a return to standby, power-down, stby toggled with en low, and a
    release of stby while the reference is still starting."""
    columns = read_bench(os.path.join(folder, "waves.txt"))
    time = column(columns, "time")
    vdd = float(np.median(column(columns, "vdd")))
    stby = column(columns, "stby")
    en_rises, en_falls = enable_edges(time, column(columns, "en"), vdd)
    stby_rises, stby_falls = enable_edges(time, stby, vdd)
    if len(en_rises) != 2 or len(en_falls) != 1 or len(stby_falls) != 3 or len(stby_rises) != 2:
        raise MeasureError(f"en rises {len(en_rises)} and falls {len(en_falls)}, stby rises {len(stby_rises)} "
                           f"and falls {len(stby_falls)}; expected 2, 1, 2 and 3")
    entered, woken, returned, toggled, released = en_rises[0], stby_falls[0], stby_rises[0], stby_falls[1], stby_falls[2]
    if not entered < woken < returned < en_falls[0] < toggled < stby_rises[1] < en_rises[1] < released:
        raise MeasureError("stby and en edges are not in the bench's order")
    currents = delivered(columns)
    figures = []

    # standby from power-down, lines parked while the reference starts
    before_wake = edge_start(time, stby, woken, vdd)
    # The supply current is a mean, as in power-down, because the class-AB test stage's gates wander
    # under the bench's holding loop once the lines are parked and couple into the clamps.
    check_parked(columns, time, entered, before_wake, vdd, "in standby", entered + MONITOR_SETTLE_S)
    begin = before_wake - (before_wake - entered) / 5
    figures.append(("idd_ua", mean_over(time, column(columns, "i_vdd"), begin, before_wake) * 1e6))

    # wake from standby
    stop = edge_start(time, vdd - stby, returned, vdd)
    times, finals = wake_times(time, currents, woken, stop)
    figures += [(f"t_{name}_ns", value * 1e9) for name, value in times.items()]
    figures.append(("t_wake_ns", max(times.values()) * 1e9))
    inside = (time >= woken) & (time <= stop)
    peaks = {name: float(np.max(currents[name][inside])) / finals[name] for name in currents}

    # back to standby
    # A delivered current that never falls under its share leaves t_entry_ns out, which fails its
    # row, and the other figures still print. The residual shows how far it stays.
    down = edge_start(time, column(columns, "en"), en_falls[0], vdd)
    begin = down - (down - returned) / 5
    residual = {name: np.max(np.abs(currents[name][window(time, begin, down)])) / finals[name] * 100
                for name in ("sink", "source", "iref")}
    figures.append(("entry_residual_pct", max(residual.values())))
    try:
        entry = [off_time(time, currents[name], returned, down, STANDBY_FRACTION * finals[name])
                 for name in ("sink", "source", "iref")]
        figures.append(("t_entry_ns", max(entry) * 1e9))
    except CircuitFailure as error:
        worst = max(residual, key=residual.get)
        print(f"measure.py standby: no t_entry_ns: {worst} stays at {residual[worst]:.3g} % of its running "
              f"value: {error}", file=sys.stderr)

    # power-down from standby, then stby toggled with en low
    powerdown_floor = mean_over(time, column(columns, "i_vdd"), toggled - 0.1e-6, toggled) * 1e6
    check_parked(columns, time, en_falls[0] + 0.1e-6, en_rises[1], vdd, "in power-down")
    toggle = mean_over(time, column(columns, "i_vdd"), toggled, en_rises[1]) * 1e6 - powerdown_floor
    if toggle > TOGGLE_LIMIT_UA:
        raise CircuitFailure(f"stby toggled with en low draws {toggle:.3g} uA")

    # stby released while the reference starts
    times, finals = wake_times(time, currents, released, time[-1])
    figures.append(("t_early_wake_ns", max(times.values()) * 1e9))
    inside = time >= released
    for name in currents:
        peaks[name] = max(peaks[name], float(np.max(currents[name][inside])) / finals[name])
    figures += [(f"{name}_peak", value) for name, value in peaks.items()]
    return figures


BENCHES = {
    "reference": bench_reference,
    "supply": bench_supply,
    "function": bench_function,
    "powerdown": bench_powerdown,
    "wake": bench_wake,
    "startup": bench_startup,
    "compliance": bench_compliance,
    "classab": bench_classab,
    "offset": bench_offset,
    "standby": bench_standby,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return print_figures(f"measure.py {arguments[0]}", lambda: BENCHES[arguments[0]](folder))


def print_figures(tool, measure):
    """Print the figures as name = value, and return the exit status of a post or command bench."""
    try:
        figures = measure()
    except CircuitFailure as error:
        # No figure is printed, which fails the row as a circuit that did not work.
        print(f"{tool}: no figure: {error}", file=sys.stderr)
        return 0
    except MeasureError as error:
        print(f"{tool}: cannot measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
