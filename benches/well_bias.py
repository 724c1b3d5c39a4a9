import concurrent.futures
import math
import os
import re
import subprocess

import numpy as np

import record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech")
MODELS = os.path.join(KIT, "ngspice", "models")
RECORD = os.path.join(ROOT, "doc", "well_bias.md")
FIGURES = ["vout", "pin_nw", "efficiency_pct", "backflow_pc"]

CORNERS = {
    "tt": ("tt", 27, "typ", "tt"),
    "ff_hot": ("ff", 70, "bcs", "ff"),
    "ss_cold": ("ss", 0, "wcs", "ss"),
    "tt_0C": ("tt", 0, "typ", "tt"),
}
# corner, clock (Hz); the first of each corner is the macro's own clock there
STEADY = [("tt", 230e3), ("tt", 80e3), ("ff_hot", 400e3), ("ff_hot", 80e3)]
# corner, Vin (V), clock (Hz); ss_cold and tt at 0 C are the start-up rows that bind
STARTS = [("tt", 0.40, 230e3), ("ss_cold", 0.40, 107e3), ("tt_0C", 0.35, 171e3),
          ("ff_hot", 0.40, 400e3), ("ff_hot", 0.60, 400e3)]
VARIANTS = ["conventional", "selector"]

# Vertical PNP of the p+/n-well/p-substrate stack (pnpMPA): saturation current per um2 of emitter,
# emission coefficient and the temperature law of its model card.
PNP_IS = 1.660e-19
PNP_NF = 1.015
PNP_XTI = 2.54
PNP_EG = 1.17
BOLTZMANN = 8.617333e-5
FORWARD_LIMIT = 0.3

START_FILE = f"""set num_threads=1
osdi {KIT}/ngspice/osdi/psp103.osdi
osdi {KIT}/ngspice/osdi/r3_cmc.osdi
"""


def header(corner, vdd):
    process, temp, passives, diodes = CORNERS[corner]
    return f"""* well bias at {corner}
.lib {MODELS}/cornerMOSlv.lib mos_{process}
.lib {MODELS}/cornerRES.lib res_{passives}
.lib {MODELS}/cornerCAP.lib cap_{passives}
.lib {MODELS}/cornerHBT.lib hbt_{passives}
.lib {MODELS}/cornerDIO.lib dio_{diodes}
.option seed=1
.temp {temp}
.param vdd={vdd}
"""


# CORE VARIANTS

def core(variant):
    """The core as drawn (every pump PMOS well on its own stage output), or with well selectors."""
    text = open(os.path.join(ROOT, "cells", "malup_core.spice")).read()
    if variant == "conventional":
        return text
    for stage in (1, 2, 3):
        for branch, other in (("a", "b"), ("b", "a")):
            well, flying = f"w{branch}{stage}", f"{other}{stage + 1}"
            pattern = rf"^(xmp{branch}{stage} \S+ \S+ s{stage}) s{stage} (.*)$"
            selector = (f"xms{branch}{stage}o {well} {flying} s{stage} {well} sg13_lv_pmos w=1u l=0.3u ng=1\n"
                        f"xms{branch}{stage}f {well} s{stage} {flying} {well} sg13_lv_pmos w=1u l=0.3u ng=1\n"
                        f"xww{branch}{stage} {well} vss cparasitic c=15f")
            text, count = re.subn(pattern, rf"\1 {well} \2\n{selector}", text, flags=re.M)
            if count != 1:
                raise RuntimeError(f"no conventional well tie on xmp{branch}{stage}")
    return text


def junctions(text):
    """Every p+ region of a pump PMOS or well selector with its well and its area in um2."""
    found = []
    for line in text.splitlines():
        match = re.match(r"(xm(?:p[ab]\d|s[ab]\d[of])) (\S+) \S+ (\S+) (\S+) sg13_lv_pmos w=([\d.]+)u l=\S+ ng=(\d+)", line)
        if not match:
            continue
        name, drain, source, well, width, fingers = match.groups()
        source_area, drain_area = diffusion_areas(float(width), int(fingers))
        found.append((name, drain, well, drain_area))
        found.append((name, source, well, source_area))
    return found


