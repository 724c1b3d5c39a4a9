import glob
import os

import record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNS = os.path.join(ROOT, "build", "signoff", "malup", "spec")
RECORD = os.path.join(ROOT, "doc", "bench_times.md")


def seconds(folder):
    """Run time of one run: from its deck being written to its ngspice log's last line, or for a
    command bench (the model bench, whose command runs its ngspice runs one after another) from
    its command being written to its log's last line."""
    for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
        first, last = os.path.join(folder, start), os.path.join(folder, end)
        if os.path.isfile(first) or os.path.isfile(last):
            break
    if not (os.path.isfile(first) and os.path.isfile(last)):
        raise RuntimeError(f"{folder} has neither run.sp and run.log nor command.log.cmd and command.log")
    elapsed = os.path.getmtime(last) - os.path.getmtime(first)
    if elapsed <= 0:
        raise RuntimeError(f"{folder}: the log is not newer than the deck or command")
    return elapsed


def main(runs=RUNS, destination=RECORD):
    rows = []
    for bench in sorted(os.listdir(runs)) if os.path.isdir(runs) else []:
        for folder in sorted(glob.glob(os.path.join(runs, bench, "*"))):
            rows.append((bench, os.path.basename(folder), seconds(folder)))
    if not rows:
        raise RuntimeError(f"no runs under {runs}: run `make test` first")
    lines = [
        "# Bench run times",
        "",
        "Made by `make bench-times` (benches/bench_times.py) from the file times of each run of the last",
        "`signoff run signoff/malup.toml`: the time from its deck being written to the last line of its",
        "ngspice log, and for the model bench from its command being written to the last line of its",
        "log (its ngspice runs go one after another). Each run has one thread, and the whole run kept",
        "about seven of the eight cores busy, so these are close to the CPU seconds and no less.",
        "",
        "| Bench | Runs | Seconds at tt, nominal | Longest run (s) | Where | All runs (min) |",
        "|---|---|---|---|---|---|",
    ]
    for bench in sorted({row[0] for row in rows}):
        mine = [row for row in rows if row[0] == bench]
        typical = [time for _, where, time in mine if where.startswith("tt_") and "sample" not in where]
        longest = max(mine, key=lambda row: row[2])
        lines.append(f"| {bench} | {len(mine)} | {', '.join(f'{time:.0f}' for time in typical)} | {longest[2]:.0f} | "
                     f"{longest[1]} | {sum(row[2] for row in mine) / 60:.0f} |")
    record.write(destination, lines)


if __name__ == "__main__":
    record.main(main, OSError, RuntimeError)
