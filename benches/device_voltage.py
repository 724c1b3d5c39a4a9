import os
import re
import sys

import numpy as np

from waveform import WaveformError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE = os.path.join(ROOT, "cells", "malup_core.spice")
GROUND = {"vss", "0"}

# the nets that a deck writes under these names, besides vin and vout
CORE_NETS = ["p1", "p2", "phi1_pg", "phi1_ng", "phi2_pg", "phi2_ng",
             "a1", "a2", "a3", "a4", "b1", "b2", "b3", "b4", "s1", "s2", "s3"]


def read_devices(path=CORE):
    """MOS instances of a subcircuit file as (name, drain, gate, source, bulk)."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such netlist")
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    devices = []
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if not fields or fields[0][0].lower() != "x":
            continue
        models = [index for index, field in enumerate(fields) if re.fullmatch(r"\w*[np]mos\w*", field, re.I)]
        if models and models[0] != 5:
            raise WaveformError(f"{path}: unparsed MOS instance: {' '.join(fields)}")
        if models:
            devices.append(tuple(field.lower() for field in fields[:5]))
    if not devices:
        raise WaveformError(f"{path}: no MOS instance")
    return devices


def device_figures(wave, devices):
    """Largest gate-oxide voltage (|Vgs| or |Vgd|) and largest |Vds| over the run, each with the
    device that sets it."""
    def net(name):
        if name in GROUND:
            return np.zeros_like(wave["time"])
        if name not in wave:
            raise WaveformError(f"no waveform of net {name}")
        return wave[name]

    worst_gate, worst_channel = (0.0, ""), (0.0, "")
    for name, drain, gate, source, _ in devices:
        oxide = max(np.max(np.abs(net(gate) - net(source))), np.max(np.abs(net(gate) - net(drain))))
        channel = np.max(np.abs(net(drain) - net(source)))
        if oxide > worst_gate[0]:
            worst_gate = (float(oxide), name)
        if channel > worst_channel[0]:
            worst_channel = (float(channel), name)
    return ({"gate_max_v": worst_gate[0], "vds_max_v": worst_channel[0]},
            {"gate_max_v": worst_gate[1], "vds_max_v": worst_channel[1]})


def core_voltages(wave, path=CORE):
    """Device-voltage figures of the core; the devices that set them go to stderr."""
    figures, devices = device_figures(wave, read_devices(path))
    for name, device in devices.items():
        print(f"{name} is set by {device}", file=sys.stderr)
    return figures
