import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_waves(path, columns):
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def lag(time, start, final, tau):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def macro_waves(time, en_rise, tau, scale=1.0, vdd=1.2):
    """Waveforms of a macro that wakes with a first-order lag at en_rise."""
    en = np.where(time < en_rise, 0.0, vdd)
    columns = {"time": time, "vdd": np.full_like(time, vdd), "en": en}
    for name, nominal in measure.NOMINAL_UA.items():
        columns[f"i_{name}"] = lag(time, en_rise, scale * nominal * 1e-6, tau[name])
    for line, level in (("vbn", 0.3), ("vcn", 0.5), ("vabn", 0.6)):
        columns[line] = lag(time, en_rise, level, 50e-9)
    for line, level in (("vbp", 0.3), ("vcp", 0.5), ("vabp", 0.6)):
        columns[line] = vdd - lag(time, en_rise, level, 50e-9)
    columns["i_vdd"] = lag(time, en_rise, 60e-6, 50e-9)
    for name in measure.ASSISTS:
        columns[name] = np.full_like(time, vdd)
    return columns


# Settling

def test_settle_time_of_a_lag_is_tau_ln50():
    time = np.linspace(0, 5e-6, 50001)
    values = lag(time, 1e-6, 10.0, 100e-9)
    found = measure.settle_time(time, values, 1e-6, 10.0)
    assert found == pytest.approx(100e-9 * math.log(50), rel=0.01)


def test_settle_time_from_above():
    time = np.linspace(0, 5e-6, 50001)
    values = 10.0 + 5.0 * np.exp(-time / 200e-9)
    found = measure.settle_time(time, values, 0.0, 10.0)
    assert found == pytest.approx(200e-9 * math.log(25), rel=0.01)


def test_settle_never_inside_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time * 1e6, 0.0, 0.5)


def test_crossing_direction():
    time = np.linspace(0, 2, 201)
    values = np.where(time < 1, time, 2 - time)
    assert measure.crossing(time, values, 0.5, rising=True) == pytest.approx(0.5)
    assert measure.crossing(time, values, 0.5, rising=False) == pytest.approx(1.5)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, values, 1.5, rising=True)


# Liveness

def test_all_zero_is_dead():
    time = np.linspace(0, 1e-6, 101)
    currents = {name: np.zeros_like(time) for name in measure.NOMINAL_UA}
    with pytest.raises(measure.CircuitFailure):
        measure.live_finals(time, currents, 0.0, 1e-6)


def test_never_settling_is_dead():
    time = np.linspace(0, 1e-6, 101)
    currents = {name: nominal * (0.6 + time / 1e-6) for name, nominal in measure.NOMINAL_UA.items()}
    with pytest.raises(measure.CircuitFailure):
        measure.live_finals(time, currents, 0.0, 1e-6)


def test_half_current_is_dead():
    time = np.linspace(0, 1e-6, 101)
    currents = {name: np.full_like(time, 0.45 * nominal) for name, nominal in measure.NOMINAL_UA.items()}
    with pytest.raises(measure.CircuitFailure):
        measure.live_finals(time, currents, 0.0, 1e-6)


# Compliance

def test_compliance_error_known_slope():
    voltage = np.linspace(0.0, 1.2, 121)
    current = 10.0 + 0.5 * (voltage - 0.6)
    error = measure.compliance_error(voltage, current, 0.6, 0.25, 0.95)
    assert error == pytest.approx(0.5 * 0.35 / 10.0 * 100, rel=1e-6)


@pytest.mark.parametrize("low_side", [True, False])
def test_compliance_picks_worst_end(low_side):
    voltage = np.linspace(0.0, 1.2, 121)
    if low_side:
        droop = np.where(voltage < 0.6, 0.3 * (0.6 - voltage), 0.1 * (voltage - 0.6))
    else:
        droop = np.where(voltage > 0.6, 0.3 * (voltage - 0.6), 0.1 * (0.6 - voltage))
    error = measure.compliance_error(voltage, 10.0 - droop, 0.6, 0.25, 0.95)
    assert error == pytest.approx(0.3 * 0.35 / 10.0 * 100, rel=1e-6)


