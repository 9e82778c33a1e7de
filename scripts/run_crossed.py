"""Crossed-corner runs, one signoff sim per crossing."""

import argparse
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# minutes per crossing, all benches on one thread, until a run has been timed
DEFAULT_MINUTES = 13


def run(config, crossing, benches, out):
    """One crossing: every bench in its own run folder."""
    folder = out / crossing
    log = out / "logs" / f"{crossing}.log"
    command = ["signoff", "sim", str(config), *benches, "--corner", crossing, "-j", "1", "--out", str(folder)]
    print(f"crossed: start {crossing}", flush=True)
    start = time.monotonic()
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        code = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - start
    (out / "logs" / f"{crossing}.seconds").write_text(f"{seconds:.0f}\n")
    print(f"crossed: done {crossing} in {seconds / 60:.1f} min, exit {code}", flush=True)
    return crossing, code, seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="corners/crossed.toml")
    parser.add_argument("--out", default="build/corners")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", default="", help="crossings to rerun, with commas between them")
    args = parser.parse_args()

    with open(args.config, "rb") as handle:
        config = tomllib.load(handle)
    crossings = [corner["name"] for corner in config["corner"]]
    if args.only:
        chosen = args.only.split(",")
        unknown = [name for name in chosen if name not in crossings]
        if unknown:
            print(f"crossed: no crossing {', '.join(unknown)} in {args.config}", file=sys.stderr)
            return 1
        crossings = chosen
    benches = [bench["name"] for bench in config["bench"]]
    out = Path(args.out)
    (out / "logs").mkdir(parents=True, exist_ok=True)

    # estimate from the last timed runs
    timed = []
    for crossing in crossings:
        record = out / "logs" / f"{crossing}.seconds"
        timed.append(float(record.read_text()) / 60 if record.exists() else DEFAULT_MINUTES)
    minutes = sum(timed) / max(1, min(args.jobs, len(crossings)))
    print(f"crossed: {len(crossings)} crossings x {len(benches)} benches ({', '.join(benches)}),"
          f" {args.jobs} at a time, about {minutes:.0f} min", flush=True)

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda crossing: run(args.config, crossing, benches, out), crossings))
    print(f"crossed: all crossings in {(time.monotonic() - start) / 60:.1f} min", flush=True)

    # a crossing whose signoff sim failed is reported, and the table shows its gaps
    failed = [crossing for crossing, code, _ in results if code != 0]
    if failed:
        print(f"crossed: signoff sim exited non-zero at {', '.join(failed)}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
