import shutil
from pathlib import Path

import pytest

import datasheet
from datasheet import DatasheetError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
MIN_ROW = {"name": "bandwidth", "min": 250, "unit": "MHz"}
MAX_ROW = {"name": "droop", "max": 5, "unit": "mV"}
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def make_run(folder, values="datasheet_values.csv", table="datasheet_table.md", report="datasheet_report.json"):
    """A signoff output folder from the hand-made cases."""
    (folder / "spec").mkdir(parents=True)
    (folder / "netlists").mkdir()
    (folder / "netlists" / "hansamp_array.spice").write_text("* extracted\n")
    (folder / "netlists" / "hansamp_tia.schematic.spice").write_text("* schematic\n")
    shutil.copy(CASES / values, folder / "spec" / "values.csv")
    shutil.copy(CASES / table, folder / "spec" / "table.md")
    if report:
        shutil.copy(CASES / report, folder / "report.json")
    return folder


def config():
    return datasheet.load_config(CASES / "datasheet_config.toml", ROOT)


def by_name(entries):
    return {entry["row"]["name"]: entry for entry in entries}


def test_config_puts_locked_rows_first():
    loaded = config()
    names = [(row["name"], own) for row, own in loaded["rows"]]
    print("rows:", names)
    assert names[0] == ("bandwidth", False)
    assert names[-1] == ("idle_shift", True)
    assert loaded["kind"] == "models"
    assert [corner["name"] for corner in loaded["corners"]] == CORNERS


def test_known_figures(tmp_path):
    entries, verdict, gaps = datasheet.collect(make_run(tmp_path / "run"), config())
    rows = by_name(entries)
    print("verdict:", verdict, "gaps:", gaps)
    assert verdict == "SIGNOFF OPEN" and gaps == []

    # every corner, the least margin at the slowest
    bandwidth = rows["bandwidth"]
    assert {corner: value for corner, (value, _) in bandwidth["worst"].items()} == {
        "tt": 396.6435, "ss_cold": 304.1789, "ss_hot": 279.2082, "ff_hot": 415.9093}
    assert bandwidth["least"] == pytest.approx(29.2082)
    assert bandwidth["source"] == "extracted array with schematic blocks"

    # a max row: margin is limit minus figure, not the other way round
    droop = rows["droop"]
    assert droop["expected"] == ["ff_hot"]
    assert droop["least"] == pytest.approx(1.93)

    # worst of two temperatures at each corner, whichever is printed first
    stability = rows["stability"]
    assert stability["worst"]["tt"] == (65.8138, "tt temp=0")
    assert stability["worst"]["ss_cold"] == (66.9567, "ss_cold temp=70")
    assert stability["worst"]["ss_hot"] == (66.9567, "ss_hot temp=0")
    assert stability["least"] == pytest.approx(4.6024)
    assert "worse of 0 C and 70 C" in stability["note"]

    # samples at the typical corner alone
    spread = rows["pedestal_spread"]
    assert spread["expected"] == ["tt"]
    assert spread["worst"]["tt"] == (2.4, "tt sample 2")
    assert "3 mismatch samples" in spread["note"]

    assert rows["logic_setup"]["source"] == "logic"
    assert rows["sndr"]["source"] == "model"
    assert rows["idle_shift"]["own"]


def test_unmeasured_row_gives_its_reason(tmp_path):
    entries, _, _ = datasheet.collect(make_run(tmp_path / "run"), config())
    sndr = by_name(entries)["sndr"]
    assert sndr["worst"] == {}
    assert sndr["reason"] == "there is no [[bench]] named model yet"
    text = datasheet.render(entries, [("run", "SIGNOFF OPEN")])
    print(text)
    assert "not measured" in text
    assert "Not measured (there is no [[bench]] named model yet)." in text
    assert "(stretch)" in text

    # no empty cell and no zero in place of a figure
    cells = [line.strip() for line in text.splitlines() if line.strip().startswith(("* -", "- "))]
    assert all(cell not in ("-", "* -") for cell in cells)
    sndr_cells = text.split("``sndr``")[1].split("* -")[0]
    assert " 0\n" not in sndr_cells


@pytest.mark.parametrize("row, low, high, worse", [
    (MIN_ROW, 260.0, 300.0, 260.0),
    (MAX_ROW, 2.0, 4.5, 4.5),
])
def test_worst_in_either_order(row, low, high, worse):
    first = datasheet.worst_by_corner(row, [(low, "tt temp=0"), (high, "tt temp=70")], CORNERS)
    second = datasheet.worst_by_corner(row, [(high, "tt temp=70"), (low, "tt temp=0")], CORNERS)
    print(row["name"], first, second)
    assert first["tt"][0] == second["tt"][0] == worse


def test_margin_sign():
    assert datasheet.margin(MIN_ROW, 279.2) == pytest.approx(29.2)
    assert datasheet.margin(MIN_ROW, 240.0) == pytest.approx(-10.0)
    assert datasheet.margin(MAX_ROW, 3.0) == pytest.approx(2.0)
    assert datasheet.margin(MAX_ROW, 6.0) == pytest.approx(-1.0)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no figure at ss_hot"):
        datasheet.collect(make_run(tmp_path / "run", values="datasheet_values_missing_corner.csv"), config())


