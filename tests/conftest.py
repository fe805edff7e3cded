"""Shared helpers of the analysis tests: the project's root on sys.path, synthetic
wrdata files and non-uniform time steps like a simulator's.

The tests are unittest.TestCase classes, so both `python3 -m pytest -q tests` and
`python3 -m unittest discover -s tests` run them from the project's root.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

F_LO = 2.44e9
W_IF = 2 * np.pi * 2e6


def simulator_times(t_end, fine, coarse, seed=1):
    """Strictly increasing times from 0 to t_end: random steps, fine ones in bursts (as at
    LO edges) and coarse ones between, so that sample density is far from uniform."""
    rng = np.random.default_rng(seed)
    groups = int(t_end / (44 * fine + 4.5 * coarse)) * 2 + 16  # twice the mean need
    bursts, calms = rng.integers(5, 40, size=groups), rng.integers(2, 10, size=groups)
    fine_step = np.repeat(np.tile([True, False], groups), np.column_stack((bursts, calms)).ravel())
    steps = np.where(fine_step, rng.uniform(fine, 3 * fine, fine_step.size), rng.uniform(coarse / 2, coarse, fine_step.size))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    if t[-1] < t_end:
        raise ValueError("simulator_times drew too few steps")
    t = t[t < t_end]
    return np.append(t, t_end)


def write_wrdata(path, names, columns):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    data = np.column_stack(columns)
    with open(path, "w") as stream:
        stream.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        np.savetxt(stream, data, fmt="% .10e", delimiter=" ")
    return Path(path)