def diffusion_areas(width, fingers):
    """Source and drain areas (um2) as the kit's sg13_lv_pmos computes them when none are given."""
    finger = max(width / fingers, 0.15)
    end, inner = 0.34, 0.38
    if fingers % 2:
        area = finger * (end + (fingers - 1) / 2 * inner)
        return area, area
    return finger * (2 * end + max(0, (fingers - 2) / 2) * inner), finger * inner / 2 * fingers


def node(name):
    return "vout" if name == "vout" else f"xcore.{name}"


def pnp_current(forward, temp):
    """Collector current density (A/um2) of the vertical PNP at a forward bias (V)."""
    kelvin, nominal = temp + 273.15, 300.15
    scale = (kelvin / nominal) ** PNP_XTI * math.exp(PNP_EG / BOLTZMANN * (1 / nominal - 1 / kelvin))
    return PNP_IS * scale * np.expm1(np.clip(forward, -1, 1) / (PNP_NF * BOLTZMANN * kelvin))


def forward_figures(folder, text, temp, start, periods):
    """Peak forward bias over all p+/n-well junctions and the substrate charge through the PNP."""
    table = np.loadtxt(os.path.join(folder, "junctions.dat"), skiprows=1, ndmin=2)
    names = open(os.path.join(folder, "junctions.dat")).readline().split()
    wave = {name: table[:, index] for index, name in enumerate(names)}
    time = wave["time"]
    keep = time >= start
    peak, charge, worst = -1.0, 0.0, ""
    for device, p_side, well, area in junctions(text):
        forward = wave[f"v({node(p_side)})"][keep] - wave[f"v({node(well)})"][keep]
        if forward.max() > peak:
            peak, worst = float(forward.max()), f"{device} {p_side}"
        charge += np.trapezoid(np.maximum(pnp_current(forward, temp), 0) * area, time[keep])
    return peak, worst, charge / periods


# STEADY STATE ON THE PUMP BENCH

def steady_deck(text, corner, fclk):
    deck = open(os.path.join(ROOT, "benches", "pump.sp")).read()
    probes = sorted({node(name) for _, p_side, well, _ in junctions(text) for name in (p_side, well)})
    vectors = " ".join(f"v({name})" for name in probes)
    deck = re.sub(r"^\.save ", f".save {vectors} ", deck, flags=re.M)
    if "xmsa1o" in text:
        # each well starts on the higher of its stage output and the next stage's opposite node
        wells = ("+ v(xcore.wa1)={vpin + 2*step} v(xcore.wa2)={vpin + 3*step} v(xcore.wa3)={vpin + 4*step}\n"
                 "+ v(xcore.wb1)={vpin + step} v(xcore.wb2)={vpin + 2*step} v(xcore.wb3)={vpin + 3*step}\n")
        deck = re.sub(r"^(\+ v\(xcore\.b1\).*\n)", lambda match: match.group(1) + wells, deck, flags=re.M)
    deck = deck.replace("\n.endc", f"\nset wr_singlescale\nset wr_vecnames\nwrdata junctions.dat {vectors}\n.endc")
    body = deck.split("\n", 1)[1].replace("\n.end\n", "\n")
    return header(corner, 0.40) + text + body + f".param iload=200n fclk={fclk:g} below=0\n.end\n"


def steady(case):
    variant, corner, fclk = case
    text = core(variant)
    folder = os.path.join(ROOT, "build", "well_bias", f"{variant}_{corner}_{fclk / 1e3:g}k")
    output = simulate(folder, steady_deck(text, corner, fclk))
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output, re.M))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RuntimeError(f"{folder}: missing {missing}")
    result = {name: float(figures[name]) for name in FIGURES}
    # the pump bench averages over its last 24 periods
    period = 1 / fclk
    start = 72 * period + 200e-9
    result["peak"], result["worst"], result["substrate_pc"] = forward_figures(folder, text, CORNERS[corner][1], start, 24)
    result["substrate_pc"] *= 1e12
    return case, result


