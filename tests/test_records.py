import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import records  # noqa: E402
from measure import CircuitFailure, MeasureError  # noqa: E402
from records import RecordError  # noqa: E402

CARD = ("* biasgen model fitted at tt, written by scripts/model_bench.py\n"
        ".model biasgen_fit biasgen i0=1.0121204e-05 tnom=27 vnom=1.2 a=0.00017739795 b=1.9357837e-06 "
        "c=0.23545647 sink_ratio=1.0046738 source_ratio=1.0048971 tau=6.2341298e-08 tau_line=4.78e-08 supply_ratio=9.087895 standby_ratio=2.05\n")


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return str(path)


# Model cards

def test_card_reader_reads_a_good_card(tmp_path):
    card = records.read_card(write(tmp_path / "model.spice", CARD))
    assert card["i0"] == pytest.approx(10.121204e-6)
    assert card["tnom"] == 27 and card["vnom"] == 1.2
    assert card["tau"] == pytest.approx(62.341298e-9)
    assert card["supply_ratio"] == pytest.approx(9.087895)
    assert card["ioff"] == 0
    assert card["tau_line"] == pytest.approx(47.8e-9)
    assert records.lag_seconds(card) > card["tau_line"] * math.log(50)


def test_card_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(RecordError, match="no such model card"):
        records.read_card(str(tmp_path / "model.spice"))


@pytest.mark.parametrize("text", [
    "",
    "* only a comment\n",
    CARD.replace(" tau=6.2341298e-08", ""),
    CARD.replace("a=0.00017739795", "a=1.7e-4x"),
    CARD.replace("tau=6.2341298e-08", "tau=nan"),
    CARD.replace("tau=6.2341298e-08", "tau=-6e-8"),
    CARD.replace("biasgen_fit", "other_fit"),
    CARD.replace(" c=", " d=1 c="),
    CARD.replace(" c=", " c=0.1 c="),
    CARD + CARD.splitlines()[1] + "\n",
    CARD.replace("sink_ratio", "\n+ sink_ratio"),
])
def test_card_reader_refuses_a_garbled_card(tmp_path, text):
    with pytest.raises(RecordError):
        records.read_card(write(tmp_path / "model.spice", text))


def test_missing_card_is_named(tmp_path):
    for corner in ("tt", "fast_hot"):
        write(tmp_path / "spec" / "model" / corner / "model.spice", CARD)
    with pytest.raises(RecordError) as error:
        records.read_cards(str(tmp_path))
    assert os.path.join("slow_cold", "model.spice") in str(error.value)
    assert "tt" not in str(error.value)


def test_card_currents_follow_the_card(tmp_path):
    card = records.read_card(write(tmp_path / "model.spice", CARD))
    currents = records.card_currents(card, [27.0, 77.0], [1.2, 1.3])
    dt, dv = 50.0, 0.1
    expected = 10.121204 * (1 + card["a"] * dt + card["b"] * dt * dt) * (1 + card["c"] * dv)
    assert currents["iref"][0] == pytest.approx(10.121204)
    assert currents["iref"][1] == pytest.approx(expected)
    assert currents["sink"][1] == pytest.approx(expected * card["sink_ratio"])


# Wakes

def duty_waves(taus, period=100e-6, on=1e-6, delay=1e-6, edge=2e-9, step=1e-9, vdd=1.2):
    """en high for on in every period with linear edges, each wake a first-order lag with its own time constant
    from en's 50 % crossing."""
    rises = delay + period * np.arange(len(taus))
    time = np.unique(np.concatenate([np.arange(rise - 0.1e-6, rise + 1.2 * on, step) for rise in rises]
                                    + [[0.0, delay + len(taus) * period]]))
    en = np.zeros_like(time)
    lag = np.zeros_like(time)
    for rise, tau in zip(rises, taus):
        en += vdd * np.clip(0.5 + (time - rise) / edge, 0, 1) * np.clip(0.5 - (time - rise - on) / edge, 0, 1)
        high = (time >= rise) & (time < rise + on)
        lag[high] = 1 - np.exp(-(time[high] - rise) / tau)
    currents = {"iref": 10.0 * lag, "sink": 10.2 * lag, "source": 9.9 * lag}
    return time, en, currents


def share(tau, on=1e-6):
    return 1 - tau / on * (1 - math.exp(-on / tau))


def test_window_mean_interpolates_its_ends():
    time = np.array([0.0, 0.3, 0.6, 1.0])
    assert records.window_mean(time, time, 0.1, 0.7) == pytest.approx(0.4)


def test_single_wake_is_tau_ln_50():
    time, en, currents = duty_waves([50e-9])
    wakes = records.measure_wakes(time, en, currents, 1.2)
    assert len(wakes) == 1
    assert wakes[0]["wake_s"] == pytest.approx(50e-9 * math.log(50), rel=0.01)
    assert wakes[0]["share"] == pytest.approx(share(50e-9), rel=0.002)


