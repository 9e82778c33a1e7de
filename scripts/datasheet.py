#!/usr/bin/env python3
"""hansamp datasheet figures"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import plot_record

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
LOGIC_BENCHES = {"controller", "flow"}
PNG_LIMIT_BYTES = 60_000
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
ARRIVAL = re.compile(r"pulse at (\S+) ns")
RECORDED_PEAK = re.compile(r"recorded peak: model (\S+) mV, transistors (\S+) mV, error (\S+)%")
ARRIVALS = 4


class DatasheetError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: unparsed number {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


# configuration and limits

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path, root=ROOT):
    """Corners and rows of one configuration, the included (locked) rows first."""
    path = Path(path)
    own = load_toml(path)
    includes = own.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    parts = [load_toml(root / name) for name in includes]
    corners = [corner for part in parts + [own] for corner in part.get("corner", [])]
    kinds = {part["kind"] for part in parts + [own] if "kind" in part}
    if len(kinds) != 1:
        raise DatasheetError(f"{path}: no single kind in the configuration and its includes")
    rows = [(row, False) for part in parts for row in part.get("spec", [])]
    rows += [(row, True) for row in own.get("spec", [])]
    if not corners or not rows:
        raise DatasheetError(f"{path}: no corners or no rows")
    for row, _ in rows:
        if "name" not in row or "figure" not in row:
            raise DatasheetError(f"{path}: a [[spec]] row without name or figure")
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: row {row['name']} has no limit")
    decks = {bench["name"]: root / bench["deck"] for part in parts + [own] for bench in part.get("bench", []) if "deck" in bench}
    return {"name": path.stem, "kind": kinds.pop(), "corners": corners, "rows": rows, "decks": decks}


def typical_corner(corners):
    for corner in corners:
        passives = [corner.get(key, "typ") for key in ("res", "cap", "hbt")]
        if corner.get("process") == "tt" and all(value == "typ" for value in passives):
            return corner["name"]
    raise DatasheetError("no typical corner among " + ", ".join(corner["name"] for corner in corners))


def expected_corners(row, corners):
    """The corners at which a row is judged: its own, the typical one for samples, or all."""
    if row.get("corners"):
        return list(row["corners"])
    if row.get("samples"):
        return [typical_corner(corners)]
    return [corner["name"] for corner in corners]


def margin(row, value):
    """Distance to the nearer limit, negative when the limit is missed."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        words.append(f"at most {row['max']:g}{unit}")
    return ", ".join(words)


# signoff's output

