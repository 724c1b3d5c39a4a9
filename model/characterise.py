import os
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import least_squares

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import convert_post  # noqa: E402
import limit_post  # noqa: E402
from waveform import WaveformError, average, crossings, read_wrdata, report  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
MODEL = os.path.join(ROOT, "build", "model", "malup_run")
STAGES = 4
PIN_CENTRE = 0.45       # V, as in model/malup_pkg.sv
RUN_TIMEOUT = 3600      # s, a stuck ngspice only

# CHARACTERISATION POINTS
# The macro runs from the harvester behind 20 kohm at three source levels, with vout held at two
# levels below the output limit, which gives the pump's current against the pin and vout where it
# works. The held runs put vout above the limit.
SOURCE_LEVELS = [0.30, 0.40, 0.60]
HELD_LEVELS = [0.40, 0.50, 0.60]    # a 0.30 V source does not lift vout to the limit
SOURCE_RESISTANCE = 20e3
HEADROOM = 0.20         # V between the two vout levels
LEAST_PERIODS = 7       # run length in clock periods, the last two of which are read
HELD_PERIODS = 4        # the last two whole periods are read

START_FILE = f"""set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {KIT}/osdi/psp103.osdi
osdi {KIT}/osdi/r3_cmc.osdi
setcs sourcepath = ( $sourcepath '{ROOT}' )
"""

OUTPUT = """
.control
run
{lets}
set wr_singlescale
set wr_vecnames
wrdata {name}.dat {vectors}
.endc
.end
"""

# A settled pump has its stages evenly spaced from the pin to vout, plate 1 low and plate 2 high.
# The reference's bias and the output limit start where the limit bench left them, running or
# holding: at ss_cold with a 0.50 V source the operating point found the reference at rest, which
# its start-up path leaves only after 45 us, and a limit started from its flag alone let go while
# its detector settled.
START = """.param step = {{({vout} - {vpin}) / 4}}
.ic v(vin)={vpin} v(xdut.xcore.s1)={{{vpin} + step}} v(xdut.xcore.s2)={{{vpin} + 2 * step}} v(xdut.xcore.s3)={{{vpin} + 3 * step}}
+ v(xdut.xcore.a1)={vpin} v(xdut.xcore.a2)={{{vpin} + step}} v(xdut.xcore.a3)={{{vpin} + 2 * step}}
+ v(xdut.xcore.a4)={{{vpin} + 3 * step}} v(xdut.xcore.b1)={{{vpin} + step}} v(xdut.xcore.b2)={{{vpin} + 2 * step}}
+ v(xdut.xcore.b3)={{{vpin} + 3 * step}} v(xdut.xcore.b4)={vout}
+ v(xdut.p1)=0 v(xdut.p2)={vpin} v(xdut.xdrv.run)={vpin} v(xdut.xdrv.idle)=0 v(xdut.xdrv.bkt)=0
+ v(xdut.xdrv.rst)=0 v(xdut.xdrv.clamp)=0 v(xdut.xosc.ring1)=0 v(xdut.xosc.ring2)={vpin}
+ v(xdut.xosc.ring3)=0 v(xdut.xosc.ring4)={vpin} v(xdut.xosc.ring5)={vpin}"""


class CharacterisationError(Exception):
    pass


class TooFewEdges(CharacterisationError):
    pass


# RUNNING NGSPICE

