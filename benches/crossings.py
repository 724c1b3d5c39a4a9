import os
import subprocess
import sys

import record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "crossings")
RECORD = os.path.join(ROOT, "doc", "crossings.md")
CORES = os.environ.get("CROSSING_CORES", "2")

# name, what it shows, configuration, bench, further arguments of signoff sim
RUNS = [
    ("oscillator_crossings", "ref, oscillator and drive at ss_hot, Vin 0.35 and 0.60 V",
     "benches/crossings.toml", "oscillator",
     ["--corner", "ss_hot", "--samples", "0", "--at", "vdd=0.35,0.6"]),
    ("oscillator_ff_cold", "ref, oscillator and drive at ff_cold, Vin 0.60 V",
     "benches/crossings.toml", "oscillator",
     ["--corner", "ff_cold", "--samples", "0", "--at", "vdd=0.6"]),
    ("oscillator_ff_cold_035", "ref, oscillator and drive at ff_cold, Vin 0.35 V, vout from 1.25 V",
     "benches/crossings.toml", "oscillator",
     ["--corner", "ff_cold", "--samples", "0", "--at", "vdd=0.35", "--at", "vtop=1.25"]),
    ("pump_crossings", "extracted core at the crossing corners, Vin 0.35 and 0.60 V",
     "benches/crossings_core.toml", "pump",
     ["--corner", "ss_hot,ff_cold", "--samples", "0", "--at", "vdd=0.35,0.6"]),
    ("limit_crossings", "output limit at the crossing corners, Vin 0.35 and 0.60 V",
     "benches/crossings.toml", "limit",
     ["--corner", "ss_hot,ff_cold", "--samples", "0", "--at", "vdd=0.35,0.6", "--at", "bottom=1.2",
      "--at", "top=2.6", "--at", "near=1.3", "--at", "far=2.45"]),
    ("unloaded_crossing", "highest vout unloaded at ss_hot, Vin 0.60 V, 400 us from 1.70 V",
     "benches/crossings.toml", "convert",
     ["--corner", "ss_hot", "--samples", "0", "--at", "vdd=0.6", "--at", "iload=0", "--at", "runtime=4e-4",
      "--at", "temp=70"]),
    ("mismatch_slow", "ten mismatch samples at ss_cold, Vin 0.60 V, unloaded",
     "signoff/malup.toml", "oscillator",
     ["--corner", "ss_cold", "--samples", "10", "--at", "vdd=0.6", "--at", "iload=0"]),
    ("mismatch_fast", "ten mismatch samples at ff_hot, Vin 0.40 V, 200 nA",
     "signoff/malup.toml", "oscillator",
     ["--corner", "ff_hot", "--samples", "10", "--at", "vdd=0.4", "--at", "iload=2e-7"]),
    ("ramp_10ms", "start-up at tt with a 10 ms Vin ramp to 0.40 V, 100 nA",
     "signoff/malup.toml", "startup",
     ["--corner", "tt", "--samples", "0", "--at", "vdd=0.4", "--at", "iload=1e-7", "--at", "temp=27",
      "--at", "edge=10e-3", "--at", "runtime=12e-3"]),
]


def table(folder):
    """The specification table that signoff sim left, or None."""
    path = os.path.join(folder, "spec", "table.md")
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        return [line.rstrip("\n") for line in handle if line.strip()]


def run(name, config, bench, arguments, reuse=False):
    folder = os.path.join(OUT, name)
    command = ["signoff", "sim", "-j", CORES, "--out", folder, config, bench] + arguments
    shown = " ".join(command[:2] + command[6:])
    earlier = table(folder) if reuse else None
    if earlier is not None:
        return shown, None, earlier
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return shown, result, table(folder)


def sections(path):
    """The record's tables by heading, so that a partial rerun keeps the others."""
    kept, heading = {}, None
    if os.path.isfile(path):
        with open(path) as handle:
            for line in handle:
                line = line.rstrip("\n")
                if line.startswith("## "):
                    heading = line
                    kept[heading] = []
                elif heading:
                    kept[heading].append(line)
    return kept


def main(selected=None, reuse=False):
    earlier = sections(RECORD) if selected else {}
    lines = [
        "# Crossings",
        "",
        "Made by `make crossings` (benches/crossings.py), outside CI, with the drawn core extracted and",
        "the other blocks on their schematics. Each block's",
        "shortest bench runs at the corners that the specification's ranges allow beyond the sign-off's",
        "three: ss at 70 C with the passives at bcs (ss_hot) and ff at 0 C with the passives at wcs",
        "(ff_cold), at Vin 0.35 and 0.60 V, and so does the output limit's bench, whose crossing rows",
        "limit_upper_crossing and vout_max_unloaded_crossing are in benches/crossings.toml. The unloaded",
        "macro at ss_hot, 0.60 V runs 400 us from 1.70 V so that vout reaches the threshold, and its table",
        "judges that one run by every convert row. The mismatch runs at the two ends of the frequency",
        "band and a start-up on a 10 ms Vin ramp follow. At 0.35 V the oscillator bench starts vout at",
        "1.69 V, above the limit's threshold at ff_cold, so that run starts it at 1.25 V, where the pump",
        "charges vout harder than at the sign-off start. Each table is the one that `signoff sim` printed.",
        "The ramp's times count from the start of the 10 ms ramp, so only its monotonic rows apply.",
        "A run named on the command line is made again and the other tables are kept from the last",
        "record; with --reuse a run whose folder already holds a table is read, not run.",
    ]
    failed = []
    for name, about, config, bench, arguments in RUNS:
        heading = f"## {about}"
        if selected and name not in selected:
            if heading in earlier:
                lines += ["", heading] + earlier[heading]
                while lines[-1] == "":
                    lines.pop()
            continue
        command, result, rows = run(name, config, bench, arguments, reuse)
        lines += ["", heading, "", f"`{command}`", ""]
        if result is None:
            lines += [f"Read from the earlier run in build/crossings/{name}.", ""]
        if rows is None:
            failed.append(name)
            tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
            lines.append(f"The run failed with exit status {result.returncode} and gave no figures: "
                         + " ".join(tail))
        else:
            lines += rows
    record.write(RECORD, lines)
    if failed:
        raise RuntimeError(f"no figures from {', '.join(failed)}")


if __name__ == "__main__":
    names = [argument for argument in sys.argv[1:] if argument != "--reuse"]
    record.main(lambda: main(names, "--reuse" in sys.argv[1:]), OSError, RuntimeError)
