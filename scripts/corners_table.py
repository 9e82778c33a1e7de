"""Table of the crossed-corner figures, from each run's spec/table.md and netlists."""

import argparse
import sys
import tomllib
from pathlib import Path


class TableError(Exception):
    pass


def limit_text(row):
    """The row's limit in words."""
    unit = f" {row['unit']}" if "unit" in row else ""
    parts = []
    if "min" in row:
        parts.append(f"min {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"max {row['max']:g}{unit}")
    return ", ".join(parts)


def read_table(path):
    """Worst figure and status by row description, from spec/table.md."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row "):
        raise TableError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip().strip("|").split("|")]
    if "Worst" not in header or "Status" not in header:
        raise TableError(f"{path}: no Worst or Status column")
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}: unreadable line {line!r}")
        entry = dict(zip(header, cells))
        rows[entry["Row"]] = (entry["Worst"], entry["Status"])
    return rows


def read_netlists(folder):
    """Blocks simulated from their schematic and from their layout, from the run's netlists."""
    blocks = set()
    for path in Path(folder).glob("*.spice"):
        name = path.name.removesuffix(".spice")
        if name.endswith(".schematic"):
            blocks.add((name.removesuffix(".schematic"), "schematic"))
        else:
            blocks.add((name, "extracted"))
    if not blocks:
        raise TableError(f"{folder}: no netlists")
    return blocks


def collect(config, runs):
    """signoff's worst figure and status for every row and crossing."""
    cells, gaps, netlists = {}, {}, set()
    for corner in config["corner"]:
        crossing = corner["name"]
        spec = Path(runs) / crossing / "spec"
        try:
            table = read_table(spec / "table.md")
            netlists |= read_netlists(Path(runs) / crossing / "netlists")
        except (OSError, TableError) as error:
            gaps[crossing] = str(error)
            table = {}
        for row in config["spec"]:
            cells[crossing, row["name"]] = table.get(row.get("about", row["name"]), ("", "no figure"))
    return cells, gaps, netlists


def cell_text(worst, status):
    """One entry of the table: the figure, marked when it is not met."""
    if status.startswith("met"):
        return worst
    if worst:
        return f"{worst} missed"
    return "no figure"


def render(config, cells):
    """Crossings down, rows across, as a reStructuredText simple table."""
    head = ["crossing"] + [row["name"] for row in config["spec"]]
    limits = [""] + [limit_text(row) for row in config["spec"]]
    body = [[corner["name"]] + [cell_text(*cells[corner["name"], row["name"]]) for row in config["spec"]]
            for corner in config["corner"]]
    widths = [max(len(line[column]) for line in [head, limits] + body) for column in range(len(head))]
    rule = "  ".join("=" * width for width in widths)

    def format_line(line):
        return "  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()

    return "\n".join([rule, format_line(head), format_line(limits), rule]
                     + [format_line(line) for line in body] + [rule])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="corners/crossed.toml")
    parser.add_argument("--runs", default="build/corners")
    args = parser.parse_args()

    try:
        with open(args.config, "rb") as handle:
            config = tomllib.load(handle)
        if not config.get("corner") or not config.get("spec"):
            raise TableError(f"{args.config} has no corners or no rows")
    except (OSError, tomllib.TOMLDecodeError, TableError) as error:
        print(f"corners_table: {error}", file=sys.stderr)
        return 1

    # read every crossing's run
    print(f"corners_table: {len(config['corner'])} crossings from {args.runs}", flush=True)
    cells, gaps, netlists = collect(config, args.runs)

    print()
    print(render(config, cells))
    print()
    for kind in ["schematic", "extracted"]:
        blocks = sorted(name for name, which in netlists if which == kind)
        if blocks:
            print(f"{kind.capitalize()}: {', '.join(blocks)}")

    # every crossing without a run, then every row not met, in signoff's words
    for crossing, error in gaps.items():
        print(f"{crossing}: no run ({error})")
    rows = {row["name"]: row for row in config["spec"]}
    misses = 0
    for (crossing, name), (worst, status) in cells.items():
        if status.startswith("met"):
            continue
        misses += 1
        if crossing not in gaps:
            shown = f"{worst} {rows[name].get('unit', '')}".strip() if worst else "no figure"
            print(f"{crossing}: {name} {shown} against {limit_text(rows[name])}: {status}")
    print(f"corners_table: {misses} of {len(cells)} figures missed or absent")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
