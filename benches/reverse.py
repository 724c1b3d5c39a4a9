import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

import record
import well_bias
from waveform import WaveformError, average, crossings, read_wrdata, require_length

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech")
MODELS = os.path.join(KIT, "ngspice", "models")
OUT = os.path.join(ROOT, "build", "reverse")
RECORD = os.path.join(ROOT, "doc", "reverse_mode.md")
DECK = os.path.join(ROOT, "benches", "reverse.sp")
CONFIG = os.path.join(ROOT, "signoff", "malup.toml")
LIMITS = os.path.join(ROOT, "signoff", "malup.limits.toml")
JOINED = os.path.join(ROOT, "build", "extracted", "malup_core_joined.spice")
LEAVES = ["malup_ref", "malup_osc", "malup_lim", "malup_drv"]

CORES = int(os.environ.get("REVERSE_CORES", "3"))
# Every case first runs SHORT, then LENGTH again from the start, and a case whose clock still runs
# after SHORT goes on to RUNNING, which is LENGTH unless set: a running clock costs about
# 13 CPU-minutes a millisecond at ff_hot, so such a case takes over two CPU-hours for 10 ms.
SHORT = float(os.environ.get("REVERSE_SHORT", "1e-3"))
LENGTH = float(os.environ.get("REVERSE_LENGTH", "10e-3"))
RUNNING = float(os.environ.get("REVERSE_RUNNING", str(LENGTH)))
QUIET = 0.25e-3         # s without a clock or plate edge at the end of a run that counts as stopped

STORE = 100e-9          # F
SOURCE = 20e3           # ohm
OPEN = 1e12             # ohm
WINDOW = 1e-3           # s, the last stretch of a run
STEP = 2e-6             # s, the source's step as in the deck

# Upper threshold of the output limit at Vin 0.40 V (limit bench, one-off signoff sim runs at tt
# and ff_hot, schematic limit and reference), the level a store reaches unloaded. These are the
# thresholds of the limit with single 400 um stack diodes, the circuit of the record in doc/;
# the segmented stack sits 4.7 and 12.8 mV lower.
UPPER = {"tt": 1.766, "ff_hot": 1.885}
FLOOR = 1.2
CORNERS = ["tt", "ff_hot"]
# committed wells on the extracted core, the same on the schematic core, and the well selectors
WELLS = ["committed", "schematic", "selector"]
# every well form runs the whole length
LONG_WELLS = ("committed", "schematic", "selector")
WELL_NAMES = {"committed": "committed, extracted", "schematic": "committed, schematic", "selector": "selectors, schematic"}
SOURCES = ["zero", "open"]

