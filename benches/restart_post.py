import os

import numpy as np

from device_voltage import CORE_NETS, core_voltages
from startup_post import EDGE_LENGTH, start_figures
from waveform import WaveformError, main, read_wrdata

EMPTY = 0.05            # V on vout, below which the load has emptied it
RUN_LENGTH = 1.1e-3     # s after the return edge, where the deck stops if vout never reaches 0.9 V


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
    # The pin is near 0 V as the return edge starts, so the gate is given as a share of the pin
    # only where the edge ends.
    top = back + EDGE_LENGTH
    if time[-1] < top:
        raise WaveformError(f"the run ended at {time[-1] * 1e6:.1f} us, inside the return edge")
    figures["clamp_return_v"] = float(np.interp(back, time, wave["clamp"]))
    figures["clamp_edge_pct"] = 100 * float(np.interp(top, time, wave["clamp"]) / np.interp(top, time, wave["vin"]))

    figures.update(core_voltages(wave))
    return figures


if __name__ == "__main__":
    main(measure)
