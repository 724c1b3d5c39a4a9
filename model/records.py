import glob
import os
import re
import shutil
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import record  # noqa: E402

MODEL = os.path.join(ROOT, "build", "model", "malup_run")
PARAMETERS = os.path.join(ROOT, "build", "model", "parameters")
RUNS = os.path.join(ROOT, "build", "signoff", "malup.sim.model", "spec", "model")
CORNERS = ["tt", "ss_cold", "ff_hot"]
SOURCES = [0.35, 0.40, 0.60]
LOADS = [0, 25e-9, 50e-9, 100e-9, 150e-9, 200e-9, 300e-9, 400e-9, 500e-9, 700e-9, 1e-6]
BENCH_CAPACITANCE = 100e-12
STORE = 100e-9


class RecordError(Exception):
    pass


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


# PARAMETERS
# The model bench fits the parameters at each corner; signoff sim runs it on every corner at once.

def parameters():
    shutil.rmtree(PARAMETERS, ignore_errors=True)
    os.makedirs(PARAMETERS)
    result = subprocess.run(["signoff", "sim", "signoff/malup.toml", "model", "--samples", "0", "-j", "3"],
                            cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(PARAMETERS, "signoff_sim.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    missing = []
    for corner in CORNERS:
        folders = glob.glob(os.path.join(RUNS, f"{corner}_*"))
        found = [folder for folder in folders if os.path.isfile(os.path.join(folder, "model_parameters.txt"))]
        if len(found) != 1:
            missing.append(corner)
            continue
        shutil.copy(os.path.join(found[0], "model_parameters.txt"), os.path.join(PARAMETERS, f"{corner}.txt"))
        shutil.copy(os.path.join(found[0], "command.log"), os.path.join(PARAMETERS, f"{corner}.figures"))
    if result.returncode != 0 or missing:
        raise RecordError(f"the model bench gave no parameters at {missing or 'some corner'}; "
                          f"see {PARAMETERS}/signoff_sim.log")


def corner_parameters(corner):
    path = os.path.join(PARAMETERS, f"{corner}.txt")
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no parameters; run make build/model/parameters.stamp")
    arguments = open(path).read().split()
    if not arguments or not all(re.fullmatch(r"\+\w+=[-+0-9.eE]+", argument) for argument in arguments):
        raise RecordError(f"{path}: not a list of +name=value")
    return arguments


def run_model(corner, *conditions):
    if not os.access(MODEL, os.X_OK):
        raise RecordError(f"{MODEL}: the model is not built; run make model")
    result = subprocess.run([MODEL] + corner_parameters(corner) + list(conditions), capture_output=True, text=True,
                            timeout=600)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    if result.returncode != 0:
        message = re.search(r"^error: (.*)$", result.stdout, re.M)
        return None, message.group(1) if message else f"exit {result.returncode}"
    return figures, None


def read_trace(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: the model wrote no trace")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 3 or len(data) < 2:
        raise RecordError(f"{path}: not a trace of time, vout and pin")
    return data


# CHARGE TIME

def charge_time():
    traces = os.path.join(ROOT, "build", "model", "traces")
    os.makedirs(traces, exist_ok=True)
    rows, curves = [], {}
    for corner in CORNERS:
        for source in SOURCES:
            trace = os.path.join(traces, f"charge_{corner}_{source:.2f}.txt")
            figures, failure = run_model(corner, f"+vsource={source}", "+iload=0", f"+cstore={STORE + BENCH_CAPACITANCE}",
                                         "+vout_start=0", "+mode=charge", f"+trace={trace}")
            if failure:
                rows.append(f"| {corner} | {source:.2f} | failed: {failure} | | | |")
                continue
            curves[(corner, source)] = read_trace(trace)
            first = f"{figures['t_1v0_ms']:.1f}" if figures["reached_1v0"] else "not reached"
            second = f"{figures['t_1v2_ms']:.1f}" if figures["reached_1v2"] else "not reached"
            end = "" if figures["reached_1v2"] else f"{figures['vout_end']:.3f} V after {figures['model_time_ms']:.0f} ms"
            rows.append(f"| {corner} | {source:.2f} | {first} | {second} | {figures['stopped_ms']:.1f} | {end} |")

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for (corner, source), data in sorted(curves.items()):
        axes.plot(1e3 * data[:, 0], data[:, 1], label=f"{corner}, {source:.2f} V",
                  color={"tt": "C0", "ss_cold": "C1", "ff_hot": "C3"}[corner],
                  linestyle={0.35: ":", 0.40: "-", 0.60: "--"}[source])
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("vout (V)")
    axes.set_title("100 nF store from 0 V, unloaded (model)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "charge_time.png"))

    record.write(os.path.join(ROOT, "doc", "charge_time.md"), [
        "# Charge time of a 100 nF store",
        "",
        f"Generated by `make charge-time` (model/records.py) on commit {commit()} from the real-number model",
        "(model/malup.sv) with the parameters that the model bench fitted at each corner from the schematic",
        "blocks and the extracted core. Source: model. The store and the bench's 100 pF start at 0 V",
        "with no load, and the source is the open-circuit harvester voltage behind 20 kohm. The model stops",
        "the clock below the lowest pin that the model bench characterised (0.25 to 0.30 V), so while the",
        "store is low and its current pulls the pin down the clock runs in bursts at that pin. Stopped is",
        "the time spent so, outside the model's range, and where it is large the time is a bound of a",
        "macro that would run at a lower pin.",
        "",
        "| Corner | Vin (V) | To 1.0 V (ms) | To 1.2 V (ms) | Stopped (ms) | Not reached |",
        "|---|---|---|---|---|---|",
        *rows,
        "",
        "![vout against time](charge_time.png)",
    ])


# LOAD CURVE

def load_curve():
    rows, curves = [], {}
    for corner in CORNERS:
        for source in SOURCES:
            for load in LOADS:
                figures, failure = run_model(corner, f"+vsource={source}", f"+iload={load}",
                                             f"+cstore={BENCH_CAPACITANCE}", "+vout_start=0", "+mode=settle")
                if failure:
                    rows.append(f"| {corner} | {source:.2f} | {1e9 * load:.0f} | failed: {failure} | | | | | |")
                    continue
                curves.setdefault((corner, source), []).append((load, figures["vout"], figures["efficiency_pct"]))
                rows.append(f"| {corner} | {source:.2f} | {1e9 * load:.0f} | {figures['vout']:.3f} | "
                            f"{figures['efficiency_pct']:.1f} | {figures['pin_nw']:.0f} | {figures['held_pct']:.0f} | "
                            f"{figures['stopped_pct']:.0f} | {figures['vout_drift_mv']:+.3f} |")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), dpi=100, sharex=True)
    for (corner, source), points in sorted(curves.items()):
        load, vout, efficiency = (np.array(column) for column in zip(*points))
        style = dict(color={"tt": "C0", "ss_cold": "C1", "ff_hot": "C3"}[corner],
                     linestyle={0.35: ":", 0.40: "-", 0.60: "--"}[source], marker=".")
        top.plot(1e9 * load, vout, label=f"{corner}, {source:.2f} V", **style)
        bottom.plot(1e9 * load, efficiency, **style)
    top.axhline(1.2, color="grey", linewidth=0.8)
    top.set_ylabel("vout (V)")
    top.set_title("Vout and efficiency against load (model)")
    top.legend(fontsize=7, ncol=3)
    bottom.set_ylabel("efficiency (%)")
    bottom.set_xlabel("load (nA)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "load_curve.png"))

    record.write(os.path.join(ROOT, "doc", "load_curve.md"), [
        "# Vout and efficiency against load",
        "",
        f"Generated by `make load-curve` (model/records.py) on commit {commit()} from the real-number model",
        "(model/malup.sv) with the parameters that the model bench fitted at each corner from the schematic",
        "blocks and the extracted core. Source: model. Vout carries the bench's 100 pF and the load, the",
        "source is the open-circuit harvester voltage behind 20 kohm, and each point is read once the",
        "window averages of vout have stopped moving (drift is the change between the last two windows of",
        "at least 5 ms, each ending where the output limit next holds). Held is the share of time with the",
        "drive held by the output limit, the skip mode; efficiency is the load's power over the pin's.",
        "Stopped is the share of time with the pin below the lowest pin that the model bench characterised",
        "(0.25 to 0.30 V), where the model stops the clock: such a point lies outside the model's range,",
        "and its vout is no prediction of the macro's.",
        "",
        "The model is compared with the transistors only at Vin 0.40 V and 200 nA (model_agreement). On",
        "transistors at tt and 0.40 V a 1 uA load collapses vout, so above 200 nA these curves overstate",
        "the pump, and the macro is rated for 0 to 200 nA.",
        "",
        "| Corner | Vin (V) | Load (nA) | Vout (V) | Efficiency (%) | Pin power (nW) | Held (%) | Stopped (%) | Drift (mV) |",
        "|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        "![vout and efficiency against load](load_curve.png)",
    ])


if __name__ == "__main__":
    actions = {"parameters": parameters, "charge-time": charge_time, "load-curve": load_curve}
    if len(sys.argv) != 2 or sys.argv[1] not in actions:
        print(f"usage: python model/records.py {'|'.join(actions)}", file=sys.stderr)
        sys.exit(2)
    try:
        actions[sys.argv[1]]()
    except (RecordError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