def test_compliance_sweep_too_short():
    voltage = np.linspace(0.3, 0.9, 61)
    with pytest.raises(measure.MeasureError):
        measure.compliance_error(voltage, np.full_like(voltage, 10.0), 0.6, 0.25, 0.95)


# Files

def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError) as raised:
        measure.read_columns(os.path.join(CASES, "garbled.txt"))
    assert not isinstance(raised.value, measure.CircuitFailure)


def test_short_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_columns(os.path.join(CASES, "short.txt"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(os.path.join(tmp_path, "waves.txt"))


# Benches end to end

@pytest.mark.parametrize("order", [("sink", "stage"), ("stage", "sink")])
def test_wake_reports_slowest_current(tmp_path, order, monkeypatch, capsys):
    time = np.linspace(0, 4e-6, 40001)
    tau = {name: 20e-9 for name in measure.NOMINAL_UA}
    tau[order[0]] = 60e-9
    tau[order[1]] = 120e-9
    write_waves(os.path.join(tmp_path, "waves.txt"), macro_waves(time, 1e-6, tau))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["wake"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["t_wake_ns"]) == pytest.approx(120 * math.log(50), rel=0.01)
    assert float(printed[f"t_{order[0]}_ns"]) == pytest.approx(60 * math.log(50), rel=0.01)


@pytest.mark.parametrize("dips", [(0.05, 0.3), (0.3, 0.05)])
def test_assist_fall_is_the_larger_of_two_wakes(tmp_path, dips, monkeypatch, capsys):
    time = np.linspace(0, 9e-6, 90001)
    columns = two_wakes(time, 50e-9, 50e-9)
    # a 10 ns dip starting 5 ns after each rise, and a deeper one 40 ns later that the window leaves out
    for rise, depth in zip((1e-6, 6e-6), dips):
        columns["vcp_assist"] -= np.where((time > rise + 5e-9) & (time < rise + 15e-9), depth, 0.0)
        columns["vbp_assist"] -= np.where((time > rise + 40e-9) & (time < rise + 50e-9), 0.5, 0.0)
    write_waves(os.path.join(tmp_path, "waves.txt"), columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["wake"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vcp_assist_fall_mv"]) == pytest.approx(300, abs=1)
    assert float(printed["vcp_assist_fall_mv_2"]) == pytest.approx(dips[1] * 1e3, abs=1)
    assert float(printed["vbp_assist_fall_mv"]) == pytest.approx(0, abs=1)


def test_wake_without_assist_gates_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 9e-6, 90001)
    columns = two_wakes(time, 50e-9, 50e-9)
    del columns["vbp_assist"]
    write_waves(os.path.join(tmp_path, "waves.txt"), columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["wake"]) == 1


def two_wakes(time, first_tau, second_tau, vdd=1.2):
    """A macro woken at 1 us, powered down at 4 us and woken again at 6 us, each wake a lag."""
    edges = ((1e-6, 4e-6, first_tau), (6e-6, time[-1] + 1e-6, second_tau))
    en = np.zeros_like(time)
    columns = {"time": time, "vdd": np.full_like(time, vdd)}
    for name in list(measure.NOMINAL_UA) + ["vbn", "vcn", "vabn", "vbp", "vcp", "vabp", "i_vdd"]:
        columns[name] = np.zeros_like(time)
    for rise, fall, tau in edges:
        on = (time >= rise) & (time < fall)
        en = np.where(on, vdd, en)
        for name, nominal in measure.NOMINAL_UA.items():
            columns[name] += np.where(on, lag(time, rise, nominal * 1e-6, tau), 0.0)
        for line in ("vbn", "vcn", "vabn"):
            columns[line] += np.where(on, lag(time, rise, 0.3, 20e-9), 0.0)
        columns["i_vdd"] += np.where(on, 60e-6, 0.0)
    for line in ("vbp", "vcp", "vabp"):
        columns[line] = vdd - columns[line]
    columns["en"] = en
    for name in measure.ASSISTS:
        columns[name] = np.full_like(time, vdd)
    return {("i_" + name if name in measure.NOMINAL_UA else name): values for name, values in columns.items()}


@pytest.mark.parametrize("taus", [(50e-9, 100e-9), (100e-9, 50e-9)])
def test_wake_takes_the_slower_of_two_wakes(tmp_path, taus, monkeypatch, capsys):
    time = np.linspace(0, 9e-6, 90001)
    write_waves(os.path.join(tmp_path, "waves.txt"), two_wakes(time, *taus))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["wake"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["t_wake_ns_1"]) == pytest.approx(taus[0] * 1e9 * math.log(50), rel=0.01)
    assert float(printed["t_wake_ns_2"]) == pytest.approx(taus[1] * 1e9 * math.log(50), rel=0.01)
    assert float(printed["t_wake_ns"]) == pytest.approx(100 * math.log(50), rel=0.01)


@pytest.mark.parametrize("overshoots", [(0.2, 0.05), (0.05, 0.2)])
def test_wake_peak_is_the_larger_of_two_wakes(tmp_path, overshoots, monkeypatch, capsys):
    time = np.linspace(0, 9e-6, 90001)
    columns = two_wakes(time, 50e-9, 50e-9)
    # a bump of the given height on the sink current, 500 ns after each enable
    for rise, height in zip((1e-6, 6e-6), overshoots):
        bump = height * 10e-6 * np.exp(-(((time - rise - 500e-9) / 20e-9) ** 2))
        columns["i_sink"] = columns["i_sink"] + bump
    write_waves(os.path.join(tmp_path, "waves.txt"), columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["wake"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sink_peak_over_final"]) == pytest.approx(1 + overshoots[0], abs=0.01)
    assert float(printed["sink_peak_over_final_2"]) == pytest.approx(1 + overshoots[1], abs=0.01)
    assert float(printed["sink_peak"]) == pytest.approx(1.2, abs=0.01)
    assert float(printed["iref_peak"]) == pytest.approx(1.0, abs=0.01)


def test_dead_macro_prints_nothing(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 4e-6, 4001)
    tau = {name: 20e-9 for name in measure.NOMINAL_UA}
    write_waves(os.path.join(tmp_path, "waves.txt"), macro_waves(time, 1e-6, tau, scale=0.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bench in ("wake", "reference", "supply"):
        assert measure.main([bench]) == 0
    assert capsys.readouterr().out == ""


def test_missing_waveform_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bench in measure.BENCHES:
        assert measure.main([bench]) == 1
    assert capsys.readouterr().out == ""


def test_powerdown_needs_lines_at_rails(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 10e-6, 10001)
    tau = {name: 20e-9 for name in measure.NOMINAL_UA}
    columns = macro_waves(time, 1e-6, tau)
    off = time >= 5e-6
    columns["en"][off] = 0.0
    for name in measure.NOMINAL_UA:
        columns[f"i_{name}"][off] = 0.0
    for line in ("vbn", "vcn", "vabn"):
        columns[line][off] = 0.0
    for line in ("vbp", "vcp", "vabp"):
        columns[line][off] = 1.2
    columns["i_vdd"][off] = 40e-9
    write_waves(os.path.join(tmp_path, "waves.txt"), columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["powerdown"]) == 0
    assert capsys.readouterr().out.strip() == "idd_na = 40"

    # a PMOS line left floating near its enabled level must print nothing
    columns["vbp"][off] = 0.9
    write_waves(os.path.join(tmp_path, "waves.txt"), columns)
    assert measure.main(["powerdown"]) == 0
    assert capsys.readouterr().out == ""


def test_startup_counts_from_end_of_ramp(tmp_path, monkeypatch, capsys):
    for name, ramp, tau in (("fast", 100e-9, 50e-9), ("slow", 100e-6, 150e-9)):
        time = np.linspace(0, ramp + 3e-6, 200001)
        supply = np.minimum(time / ramp, 1.0) * 1.2
        columns = {"time": time, "v(vdd)": supply}
        for meter, nominal in (("i(vsink)", 10), ("i(vsrc)", 10), ("i(vmon)", 10), ("i(vstage)", 100)):
            columns[meter] = lag(time, ramp, nominal * 1e-6, tau)
        columns["i(vdd)"] = -lag(time, ramp, 60e-6, tau)
        write_waves(os.path.join(tmp_path, f"{name}.txt"), columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["startup"]) == 0
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    settle = [float(value) for name, value in printed if name == "t_settle_ns"]
    assert settle == pytest.approx([50 * math.log(50), 150 * math.log(50)], rel=0.02)


def stage_waves(stage_ua, gn=0.35, gp=0.85, drive=0.01):
    time = np.linspace(0, 5e-6, 5001)
    columns = macro_waves(time, 0.5e-6, {name: 20e-9 for name in measure.NOMINAL_UA})
    columns["i_stage"] = lag(time, 0.5e-6, stage_ua * 1e-6, 20e-9)
    for name, value in (("gn", gn), ("gp", gp), ("drive", drive)):
        columns[name] = np.full_like(time, value)
    return columns


def test_classab_ratio_known_answer(tmp_path, monkeypatch, capsys):
    write_waves(os.path.join(tmp_path, "waves.txt"), stage_waves(120.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["classab"]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(1.2, rel=1e-3)


@pytest.mark.parametrize("fault", [{"gn": 0.2}, {"gp": 1.0}, {"drive": 0.95}, {"drive": -0.95}])
def test_classab_prints_nothing_off_its_range(tmp_path, monkeypatch, capsys, fault):
    write_waves(os.path.join(tmp_path, "waves.txt"), stage_waves(100.0, **fault))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["classab"]) == 0
    assert capsys.readouterr().out == ""


def sweep(path, swept, meter, slope_ua_per_v, vdd=1.2):
    voltage = np.linspace(0.0, vdd, 241)
    current = (10.0 + slope_ua_per_v * (voltage - vdd / 2)) * 1e-6
    write_waves(path, {swept: voltage, meter: current, "i(vmon)": np.full_like(voltage, 10e-6),
                       "v(vdd)": np.full_like(voltage, vdd)})


@pytest.mark.parametrize("sink_slope, source_slope", [(0.2, -0.5), (-0.5, 0.2)])
def test_compliance_bench(tmp_path, monkeypatch, capsys, sink_slope, source_slope):
    sweep(os.path.join(tmp_path, "sink.txt"), "v(sink_hold)", "i(vsink)", sink_slope)
    sweep(os.path.join(tmp_path, "source.txt"), "v(src_hold)", "i(vsrc)", source_slope)
    write_waves(os.path.join(tmp_path, "rout.txt"), {"frequency": np.array([1.0, 3.16]),
                                                    "y_sink": np.array([1.25e-7, 1.25e-7])})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["compliance"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sink_error_pct"]) == pytest.approx(abs(sink_slope) * 0.35 / 10 * 100, rel=1e-3)
    assert float(printed["source_error_pct"]) == pytest.approx(abs(source_slope) * 0.35 / 10 * 100, rel=1e-3)
    assert float(printed["sink_rout_mohm"]) == pytest.approx(8.0, rel=1e-6)


def cycled_waves(time, edges, off_supply, vdd=1.2):
    """A macro switched by en with 10 ns edges, and a 3 % kick on the monitor as en starts to fall."""
    en = np.zeros_like(time)
    for rise, fall in edges:
        en += (np.clip((time - rise) / 10e-9, 0, 1) - np.clip((time - fall) / 10e-9, 0, 1)) * vdd
    on = en > 0.5 * vdd
    columns = {"time": time, "vdd": np.full_like(time, vdd), "en": en}
    for name, nominal in measure.NOMINAL_UA.items():
        columns[f"i_{name}"] = np.where(on, nominal * 1e-6, 0.0)
    for _, fall in edges:
        kick = (time > fall + 1e-9) & (time < fall + 5e-9)
        columns["i_iref"] = np.where(kick, 1.03 * columns["i_iref"], columns["i_iref"])
    for line in ("vbn", "vcn", "vabn"):
        columns[line] = np.where(on, 0.3, 0.0)
    for line in ("vbp", "vcp", "vabp"):
        columns[line] = np.where(on, vdd - 0.3, vdd)
    columns["i_vdd"] = np.where(on, 60e-6, off_supply)
    return columns


def test_function_window_ends_before_the_fall_edge(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 8e-6, 80001)
    columns = cycled_waves(time, [(0.5e-6, 3.5e-6), (4.5e-6, 7.5e-6)], 1e-10)
    write_waves(os.path.join(tmp_path, "waves.txt"), columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["function"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sink_ua"]) == pytest.approx(10.0)


def test_powerdown_window_ends_before_the_fall_edge(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 10e-6, 100001)
    columns = cycled_waves(time, [(1e-6, 5e-6)], 40e-9)
    write_waves(os.path.join(tmp_path, "waves.txt"), columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["powerdown"]) == 0
    assert capsys.readouterr().out.strip() == "idd_na = 40"


# Offset bench

def offset_waves(sink_slope, source_slope, steps=(-0.5e-3, 0.5e-3), scale=1.0):
    """A macro enabled at 0.5 us, with each receiver's offset at 0 until 2 us and then at each step for 1 us."""
    time = np.linspace(0, 4e-6, 4001)
    columns = macro_waves(time, 0.5e-6, {name: 20e-9 for name in measure.NOMINAL_UA}, scale=scale)
    offset = np.zeros_like(time)
    for start, level in zip((2e-6, 3e-6), steps):
        offset = np.where(time >= start, level, offset)
    columns["ground_offset"] = offset
    columns["supply_offset"] = offset
    for name, slope in (("sink", sink_slope), ("source", source_slope)):
        columns[f"i_receiver_{name}"] = columns[f"i_{name}"] * (1 + slope / 100 * offset * 1e3)
    return columns


def printed_figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("steps", [(-0.5e-3, 0.5e-3), (0.5e-3, -0.5e-3), (-2e-3, 1e-3)])
@pytest.mark.parametrize("sink_slope, source_slope", [(-1.8, 1.4), (1.4, -1.8)])
def test_offset_slope_known_answer(tmp_path, monkeypatch, capsys, steps, sink_slope, source_slope):
    write_waves(os.path.join(tmp_path, "waves.txt"), offset_waves(sink_slope, source_slope, steps))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["offset"]) == 0
    printed = printed_figures(capsys)
    assert printed["sink_ground_pct_per_mv"] == pytest.approx(sink_slope, rel=1e-4)
    assert printed["source_supply_pct_per_mv"] == pytest.approx(source_slope, rel=1e-4)


def test_offset_slope_of_an_exponential_is_its_log_slope(tmp_path, monkeypatch, capsys):
    columns = offset_waves(0.0, 0.0)
    for name, sign in (("sink", -1), ("source", 1)):
        columns[f"i_receiver_{name}"] = columns[f"i_{name}"] * np.exp(sign * columns["ground_offset"] / 0.035)
    write_waves(os.path.join(tmp_path, "waves.txt"), columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["offset"]) == 0
    printed = printed_figures(capsys)
    assert printed["sink_ground_pct_per_mv"] == pytest.approx(-100 / 35, rel=1e-3)
    assert printed["source_supply_pct_per_mv"] == pytest.approx(100 / 35, rel=1e-3)


@pytest.mark.parametrize("dead", ["macro", "sink", "source"])
def test_offset_prints_nothing_when_dead(tmp_path, monkeypatch, capsys, dead):
    columns = offset_waves(-1.8, 1.4, scale=0.4 if dead == "macro" else 1.0)
    if dead != "macro":
        columns[f"i_receiver_{dead}"] *= 0.4
    write_waves(os.path.join(tmp_path, "waves.txt"), columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["offset"]) == 0
    assert capsys.readouterr().out == ""


def test_offset_needs_a_settled_step(tmp_path, monkeypatch, capsys):
    columns = offset_waves(-1.8, 1.4)
    time = columns["time"]
    columns["i_receiver_source"] = columns["i_receiver_source"] * np.where(time >= 3e-6, 1 + (time - 3e-6) / 1e-6, 1.0)
    write_waves(os.path.join(tmp_path, "waves.txt"), columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["offset"]) == 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("fault", ["no_step", "one_side", "no_column", "garbled"])
def test_offset_bad_input_fails(tmp_path, monkeypatch, capsys, fault):
    columns = offset_waves(-1.8, 1.4)
    if fault == "no_step":
        columns["supply_offset"] = np.zeros_like(columns["time"])
    elif fault == "one_side":
        columns["ground_offset"] = np.abs(columns["ground_offset"])
    elif fault == "no_column":
        del columns["i_receiver_sink"]
    write_waves(os.path.join(tmp_path, "waves.txt"), columns)
    if fault == "garbled":
        with open(os.path.join(CASES, "garbled.txt")) as source, open(os.path.join(tmp_path, "waves.txt"), "w") as target:
            target.write(source.read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["offset"]) == 1
    assert capsys.readouterr().out == ""


# Standby

STANDBY_EN = ((0.5e-6, 3.4e-6), (4.2e-6, 6e-6))
STANDBY_STBY_LOW = ((1.5e-6, 3.0e-6), (3.6e-6, 3.8e-6), (4.25e-6, 6e-6))


def standby_waves(time, tau=40e-9, standby_ua=21.0, left_on=0.0, vdd=1.2):
    """The standby bench's sequence on a macro whose currents follow a lag once both en is high and
    stby low; left_on keeps that share of every delivered current in standby."""
    def level(spans):
        return np.any([(time >= start) & (time < stop) for start, stop in spans], axis=0)

    en, low = level(STANDBY_EN), level(STANDBY_STBY_LOW)
    running = en & low
    columns = {"time": time, "vdd": np.full_like(time, vdd), "en": np.where(en, vdd, 0.0),
               "stby": np.where(low, 0.0, vdd)}
    starts = np.zeros_like(time)
    for start in (1.5e-6, 4.25e-6):
        starts = np.where(time >= start, start, starts)
    for name, nominal in measure.NOMINAL_UA.items():
        awake = nominal * 1e-6 * (1 - np.exp(-(time - starts) / tau))
        columns[f"i_{name}"] = np.where(running, awake, np.where(en, left_on * nominal * 1e-6, 0.0))
    for line, final in (("vbn", 0.3), ("vcn", 0.5), ("vabn", 0.6)):
        columns[line] = np.where(running, final, 0.0)
    for line, final in (("vbp", 0.3), ("vcp", 0.5), ("vabp", 0.6)):
        columns[line] = vdd - np.where(running, final, 0.0)
    columns["i_vdd"] = np.where(running, 114e-6, np.where(en, standby_ua * 1e-6, 40e-9))
    return columns


def run_standby(tmp_path, monkeypatch, capsys, columns):
    write_waves(os.path.join(tmp_path, "waves.txt"), columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = measure.main(["standby"])
    captured = capsys.readouterr()
    return status, dict(line.split(" = ") for line in captured.out.splitlines())


def test_standby_figures(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 5.75e-6, 23001)
    status, printed = run_standby(tmp_path, monkeypatch, capsys, standby_waves(time))
    assert status == 0
    assert float(printed["idd_ua"]) == pytest.approx(21.0, rel=1e-3)
    assert float(printed["t_wake_ns"]) == pytest.approx(40 * math.log(50), rel=0.02)
    assert float(printed["t_early_wake_ns"]) == pytest.approx(40 * math.log(50), rel=0.02)
    assert float(printed["t_entry_ns"]) < 1
    assert float(printed["sink_peak"]) == pytest.approx(1.0, rel=1e-3)


def test_standby_driver_left_on_prints_nothing(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 5.75e-6, 23001)
    status, printed = run_standby(tmp_path, monkeypatch, capsys, standby_waves(time, left_on=0.1))
    assert status == 0
    assert printed == {}


def test_standby_entry_over_one_percent_leaves_only_its_figure_out(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 5.75e-6, 23001)
    status, printed = run_standby(tmp_path, monkeypatch, capsys, standby_waves(time, left_on=0.0104))
    assert status == 0
    assert "t_entry_ns" not in printed
    assert float(printed["entry_residual_pct"]) == pytest.approx(1.04, rel=1e-3)
    assert float(printed["idd_ua"]) == pytest.approx(21.0, rel=1e-3)


def test_standby_that_never_wakes_prints_nothing(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 5.75e-6, 23001)
    columns = standby_waves(time)
    for name in measure.NOMINAL_UA:
        columns[f"i_{name}"] = np.zeros_like(time)
    status, printed = run_standby(tmp_path, monkeypatch, capsys, columns)
    assert status == 0
    assert printed == {}


def test_standby_without_its_input_cannot_be_measured(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 5.75e-6, 23001)
    columns = standby_waves(time)
    del columns["stby"]
    status, printed = run_standby(tmp_path, monkeypatch, capsys, columns)
    assert status == 1
