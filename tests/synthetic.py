# ------------------------------------------------------------------------------
# synthetic.py   synthetic time vectors for the waveform tests
# ------------------------------------------------------------------------------
import numpy as np


def ragged_time(stop, smallest, largest, seed):
    """Uneven steps between smallest and largest, as ngspice writes them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(stop / smallest) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]
