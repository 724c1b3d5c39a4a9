import numpy as np


def trapezoid(time, frequency, low, high, edge, delay=0.0):
    """A clock from low to high with linear edges of the given length, rising at delay."""
    phase = np.mod(time - delay, 1 / frequency) * frequency
    rise = edge * frequency
    wave = np.where(phase < rise, phase / rise,
                    np.where(phase < 0.5, 1.0,
                             np.where(phase < 0.5 + rise, 1 - (phase - 0.5) / rise, 0.0)))
    return low + (high - low) * wave


def write_wrdata(path, columns):
    """Columns in the form of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[key] for key in names])
    np.savetxt(path, data, fmt="% .10e", header=" ".join(names), comments=" ")
