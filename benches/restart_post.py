import os

import numpy as np

from device_voltage import CORE_NETS, core_voltages
from startup_post import start_figures
from waveform import WaveformError, crossings, main, read_wrdata

EMPTY = 0.05            # V on vout, below which the load has emptied it
RUN_LENGTH = 1.1e-3     # s after the return edge, where the deck stops if vout never reaches 0.9 V
MIN_PIN = 0.1           # V, below which the clamps' gate is not taken as a share of the pin


def return_edge(time, source):
    """Start of the last rise of the source from 0 V."""
    low = np.nonzero(source <= 1e-6)[0]
    if len(low) == 0 or low[-1] == len(time) - 1:
        raise WaveformError("the source never drops to 0 V and returns")
    return float(time[low[-1]])


def measure(directory):
    wave = read_wrdata(os.path.join(directory, "restart.dat"),
                       ["source", "vin", "vout", "clk", "iout", "iref", "clamp"] + CORE_NETS)
    time = wave["time"]
    back = return_edge(time, wave["source"])
    left = float(np.interp(back, time, wave["vout"]))
    if left > EMPTY:
        raise WaveformError(f"vout is still {left:.3f} V when Vin returns, so the dropout did not empty it")
    after = time >= back
    figures = start_figures({name: values[after] for name, values in wave.items()}, back, RUN_LENGTH)
    figures["vout_left_mv"] = 1e3 * left

    # PLATE CLAMPS
    # The pin is near 0 V as the return edge starts, so the gate's share of the pin is taken as the
    # largest while the drive still holds the plates, where the pin has risen above MIN_PIN.
    figures["clamp_return_v"] = float(np.interp(back, time, wave["clamp"]))
    release = crossings(time, wave["p1"] - 0.5 * wave["vin"], 0.0, +1)
    release = release[release > back]
    held = (time >= back) & (time <= (release[0] if len(release) else time[-1])) & (wave["vin"] > MIN_PIN)
    if not np.any(held):
        raise WaveformError(f"the pin never rises above {MIN_PIN} V before the first plate edge")
    figures["clamp_held_pct"] = 100 * float(np.max(wave["clamp"][held] / wave["vin"][held]))

    figures.update(core_voltages(wave))
    return figures


if __name__ == "__main__":
    main(measure)
