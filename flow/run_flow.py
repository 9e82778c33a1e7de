#!/usr/bin/env python3
"""hansamp_ctrl through the stock OpenROAD flow"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "hansamp_ctrl.sdc"
DESIGN = "hansamp_ctrl"
PLATFORM = "ihp-sg13g2"
JUDGED_CORNERS = ("slow", "fast")
DERATE_LATE = 1.05
DERATE_EARLY = 0.95

# Slacks beyond this many ns mean that no path was timed (OpenSTA reports 1e30).
SLACK_SANE_NS = 1000.0

HOOKS = {
    "make_tracks.tcl": """\
# lay Metal1 to Metal5 tracks on the cells' grid, TopMetal as the platform has them
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
""",
    "fastroute.tcl": """\
# set routing layers and their adjustment
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
""",
    "post_cts.tcl": """\
# read the constraints again against the built tree, then repair
set ::clock_tree_built 1
read_sdc $::env(HANSAMP_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
""",
    "pre_route.tcl": """\
# fill the rows before the router runs
filler_placement $::env(FILL_CELLS)
check_placement -verbose
""",
}

# Judge one corner a session, on the routed design with the committed SDC.
JUDGE_TCL = """\
foreach lib $::env(JUDGE_LIBS) {
  read_liberty $lib
}
read_db $::env(JUDGE_ODB)
read_spef $::env(JUDGE_SPEF)

set ::clock_tree_built 1
read_sdc $::env(JUDGE_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -late $::env(JUDGE_LATE)
set_timing_derate -early $::env(JUDGE_EARLY)

puts "== check_setup"
check_setup -verbose
puts "== setup"
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
puts "== hold"
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3

puts "judged corner $::env(JUDGE_CORNER) derate late $::env(JUDGE_LATE) early $::env(JUDGE_EARLY)"
puts [format "worst setup slack %.4f ns" [sta::worst_slack -max]]
puts [format "worst hold slack %.4f ns" [sta::worst_slack -min]]
"""


class FlowError(Exception):
    pass


# parse reports

def parse_route_log(text):
    """DRC violations after the last detailed-routing pass, and antenna nets after that."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("no DRT-0199 violation count in the detailed-routing log")
    done = list(re.finditer(r"\[INFO DRT-0198\] Complete detail routing\.", text))
    if not done:
        raise FlowError("detailed routing did not complete")
    after = text[done[-1].end():]
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", after)
    if not antenna:
        raise FlowError("no ANT-0002 antenna count after the last detailed-routing pass")
    return int(counts[-1]), int(antenna[-1])


def parse_slack_report(text, corner):
    """Worst setup and hold slack (ns) from one judging session."""
    header = re.search(r"^judged corner (\S+) derate late (\S+) early (\S+)$", text, re.M)
    if not header:
        raise FlowError(f"{corner}: no 'judged corner' line")
    if header.group(1) != corner:
        raise FlowError(f"{corner}: report is for corner {header.group(1)}")
    if float(header.group(2)) != DERATE_LATE or float(header.group(3)) != DERATE_EARLY:
        raise FlowError(f"{corner}: derates {header.group(2)}/{header.group(3)}, "
                        f"not {DERATE_LATE}/{DERATE_EARLY}")
    sections = re.search(r"^== check_setup\n(.*?)^== setup\n.*^== hold\n", text, re.M | re.S)
    if not sections:
        raise FlowError(f"{corner}: check_setup, setup and hold sections are not all there")
    if sections.group(1).strip():
        first = sections.group(1).strip().splitlines()[0]
        raise FlowError(f"{corner}: check_setup is not clean ({first})")
    slacks = {}
    for check in ("setup", "hold"):
        found = re.findall(rf"^worst {check} slack (\S+) ns$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"{corner}: expected one worst {check} slack line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{corner}: unreadable {check} slack '{found[0]}'") from None
        if not math.isfinite(value) or abs(value) > SLACK_SANE_NS:
            raise FlowError(f"{corner}: {check} slack {found[0]} ns means no path was timed")
        slacks[check] = value
    return slacks


def worst_slacks(by_corner):
    """The least setup and the least hold slack over every judged corner."""
    if not by_corner:
        raise FlowError("no corner judged")
    return {check: min(slacks[check] for slacks in by_corner.values())
            for check in ("setup", "hold")}


# run tools

def run(command, log_path, env=None, cwd=None):
    started = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                env=env, cwd=cwd)
    seconds = time.monotonic() - started
    if result.returncode != 0:
        tail = Path(log_path).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} exited with {result.returncode} (log {log_path})")
    return seconds


def orfs_make(flow_home, work, jobs, target):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", "FLOW_VARIANT=base", f"NUM_CORES={jobs}", target]


def orfs_variable(flow_home, work, name):
    """A variable as the flow's own makefiles evaluate it."""
    command = orfs_make(flow_home, work, 1, f"print-{name}")
    command[1:1] = ["--no-print-directory", "-s"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=work)
    match = re.search(rf"^{name}: (.+)$", result.stdout, re.M)
    if result.returncode != 0 or not match:
        raise FlowError(f"cannot read {name} from the flow: {result.stderr.strip()[-500:]}")
    return match.group(1).split()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if not args.out:
        parser.error("give --out or set SIGNOFF_DIR")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    flow_home = Path(flow_home)

    started = time.monotonic()
    out = Path(args.out).resolve()
    work = out / "orfs"

    # start from an empty flow folder, so that make reuses nothing
    if work.exists():
        shutil.rmtree(work)
    (work / "tcl").mkdir(parents=True)
    for name, text in HOOKS.items():
        (work / "tcl" / name).write_text(text)
    (work / "tcl" / "judge.tcl").write_text(JUDGE_TCL)
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"

    # run the stock flow
    print(f"== flow: {DESIGN} on {PLATFORM}, synthesis to finish, in {work}", flush=True)
    seconds = run(orfs_make(flow_home, work, args.jobs, "finish"), out / "flow.log", cwd=work)
    print(f"== flow done in {seconds:.0f} s", flush=True)

    # read routing violations
    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"missing {route_log}")
    drc, antenna = parse_route_log(route_log.read_text(errors="replace"))
    print(f"== routing: {drc} DRC violations, {antenna} antenna nets", flush=True)

    # judge each corner alone
    openroad = orfs_variable(flow_home, work, "OPENROAD_EXE")[0]
    by_corner = {}
    for corner in JUDGED_CORNERS:
        libs = orfs_variable(flow_home, work, f"{corner.upper()}_LIB_FILES")
        env = dict(os.environ, JUDGE_CORNER=corner, JUDGE_LIBS=" ".join(libs),
                   JUDGE_ODB=str(results / "6_final.odb"),
                   JUDGE_SPEF=str(results / "6_final.spef"),
                   JUDGE_SDC=str(SDC), JUDGE_LATE=str(DERATE_LATE),
                   JUDGE_EARLY=str(DERATE_EARLY))
        report = out / f"timing_{corner}.rpt"
        run([openroad, "-no_init", "-no_splash", "-threads", str(args.jobs), "-exit",
             str(work / "tcl" / "judge.tcl")], report, env=env, cwd=work)
        by_corner[corner] = parse_slack_report(report.read_text(errors="replace"), corner)
        print(f"== {corner}: setup {by_corner[corner]['setup']:.3f} ns, "
              f"hold {by_corner[corner]['hold']:.3f} ns ({report.name})", flush=True)

    # figures
    worst = worst_slacks(by_corner)
    # route_violations counts detailed-route DRC violations plus the nets that
    # the post-route antenna check reports, which the router counts apart.
    print(f"route_violations = {drc + antenna}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"== run_flow done in {time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