# START-UP FROM REST

START_DECK = """
.param iload=100n fclk={fclk} period={{1/fclk}} edge=20n bbm=15n release=50u rdrv=25k
vsrc src 0 pwl(0 0 50u {{vdd}})
rsrc src vin 20k
xcore vin phi1_pg phi1_ng phi2_pg phi2_ng vout sub p1 p2 malup_core
vsub sub 0 0
cout vout 0 100p
bload vout 0 i={{iload}}*min(1, max(v(vout), 0)/50m)

* Both plates rest low until release, then the phases swing at the pin as malup_drv makes them.
vshape1p shape1p 0 pulse(1 0 {{release}} {{edge}} {{edge}} {{period/2 - bbm - 2*edge}} {{period}})
vshape1n shape1n 0 pulse(1 0 {{release - bbm - edge}} {{edge}} {{edge}} {{period/2 + bbm}} {{period}})
vshape2p shape2p 0 pulse(1 0 {{release + period/2}} {{edge}} {{edge}} {{period/2 - bbm - 2*edge}} {{period}})
vshape2n shape2n 0 pulse(1 0 {{release + period/2 - bbm - edge}} {{edge}} {{edge}} {{period/2 + bbm}} {{period}})
bdrive1p drive1p 0 v=v(vin)*v(shape1p)
bdrive1n drive1n 0 v=v(vin)*v(shape1n)
bdrive2p drive2p 0 v=v(vin)*v(shape2p)
bdrive2n drive2n 0 v=v(vin)*v(shape2n)
rdrive1p drive1p phi1_pg {{rdrv}}
rdrive1n drive1n phi1_ng {{rdrv}}
rdrive2p drive2p phi2_pg {{rdrv}}
rdrive2n drive2n phi2_ng {{rdrv}}

.options method=gear reltol=1e-4
.save {vectors} i(vsub)
.tran 20n 1.5m 0 50n uic

.control
stop when v(vout) > 0.9
run
let crossed = time[length(time) - 1]
if crossed > 1.49e-3
  echo ERROR: vout did not reach 0.9 V
  quit 1
end
meas tran vss_average avg i(vsub) from=0 to=$&crossed
let substrate_na = vss_average*1e9
echo t_vout_us = $&crossed
echo vss_current_na = $&substrate_na
set wr_singlescale
set wr_vecnames
wrdata junctions.dat {vectors}
.endc
.end
"""


def start(case):
    variant, corner, vdd, fclk = case
    text = core(variant)
    probes = sorted({node(name) for _, p_side, well, _ in junctions(text) for name in (p_side, well)} | {"vin"})
    vectors = " ".join(f"v({name})" for name in probes)
    folder = os.path.join(ROOT, "build", "well_bias", f"start_{variant}_{corner}_{vdd:g}")
    output = simulate(folder, header(corner, vdd) + text + START_DECK.format(fclk=f"{fclk:g}", vectors=vectors))
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output, re.M))
    result = {"t_vout_us": float(figures["t_vout_us"]) * 1e6, "vss_na": float(figures["vss_current_na"])}
    result["peak"], result["worst"], result["substrate_pc"] = forward_figures(folder, text, CORNERS[corner][1], 0, 1)
    result["substrate_pc"] *= 1e12
    return case, result


def simulate(folder, deck):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(START_FILE)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exit {result.returncode}; see {folder}/run.log")
    return result.stdout


# RECORD

