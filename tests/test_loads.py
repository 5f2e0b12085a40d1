import csv
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loads  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
HEADER = "# command: signoff sim signoff/biasgen.toml load --corner {corner} --at receivers={receivers} " \
         "--at cline={cline} --samples 0 -j 1 --out build/loads/worker1 --schematic\n" \
         "# commit: 5177715\n# exit: 0\n# cells: bmr=schematic casgen=schematic\n"


def meets_up_to(largest):
    """Figures of a point that meets exactly when receivers and cline are both at most largest."""
    def figures(corner, receivers, cline):
        heavy = receivers > largest or cline > largest
        return {"t_wake_ns": 1200.0 if heavy else 300.0 + 50 * receivers + 20 * cline,
                "sink_peak": 1.03, "source_peak": 1.05, "stage_peak": 1.15}
    return figures


def write_sweep(points, figures_of):
    os.makedirs(points, exist_ok=True)
    for corner in loads.CORNERS:
        for receivers in loads.RECEIVERS:
            for cline in loads.CLINES_PF:
                text = HEADER.format(corner=corner, receivers=receivers, cline=cline)
                for name, value in figures_of(corner, receivers, cline).items():
                    text += f"{name} = {value:g}\n"
                path = os.path.join(points, f"{loads.point_name(corner, receivers, cline)}.txt")
                with open(path, "w") as stream:
                    stream.write(text)
    return points


def record_of(tmp_path, figures_of=meets_up_to(4), change=None):
    out = tmp_path / "loads"
    points = write_sweep(str(out / "points"), figures_of)
    if change:
        change(points)
    failed = loads.record(str(out), str(tmp_path / "records"))
    text = (tmp_path / "records" / "load.md").read_text()
    with open(tmp_path / "records" / "load.csv") as stream:
        run = stream.readline()
        rows = list(csv.DictReader(stream))
    return failed, text, run, rows


def result(rows, corner, receivers, cline):
    for row in rows:
        if (row["corner"], row["receivers"], row["cline_pf"]) == (corner, str(receivers), str(cline)):
            return row["result"]
    raise AssertionError(f"no row for {corner} {receivers} {cline}")


# Points

def test_a_real_point_is_read():
    header, figures, failure = loads.read_point(os.path.join(CASES, "load_point.txt"))
    assert failure is None
    assert figures["t_wake_ns"] == 593.066
    assert figures["sink_peak"] == 1.63942
    assert figures["source_peak"] == 1.04794
    assert header["exit"] == ["0"]
    assert loads.judge(figures) == "missed: overshoot, stage overshoot"


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("t_wake_ns = 593.066", "t_wake_ns = 593.0x"), "garbled line"),
    (lambda text: text.replace("t_wake_ns = 593.066", "t_wake_ns = nan"), "garbled line"),
    (lambda text: text + "measure.py wake: no figure\n", "garbled line"),
    (lambda text: text.replace("# exit: 0", "# exit: 2"), "signoff exit 2"),
    (lambda text: "".join(line + "\n" for line in text.replace("# exit: 0", "# exit: 1").splitlines()
                          if line.startswith("#")), "signoff exit 1"),
    (lambda text: text.replace("# exit: 0\n", ""), "no exit status"),
    (lambda text: "".join(line + "\n" for line in text.splitlines() if line.startswith("#")), "no figure"),
    (lambda text: text.replace("sink_peak = 1.63942\n", ""), "no sink_peak"),
])
def test_a_broken_point_is_a_failure(tmp_path, change, reason):
    with open(os.path.join(CASES, "load_point.txt")) as stream:
        path = tmp_path / "point.txt"
        path.write_text(change(stream.read()))
    _, figures, failure = loads.read_point(str(path))
    assert failure.startswith(f"failed: {reason}")
    assert figures == {}


def test_a_missed_row_still_gives_its_figures(tmp_path):
    with open(os.path.join(CASES, "load_point.txt")) as stream:
        path = tmp_path / "point.txt"
        path.write_text(stream.read().replace("# exit: 0", "# exit: 1"))
    _, figures, failure = loads.read_point(str(path))
    assert failure is None
    assert figures["sink_peak"] == 1.63942


