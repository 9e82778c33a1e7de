import sys
import tomllib

import pytest

import corners_table
import crossed_config

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

CONFIG = """
[[corner]]
name = "cold"
[[corner]]
name = "hot"
[[spec]]
name = "bandwidth"
about = "bandwidth"
figure = "track_ac.bw_mhz"
min = 250
unit = "MHz"
[[spec]]
name = "droop"
about = "droop"
figure = "droop.droop_mv"
max = 5
unit = "mV"
"""


def write_run(root, crossing, lines):
    spec = root / crossing / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(HEADER + "".join(lines))
    netlists = root / crossing / "netlists"
    netlists.mkdir()
    (netlists / "hansamp_tia.schematic.spice").write_text("* schematic\n")
    (netlists / "hansamp_array.spice").write_text("* extracted\n")


def line(about, worst, status):
    return f"| {about} | limit | {worst} | unit | where | {worst} | {worst} | {status} |\n"


def run_main(tmp_path, capsys):
    (tmp_path / "crossed.toml").write_text(CONFIG)
    sys.argv = ["corners_table", "--config", str(tmp_path / "crossed.toml"), "--runs", str(tmp_path / "runs")]
    code = corners_table.main()
    return code, capsys.readouterr().out


def test_met_and_missed_rows(tmp_path):
    write_run(tmp_path, "cold", [line("bandwidth", "241.2", "missed on the schematic"),
                                 line("droop", "2.5", "met on the schematic")])
    table = corners_table.read_table(tmp_path / "cold" / "spec" / "table.md")
    assert corners_table.cell_text(*table["bandwidth"]) == "241.2 missed"
    assert corners_table.cell_text(*table["droop"]) == "2.5"
    assert corners_table.cell_text("", "failed") == "no figure"


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(HEADER + "| bandwidth | 250 | 300 |\n")
    with pytest.raises(corners_table.TableError):
        corners_table.read_table(path)
    path.write_text("bandwidth = 300\n")
    with pytest.raises(corners_table.TableError):
        corners_table.read_table(path)


def test_every_row_met(tmp_path, capsys):
    for crossing in ["cold", "hot"]:
        write_run(tmp_path / "runs", crossing, [line("bandwidth", "300", "met on the schematic"),
                                                line("droop", "1", "met on the schematic")])
    code, out = run_main(tmp_path, capsys)
    assert code == 0
    assert "0 of 4 figures missed" in out
    assert "Schematic: hansamp_tia" in out
    assert "Extracted: hansamp_array" in out


def test_run_without_netlists_fails(tmp_path, capsys):
    for crossing in ["cold", "hot"]:
        write_run(tmp_path / "runs", crossing, [line("bandwidth", "300", "met on the schematic"),
                                                line("droop", "1", "met on the schematic")])
    for path in (tmp_path / "runs" / "hot" / "netlists").iterdir():
        path.unlink()
    code, out = run_main(tmp_path, capsys)
    assert code == 1
    assert "hot: no run" in out


def test_miss_in_either_crossing_fails(tmp_path, capsys):
    for missed in ["cold", "hot"]:
        runs = tmp_path / missed / "runs"
        for crossing in ["cold", "hot"]:
            droop = ("6.1", "missed on the schematic") if crossing == missed else ("1", "met on the schematic")
            write_run(runs, crossing, [line("bandwidth", "300", "met on the schematic"), line("droop", *droop)])
        code, out = run_main(tmp_path / missed, capsys)
        assert code == 1
        assert f"{missed}: droop 6.1 mV against max 5 mV" in out


def test_missing_run_fails(tmp_path, capsys):
    write_run(tmp_path / "runs", "cold", [line("bandwidth", "300", "met on the schematic"),
                                          line("droop", "1", "met on the schematic")])
    code, out = run_main(tmp_path, capsys)
    assert code == 1
    assert "hot: no run" in out


SOURCE = {
    "kind": "models",
    "kit": "ihp-sg13g2",
    "models": {"no_liberty": "reason"},
    "library": {"cells": ["hansamp_tia"], "schematic": "circuits/{cell}.sp"},
    "spice": {"options": "reltol=1e-4"},
    "bench": [{"name": name, "deck": f"benches/{name}.sp"} for name in crossed_config.BENCHES + ["channel"]],
    "spec": [
        {"name": "noise", "figure": "noise.total_mv", "max": 0.6, "at": {"temp": 70}},
        {"name": "sample_timing", "figure": "strobes.grid_rms_ps", "max": 10, "samples": 20},
        {"name": "function", "figure": "channel.record_error_mv", "max": 8},
    ],
}


def test_crossed_rows_keep_limits():
    text, rows = crossed_config.crossed(SOURCE)
    config = tomllib.loads(text)
    assert rows == 2
    assert [row["max"] for row in config["spec"]] == [0.6, 10]
    assert all("at" not in row and "samples" not in row for row in config["spec"])
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert "channel" not in benches
    assert benches["droop"]["as_printed"] == ["droop_mv"]
    assert len(config["corner"]) == len(crossed_config.CROSSINGS)


def test_crossed_needs_every_bench():
    source = dict(SOURCE, bench=[bench for bench in SOURCE["bench"] if bench["name"] != "droop"])
    with pytest.raises(ValueError, match="droop"):
        crossed_config.crossed(source)