def main():
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        steady_rows = dict(pool.map(steady, [(v, c, f) for c, f in STEADY for v in VARIANTS]))
        start_rows = dict(pool.map(start, [(v, c, vdd, f) for c, vdd, f in STARTS for v in VARIANTS]))
    lines = [
        "# Pump well bias",
        "",
        "Generated by `python benches/well_bias.py` (`.venv/bin/python benches/well_bias.py` from the",
        "project root), which simulates the schematic core in two forms. In the conventional form, which",
        "is the cell as committed, every pump PMOS n-well sits on its own stage output. In the selector",
        "form the script gives each pump PMOS of stages 1 to 3 its own well, held at the higher of the",
        "stage output and the next stage's opposite flying node by two cross-coupled 1u/0.3u PMOS, with",
        "15 fF of well to substrate. The stage-4 wells are on vout in both. Do not edit this file by hand.",
        "",
        "The selector reverse-biases the off switch, but it also takes away the forward body bias that",
        "the conducting switch gets from the conventional tie. It gains less than 1% of efficiency and",
        "a few millivolts in steady state, and it slows start-up, so the cell keeps the conventional tie.",
        "",
        "## Steady state",
        "",
        "Pump bench (benches/pump.sp) at Vin 0.40 V behind 20 kohm, 200 nA, gates driven through 25 kohm.",
        "Backflow is the reverse charge per clock period out of the pump into vout. Forward bias is the",
        "highest p+ to n-well voltage of any pump or selector PMOS over the last 24 periods, and the",
        "substrate charge is the collector charge of the kit's vertical PNP (pnpMPA) per period, summed",
        "over every p+ region at its kit area.",
        "",
        "| Corner | Clock (kHz) | Well | Vout (V) | Efficiency (%) | Backflow (pC) | Forward bias (V) | At | Substrate (pC) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, fclk in STEADY:
        for variant in VARIANTS:
            row = steady_rows[(variant, corner, fclk)]
            lines.append(f"| {corner} | {fclk / 1e3:g} | {variant} | {row['vout']:.3f} | {row['efficiency_pct']:.1f} | "
                         f"{row['backflow_pc']:.3f} | {row['peak']:.3f} | {row['worst']} | {row['substrate_pc']:.2e} |")
    lines += [
        "",
        "## Start-up from rest",
        "",
        "Vin rises from 0 in 50 us behind 20 kohm, 100 nA load and 100 pF on vout. The plates rest low",
        "until 50 us, then the gate drives swing at the pin through 25 kohm. The run stops when vout",
        "reaches 0.9 V. The vss current is the mean current out of the core's vss port over the run,",
        "plate discharge included, and the substrate charge is the PNP's over the whole run.",
        "",
        "| Corner | Vin (V) | Clock (kHz) | Well | Vout at 0.9 V (us) | Forward bias (V) | At | Substrate (pC) | Mean vss current (nA) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, vdd, fclk in STARTS:
        for variant in VARIANTS:
            row = start_rows[(variant, corner, vdd, fclk)]
            lines.append(f"| {corner} | {vdd:.2f} | {fclk / 1e3:g} | {variant} | {row['t_vout_us']:.0f} | {row['peak']:.3f} | "
                         f"{row['worst']} | {row['substrate_pc']:.2e} | {row['vss_na']:.0f} |")
    above = [f"{corner} at {vdd:.2f} V ({variant})" for (variant, corner, vdd, fclk), row in start_rows.items() if row["peak"] > FORWARD_LIMIT]
    above += [f"{corner} at {fclk / 1e3:g} kHz ({variant})" for (variant, corner, fclk), row in steady_rows.items() if row["peak"] > FORWARD_LIMIT]
    lines += ["", f"Forward bias above {FORWARD_LIMIT} V occurs in: {', '.join(above) or 'no run'}. "
              "The substrate charge column holds the PNP estimate for those runs too."]
    record.write(RECORD, lines)


if __name__ == "__main__":
    record.main(main, RuntimeError, subprocess.TimeoutExpired, OSError, KeyError)