def test_limits_are_judged_on_both_sides():
    base = {"t_wake_ns": 1000.0, "sink_peak": 1.0999, "source_peak": 1.02, "stage_peak": 1.1999}
    assert loads.judge(base) == "met"
    assert loads.judge({**base, "stage_peak": 1.20}) == "missed: stage overshoot"
    assert loads.judge({**base, "t_wake_ns": 1000.5}) == "missed: wake"
    assert loads.judge({**base, "source_peak": 1.10}) == "missed: overshoot"
    assert loads.judge({**base, "t_wake_ns": 1500.0, "sink_peak": 1.5}) == "missed: wake, overshoot"


# Record

def test_known_sweep(tmp_path):
    failed, text, run, rows = record_of(tmp_path)
    assert failed == 0
    assert len(rows) == 48
    assert text.count("| Receivers |") == 3
    assert result(rows, "fast_hot", 4, 4) == "met"
    assert result(rows, "tt", 8, 1) == "missed: wake"
    assert text.rstrip().endswith("included: 4 receivers with 4 pF on every line.")
    assert run.startswith("# run: ")
    assert "`signoff sim signoff/biasgen.toml load --samples 0 -j 1 --schematic` at each point" in run
    assert "commit 5177715" in run and "bmr and casgen from schematic" in run


def test_missing_run_is_recorded_as_failed(tmp_path):
    def remove(points):
        os.remove(os.path.join(points, "slow_cold_r2_c2.txt"))

    failed, text, _, rows = record_of(tmp_path, change=remove)
    assert failed == 1
    assert result(rows, "slow_cold", 2, 2) == "failed: no run"
    assert "| 2 | 2 |  |  |  |  | failed: no run |" in text
    # nothing from 2 receivers with 2 pF upwards is rated without that point
    assert text.rstrip().endswith("1 receiver with 4 pF and 4 receivers with 1 pF on every line.")


def test_garbled_run_is_recorded_as_failed(tmp_path):
    def garble(points):
        with open(os.path.join(points, "tt_r1_c1.txt"), "a") as stream:
            stream.write("t_wake_ns 250\n")

    failed, text, _, rows = record_of(tmp_path, change=garble)
    assert failed == 1
    assert result(rows, "tt", 1, 1).startswith("failed: garbled line")
    assert text.rstrip().endswith("No load of the sweep wakes within 1 us with its peaks within their limits at every corner.")


@pytest.mark.parametrize("weak", ["tt", "fast_hot"])
def test_the_weakest_corner_rates_the_load(tmp_path, weak):
    def figures(corner, receivers, cline):
        return meets_up_to(2 if corner == weak else 8)(corner, receivers, cline)

    _, text, _, rows = record_of(tmp_path, figures)
    strong = "fast_hot" if weak == "tt" else "tt"
    assert result(rows, strong, 8, 8) == "met"
    assert result(rows, weak, 4, 4) == "missed: wake"
    assert text.rstrip().endswith("included: 2 receivers with 2 pF on every line.")


def test_a_heavy_load_that_meets_is_not_rated_over_a_lighter_miss():
    rows = [{"corner": corner, "receivers": receivers, "cline_pf": cline,
             "result": "missed: overshoot" if (receivers, cline) == (2, 1) else "met"}
            for corner in loads.CORNERS for receivers in loads.RECEIVERS for cline in loads.CLINES_PF]
    assert loads.largest_loads(rows) == [(1, 8)]


def test_sweep_refuses_too_many_workers(tmp_path, capsys):
    out = tmp_path / "loads"
    out.mkdir()
    assert loads.main(["run", "--workers", "7", "--out", str(out)]) == 1
    assert "7 workers" in capsys.readouterr().err
    assert out.exists()


def test_record_without_points_fails(tmp_path, capsys):
    assert loads.main(["record", "--out", str(tmp_path / "none"), "--records", str(tmp_path / "records")]) == 1
    assert "no such folder" in capsys.readouterr().err
    assert not (tmp_path / "records").exists()