def read_values(path):
    """Every figure of spec/values.csv, as {row: [(value, where, unit, netlist)]}."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    values = {}
    for number_, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER) or not line[0] or not line[1]:
            raise DatasheetError(f"{path}:{number_}: unparsed line {','.join(line)!r}")
        name, where, text, unit, netlist = line
        value = number(text, f"{path}:{number_}")
        values.setdefault(name, []).append((value, where, unit, netlist))
    return values


def split_table_line(line):
    """Cells of one markdown table line; signoff escapes a bar inside a cell."""
    inner = line.strip()
    if not (inner.startswith("|") and inner.endswith("|")):
        return None
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", inner[1:-1])]


def read_table(path):
    """Status and worst figure of every row of spec/table.md, by its description."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2 or split_table_line(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: no table with the columns {', '.join(TABLE_HEADER)}")
    rows = {}
    for line in lines[2:]:
        cells = split_table_line(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: unparsed line {line!r}")
        entry = dict(zip(TABLE_HEADER, cells))
        if entry["Row"] in rows:
            raise DatasheetError(f"{path}: row {entry['Row']!r} appears twice")
        rows[entry["Row"]] = entry
    return rows


def read_report(path):
    """Verdict, and for each row of the spec check its text and any pending reason."""
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or "verdict" not in report:
        raise DatasheetError(f"{path}: no verdict or no spec check")
    rows = {}
    for item in spec.get("items", []):
        rows[item["name"]] = {"text": item.get("text", ""), "pending": item.get("pending", "")}
    for note in spec.get("notes", []):
        found = re.fullmatch(r"stretch row (\S+), ([^:]+): (.*)", note, re.S)
        if found:
            rows[found.group(1)] = {"text": found.group(3), "pending": ""}
    return {"verdict": f"SIGNOFF {report['verdict']}", "rows": rows}


def corner_of(where, corners):
    corner = where.split()[0]
    if corner not in corners:
        raise DatasheetError(f"figure at {where!r}, which is not at a corner of the configuration")
    return corner


def worst_by_corner(row, values, corners):
    """{corner: (value, where)}, the least margin at each corner; the first of equals stays."""
    worst = {}
    for value, where in values:
        corner = corner_of(where, corners)
        if corner not in worst or margin(row, value) < margin(row, worst[corner][0]):
            worst[corner] = (value, where)
    return worst


def condition_note(wheres):
    """What stands behind each corner's figure, as a sentence, or ""."""
    samples, conditions = set(), {}
    for where in wheres:
        words = where.split()[1:]
        if len(words) >= 2 and words[0] == "sample":
            samples.add(words[1])
            words = words[2:]
        for word in words:
            name, _, value = word.partition("=")
            unit = {"temp": "C", "vdd": "V"}.get(name)
            conditions[word] = (name, float(value) if unit else 0.0, f"{value} {unit}" if unit else word)
    ordered = [text for _, _, text in sorted(conditions.values())]
    parts = []
    if len(ordered) == 2:
        parts.append(f"the worse of {ordered[0]} and {ordered[1]}")
    elif len(ordered) > 2:
        parts.append("the worst of " + ", ".join(ordered))
    if samples:
        parts.append(f"the worst of {len(samples)} mismatch samples")
    if parts:
        return "Each figure is " + ", and ".join(parts) + "."
    if ordered:
        return f"Each figure is taken at {ordered[0]}."
    return ""


def source_of(row, config):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench in LOGIC_BENCHES:
        return "logic"
    if config["kind"] == "analog":
        return "extracted array"
    # a deck that holds neither the array nor the channel simulates schematic blocks alone
    deck = config.get("decks", {}).get(bench)
    if deck and not re.search(r"\bhansamp_(array|channel)\b", deck_text(deck)):
        return "schematic"
    return "extracted array with schematic blocks"


def deck_text(deck, root=ROOT):
    """A deck with the project files that it includes."""
    text = deck.read_text()
    for name in re.findall(r"(?im)^\.include\s+\"?([^\s\"]+)", text):
        if (root / name).is_file():
            text += deck_text(root / name, root)
    return text


def check_extracted_array(run):
    """The run simulated the array from its layout, as its rows claim."""
    folder = Path(run) / "netlists"
    if not (folder / "hansamp_array.spice").is_file() or (folder / "hansamp_array.schematic.spice").exists():
        raise DatasheetError(f"{folder}: no extracted netlist of hansamp_array")


def collect(run, config, partial=False):
    """One entry for every row of the configuration, from one run folder."""
    run = Path(run)
    gaps = []
    corners = [corner["name"] for corner in config["corners"]]
    values = read_values(run / "spec" / "values.csv")
    table = read_table(run / "spec" / "table.md")
    try:
        report = read_report(run / "report.json")
    except DatasheetError as error:
        if not partial:
            raise
        gaps.append(str(error))
        report = {"verdict": "no report", "rows": {}}
    known = {row["name"] for row, _ in config["rows"]}
    if unknown := sorted(set(values) - known):
        raise DatasheetError(f"{run}/spec/values.csv: rows {', '.join(unknown)} are not in {config['name']}")

    entries = []
    measured_array = False
    for row, own in config["rows"]:
        name = row["name"]
        source = source_of(row, config)
        entry = {"config": config["name"], "row": row, "own": own, "source": source, "worst": {},
                 "expected": expected_corners(row, config["corners"]), "least": None, "note": "", "reason": "",
                 "pending": report["rows"].get(name, {}).get("pending", "")}
        for corner in entry["expected"]:
            if corner not in corners or corner not in CORNERS:
                raise DatasheetError(f"row {name}: corner {corner} is not a column of the datasheet")
        line = table.get(row.get("about", name))
        if line is None:
            if not partial:
                raise DatasheetError(f"{run}/spec/table.md: no row {row.get('about', name)!r}")
            gaps.append(f"row {name} is not in {run}")
            entry["reason"] = "not in this run"
            entries.append(entry)
            continue

        found = values.get(name, [])
        if not found:
            if not line["Status"].startswith("not measured"):
                raise DatasheetError(f"row {name}: {line['Status']} in table.md, but no figure in values.csv")
            reason = report["rows"].get(name, {}).get("text", "")
            if not reason:
                if not partial:
                    raise DatasheetError(f"row {name} is not measured, and report.json gives no reason")
                reason = "no reason in this run"
            entry["reason"] = reason
            entries.append(entry)
            continue

        # figures, their unit and netlist
        for value, where, unit, netlist in found:
            if unit != row.get("unit", ""):
                raise DatasheetError(f"row {name}: unit {unit!r} in values.csv, {row.get('unit', '')!r} in the limits")
            if source == "extracted array" and netlist != "layout":
                raise DatasheetError(f"row {name}: netlist {netlist!r} at {where}, where the extracted array is claimed")
        if source.startswith("extracted"):
            measured_array = True
        pairs = [(value, where) for value, where, _, _ in found]
        entry["worst"] = worst_by_corner(row, pairs, corners)
        if missing := [corner for corner in entry["expected"] if corner not in entry["worst"]]:
            raise DatasheetError(f"row {name}: no figure at {', '.join(missing)}")
        if extra := [corner for corner in entry["worst"] if corner not in entry["expected"]]:
            raise DatasheetError(f"row {name}: figures at {', '.join(extra)}, outside the row's corners")
        entry["least"] = min(margin(row, value) for value, _ in pairs)
        entry["note"] = condition_note([where for _, where in pairs])

        # the run's own verdict on the row must agree
        status = line["Status"]
        if status.split()[0] != ("met" if entry["least"] >= 0 else "missed"):
            raise DatasheetError(f"row {name}: status {status!r} in table.md, least margin {entry['least']:g}")
        entries.append(entry)

    if measured_array:
        try:
            check_extracted_array(run)
        except DatasheetError as error:
            if not partial:
                raise
            gaps.append(str(error))
    return entries, report["verdict"], gaps


# generated include

def figure_text(value):
    return f"{value:.4g}"


def corner_cells(entry):
    cells = []
    for corner in CORNERS:
        if corner not in entry["expected"]:
            cells.append("n/a")
        elif not entry["worst"]:
            cells.append("not measured")
        else:
            cells.append(figure_text(entry["worst"][corner][0]))
    return cells


def margin_text(entry):
    if not entry["worst"]:
        return "not measured"
    unit = entry["row"].get("unit", "")
    text = f"{entry['least']:.4g} {unit}".strip()
    return text + " (missed)" * (entry["least"] < 0)


def sentence(text):
    text = text.strip()
    return text[:1].upper() + text[1:] + ("" if text.endswith(".") else ".")


def footnote(entry):
    """Everything that a row's cells leave unsaid, as sentences."""
    row, parts = entry["row"], []
    if entry["own"]:
        parts.append("A row of the project's own, beyond the specification")
    if row.get("corners") and row.get("reason"):
        parts.append(f"Judged at {', '.join(row['corners'])} alone, because {row['reason']}")
    elif row.get("samples") and not row.get("corners"):
        parts.append(f"Mismatch samples are taken at the typical corner ({', '.join(entry['expected'])}) alone")
    if entry["note"]:
        parts.append(entry["note"])
    if not entry["worst"]:
        parts.append(f"Not measured ({entry['reason']})")
    if entry["pending"]:
        parts.append(f"Listed as open in signoff/pending ({entry['pending']})")
    return " ".join(sentence(part) for part in parts)


def label(entry):
    return f"{entry['config']}-{entry['row']['name']}".replace("_", "-")


def render(entries, runs):
    """reStructuredText of the datasheet table, with a footnote where a row needs one."""
    lines = [f".. Generated by scripts/datasheet.py from {' and '.join(folder for folder, _ in runs)}. Do not edit.", ""]
    verdicts = " and ".join(f"{folder} ({verdict})" for folder, verdict in runs)
    lines += [f"The figures below come from the sign-off runs in {verdicts}.", ""]
    lines += [".. list-table:: Every row of the specification", "   :header-rows: 1", "",
              "   * - Row", "     - Description", "     - Limit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - Least margin", "     - From"]
    notes = []
    for entry in entries:
        row = entry["row"]
        name = f"``{row['name']}``" + " (stretch)" * bool(row.get("stretch"))
        if text := footnote(entry):
            name += f" [#{label(entry)}]_"
            notes.append((label(entry), text))
        cells = [name, row.get("about", ""), limit_text(row), *corner_cells(entry), margin_text(entry), entry["source"]]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    lines.append("")
    for name, text in notes:
        lines += [f".. [#{name}] {text}", ""]
    return "\n".join(lines)


# model bench log

def read_model_log(path):
    """Each pulse arrival's recorded peak (arrival ns, model mV, transistors mV, error %) and the
    row's peak error, which must be the worst of them."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    arrivals, peaks, errors = [], [], []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("pulse at"):
            found = ARRIVAL.fullmatch(line)
            if not found:
                raise DatasheetError(f"{path}: unparsed line {line!r}")
            arrivals.append(number(found.group(1), path))
        elif line.startswith("recorded peak"):
            found = RECORDED_PEAK.fullmatch(line)
            if not found:
                raise DatasheetError(f"{path}: unparsed line {line!r}")
            peaks.append(tuple(number(value, path) for value in found.groups()))
        elif line.startswith("peak_error_pct"):
            found = re.fullmatch(r"peak_error_pct = (\S+)", line)
            if not found:
                raise DatasheetError(f"{path}: unparsed line {line!r}")
            errors.append(number(found.group(1), path))
    if len(arrivals) != ARRIVALS or len(peaks) != ARRIVALS:
        raise DatasheetError(f"{path}: {len(arrivals)} pulse arrivals and {len(peaks)} recorded peaks, "
                             f"expected {ARRIVALS} of each")
    if len(errors) != 1:
        raise DatasheetError(f"{path}: {len(errors)} lines give peak_error_pct, expected exactly one")
    worst = max(error for _, _, error in peaks)
    if abs(worst - errors[0]) > 1e-3:
        raise DatasheetError(f"{path}: peak_error_pct {errors[0]:g} is not the worst arrival's {worst:g}")
    return [(arrival,) + peak for arrival, peak in zip(arrivals, peaks)], errors[0]


# plots

def save(figure, png):
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)
    check_size(png)


def check_size(png):
    size = Path(png).stat().st_size
    if size > PNG_LIMIT_BYTES:
        raise DatasheetError(f"{png} is {size // 1000} kB, over {PNG_LIMIT_BYTES // 1000} kB")
    print(f"datasheet: wrote {png} ({size // 1000} kB)")


def plot_corners(entry, png, title):
    row = entry["row"]
    corners = [corner for corner in CORNERS if corner in entry["worst"]]
    if not corners:
        raise DatasheetError(f"row {row['name']} has no figure to plot")
    figures = [entry["worst"][corner][0] for corner in corners]
    figure, axis = plt.subplots(figsize=(6, 4))
    bars = axis.bar(corners, figures, color="C0", width=0.6)
    axis.bar_label(bars, labels=[figure_text(value) for value in figures], fontsize=8)
    for key, words in (("min", "at least"), ("max", "at most")):
        if key in row:
            axis.axhline(row[key], color="C3", linestyle="--", label=f"limit, {words} {row[key]:g} {row.get('unit', '')}")
    top = max(figures + [row.get("min", 0), row.get("max", 0)])
    axis.set_ylim(0, 1.25 * top)
    axis.set_ylabel(f"{row['name']} ({row.get('unit', '')})")
    axis.set_title(title, fontsize=10)
    axis.legend(loc="upper center", fontsize=8)
    axis.grid(axis="y", alpha=0.3)
    save(figure, png)


def plot_model(runs, row, png):
    """Peak error at each pulse arrival, and the worst arrival at each corner."""
    figure, (left, right) = plt.subplots(1, 2, figsize=(6, 4), gridspec_kw={"width_ratios": [3, 2]})
    for index, (corner, (arrivals, _)) in enumerate(runs.items()):
        left.plot([arrival for arrival, *_ in arrivals], [error for *_, error in arrivals], "o-",
                  color=f"C{index}", label=corner, markersize=4)
    if "max" in row:
        left.axhline(row["max"], color="C3", linestyle="--", label=f"limit {row['max']:g} %")
    left.set_xlabel("pulse start (ns)", fontsize=8)
    left.set_ylabel("recorded peak, model against transistors (%)", fontsize=8)
    left.legend(fontsize=7, loc="upper left")
    left.grid(alpha=0.3)
    errors = [error for _, error in runs.values()]
    bars = right.bar(list(runs), errors, color="C0", width=0.6)
    right.bar_label(bars, labels=[f"{error:.2f}" for error in errors], fontsize=7)
    if "max" in row:
        right.axhline(row["max"], color="C3", linestyle="--")
    top = max(errors + [row.get("max", 0)])
    left.set_ylim(0, 1.3 * top)
    right.set_ylim(0, 1.3 * top)
    right.set_ylabel("worst of the four arrivals (%)", fontsize=8)
    right.tick_params(axis="x", labelsize=7, rotation=30)
    right.grid(axis="y", alpha=0.3)
    figure.suptitle("0.3 mA pulse at four arrivals, model against transistors", fontsize=10)
    save(figure, png)


def plot_record_tt(run, vdd, png):
    record = Path(run) / "spec" / "channel" / "tt" / "record.txt"
    if not record.is_file():
        raise DatasheetError(f"no record at {record}")
    if plot_record.main(["plot_record.py", str(record), f"{vdd:g}", str(png)]) != 0:
        raise DatasheetError(f"plot_record failed on {record}")
    check_size(png)


def find_entry(entries, config, name):
    for entry in entries:
        if entry["config"] == config and entry["row"]["name"] == name:
            return entry
    raise DatasheetError(f"no row {name} in configuration {config}")


def make_plots(main_run, main_config, entries, out, partial):
    """Every plot of the datasheet; with partial, a plot whose input is missing is left out."""
    tt = {corner["name"]: corner for corner in main_config["corners"]}.get("tt")
    if tt is None or "vdd" not in tt:
        raise DatasheetError(f"configuration {main_config['name']} has no tt corner with its vdd")
    name = main_config["name"]
    steps = [
        ("record", lambda: plot_record_tt(main_run, tt["vdd"], out / "datasheet_record.png")),
        ("bandwidth", lambda: plot_corners(find_entry(entries, name, "bandwidth"), out / "datasheet_bandwidth.png",
                                           "bandwidth, sensor current to cell capacitor")),
        ("inl", lambda: plot_corners(find_entry(entries, name, "inl"), out / "datasheet_inl.png",
                                     "held-sample INL, 0 to 0.35 mA")),
        ("model", lambda: plot_model(read_model_runs(main_run, find_entry(entries, name, "model_agreement")),
                                     find_entry(entries, name, "model_agreement")["row"], out / "datasheet_model.png")),
    ]
    left_out = []
    for plot, step in steps:
        try:
            step()
        except DatasheetError as error:
            if not partial:
                raise
            print(f"datasheet: {plot} plot left out: {error}")
            left_out.append(plot)
    return left_out


def read_model_runs(run, entry):
    """Every corner's model log, whose peak error must be the row's figure at that corner."""
    runs = {}
    for corner in CORNERS:
        path = Path(run) / "spec" / "model" / corner / "command.log"
        print(f"datasheet: reading {path}")
        runs[corner] = read_model_log(path)
        if corner in entry["worst"] and abs(entry["worst"][corner][0] - runs[corner][1]) > 1e-3:
            raise DatasheetError(f"{path}: peak error {runs[corner][1]:g}, but {entry['worst'][corner][0]:g} in values.csv")
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet table and plots from finished signoff runs")
    parser.add_argument("--runs", nargs="+", default=["build/signoff/hansamp", "build/signoff/hansamp_array"],
                        help="signoff output folders; the first holds the channel, model and controller runs")
    parser.add_argument("--configs", nargs="+", help="configurations of the runs (default signoff/FOLDER.toml)")
    parser.add_argument("--out", default="doc", help="folder for datasheet_figures.rst and the PNGs")
    parser.add_argument("--partial", action="store_true",
                        help="accept missing rows, reasons and plot inputs, for trying on a partial run; not into doc/")
    args = parser.parse_args(argv)

    out = Path(args.out)
    if args.partial and out.resolve() == (ROOT / "doc").resolve():
        print("datasheet: error: --partial writes only outside doc/", file=sys.stderr)
        return 2
    configs = args.configs or [str(ROOT / "signoff" / f"{Path(run).name}.toml") for run in args.runs]
    if len(configs) != len(args.runs):
        print("datasheet: error: one configuration for each run", file=sys.stderr)
        return 2

    try:
        entries, runs, gaps, loaded = [], [], [], []
        for run, config_path in zip(args.runs, configs):
            if not Path(run).is_dir():
                raise DatasheetError(f"no run folder {run}; run make signoff first")
            print(f"datasheet: reading {run} with {config_path}")
            config = load_config(config_path)
            found, verdict, missing = collect(run, config, args.partial)
            print(f"datasheet: {len(found)} rows, {sum(bool(entry['worst']) for entry in found)} measured, {verdict}")
            entries += found
            runs.append((run, verdict))
            gaps += missing
            loaded.append(config)

        # plots, then the table
        out.mkdir(parents=True, exist_ok=True)
        gaps += [f"{plot} plot left out" for plot in make_plots(args.runs[0], loaded[0], entries, out, args.partial)]
        rst = out / "datasheet_figures.rst"
        rst.write_text(render(entries, runs))
        print(f"datasheet: wrote {rst}")
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1

    for entry in entries:
        cells = " ".join(f"{corner}={text}" for corner, text in zip(CORNERS, corner_cells(entry)) if text != "n/a")
        print(f"  {entry['config']}:{entry['row']['name']}: {cells}; least margin {margin_text(entry)}")
    if gaps:
        print(f"datasheet: partial, {len(gaps)} gaps: " + "; ".join(gaps))
    return 0


if __name__ == "__main__":
    sys.exit(main())
