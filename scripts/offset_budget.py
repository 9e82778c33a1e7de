# hansamp comparator offset budget

import math
import os
import re
import sys
from pathlib import Path

import model_bench
from model_bench import BenchError, log, run_spice

model_bench.LOG_PREFIX = "offset budget"

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "offset" / "trip.sp"

MISMATCH_DECK = ROOT / "benches" / "trigger_mismatch.sp"

# one sigma of the kit's mismatch draws for each device
THRESHOLD_MV_UM = {"nmos": 3.9, "pmos": 2.2}
MOBILITY_UM = {"nmos": 0.005, "pmos": 0.0033}
LENGTH_UM = 0.002
WIDTH_UM = 0.004
# rppd spread from 40 seeds of one resistor: 1.26% at 0.5 by 4.5 um, 0.51% at 1 by 9 um,
# 0.34% at 1 by 28 um, so about 1.7% over the square root of the area in um2
RESISTOR_PCT_UM = 1.7

STAGES = [
    ("followers", r"xf[pn]"),
    ("follower_sinks", r"xs[pn]"),
    ("stage1_pair", r"x[ab]1"),
    ("stage1_bleed", r"xk[ab]"),
    ("stage1_loads", r"xr[ab]1"),
    ("stage2", r"x[ab]2|xk2[ab]|xr[ab]2"),
    ("stage3", r"x[ab]3|xr[ab]3"),
    ("stage4", r"x[ab]4|xr[ab]4"),
    ("hysteresis_stage", r"x[ab]5|xm[do]|xh[spn]"),
    ("output_and_bias", r"x\w+"),
]

MOS = re.compile(r"^(x\w+) (\S+) (\S+) (\S+) (\S+) sg13_lv_(nmos|pmos) w=([\d.]+)u l=([\d.]+)u")
RPPD = re.compile(r"^(x\w+) (\S+) (\S+) (\S+) rppd w=([\d.]+)u l=([\d.]+)u")


def subcircuit(netlist_text, name="hansamp_trigger"):
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}\b", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def devices(subckt):
    """(line index, name, kind, W um, L um) of every MOS device and rppd resistor."""
    found = []
    for index, line in enumerate(subckt.split("\n")):
        if not line.startswith("x"):
            continue
        if match := MOS.match(line):
            found.append((index, match.group(1), match.group(6), float(match.group(7)), float(match.group(8))))
        elif match := RPPD.match(line):
            found.append((index, match.group(1), "rppd", float(match.group(5)), float(match.group(6))))
        else:
            raise BenchError(f"cannot read the device line {line!r}")
    return found


def hold_hysteresis_low(subckt):
    """The hysteresis current held on the side it takes while trig is low, so a sweep finds the rising trip."""
    held = re.sub(r"^(xhp \S+) o7 ", r"\1 vdd ", subckt, flags=re.M)
    held = re.sub(r"^(xhn \S+) trig ", r"\1 vss ", held, flags=re.M)
    if held.count(" vdd ") - subckt.count(" vdd ") != 1 or held.count(" vss ") - subckt.count(" vss ") != 1:
        raise BenchError("the hysteresis devices xhp and xhn were not found")
    return held


def shifted(subckt, index, what, step):
    """The subcircuit with one device changed: a gate source (threshold), or a longer, wider or longer resistor."""
    lines = subckt.split("\n")
    line = lines[index]
    if what == "threshold":
        fields = line.split()
        fields[2] = f"{fields[2]}_{fields[0]}"
        lines[index:index + 1] = [f"vshift_{fields[0]} {fields[2]} {line.split()[2]} {step}", " ".join(fields)]
    else:
        key = {"length": "l", "width": "w"}[what]
        grown = re.sub(rf" {key}=([\d.]+)u", lambda match: f" {key}={float(match.group(1)) + step:.6g}u", line, count=1)
        if grown == line:
            raise BenchError(f"no {key}= on {line!r}")
        lines[index] = grown
    return "\n".join(lines)