def test_garbled_value_fails(tmp_path):
    with pytest.raises(DatasheetError, match="unparsed number"):
        datasheet.collect(make_run(tmp_path / "run", values="datasheet_values_garbled.csv"), config())


def test_garbled_table_line_fails(tmp_path):
    run = make_run(tmp_path / "run")
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 3.07 | mV | ff_hot |", "| 3.07 mV ff_hot |"))
    with pytest.raises(DatasheetError, match="unparsed line"):
        datasheet.collect(run, config())


def test_status_against_margin_fails(tmp_path):
    run = make_run(tmp_path / "run")
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 3.07 | 3.07 | met on the schematic |", "| 3.07 | 3.07 | missed |"))
    with pytest.raises(DatasheetError, match="status"):
        datasheet.collect(run, config())


def test_missing_report_fails_unless_partial(tmp_path):
    run = make_run(tmp_path / "run", report=None)
    with pytest.raises(DatasheetError, match="report.json"):
        datasheet.collect(run, config())
    entries, verdict, gaps = datasheet.collect(run, config(), partial=True)
    assert verdict == "no report" and gaps
    assert by_name(entries)["sndr"]["reason"] == "no reason in this run"


def test_missing_values_file_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.collect(run, config())


def test_schematic_array_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "netlists" / "hansamp_array.spice").rename(run / "netlists" / "hansamp_array.schematic.spice")
    with pytest.raises(DatasheetError, match="no extracted netlist"):
        datasheet.collect(run, config())


def test_model_log_known_answer():
    arrivals, error = datasheet.read_model_log(CASES / "datasheet_model.log")
    print("arrivals:", arrivals, "peak error:", error)
    assert len(arrivals) == 4
    assert arrivals[0] == (9.3, 202.588, 199.331, 1.634)
    assert arrivals[1] == (9.425, 203.764, 200.365, 1.696)
    assert arrivals[3] == (9.675, 198.877, 195.869, 1.535)
    assert error == pytest.approx(1.696)


def test_garbled_model_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match="unparsed line"):
        datasheet.read_model_log(CASES / "datasheet_model_garbled.log")
    lines = (CASES / "datasheet_model.log").read_text().splitlines()
    short = tmp_path / "short.log"
    short.write_text("\n".join(line for line in lines if not line.startswith("peak_error_pct")))
    with pytest.raises(DatasheetError, match="peak_error_pct"):
        datasheet.read_model_log(short)
    three = tmp_path / "three.log"
    three.write_text("\n".join(line for line in lines if "9.675" not in line))
    with pytest.raises(DatasheetError, match="4 of each"):
        datasheet.read_model_log(three)


def test_model_log_figure_must_be_the_worst_arrival(tmp_path):
    text = (CASES / "datasheet_model.log").read_text().replace("peak_error_pct = 1.696", "peak_error_pct = 1.634")
    other = tmp_path / "other.log"
    other.write_text(text)
    with pytest.raises(DatasheetError, match="worst arrival"):
        datasheet.read_model_log(other)


def test_corner_plot_is_small(tmp_path):
    entries, _, _ = datasheet.collect(make_run(tmp_path / "run"), config())
    png = tmp_path / "bandwidth.png"
    datasheet.plot_corners(by_name(entries)["bandwidth"], png, "bandwidth")
    assert 0 < png.stat().st_size < datasheet.PNG_LIMIT_BYTES


def test_partial_never_writes_doc():
    assert datasheet.main(["--runs", str(CASES), "--partial", "--out", str(ROOT / "doc")]) == 2


def test_source_follows_the_deck(tmp_path):
    print("a deck with the comparator alone is schematic, one with the channel or array is not")
    alone = tmp_path / "alone.sp"
    alone.write_text("comparator alone\nxdut inp vth trig ib vdd 0 hansamp_trigger\n")
    whole = tmp_path / "whole.sp"
    whole.write_text("whole channel\n.include circuits/hansamp_channel.sp\n")
    row = {"name": "trigger_offset", "figure": "alone.offset_abs_mv"}
    setup = {"kind": "models", "decks": {"alone": alone, "whole": whole}}
    assert datasheet.source_of(row, setup) == "schematic"
    assert datasheet.source_of(dict(row, figure="whole.record_error_mv"), setup) == "extracted array with schematic blocks"
    assert datasheet.source_of(dict(row, figure="model.peak_error_pct"), setup) == "model"


def test_source_follows_includes(tmp_path):
    print("an array reached through an included file counts")
    (tmp_path / "readout.inc").write_text("xa trk hold_b out ib vdd 0 hansamp_array\n")
    deck = tmp_path / "droop.sp"
    deck.write_text(f"droop\n.include {tmp_path / 'readout.inc'}\n")
    setup = {"kind": "models", "decks": {"droop": deck}}
    assert datasheet.source_of({"name": "droop", "figure": "droop.droop_mv"}, setup) == "extracted array with schematic blocks"