@pytest.mark.parametrize("taus, worst", [
    ([50e-9, 100e-9, 50e-9], 2),
    ([100e-9, 50e-9, 50e-9], 1),
    ([50e-9, 50e-9, 100e-9], 3),
])
def test_worst_wake_in_any_order(taus, worst):
    time, en, currents = duty_waves(taus)
    wakes = records.measure_wakes(time, en, currents, 1.2)
    assert [wake["wake"] for wake in wakes] == [1, 2, 3]
    for wake, tau in zip(wakes, taus):
        assert wake["wake_s"] == pytest.approx(tau * math.log(50), rel=0.01)
        assert wake["share"] == pytest.approx(share(tau), rel=0.002)
    summary = records.duty_summary(wakes, taus[0])
    assert summary["worst_wake"] == worst
    assert summary["worst_ns"] == pytest.approx(100 * math.log(50), rel=0.01)
    assert summary["first_ns"] == pytest.approx(taus[0] * 1e9 * math.log(50), rel=0.01)
    assert summary["share"] == pytest.approx(share(100e-9), rel=0.002)


def test_slowest_output_sets_the_wake():
    time, en, currents = duty_waves([50e-9])
    slow = np.where((time >= 1e-6) & (time < 2e-6), 1 - np.exp(-(time - 1e-6) / 100e-9), 0.0)
    currents["source"] = 9.9 * slow
    wakes = records.measure_wakes(time, en, currents, 1.2)
    assert wakes[0]["wake_s"] == pytest.approx(100e-9 * math.log(50), rel=0.01)
    assert wakes[0]["share"] == pytest.approx(share(100e-9), rel=0.002)


def test_unsettled_wake_fails():
    time, en, currents = duty_waves([50e-9, 2e-6])
    with pytest.raises(CircuitFailure, match="wake 2"):
        records.measure_wakes(time, en, currents, 1.2)


def test_no_wake_fails():
    time = np.linspace(0, 1e-5, 100)
    with pytest.raises(MeasureError):
        records.measure_wakes(time, np.zeros_like(time), {"iref": time, "sink": time, "source": time}, 1.2)


@pytest.mark.parametrize("first_ns, fails", [(50 * math.log(50) * 1.005, False), (50 * math.log(50) * 1.02, True),
                                             (50 * math.log(50) * 2, True)])
def test_lag_check(first_ns, fails):
    wakes = [{"wake": 1, "wake_s": first_ns * 1e-9, "share": 0.9}]
    summary = records.duty_summary(wakes, 50e-9 * math.log(50))
    if fails:
        with pytest.raises(MeasureError, match="too coarse"):
            records.check_lag(summary)
    else:
        records.check_lag(summary)


# Summaries

def test_temperature_summary():
    temps = np.arange(-40.0, 86.0)
    iref = 10.0 + 0.001 * (temps + 40)
    summary = records.temperature_summary(temps, iref)
    assert summary["least_ua"] == pytest.approx(10.0) and summary["least_at_c"] == -40
    assert summary["greatest_ua"] == pytest.approx(10.125) and summary["greatest_at_c"] == 85
    assert summary["drift_ppm_per_k"] == pytest.approx(0.125 / 10.0625 / 125 * 1e6)


def test_temperature_summary_finds_a_minimum_inside():
    temps = np.arange(-40.0, 86.0)
    iref = 10.0 * (1 + 2e-6 * (temps - 10) ** 2)
    summary = records.temperature_summary(temps, iref)
    assert summary["least_at_c"] == 10 and summary["greatest_at_c"] == 85


@pytest.mark.parametrize("vnom", [1.14, 1.2, 1.32])
def test_supply_summary(vnom):
    supplies = np.round(np.arange(1.08, 1.3201, 0.01), 2)
    iref = 10.0 * (1 + 0.2 * (supplies - vnom))
    summary = records.supply_summary(supplies[::-1], iref[::-1], vnom)
    assert summary["nominal_ua"] == pytest.approx(10.0)
    assert summary["low_ua"] == pytest.approx(10.0 * (1 + 0.2 * (1.14 - vnom)))
    assert summary["change_pct"] == pytest.approx(0.2 * 0.18 * 100)
    assert summary["extrapolated_pct"] == pytest.approx(0.2 * (1.08 - vnom) * 100)


def test_supply_summary_needs_the_whole_range():
    supplies = np.round(np.arange(1.14, 1.3201, 0.01), 2)
    with pytest.raises(RecordError, match="1.08"):
        records.supply_summary(supplies, np.full_like(supplies, 10.0), 1.2)


def test_range_misses():
    points = np.array([-40.0, 27.0, 85.0])
    currents = {"iref": np.array([6.9, 10.0, 10.1]), "sink": np.full(3, 10.0), "source": np.array([10.0, 10.0, 14.2])}
    misses = records.range_misses(currents, points, "C")
    assert len(misses) == 2
    assert "iref falls to 6.900 uA at -40 C" in misses[0]
    assert "source rises to 14.200 uA at 85 C" in misses[1]
