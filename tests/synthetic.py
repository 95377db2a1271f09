# ------------------------------------------------------------------------------
# synthetic.py   synthetic time vectors for the waveform tests
# ------------------------------------------------------------------------------
import numpy as np


def ragged_time(stop, seed, smallest=0.05e-12, largest=0.5e-12):
    """Uneven steps between smallest and largest, as ngspice writes them under
    the 0.5 ps step cap of the tune and model decks."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(stop / smallest) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]
