#!/usr/bin/env python3
# hansamp controller bench and reset test

import argparse
import os
import re
import subprocess
import sys
import threading
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CONTROLLER = "rtl/hansamp_ctrl.sv"
MODEL = "model/hansamp_model.sv"
BENCH = "tests/controller/hansamp_ctrl_tb.sv"
RESET_TEST = "tests/controller/reset_tb.sv"
PARAMS = "tests/cases/model_tt.params"
SEED = 1
HALVES = ("1", "2")
FIGURE_LINE = re.compile(r"^\s*[A-Za-z_]\w*\s*=")


class BenchError(Exception):
    pass


def parse_count(lines, name):
    """The one value printed as 'name = N', a count."""
    values = []
    for line in lines:
        fields = line.split("=")
        if fields[0].strip() != name:
            continue
        match = re.fullmatch(r"\s*(\d+)\s*", "=".join(fields[1:]))
        if len(fields) != 2 or match is None:
            raise BenchError(f"unparsed figure line: {line.strip()}")
        values.append(int(match.group(1)))
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines give {name}, expected exactly one")
    return values[0]


def parse_mask(lines, prefix, digits):
    """The hexadecimal mask printed after prefix, on exactly one line."""
    masks = []
    for line in lines:
        if line.startswith(prefix):
            text = line[len(prefix):].strip()
            if not re.fullmatch(r"[0-9a-fA-F]{%d}" % digits, text):
                raise BenchError(f"unparsed line: {line.strip()}")
            masks.append(int(text, 16))
    if len(masks) != 1:
        raise BenchError(f"{len(masks)} lines start with '{prefix}', expected exactly one")
    return masks[0]


def coverage_misses(stop_masks, phase_masks):
    """Failure lines for the sweep's stop cells and trigger phases over all parts."""
    misses = []
    stop_cells = 0
    for mask in stop_masks:
        stop_cells |= mask
    phases = 0
    for mask in phase_masks:
        phases |= mask
    if stop_cells != 0xFFFFFFFF:
        misses.append(f"FAIL sweep: every cell a stop cell, seen {stop_cells:08x}")
    if phases != 0xFFFF:
        misses.append(f"FAIL sweep: trig in every quarter of a 250 MHz period, seen {phases:04x}")
    return misses


def compile_bench(output, top, sources):
    command = ["iverilog", "-g2012", "-Wall", "-o", output, "-s", top] + sources
    print("compiling " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}")


def start(command, tag, lines):
    """Run vvp, echo its progress with a tag, keep every line."""
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    def follow():
        for line in process.stdout:
            lines.append(line.rstrip("\n"))
            # figures are printed once, combined, at the end
            if not FIGURE_LINE.match(line):
                print(f"{tag}: {line.rstrip()}", flush=True)

    reader = threading.Thread(target=follow)
    reader.start()
    return process, reader


def finish(process, reader, tag):
    code = process.wait()
    reader.join()
    if code != 0:
        raise BenchError(f"{tag} exited with {code}")


def main():
    parser = argparse.ArgumentParser(description="hansamp controller bench around the model, and its reset test")
    parser.add_argument("--params", default=PARAMS, help="model parameter file, from the project root")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--split", action="store_true", help="run the bench's two halves side by side")
    args = parser.parse_args()

    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "controller", "run")
    os.makedirs(work, exist_ok=True)
    bench_vvp = os.path.join(work, "hansamp_ctrl_tb.vvp")
    reset_vvp = os.path.join(work, "reset_tb.vvp")
    began = time.monotonic()

    try:
        if not os.path.isfile(os.path.join(ROOT, args.params)):
            raise BenchError(f"no model parameter file {args.params}")
        compile_bench(bench_vvp, "hansamp_ctrl_tb", [CONTROLLER, MODEL, BENCH])
        compile_bench(reset_vvp, "reset_tb", [CONTROLLER, RESET_TEST])

        # reset test
        print("reset test", flush=True)
        reset_lines = []
        process, reader = start(["vvp", "-n", reset_vvp], "reset", reset_lines)
        finish(process, reader, "reset test")
        unknowns = parse_count(reset_lines, "reset_unknowns")

        # bench, whole or its two halves side by side
        parts = HALVES if args.split else ("all",)
        print(f"bench with {args.params}, seed {args.seed}, part {' and '.join(parts)}", flush=True)
        runs = []
        for part in parts:
            lines = []
            command = ["vvp", "-n", bench_vvp, f"+model_params={args.params}", f"+model_seed={args.seed}", f"+part={part}"]
            runs.append((part, lines) + start(command, f"part {part}", lines))
        for part, lines, process, reader in runs:
            finish(process, reader, f"bench part {part}")
        failures = 0
        for part, lines, process, reader in runs:
            failures += parse_count(lines, "failures")

        # check the sweep's coverage over both halves
        # The whole bench checks its own coverage and counts a gap among its failures.
        if args.split:
            stop_masks = [parse_mask(lines, "stop cells seen", 8) for _, lines, _, _ in runs]
            phase_masks = [parse_mask(lines, "trigger phases seen", 4) for _, lines, _, _ in runs]
            for line in coverage_misses(stop_masks, phase_masks):
                print(line)
                failures += 1
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"run time {time.monotonic() - began:.0f} s")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