def rest_levels(deck_text):
    """The TIA rest level at each corner, from the table that heads trigger_mismatch's deck."""
    rows = re.findall(r"^\*\s+(tt|ss_cold|ss_hot|ff_hot)\s+([\d.]+)\s+\d+\s+\d+\s+\d+\s*$", deck_text, re.M)
    if len(rows) != 4 or len({corner for corner, _ in rows}) != 4:
        raise BenchError("trigger_mismatch's table of the TIA at four corners was not found")
    return {corner: float(level) for corner, level in rows}


def read_trip(text):
    match = re.search(r"^trip\s*=\s*(\S+)", text, re.M)
    if not match:
        raise BenchError("no trip point in the ngspice output")
    return float(match.group(1))


def stage_of(name):
    return next(stage for stage, pattern in STAGES if re.fullmatch(pattern, name))


def combine(parts):
    """Root sum of squares of (stage, mV) parts, by stage and in all."""
    stages = {}
    for stage, value in parts:
        stages[stage] = stages.get(stage, 0.0) + value * value
    total = math.sqrt(sum(stages.values()))
    return {stage: math.sqrt(value) for stage, value in stages.items()}, total


def trip(folder, tag, header, netlist_text, subckt, threshold):
    work = folder / tag
    work.mkdir(exist_ok=True)
    original = subcircuit(netlist_text)
    (work / "cells.spice").write_text(netlist_text.replace(original, subckt))
    body = DECK.read_text().split("\n")
    deck = work / "trip.sp"
    deck.write_text("\n".join([body[0], f".include {header}", ".include cells.spice",
                               f".param threshold={threshold}"] + body[1:]))
    return read_trip(run_spice(work, deck, minutes=5))


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    if missing := [name for name in names if not os.environ.get(name)]:
        raise BenchError(f"run under signoff: {', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, corner = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_CORNER"]
    rest = rest_levels(MISMATCH_DECK.read_text())
    if corner not in rest:
        raise BenchError(f"no TIA rest level for corner {corner}")
    # vth 20 mV above the TIA's rest, as in trigger_mismatch
    threshold = rest[corner] + 0.02
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    base = hold_hysteresis_low(subcircuit(netlist_text))
    found = devices(base)
    log(f"{len(found)} devices at {corner}, vth {threshold:.4f} V")

    # shift of the rising trip point for one sigma of each draw, one device at a time
    nominal = trip(folder, "nominal", header, netlist_text, base, threshold)
    log(f"nominal rising trip {1e3 * (nominal - threshold):+.2f} mV from vth")
    parts = []
    for index, name, kind, width, length in found:
        area = width * length
        if kind == "rppd":
            # 1% more length stands in for 1% more resistance
            moved = trip(folder, f"{name}_r", header, netlist_text, shifted(base, index, "length", 0.01 * length), threshold)
            terms = {"r": (nominal - moved) * 1e3 * RESISTOR_PCT_UM / math.sqrt(area)}
        else:
            # a 10 mV gate source, scaled to one sigma of threshold
            moved = trip(folder, f"{name}_vt", header, netlist_text, shifted(base, index, "threshold", 0.01), threshold)
            terms = {"vt": (nominal - moved) * 1e3 / 10 * THRESHOLD_MV_UM[kind] / math.sqrt(area)}
            moved = trip(folder, f"{name}_l", header, netlist_text, shifted(base, index, "length", LENGTH_UM), threshold)
            terms["l"] = (nominal - moved) * 1e3
            moved = trip(folder, f"{name}_w", header, netlist_text, shifted(base, index, "width", WIDTH_UM), threshold)
            terms["w"] = (nominal - moved) * 1e3
            # the mobility draw acts as a relative width
            terms["u"] = terms["w"] * width / WIDTH_UM * MOBILITY_UM[kind] / math.sqrt(area)
        value = math.sqrt(sum(term * term for term in terms.values()))
        log(f"{name:6s} " + " ".join(f"{key}={term:+.2f}" for key, term in terms.items()) + f"  {value:.2f} mV")
        parts.append((stage_of(name), value))

    stages, total = combine(parts)
    for stage, value in stages.items():
        print(f"{stage}_mv = {value:.3f}")
    print(f"budget_mv = {total:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"offset budget: error: {error}", file=sys.stderr)
        sys.exit(1)
