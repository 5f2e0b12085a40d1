import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import lag, write_waves  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def reference(temps, i0, a, b, tnom):
    dt = np.asarray(temps) - tnom
    return i0 * (1 + a * dt + b * dt * dt)


# Temperature fit

@pytest.mark.parametrize("tnom", [27.0, -40.0, 85.0])
def test_fit_recovers_a_known_curve(tnom):
    temps = model_bench.FIT_TEMPS_C
    i0, a, b = model_bench.fit_temperature(temps, reference(temps, 10.0, 4e-4, 2e-6, tnom), tnom)
    assert i0 == pytest.approx(10.0, rel=1e-9)
    assert a == pytest.approx(4e-4, rel=1e-6)
    assert b == pytest.approx(2e-6, rel=1e-6)


def test_fit_shows_a_factor_of_two():
    temps = model_bench.FIT_TEMPS_C
    i0, a, b = model_bench.fit_temperature(temps, reference(temps, 20.0, 4e-4, 2e-6, 27), 27)
    assert i0 == pytest.approx(20.0, rel=1e-9)
    assert a == pytest.approx(4e-4, rel=1e-6)


def test_fit_shows_a_swapped_sign():
    temps = model_bench.FIT_TEMPS_C
    _, a, b = model_bench.fit_temperature(temps, reference(temps, 10.0, -4e-4, -2e-6, 27), 27)
    assert a == pytest.approx(-4e-4, rel=1e-6)
    assert b == pytest.approx(-2e-6, rel=1e-6)


def test_fit_needs_three_points():
    with pytest.raises(MeasureError):
        model_bench.fit_temperature([0.0, 50.0], [10.0, 10.5], 27)


def test_fit_refuses_a_dead_reference():
    with pytest.raises(MeasureError):
        model_bench.fit_temperature([-25.0, 5.0, 35.0, 65.0], [10.0, 0.0, 10.0, 10.0], 27)


# Supply fit

@pytest.mark.parametrize("order", [1, -1])
def test_supply_coefficient_in_both_orders(order):
    supplies = (1.14, 1.32)
    currents = tuple(10.0 * (1 + 0.2 * (supply - 1.2)) for supply in supplies)
    c = model_bench.fit_supply(supplies[::order], currents[::order], 10.0)
    assert c == pytest.approx(0.2, rel=1e-9)


def test_supply_coefficient_sign():
    c = model_bench.fit_supply((1.14, 1.32), (10.4, 10.0), 10.0)
    assert c < 0


def test_supply_fit_needs_two_supplies():
    with pytest.raises(MeasureError):
        model_bench.fit_supply((1.2, 1.2), (10.0, 10.1), 10.0)


# Agreement and drift

@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_keeps_the_largest_in_both_orders(order):
    model = np.array([10.1, 9.8, 10.0])[::order]
    transistor = np.array([10.0, 10.0, 10.0])[::order]
    assert model_bench.worst_error_pct(model, transistor) == pytest.approx(-2.0)


def test_worst_error_of_a_factor_of_two():
    assert model_bench.worst_error_pct([20.0, 20.0], [10.0, 10.0]) == pytest.approx(100.0)


def test_worst_error_needs_pairs():
    with pytest.raises(MeasureError):
        model_bench.worst_error_pct([10.0, 10.0], [10.0])


def test_drift_of_a_straight_line():
    temps = (-40.0, 85.0)
    currents = (9.9, 10.1)
    assert model_bench.drift_ppm_per_k(temps, currents) == pytest.approx(0.2 / 10.0 / 125 * 1e6)


def test_lag_time_constant_from_wake():
    assert model_bench.lag_time_constant(100e-9 * math.log(50)) == pytest.approx(100e-9)


def test_product_of_a_lag_and_a_step_is_the_lag():
    assert model_bench.product_settle(1e-15, 100e-9) == pytest.approx(100e-9 * math.log(50), rel=1e-6)


def test_product_of_two_equal_lags():
    # (1 - x)^2 = 0.98 with x = exp(-t / tau)
    expected = -100e-9 * math.log(1 - math.sqrt(0.98))
    assert model_bench.product_settle(100e-9, 100e-9) == pytest.approx(expected, rel=1e-6)


def test_reference_lag_reproduces_the_wake():
    tau_line = model_bench.lag_time_constant(190e-9)
    tau = model_bench.reference_time_constant(260e-9, tau_line)
    assert model_bench.product_settle(tau, tau_line) == pytest.approx(260e-9, rel=1e-6)


def test_wake_from_power_down_must_outlast_the_one_from_standby():
    with pytest.raises(model_bench.CircuitFailure):
        model_bench.reference_time_constant(150e-9, model_bench.lag_time_constant(190e-9))


# Run files

def model_waves(path, tau, final_ua=10.0, vdd=1.2):
    time = np.linspace(0, 3e-6, 6001)
    en = np.where(time < 0.5e-6, 0.0, vdd)
    columns = {"time": time, "vdd": np.full_like(time, vdd), "en": en}
    for name, scale in (("iref", 1.0), ("sink", 1.01), ("source", 0.99)):
        columns[f"i_{name}"] = lag(time, 0.5e-6, scale * final_ua * 1e-6, tau[name])
    columns["i_vdd"] = lag(time, 0.5e-6, 9 * final_ua * 1e-6, 50e-9)
    write_waves(path, columns)


@pytest.mark.parametrize("slow", ["iref", "sink", "source"])
def test_wake_is_that_of_the_slowest_output(tmp_path, slow):
    tau = {"iref": 40e-9, "sink": 50e-9, "source": 60e-9}
    tau[slow] = 90e-9
    path = tmp_path / "wake.txt"
    model_waves(path, tau)
    assert model_bench.wake_seconds(str(path)) == pytest.approx(90e-9 * math.log(50), rel=0.02)


def test_steady_currents_known_values(tmp_path):
    path = tmp_path / "point.txt"
    model_waves(path, {"iref": 50e-9, "sink": 50e-9, "source": 50e-9}, final_ua=8.0)
    finals = model_bench.steady_currents(str(path))
    assert finals["iref"] == pytest.approx(8.0, rel=1e-3)
    assert finals["sink"] == pytest.approx(8.08, rel=1e-3)
    assert finals["source"] == pytest.approx(7.92, rel=1e-3)
    assert finals["supply"] == pytest.approx(72.0, rel=1e-3)


def test_steady_currents_of_a_garbled_file_fail():
    with pytest.raises(MeasureError):
        model_bench.steady_currents(os.path.join(CASES, "garbled.txt"))


def test_steady_currents_of_a_missing_file_fail(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.steady_currents(str(tmp_path / "none.txt"))


def test_bench_outside_a_signoff_run_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
