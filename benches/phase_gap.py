import concurrent.futures
import os
import re
import subprocess

import record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
GAPS_NS = [0, 25, 100, 250]
FIGURES = ["vout", "pin_nw", "efficiency_pct", "backflow_pc", "vout_drift_mv"]
RECORD = os.path.join(ROOT, "doc", "phase_gap.md")

START_FILE = f"""set num_threads=1
osdi {KIT}/osdi/psp103.osdi
osdi {KIT}/osdi/r3_cmc.osdi
"""

# The pump bench at tt with the real final inverters, fed from phase sources through the driver's resistance.
DECK = f"""* phase gap {{gap}} ns
.lib {KIT}/models/cornerMOSlv.lib mos_tt
.lib {KIT}/models/cornerRES.lib res_typ
.lib {KIT}/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=0.4
.include {ROOT}/cells/malup_core.spice
.include {ROOT}/benches/pump.sp
.param iload=200n fclk=230k gap={{gap}}n below=0
"""


def run(gap):
    folder = os.path.join(ROOT, "build", "phase_gap", f"gap_{gap}")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(START_FILE)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(DECK.format(gap=gap))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    missing = [name for name in FIGURES if name not in figures]
    if result.returncode != 0 or missing:
        raise RuntimeError(f"gap {gap} ns: ngspice exit {result.returncode}, missing {missing}; see {folder}/run.log")
    return gap, {name: float(figures[name]) for name in FIGURES}


def main():
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        rows = sorted(pool.map(run, GAPS_NS))
    lines = [
        "# Phase gap sweep",
        "",
        "Made by `make phase-gap` (benches/phase_gap.py) from the pump bench on the schematic core at tt,",
        "27 C, Vin 0.40 V behind 20 kohm, 200 nA, 230 kHz, with a dead time between the phases (both plates",
        "low) of the given length. The gates are driven through 25 kohm, the output resistance of malup_drv.",
        "Backflow is the reverse charge per clock period out of the pump into vout.",
        "",
        "| Gap (ns) | Vout (V) | Input power (nW) | Efficiency (%) | Backflow (pC per period) | Drift (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for gap, figures in rows:
        lines.append(f"| {gap} | {figures['vout']:.3f} | {figures['pin_nw']:.1f} | {figures['efficiency_pct']:.1f} | "
                     f"{figures['backflow_pc']:.3f} | {figures['vout_drift_mv']:.1f} |")
    record.write(RECORD, lines)


if __name__ == "__main__":
    record.main(main, RuntimeError, subprocess.TimeoutExpired)
