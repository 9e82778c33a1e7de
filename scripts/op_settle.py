#!/usr/bin/env python3
# Operating point against a settled transient

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

CONTROL = """.control
set num_threads=1
op
{saves}
tran {step} {stop}
{compare}
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description="compare a bench's operating point with the end of a settling transient")
    parser.add_argument("run_folder", help="a signoff run folder holding run.sp and cells.spice")
    parser.add_argument("nodes", nargs="+", help="nodes to compare, as the run deck names them")
    parser.add_argument("--stop", default="2u")
    parser.add_argument("--step", default="1n")
    args = parser.parse_args()

    deck = os.path.join(args.run_folder, "run.sp")
    if not os.path.isfile(deck):
        sys.exit(f"error: no run.sp in {args.run_folder}")
    text = open(deck).read()
    head = text[: text.index(".control")] if ".control" in text else sys.exit("error: no .control block")

    # keep the op values, then settle the same circuit in time
    saves = "\n".join(f"let op{index} = v({node})\nset op{index} = \"$&op{index}\"" for index, node in enumerate(args.nodes))
    compare = "\n".join(
        f"let drift{index} = 1e6 * (v({node})[length(v({node})) - 1] - $op{index})\n"
        f"echo \"{node}: op $op{index} V, drift $&drift{index} uV\""
        for index, node in enumerate(args.nodes)
    )
    work = tempfile.mkdtemp(prefix="op_settle_")
    shutil.copy(os.path.join(args.run_folder, "cells.spice"), work)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(kit, os.path.join(work, ".spiceinit"))
    with open(os.path.join(work, "settle.sp"), "w") as handle:
        handle.write(head + CONTROL.format(saves=saves, step=args.step, stop=args.stop, compare=compare))

    # run and report
    print(f"settling {deck} for {args.stop}", flush=True)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "settle.sp"], cwd=work, env=environment, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if re.search(r": op \S+ V, drift \S+ uV$", line)]
    fallback = "Transient op finished" in result.stdout + result.stderr
    if result.returncode != 0 or len(lines) != len(args.nodes):
        sys.exit(f"error: ngspice failed in {work}")
    print("operating point: " + ("transient fallback" if fallback else "converged"))
    for line in lines:
        print(line)
    worst = max(abs(float(re.search(r"drift (\S+) uV", line).group(1))) for line in lines)
    print(f"worst_drift_uv = {worst:.3g}")


if __name__ == "__main__":
    main()