START_FILE = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {kit}/ngspice/osdi/mosvar.osdi
osdi {kit}/ngspice/osdi/psp103.osdi
osdi {kit}/ngspice/osdi/psp103_nqs.osdi
osdi {kit}/ngspice/osdi/r3_cmc.osdi
setcs sourcepath = ( $sourcepath '{root}' )
"""

FLOWS = ["i_limit", "i_switch4", "i_well4", "i_stage1", "i_plates", "i_substrate"]
VECTORS = ["src", "vin", "vout", "clk", "full", "p1", "p2", "hold_run"] + FLOWS


def cases():
    return [(well, corner, level, source) for corner in CORNERS for well in WELLS
            for level in ("upper", "floor") for source in SOURCES]


def name(case):
    well, corner, level, source = case
    return f"{well}_{corner}_{level}_{source}"


def folder(case, length):
    return os.path.join(OUT, f"{name(case)}_{length * 1e3:g}ms")


def store_level(case):
    return UPPER[case[1]] if case[2] == "upper" else FLOOR


# DECK

def header(corner):
    settings = tomllib.load(open(LIMITS, "rb"))
    found = [entry for entry in settings["corner"] if entry["name"] == corner]
    if len(found) != 1:
        raise RuntimeError(f"no corner {corner} in {LIMITS}")
    entry = found[0]
    options = tomllib.load(open(CONFIG, "rb"))["spice"]["options"]
    process = entry["process"]
    return "\n".join([
        f"* reverse mode at {corner}, {process}, {entry['temp']} C",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{entry.get('res', 'typ')}",
        f".lib {MODELS}/cornerCAP.lib cap_{entry.get('cap', 'typ')}",
        f".lib {MODELS}/cornerHBT.lib hbt_{entry.get('hbt', 'typ')}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".option seed=1 {options}",
        f".temp {entry['temp']}",
        ".param vdd=0.4",
        "",
    ])


def core(well):
    """The committed core as extracted and joined, or the schematic core as committed or with well
    selectors."""
    if well == "committed":
        if not os.path.isfile(JOINED):
            raise RuntimeError(f"{JOINED} is missing: run make joined")
        return open(JOINED).read()
    return well_bias.core("conventional" if well == "schematic" else "selector")


def devices(text):
    """Name, kind and drain, gate, source and bulk nets of every MOS of a core netlist."""
    found = []
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if len(fields) >= 6 and fields[0][0] in "xX" and re.fullmatch(r"sg13_lv_[np]mos", fields[5]):
            found.append((fields[0].lower(), fields[5][-4:], fields[1:5]))
    if not found:
        raise RuntimeError("no MOS in the core netlist")
    return found


def metered(text):
    """The core with a zero-volt meter in each branch that a flow needs, and the flows as sums of
    meter currents, each positive in the direction named: out of vout into the stage-4 switches
    and their wells, into vin from stage 1, from vin into the final inverters, and out of the
    core's NMOS bulks into the substrate. A meter's current flows from its net into the device."""
    devices(text)
    terms = {flow: [] for flow in FLOWS if flow != "i_limit"}
    meters, lines = [], []
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if not (len(fields) >= 6 and fields[0][0] in "xX" and re.fullmatch(r"sg13_lv_[np]mos", fields[5])):
            if line.strip().lower().startswith(".ends"):
                lines += meters
            lines.append(line)
            continue
        device, kind, nets = fields[0].lower(), fields[5][-4:], dict(zip("dgsb", fields[1:5]))
        plates = bool({"p1", "p2"} & {nets["d"], nets["s"]})
        reservoir = nets["d"] == nets["s"] == "vss"
        for term in "dsb":
            net = nets[term]
            flow, sign = None, "+"
            if net == "vout":
                flow = "i_switch4" if term != "b" else "i_well4"
            elif net == "vin" and plates:
                flow = "i_plates"
            elif net == "vin" and term != "b" and not reservoir:
                flow, sign = "i_stage1", "-"
            elif net == "vss" and term == "b" and kind == "nmos":
                flow, sign = "i_substrate", "-"
            if flow is None:
                continue
            meter = f"vm{term}_{device}"
            nets[term] = f"meter_{term}_{device}"
            meters.append(f"{meter} {net} {nets[term]} 0")
            terms[flow].append(f"{sign}i(v.xdut.xcore.{meter})")
        lines.append(" ".join([fields[0]] + [nets[term] for term in "dgsb"] + fields[5:]))
    empty = [flow for flow, parts in terms.items() if not parts]
    if empty:
        raise RuntimeError(f"no devices for {', '.join(empty)}")
    flows = {flow: " ".join(parts).lstrip("+") for flow, parts in terms.items()}
    flows["i_limit"] = "i(v.xdut.xlim.vmlimit)"
    return "\n".join(lines) + "\n", flows


def metered_limit(text):
    """The limit with one meter between vout and every device terminal on it."""
    lines, found = [], 0
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if len(fields) >= 6 and fields[0][0] in "xX" and "vout" in fields[1:5]:
            line = " ".join([fields[0]] + ["limit_vout" if net == "vout" else net for net in fields[1:5]] + fields[5:])
            found += 1
        elif line.strip().lower().startswith(".ends"):
            lines.append("vmlimit vout limit_vout 0")
        lines.append(line)
    if not found:
        raise RuntimeError("no limit device on vout")
    return "\n".join(lines) + "\n"


def deck(case, length, tripped=False):
    well, corner, level, source = case
    text, flows = metered(core(well))
    body = open(DECK).read().split("\n", 1)[1]
    settings = {"store": f"{store_level(case):g}", "open": "1" if source == "open" else "0", "length": f"{length:g}"}
    for key, value in settings.items():
        body, count = re.subn(rf"^(\.param .*\b{key}=)\S+", rf"\g<1>{value}", body, count=1, flags=re.M)
        if count != 1:
            raise RuntimeError(f"{DECK}: no parameter {key}")
    saved = sorted({part.lstrip("+-") for expression in flows.values() for part in expression.split()})
    saves = "\n".join(f".save {vector}" for vector in saved)
    lets = "\n".join(f"let {flow} = {expression}" for flow, expression in flows.items())
    lets += ("\nlet clk = v(xdut.clk)\nlet full = v(xdut.full)\nlet p1 = v(xdut.p1)\nlet p2 = v(xdut.p2)"
             "\nlet hold_run = v(xdut.xdrv.run)\nlet src = v(src)")
    replacements = [("* BRANCH CURRENTS\n", f"* BRANCH CURRENTS\n{saves}\n"),
                    ("* FLOWS\n", f"* FLOWS\n{lets}\n"),
                    ("* WRITE\n", f"* WRITE\nwrdata reverse.dat {' '.join(VECTORS)}\n")]
    for old, new in replacements:
        if old not in body:
            raise RuntimeError(f"{DECK}: no line {old.strip()!r}")
        body = body.replace(old, new, 1)
    if tripped:
        # the limit's first stage starts tripped, as the operating point of the other forms finds it
        body = body.replace("\n.save ", "\n.ic v(xdut.xlim.fullb)=0\n.save ", 1)
    if well == "selector":
        # each well starts on the higher of its stage output and the next stage's opposite node
        body = body.replace("\n.save ", "\n.ic v(xdut.xcore.wa1)={vpin + 2 * vstep} v(xdut.xcore.wa2)={vpin + 3 * vstep}"
                            " v(xdut.xcore.wa3)={vpin + 4 * vstep}\n+ v(xdut.xcore.wb1)={vpin + vstep}"
                            " v(xdut.xcore.wb2)={vpin + 2 * vstep} v(xdut.xcore.wb3)={vpin + 3 * vstep}\n.save ", 1)
    cells = ["* The cells of bench reverse"]
    for cell in LEAVES:
        leaf = open(os.path.join(ROOT, "cells", f"{cell}.spice")).read()
        cells += [f"* {cell}", metered_limit(leaf) if cell == "malup_lim" else leaf]
    cells += ["* malup_core", text]
    return header(corner) + ".include cells.spice\n" + body, "\n".join(cells) + "\n"


# RUNS

def simulate(job):
    """Runs a case. At the upper threshold the limit sits at its trip point, and the operating point
    can fail there, where ngspice's transient fallback drops the starting voltages. Such a case
    first runs for its first 2 us alone, and if the operating point failed, the run holds the
    limit's first stage tripped during the operating point."""
    case, length = job
    run = folder(case, length)
    os.makedirs(run, exist_ok=True)
    for stale in ("reverse.dat", "run.log", "cpu_s", "tripped"):
        if os.path.exists(os.path.join(run, stale)):
            os.remove(os.path.join(run, stale))
    cpu, tripped = 0.0, False
    for probe in ([True, False] if case[2] == "upper" else [False]):
        text, cells = deck(case, STEP if probe else length, tripped)
        with open(os.path.join(run, "run.sp"), "w") as handle:
            handle.write(text)
        with open(os.path.join(run, "cells.spice"), "w") as handle:
            handle.write(cells)
        with open(os.path.join(run, ".spiceinit"), "w") as handle:
            handle.write(START_FILE.format(kit=KIT, root=ROOT))
        with open(os.path.join(run, "run.log"), "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        cpu += usage.ru_utime + usage.ru_stime
        if probe and "Transient op started" in open(os.path.join(run, "run.log")).read():
            tripped = True
            open(os.path.join(run, "tripped"), "w").close()
    with open(os.path.join(run, "cpu_s"), "w") as handle:
        handle.write(f"{cpu:.1f}\n")
    code = os.waitstatus_to_exitcode(status)
    print(f"{os.path.basename(run)}: ngspice exit {code}, {cpu / 60:.1f} CPU-min", flush=True)
    return code


def result(case, length):
    """Figures of a case's run of the given length, with its CPU time, or the reason there are none."""
    run = folder(case, length)
    try:
        figures = measure(run, length, OPEN if case[3] == "open" else SOURCE, store_level(case))
        figures["cpu_min"] = float(open(os.path.join(run, "cpu_s")).read()) / 60
        figures["tripped"] = float(os.path.isfile(os.path.join(run, "tripped")))
    except (WaveformError, OSError, ValueError) as error:
        return None, f"{os.path.basename(run)}: {error}"
    return figures, None


def stopped(figures):
    end = figures["run_ms"]
    return all(figures[f"{signal}_last_edge_ms"] < end - QUIET * 1e3 for signal in ("clk", "p1"))


# MEASUREMENT

def edges(time, value, pin):
    """Rising crossings of half the pin, counted while the pin is above 20 mV."""
    ratio = np.where(pin > 20e-3, value / np.maximum(pin, 1e-3), 0.0)
    return crossings(time, ratio, 0.5, 1, band=0.2)


def measure(directory, length, source=SOURCE, store=None):
    """Store current, clock activity and branch currents of one run, over the whole run and its
    last millisecond."""
    wave = read_wrdata(os.path.join(directory, "reverse.dat"), VECTORS[:])
    time = wave["time"]
    end = float(time[-1])
    require_length(time, length)
    # ngspice's transient operating point, its fallback when the operating point fails, drops the
    # starting voltages
    if store is not None and abs(wave["vout"][0] - store) > 1e-3:
        raise WaveformError(f"vout starts at {wave['vout'][0]:.3f} V, not at the store's {store:.3f} V")

    pin, vout = wave["vin"], wave["vout"]
    windows = {"whole": (0.0, end), "last": (max(0.0, end - WINDOW), end)}
    figures = {"run_ms": end * 1e3, "timepoints": float(len(time)),
               "vout_start": float(vout[0]), "vout_end": float(vout[-1]),
               "vout_drop_mv": 1e3 * float(vout[0] - vout[-1]),
               "vin_end": float(pin[-1]), "vin_last": average(time, pin, *windows["last"])}
    pin_out = (pin - wave["src"]) / source
    for window, (left, right) in windows.items():
        drop = float(np.interp(left, time, vout) - np.interp(right, time, vout))
        figures[f"istore_{window}_na"] = 1e9 * STORE * drop / (right - left)
        figures[f"ipin_{window}_na"] = 1e9 * average(time, pin_out, left, right)
        for flow in FLOWS:
            figures[f"{flow}_{window}_na"] = 1e9 * average(time, wave[flow], left, right)

    # CLOCK AND PLATES
    for signal in ("clk", "p1"):
        rising = edges(time, wave[signal], pin)
        last = rising[rising >= windows["last"][0]]
        figures[f"{signal}_periods"] = float(max(len(rising) - 1, 0))
        figures[f"{signal}_last_periods"] = float(max(len(last) - 1, 0))
        figures[f"{signal}_last_khz"] = (len(last) - 1) / (last[-1] - last[0]) / 1e3 if len(last) >= 3 else 0.0
        figures[f"{signal}_last_edge_ms"] = 1e3 * float(rising[-1]) if len(rising) else 0.0
    held = np.where(pin > 20e-3, wave["full"] > 0.5 * pin, False)
    figures["full_pct"] = 100 * average(time, held.astype(float), 0.0, end)

    # A failed operating point goes on as a transient one, which can leave a latch undecided.
    log = os.path.join(directory, "run.log")
    figures["transient_op"] = float(os.path.isfile(log) and "Transient op started" in open(log).read())
    return figures


# RECORD

def commit():
    """The last commit of the circuit, cells and drawn core, with a note if they have changed since."""
    paths = ["cells", "layout"]
    found = subprocess.run(["git", "log", "-1", "--format=%h", "--", *paths], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=ROOT, capture_output=True, text=True)
    return found.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def describe(case):
    well, corner, level, source = case
    return f"| {corner} | {WELL_NAMES[well]} | {store_level(case):.3f} | {'0 V' if source == 'zero' else 'open'}"


def main(arguments):
    # --record writes the record from the runs there are; --short runs no case beyond SHORT
    options = {argument for argument in arguments if argument.startswith("--")}
    selected = [argument for argument in arguments if not argument.startswith("--")]
    chosen = [] if "--record" in options else [case for case in cases() if not selected or name(case) in selected]
    failed = []

    def longer(case):
        """The length a case runs after its short run, or None."""
        figures, _ = result(case, SHORT)
        if figures is None or "--short" in options or case[0] not in LONG_WELLS:
            return None
        length = LENGTH if stopped(figures) else RUNNING
        return length if length > SHORT else None

    with concurrent.futures.ThreadPoolExecutor(max_workers=CORES) as pool:
        # a run that gives figures is kept, and a long run follows its short run in the queue
        jobs = [(case, SHORT) for case in chosen if result(case, SHORT)[0] is None]
        lengths = {case: longer(case) for case in chosen if (case, SHORT) not in jobs}
        jobs += [(case, length) for case, length in lengths.items() if length and result(case, length)[0] is None]
        running = {pool.submit(simulate, job): job for job in jobs}
        while running:
            done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                case, length = running.pop(future)
                if future.result():
                    failed.append(f"{os.path.basename(folder(case, length))}: ngspice exit {future.result()}")
                elif length == SHORT and (length := longer(case)):
                    job = (case, length)
                    running[pool.submit(simulate, job)] = job

    # Each case is read from its longest run that gives figures, now or from an earlier call.
    rows, missing = {}, []
    for case in cases():
        errors = []
        for length in sorted({SHORT, LENGTH, RUNNING}, reverse=True):
            figures, error = result(case, length)
            if figures is not None:
                rows[case] = figures
                break
            errors.append(error)
        else:
            missing += errors
    write_record(rows, missing)
    if failed or missing:
        raise RuntimeError("; ".join(failed + missing))


def total_cpu():
    """CPU minutes of every run folder there is, short and long."""
    total = 0.0
    for run in sorted(os.listdir(OUT)) if os.path.isdir(OUT) else []:
        path = os.path.join(OUT, run, "cpu_s")
        if os.path.isfile(path):
            total += float(open(path).read()) / 60
    return total


def summary(rows):
    lines = []
    for corner in CORNERS:
        found = [(row["istore_last_na"], case) for case, row in rows.items() if case[1] == corner]
        if found:
            worst, case = max(found)
            lines.append(f"At {corner} the store loses at most {worst:.2f} nA over the last millisecond of a run "
                         f"({WELL_NAMES[case[0]]}, {store_level(case):.3f} V, source {'at 0 V' if case[3] == 'zero' else 'open'}).")
    running = [name(case) for case, row in rows.items() if not stopped(row)]
    if running:
        lines.append(f"The clock or the plates still ran at the end of {', '.join(running)}.")
    elif rows:
        latest = max(max(row["clk_last_edge_ms"], row["p1_last_edge_ms"]) for row in rows.values())
        lines.append(f"In every run the clock and the plates stopped, the last edge at {latest:.2f} ms.")
    return " ".join(lines)


def measured(rows):
    return [(case, rows[case]) for case in cases() if case in rows]


def write_record(rows, missing):
    lines = [
        "# Reverse mode",
        "",
        "Generated by `python benches/reverse.py` (make reverse) from one-off runs of benches/reverse.sp on",
        f"the circuit of commit {commit()}. Do not edit this file by hand.",
        "",
        "A 100 nF store on vout starts at the output limit's upper threshold at Vin 0.40 V (1.766 V at tt,",
        "1.885 V at ff_hot, limit bench) or at 1.2 V, from the settled-start equations with the four",
        "steps shared equally and the pump released. At 2 us the source behind 20 kohm steps from",
        "0.40 V to 0 V, or the pin is open (the source behind 1 Tohm from the start, the pin on the",
        "reservoir and its own capacitance). The committed wells run on the extracted core as the",
        "sign-off runs it (Magic's netlist with joined fingers) and, for a like comparison, on the",
        "schematic core. The selector form is the schematic core with the well selectors of the pump",
        "well bias record, made as its script makes it. The leaf blocks are their schematics in every",
        "form. Options and the 50 ns maximum step are the sign-off configuration's and the macro",
        "benches'.",
        "",
        f"Every case first runs {SHORT * 1e3:g} ms. A case whose clock and plates have stopped by then runs again",
        f"for {LENGTH * 1e3:g} ms, and a case whose clock still runs for {RUNNING * 1e3:g} ms (a running clock costs about",
        "13 CPU-minutes a millisecond at ff_hot). Every well form runs the same lengths" +
        ("" if set(LONG_WELLS) == set(WELLS) else
         f", except {', '.join(WELL_NAMES[well] for well in WELLS if well not in LONG_WELLS)}, which runs {SHORT * 1e3:g} ms only") +
        f". The run column gives the length that was run. All runs together took {total_cpu():.1f} CPU-minutes, one thread each.",
        "",
        summary(rows),
        "",
        "## Store current and clock",
        "",
        "The store current is 100 nF times the fall of vout, over the whole run and its last",
        "millisecond. Clock and plate periods count rising crossings of half the pin while the pin is",
        "above 20 mV. Held is the share of the run with the limit's full output above half the pin.",
        "",
        "| Corner | Well | Store (V) | Source | Run (ms) | Vout drop (mV) | Store current, whole (nA) | "
        "Store current, last ms (nA) | Vin at end (V) | Clock periods | Clock, last ms (kHz) | "
        "Plate periods | Last clock edge (ms) | Held (%) | CPU (min) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for case, row in measured(rows):
        lines.append(f"{describe(case)} | {row['run_ms']:.2f} | {row['vout_drop_mv']:.2f} | "
                     f"{row['istore_whole_na']:.2f} | {row['istore_last_na']:.2f} | {row['vin_end']:.3f} | "
                     f"{row['clk_periods']:.0f} | {row['clk_last_khz']:.1f} | {row['p1_periods']:.0f} | "
                     f"{row['clk_last_edge_ms']:.3f} | {row['full_pct']:.1f} | {row['cpu_min']:.1f} |")
    lines += [
        "",
        "## Where the current flows",
        "",
        "Means of the branch currents over the whole run and, after the slash, its last millisecond,",
        "in nA, read by zero-volt meters that the script puts into the netlist. From vout the",
        "current goes into the limit's detector stack, through the stage-4 switches and into the",
        "stage-4 wells (their junctions and drain leakage to the bulk), and the three add up to the",
        "sum column, which leaves out the extracted wiring capacitance on vout. At the pin, stage 1",
        "delivers into vin, the final inverters draw from vin (a negative figure flows from the plates",
        "back into vin), and the pin sends current out to the source. The rest of the macro",
        "(reference, ring, limit and drive logic, and the pin's own charge) is what stage 1 delivers",
        "less the pin and the final inverters. Substrate is the current out of the core's NMOS bulks",
        "into vss, negative where a node below vss forward-biases its junction.",
        "",
        "| Corner | Well | Store (V) | Source | Limit | Stage-4 switches | Stage-4 wells | Sum from vout | "
        "Stage 1 into vin | Out of the pin | Final inverters | Rest of the macro | Substrate |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for case, row in measured(rows):
        cells = []
        for flow in ["i_limit", "i_switch4", "i_well4", "sum", "i_stage1", "ipin", "i_plates", "rest", "i_substrate"]:
            pair = []
            for window in ("whole", "last"):
                if flow == "rest":
                    value = (row[f"i_stage1_{window}_na"] - row[f"ipin_{window}_na"] - row[f"i_plates_{window}_na"])
                elif flow == "sum":
                    value = sum(row[f"{part}_{window}_na"] for part in ("i_limit", "i_switch4", "i_well4"))
                else:
                    value = row[f"{flow}_{window}_na"]
                pair.append(f"{value:.2f}")
            cells.append(" / ".join(pair))
        lines.append(f"{describe(case)} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "## Well forms side by side",
        "",
        f"Store current over the first {SHORT * 1e3:g} ms of each form, from its short run, and over the last",
        "millisecond of the longest run of the committed wells on the extracted core and of the well",
        "selectors, in nA. A dash marks a run without figures.",
        "",
        f"| Corner | Store (V) | Source | Committed, extracted, {SHORT * 1e3:g} ms | Committed, schematic, {SHORT * 1e3:g} ms | "
        f"Selectors, schematic, {SHORT * 1e3:g} ms | Committed, extracted, last ms | Selectors, schematic, last ms |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for case in cases():
        if case[0] != "committed":
            continue
        forms = [(well,) + case[1:] for well in WELLS]
        short = [result(form, SHORT)[0] for form in forms]
        cells = [f"{figures['istore_last_na']:.2f}" if figures else "-" for figures in short]
        for form in (forms[0], forms[2]):
            figures = rows.get(form)
            cells.append(f"{figures['istore_last_na']:.2f} ({figures['run_ms']:g} ms)" if figures else "-")
        lines.append(f"| {case[1]} | {store_level(case):.3f} | {'0 V' if case[3] == 'zero' else 'open'} | " + " | ".join(cells) + " |")
    tripped = [name(case) for case, row in measured(rows) if row["tripped"]]
    if tripped:
        lines += ["", f"The operating point of {', '.join(tripped)} failed at first, and ngspice's transient fallback "
                  "dropped the starting voltages, so the script ran them again with the limit's first stage "
                  "output (fullb) held at 0 V during the operating point, where the other forms' operating "
                  "points put it at this level (7 mV at tt, 20 mV at ff_hot)."]
    pseudo = [name(case) for case in cases() if case in rows and rows[case]["transient_op"]]
    if pseudo:
        lines += ["", f"The operating point of {', '.join(pseudo)} failed, and ngspice went on from its transient "
                  "operating point."]
    if missing:
        lines += ["", "Not measured:", ""] + [f"- {entry}" for entry in missing]
    record.write(RECORD, lines)


if __name__ == "__main__":
    record.main(lambda: main(sys.argv[1:]), RuntimeError, OSError, WaveformError, subprocess.SubprocessError)
