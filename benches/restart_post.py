import os

import numpy as np

from startup_post import start_figures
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
    wave = read_wrdata(os.path.join(directory, "restart.dat"), ["source", "vin", "vout", "clk", "iout", "iref"])
    back = return_edge(wave["time"], wave["source"])
    left = float(np.interp(back, wave["time"], wave["vout"]))
    if left > EMPTY:
        raise WaveformError(f"vout is still {left:.3f} V when Vin returns, so the dropout did not empty it")
    after = wave["time"] >= back
    figures = start_figures({name: values[after] for name, values in wave.items()}, back, RUN_LENGTH)
    figures["vout_left_mv"] = 1e3 * left
    return figures


if __name__ == "__main__":
    main(measure)