def simulate(folder, name, body, expect=()):
    """Run one deck in its own folder with the corner's header and cells, and return its log."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(START_FILE)
    deck = (f"* malup model characterisation: {name}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{body}")
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CharacterisationError(f"{name}: ngspice ran past {RUN_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    failed = [line for line in log.splitlines() if re.search(r"error|aborted|too small", line, re.I)]
    missing = [item for item in expect if not os.path.isfile(os.path.join(folder, item))]
    if result.returncode != 0 or failed or missing:
        raise CharacterisationError(f"{name}: ngspice exit {result.returncode}, {failed[:2]}, missing {missing}; "
                                    f"see {folder}/{name}.log")
    return log


def macro_deck(source, pin, vout, length, name, state):
    """The macro behind the harvester's 20 kohm with vout held, from the pump's settled spacing and
    the given initial conditions of the reference and the output limit."""
    extra = "".join(f"\n+ v(xdut.{node})={value:.6g}" for node, value in sorted(state.items()))
    return (f".include {ROOT}/cells/malup.spice\nvsrc src 0 {source}\nrsrc src vin {SOURCE_RESISTANCE:g}\n"
            f"xdut vin vout 0 malup\nvhold vout 0 {vout}\n"
            + START.format(vpin=pin, vout=vout) + extra + "\n"
            + f".save v(vin) v(xdut.clk) v(xdut.full) i(vsrc) i(vhold)\n.tran 20n {length:.4g} 0 50n\n"
            + OUTPUT.format(lets="let ipin = -i(vsrc)\nlet iout = i(vhold)\nlet clk = v(xdut.clk)\n"
                                 "let full = v(xdut.full)", name=name, vectors="vin clk full ipin iout"))


# CAPACITANCE
# The flying capacitors and the pin reservoir are read at 100 kHz on the corner's own models, each
# flying node with the capacitors that the netlist puts between it and a plate, the pin with the
# core at its rest, plates low and the pump's gates off.

def flying_capacitors(netlist):
    text = open(netlist).read()
    match = re.search(r"^\.subckt\s+malup_core\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise CharacterisationError(f"{netlist}: no malup_core subcircuit")
    nodes = {}
    for line in match.group(1).splitlines():
        fields = line.split(";")[0].split()
        if len(fields) >= 4 and fields[0][0] in "xX" and fields[3] == "cap_cmim":
            node, plate = fields[1], fields[2]
            if plate in ("p1", "p2") and re.fullmatch(r"[ab][1-4]", node):
                nodes.setdefault(node, []).append(" ".join(fields[4:]))
    if sorted(nodes) != [f"{side}{stage}" for side in "ab" for stage in range(1, STAGES + 1)]:
        raise CharacterisationError(f"{netlist}: flying capacitors found on {sorted(nodes)}, expected a1 to b4")
    return nodes


def capacitance(folder, vpin):
    nodes = flying_capacitors(os.environ["SIGNOFF_NETLIST"])
    lines = []
    for node, sizes in sorted(nodes.items()):
        lines.append(f"v{node} {node} 0 dc 0 ac 1")
        lines += [f"xc{node}_{index} {node} 0 cap_cmim {size}" for index, size in enumerate(sizes)]
    lines += [f"vpin vin 0 dc {vpin} ac 1",
              f"vgate gate 0 dc {vpin}",
              f"vout vout 0 dc {(STAGES + 1) * vpin}",
              "xcore vin gate 0 gate 0 vout 0 0 0 malup_core",
              ".ac lin 1 100k 100k"]
    names = sorted(nodes) + ["pin"]
    sources = [f"v{node}" for node in sorted(nodes)] + ["vpin"]
    lets = "\n".join(f"let c_{name} = -imag(i({source})) / (2 * pi * 100k)" for name, source in zip(names, sources))
    prints = "\n".join(f"print c_{name}" for name in names)
    log = simulate(folder, "capacitance", "\n".join(lines) + f"\n.control\nrun\n{lets}\n{prints}\n.endc\n.end\n")
    found = {}
    for name in names:
        match = re.search(rf"^c_{name} = ([-+0-9.eE]+)", log, re.M)
        if not match:
            raise CharacterisationError(f"capacitance: no value for {name}; see {folder}/capacitance.log")
        found[name] = float(match.group(1))
    flying = np.array([found[node] for node in sorted(nodes)])
    if np.any(flying <= 0) or found["pin"] <= 0:
        raise CharacterisationError(f"capacitance: a value is not positive: {found}")
    return float(np.mean(flying)), float(np.ptp(flying) / np.mean(flying)), found["pin"]


# PUMP AND CLOCK

def last_periods(folder, name, periods):
    """Means over the last `periods` whole clock periods, and the change of iout from the period
    before, which says how far the run was from settled."""
    wave = read_wrdata(os.path.join(folder, f"{name}.dat"), ["vin", "clk", "full", "ipin", "iout"])
    time = wave["time"]
    level = 0.5 * average(time, wave["vin"], time[0], time[-1])
    edges = crossings(time, wave["clk"], level, +1, band=0.2 * level)
    if len(edges) < periods + 2:
        raise TooFewEdges(f"{name}: {len(edges)} clock edges, need {periods + 2}")
    start, stop = edges[-periods - 1], edges[-1]
    earlier = average(time, wave["iout"], edges[-periods - 2], edges[-2])
    iout = average(time, wave["iout"], start, stop)
    pin = average(time, wave["vin"], start, stop)
    return {
        "vpin": pin,
        "freq": periods / (stop - start),
        "ipin": average(time, wave["ipin"], start, stop),
        "iout": iout,
        "drift": iout - earlier,
        "held": average(time, (wave["full"] > 0.5 * pin).astype(float), start, stop),
    }


def pin_guess(source, current):
    return source - SOURCE_RESISTANCE * current


def periods_run(folder, name, source, pin, vout, periods, freq, state):
    """A run long enough for `periods` clock periods at freq, and once more at twice the length if
    the clock ran slower than that."""
    for length in (periods / freq, 2 * periods / freq):
        simulate(os.path.join(folder, name), name, macro_deck(source, pin, vout, length, name, state), [f"{name}.dat"])
        try:
            return last_periods(os.path.join(folder, name), name, 2)
        except TooFewEdges as error:
            short = error
    raise short


def running(folder, source, limit_state, freq):
    """The pump at one source level with vout held at two levels: pin, clock, currents."""
    top = min(4.4 * source, limit_state["upper"] - 0.03)
    points = []
    for label, vout in (("high", top), ("low", top - HEADROOM)):
        name = f"run_{source:.2f}_{label}"
        point = periods_run(folder, name, source, pin_guess(source, 2e-6), vout, LEAST_PERIODS, freq,
                            released(limit_state, vout))
        if point["held"] > 0:
            raise CharacterisationError(f"{name}: the output limit held the pump at vout {vout:.3f} V")
        point.update(source=source, vout=vout, label=label)
        points.append(point)
    return points


def held(folder, source, limit_state, freq):
    """Pin and vout currents and the clock while the output limit holds the drive."""
    name = f"held_{source:.2f}"
    vout = limit_state["upper"] + 0.10
    point = periods_run(folder, name, source, pin_guess(source, 100e-9), vout, HELD_PERIODS, freq,
                        limit_state["held"])
    if point["held"] < 1:
        raise CharacterisationError(f"{name}: the output limit did not hold at vout {vout:.3f} V")
    point.update(source=source, vout=vout, label="held")
    return point


# OUTPUT LIMIT AND SETTLED MACRO, on the benches' own decks

def bench_deck(path):
    lines = open(os.path.join(ROOT, path)).read().splitlines()
    return "\n".join(lines[1:]) + "\n"


def limit(folder):
    """The thresholds, and the limit's and the reference's nets while vout sits at the bench's top
    level with the pump held, and at its bottom level released."""
    simulate(folder, "limit", bench_deck("benches/limit.sp"), ["limit.dat"])
    found = limit_post.measure(folder)
    path = os.path.join(folder, "limit.dat")
    nets = open(path).readline().split()[1:]
    inner = [net for net in nets if net.startswith("xlim.")]
    wave = read_wrdata(path, inner + ["ibias", "full", "vin"] + limit_post.LEVELS)
    bench = limit_post.ramps(wave)
    states = {}
    for mode, when, expect in (("held", bench.rise2 + 0.5 * limit_post.HOLD, True),
                               ("running", bench.fall1 + 0.5 * limit_post.HOLD, False)):
        index = int(np.searchsorted(wave["time"], when))
        if (wave["full"][index] > 0.5 * wave["vin"][index]) != expect:
            raise CharacterisationError(f"limit: the flag is not {'high' if expect else 'low'} at {when * 1e6:.0f} us")
        states[mode] = {net: float(wave[net][index]) for net in inner + ["ibias", "full"]}
    return {"upper": found["upper_v"], "lower": found["lower_v"], "wave": wave, "nets": inner + ["ibias", "full"],
            "ramps": bench, **states}


def released(limit_state, vout):
    """The limit's nets on the bench's slow rise where it passes vout, below the upper threshold.
    The stack's long segments take tens of microseconds to follow a step of vout, so a run that
    starts them from another level trips the limit before they settle."""
    bench = limit_state["ramps"]
    if vout <= bench.bottom:
        return limit_state["running"]
    when = bench.fall1 + limit_post.HOLD + (vout - bench.bottom) / limit_post.SLOW
    wave = limit_state["wave"]
    index = int(np.searchsorted(wave["time"], when))
    if vout >= limit_state["upper"] or wave["full"][index] > 0.5 * wave["vin"][index]:
        raise CharacterisationError(f"limit: no released state at vout {vout:.3f} V")
    return {net: float(wave[net][index]) for net in limit_state["nets"]}


def macro(folder):
    simulate(folder, "convert", bench_deck("benches/convert.sp"), ["convert.dat"])
    return convert_post.measure(folder)


# FIT
# The pump's current follows the model's law, ((N+1) alpha Vpin - N Vsw - Vout) / Rout with
# Rout = N / (2 f C) + N Rsw(Vpin) and Rsw falling exponentially with the pin, fitted to every
# running point by least squares on the vout that each would give.

def polynomial_fit(pins, values, degree=2):
    return np.polyfit(np.asarray(pins) - PIN_CENTRE, values, degree)[::-1]


def output_resistance(x, pin, freq, flying, pin_low):
    switch, slope = 10 ** x[2], x[3]
    return STAGES / (2 * freq * flying) + STAGES * switch * np.exp(-(pin - pin_low) / slope)


def pump_current(x, pin, freq, vout, flying, pin_low):
    alpha, drop = x[0], x[1]
    return ((STAGES + 1) * alpha * pin - STAGES * drop - vout) / output_resistance(x, pin, freq, flying, pin_low)


def fit(points, holds, flying):
    pin, freq, vout, iout = (np.array([point[name] for point in points]) for name in ("vpin", "freq", "vout", "iout"))
    pin_low = float(np.min(pin))

    def error(x):
        return (pump_current(x, pin, freq, vout, flying, pin_low) - iout) * output_resistance(x, pin, freq, flying, pin_low)

    # The switch resistance is fitted as its logarithm at the lowest pin, where it matters.
    solution = least_squares(error, [1.0, 0.05, 5.0, 0.05], bounds=([0.5, -0.5, 0.0, 0.002], [1.5, 0.5, 9.0, 1.0]),
                             x_scale=[0.1, 0.05, 1.0, 0.02], max_nfev=2000)
    if not solution.success:
        raise CharacterisationError(f"the pump's fit did not converge: {solution.message}")
    alpha, drop, switch, slope = solution.x
    switch = 10 ** switch
    every = points + holds
    # The clock peaks near 0.37 V at tt and falls steadily with the pin at ff_hot, so it takes a cubic.
    clock = polynomial_fit([point["vpin"] for point in every], [point["freq"] for point in every], 3)
    clock_error = np.polyval(clock[::-1], np.array([point["vpin"] for point in every]) - PIN_CENTRE)
    return {
        "freq": clock,
        "quiescent": polynomial_fit(pin, [point["ipin"] - (STAGES + 1) * point["iout"] for point in points]),
        "held_pin": polynomial_fit([point["vpin"] for point in holds], [point["ipin"] for point in holds]),
        "held_out": polynomial_fit([point["vpin"] for point in holds], [point["iout"] for point in holds]),
        "alpha": alpha, "switch_drop": drop, "switch_resistance": switch, "switch_slope": slope, "pin_low": pin_low,
        "pump_error": float(np.max(np.abs(error(solution.x)))),
        "freq_error": float(np.max(np.abs(clock_error / [point["freq"] for point in every] - 1))),
    }


# MODEL

def model_arguments(parameters):
    arguments = []
    for name in ("freq", "quiescent", "held_pin", "held_out"):
        # each a polynomial in the pin, about PIN_CENTRE
        arguments += [f"+{name}{index}={value:.9g}" for index, value in enumerate(parameters[name])]
    for name in ("alpha", "switch_drop", "switch_resistance", "switch_slope", "flying", "reservoir", "upper", "lower",
                 "pin_low"):
        arguments.append(f"+{name}={parameters[name]:.9g}")
    return arguments


def run_model(parameters, *conditions):
    if not os.access(MODEL, os.X_OK):
        raise CharacterisationError(f"{MODEL}: the model is not built; run make model")
    result = subprocess.run([MODEL] + model_arguments(parameters) + list(conditions), capture_output=True,
                            text=True, timeout=600)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise CharacterisationError(f"model: exit {result.returncode}: {result.stdout[-400:]} {result.stderr[-400:]}")
    return {name: float(value) for name, value in figures.items()}


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for argument in model_arguments(parameters):
            handle.write(argument + "\n")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        raise CharacterisationError("run by signoff: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST are not all set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    iload = float(os.environ["SIGNOFF_ILOAD"])

    flying, flying_spread, reservoir = capacitance(os.path.join(folder, "capacitance"), vdd)
    limit_state = limit(os.path.join(folder, "limit"))
    upper, lower = limit_state["upper"], limit_state["lower"]

    # The held runs are cheap and come first, and their clock sets the length of the running runs.
    # The first is planned for 100 kHz, and a run that finds the clock slower than planned runs
    # again at twice the length.
    holds, guess = [], 100e3
    for source in HELD_LEVELS:
        holds.append(held(folder, source, limit_state, guess))
        guess = holds[-1]["freq"]
    points = []
    for source in SOURCE_LEVELS:
        nearest = min(holds, key=lambda point: abs(point["source"] - source))
        points += running(folder, source, limit_state, nearest["freq"])
    parameters = fit(points, holds, flying)
    parameters.update(flying=flying, reservoir=reservoir, upper=upper, lower=lower)
    write_parameters(os.path.join(folder, "model_parameters.txt"), parameters)

    settled = macro(os.path.join(folder, "convert"))
    model = run_model(parameters, f"+vsource={vdd}", f"+iload={iload}", "+cstore=100e-12", "+mode=settle")

    figures = {
        "vout_error_mv": 1e3 * abs(model["vout"] - settled["vout"]),
        "model_vout": model["vout"],
        "macro_vout": settled["vout"],
        "macro_drift_mv": settled["vout_drift_mv"],
        "model_drift_mv": model["vout_drift_mv"],
        "model_vin_pin": model["vin_pin"],
        "macro_vin_pin": settled["vin_pin"],
        "model_freq_khz": model["freq_khz"],
        "macro_freq_khz": settled["freq_khz"],
        "model_efficiency_pct": model["efficiency_pct"],
        "macro_efficiency_pct": settled["efficiency_pct"],
        "alpha": parameters["alpha"],
        "switch_drop_mv": 1e3 * parameters["switch_drop"],
        "switch_resistance_kohm": 1e-3 * parameters["switch_resistance"],
        "switch_slope_mv": 1e3 * parameters["switch_slope"],
        "stage_resistance_kohm": 1e-3 * output_resistance(
            [parameters["alpha"], parameters["switch_drop"], np.log10(parameters["switch_resistance"]),
             parameters["switch_slope"]], model["vin_pin"], 1e3 * model["freq_khz"], flying, parameters["pin_low"]) / STAGES,
        "flying_pf": 1e12 * flying,
        "flying_spread_pct": 100 * flying_spread,
        "reservoir_pf": 1e12 * reservoir,
        "upper_v": upper,
        "lower_v": lower,
        "pin_low_v": parameters["pin_low"],
        "pump_fit_error_mv": 1e3 * parameters["pump_error"],
        "freq_fit_error_pct": 100 * parameters["freq_error"],
        "settling_na": 1e9 * max(abs(point["drift"]) for point in points),
    }
    for point in points + holds:
        tag = f"{point['label']}_{round(100 * point['source']):02d}"
        figures[f"{tag}_pin_v"] = point["vpin"]
        figures[f"{tag}_freq_khz"] = 1e-3 * point["freq"]
        figures[f"{tag}_iout_na"] = 1e9 * point["iout"]
        figures[f"{tag}_ipin_na"] = 1e9 * point["ipin"]
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (CharacterisationError, WaveformError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
