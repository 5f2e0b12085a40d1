import os
import sys

import numpy as np
import pytest
from PIL import Image

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plots  # noqa: E402

HEADER = "temp_c,vdd,iref_ua,sink_ua,source_ua\n"
CORNER_SUPPLIES = {"slow_cold": 1.14, "tt": 1.2, "fast_hot": 1.32}

CELLS = """* The cells of bench compliance
* bmr, extracted by Magic
.subckt bmr vdd vss iref
X0 iref iref vss vss sg13_lv_nmos w=2u l=1u
C0 iref vss 1.2f
Rfloat0 net_1 0 1e15
.ends bmr

* pdctl
.subckt pdctl vdd vss en
X0 en en vss vss sg13_lv_nmos w=1u l=0.13u
.ends pdctl
"""


def write_table(path, columns):
    with open(path, "w") as stream:
        stream.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def compliance_runs(root):
    """A run folder holding only the compliance bench, with a cascode-like knee at each end."""
    for corner, vdd in CORNER_SUPPLIES.items():
        folder = root / "spec" / "compliance" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(CELLS)
        voltage = np.arange(0, vdd + 1e-9, 5e-3)
        sink = 10e-6 * (1 - np.exp(-voltage / 0.04))
        source = 10e-6 * (1 - np.exp(-(vdd - voltage) / 0.04))
        common = {"i(vmon)": np.full_like(voltage, 10e-6), "v(vdd)": np.full_like(voltage, vdd)}
        write_table(folder / "sink.txt", {"v-sweep": voltage, "v(sink_hold)": voltage, "i(vsink)": sink, **common})
        write_table(folder / "source.txt", {"v-sweep": voltage, "v(src_hold)": voltage, "i(vsrc)": source, **common})
    return root


# Temperature tables

def test_temperature_table_is_read_and_sorted(tmp_path):
    path = tmp_path / "temperature_tt.csv"
    path.write_text(HEADER + "85,1.2,10.9,10.8,10.85\n-40,1.2,9.4,9.3,9.35\n27,1.2,10.1,10.0,10.05\n")
    table = plots.read_temperature(str(path))
    assert list(table["temp_c"]) == [-40, 27, 85]
    assert list(table["iref_ua"]) == [9.4, 10.1, 10.9]
    assert set(table) == set(plots.TEMPERATURE_COLUMNS)


def test_missing_temperature_table_names_the_file(tmp_path):
    path = tmp_path / "temperature_tt.csv"
    with pytest.raises(plots.PlotError, match="temperature_tt.csv"):
        plots.read_temperature(str(path))


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    "temp,vdd,iref_ua,sink_ua,source_ua\n27,1.2,10,10,10\n",
    HEADER + "27,1.2,10,10\n",
    HEADER + "27,1.2,ten,10,10\n",
    HEADER + "27,1.2,nan,10,10\n",
])
def test_garbled_temperature_table_is_refused(tmp_path, text):
    path = tmp_path / "temperature_tt.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match="temperature_tt.csv"):
        plots.read_temperature(str(path))


# Plots

def test_compliance_plot_from_a_small_run(tmp_path):
    runs = compliance_runs(tmp_path / "runs")
    out = tmp_path / "out"
    assert plots.main(["--runs", str(runs), "--out", str(out), "compliance"]) == 0

    path = out / "plot_compliance.png"
    assert path.stat().st_size < 60_000
    with Image.open(path) as image:
        assert image.size == (640, 420)
        note = image.text["Comment"]
    assert "bmr from extracted layout (C only)" in note
    assert "pdctl from schematic" in note


def test_missing_input_fails_with_its_name(tmp_path, capsys):
    runs = compliance_runs(tmp_path / "runs")
    os.remove(runs / "spec" / "compliance" / "fast_hot" / "source.txt")
    assert plots.main(["--runs", str(runs), "--out", str(tmp_path / "out"), "compliance"]) != 0

    message = capsys.readouterr().err.strip()
    assert len(message.splitlines()) == 1
    assert os.path.join("fast_hot", "source.txt") in message
    assert not (tmp_path / "out" / "plot_compliance.png").exists()


# Load sweep

LOAD_RUN = ("# run: build/loads (`signoff sim signoff/biasgen.toml load --samples 0 -j 1 --schematic` at each point, "
            "commit 5177715), bmr and casgen from schematic\n")
LOAD_HEADER = "corner,receivers,cline_pf,result,t_wake_ns,sink_peak,source_peak,stage_peak\n"


def load_record(records):
    records.mkdir(parents=True)
    lines = [LOAD_RUN, LOAD_HEADER]
    for corner in plots.CORNERS:
        for receivers in (1, 2, 4, 8):
            for cline in (1, 2, 4, 8):
                if (corner, receivers, cline) == ("tt", 8, 8):
                    lines.append(f"{corner},{receivers},{cline},failed: no run,,,,\n")
                    continue
                wake = 250 + 40 * receivers + 50 * cline
                lines.append(f"{corner},{receivers},{cline},met,{wake},{1 + 0.01 * cline},1.04,1.3\n")
    (records / "load.csv").write_text("".join(lines))
    return records


def test_load_plot_from_a_small_record(tmp_path):
    records = load_record(tmp_path / "records")
    out = tmp_path / "out"
    runs = tmp_path / "no_run"
    assert plots.main(["--runs", str(runs), "--records", str(records), "--out", str(out), "load"]) == 0

    with Image.open(out / "plot_load.png") as image:
        assert image.size == (640, 420)
        note = image.text["Comment"]
    assert "commit 5177715" in note and "bmr and casgen from schematic" in note
    assert "1 of 48 points failed" in note


@pytest.mark.parametrize("change", [
    lambda text: text.replace(LOAD_RUN, ""),
    lambda text: text.replace("stage_peak", "stage"),
    lambda text: text.replace("tt,1,1,met,340", "tt,1,1,met,"),
    lambda text: text.replace("tt,1,1,met,340", "tt,1,1,met,nan"),
    lambda text: text.replace("tt,1,1,met", "typical,1,1,met"),
    lambda text: text.replace("tt,1,1,met", "tt,one,1,met"),
    lambda text: LOAD_RUN + LOAD_HEADER,
])
def test_garbled_load_record_is_refused(tmp_path, change):
    records = load_record(tmp_path / "records")
    path = records / "load.csv"
    path.write_text(change(path.read_text()))
    with pytest.raises(plots.PlotError, match="load.csv"):
        plots.read_load(str(path))


def burst_record(records):
    records.mkdir(parents=True)
    for corner in plots.CORNERS:
        lines = ["period_us,powerdown_ua,standby_ua\n"]
        for period in (4, 10, 100, 1000):
            lines.append(f"{period},{114 * 3 / period:g},{21 + 93 * 3 / period:g}\n")
        (records / f"burst_{corner}.csv").write_text("".join(lines))
    return records


def test_burst_plot_from_a_small_record(tmp_path):
    records = burst_record(tmp_path / "records")
    out = tmp_path / "out"
    assert plots.main(["--runs", str(tmp_path / "no_run"), "--records", str(records), "--out", str(out), "burst"]) == 0
    with Image.open(out / "plot_burst.png") as image:
        assert "burst_CORNER.csv" in image.text["Comment"]


def test_burst_record_with_a_missing_column_is_refused(tmp_path):
    records = burst_record(tmp_path / "records")
    path = records / "burst_tt.csv"
    path.write_text(path.read_text().replace(",standby_ua", ""))
    with pytest.raises(plots.PlotError, match="burst_tt.csv"):
        plots.read_burst(str(path))
