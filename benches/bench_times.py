import glob
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNS = os.path.join(ROOT, "build", "signoff", "malup", "spec")
RECORD = os.path.join(ROOT, "doc", "bench_times.md")
PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


def main(runs=RUNS, record=RECORD):
    rows = []
    for bench in sorted(os.listdir(runs)) if os.path.isdir(runs) else []:
        for folder in sorted(glob.glob(os.path.join(runs, bench, "*"))):
            with open(os.path.join(folder, "run.log")) as handle:
                found = PATTERN.findall(handle.read())
            if not found:
                raise RuntimeError(f"{folder}/run.log has no analysis time")
            rows.append((bench, os.path.basename(folder), float(found[-1])))
    if not rows:
        raise RuntimeError(f"no runs under {runs}: run `make test` first")
    lines = [
        "# Bench run times",
        "",
        "Made by `make bench-times` (benches/bench_times.py) from the ngspice analysis time in each run",
        "log of the last `signoff run signoff/malup.toml`, one thread a run.",
        "",
        "| Bench | Runs | CPU s at tt, nominal | Longest run (s) | Where | All runs (CPU min) |",
        "|---|---|---|---|---|---|",
    ]
    for bench in sorted({row[0] for row in rows}):
        mine = [row for row in rows if row[0] == bench]
        typical = [seconds for _, where, seconds in mine if where.startswith("tt_") and "sample" not in where]
        longest = max(mine, key=lambda row: row[2])
        lines.append(f"| {bench} | {len(mine)} | {', '.join(f'{s:.0f}' for s in typical)} | {longest[2]:.0f} | "
                     f"{longest[1]} | {sum(row[2] for row in mine) / 60:.0f} |")
    with open(record, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
