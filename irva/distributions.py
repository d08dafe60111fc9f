import io
import re
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np
import pandas

from . import files
from .bench import KINDS
from .decks import EDGES

SWEEP_COLUMNS = ["state", "slew_ps", "load_ff", "edge", "kind", "t_max_ps", "cdf", "pdf_per_ps", "p_fail",
                 "extension_share"]


# TAILS

def tails(distribution, probabilities):
    """T_max on the slow side at each failure probability, with the share from beyond the grid."""
    t_max, share = distribution.quantile(list(probabilities), "slow")
    return [{"probability": probability, "t_max": float(time), "extension_share": float(part)}
            for probability, time, part in zip(probabilities, t_max, share)]


# SWEEPS

def sweep_frame(results):
    """CDF, PDF and P[T > T_max] over the T_max sweep of every state, point, edge and kind."""
    frames = []
    for ((state, slew, load), edge, kind), result in sorted(results.items()):
        distribution = result.distribution
        frames.append(pandas.DataFrame({
            "state": state, "slew_ps": slew, "load_ff": load, "edge": edge, "kind": kind,
            "t_max_ps": distribution.t_max, "cdf": distribution.cdf, "pdf_per_ps": distribution.pdf,
            "p_fail": distribution.exceedance, "extension_share": distribution.extension_share}))
    if not frames:
        raise ValueError("no reconstruction to write")
    return pandas.concat(frames, ignore_index=True)[SWEEP_COLUMNS]


def write_sweeps(results, path, tail_probability):
    frame = sweep_frame(results)
    check_sweep(frame, tail_probability)
    buffer = io.StringIO()
    frame.to_csv(buffer, index=False, float_format="%.9g")
    return files.write_atomic(path, buffer.getvalue())


# PLOTS

def file_name(state):
    return re.sub(r"[^A-Za-z0-9]+", "_", state).strip("_")


def plot_point(cell, corner, state, slew, load, results, path):
    """CDF, PDF and log P[T > T_max] of one state at one point, delay and transition, both edges."""
    figure, axes = plt.subplots(3, 2, figsize=(10, 10), sharex="col")
    for column, kind in enumerate(KINDS):
        for edge in EDGES:
            distribution = results[((state, slew, load), edge, kind)].distribution
            label = f"{edge}, sigma {distribution.sigma:.3g} ps"
            axes[0, column].plot(distribution.t_max, distribution.cdf, label=label)
            axes[1, column].plot(distribution.t_max, distribution.pdf, label=label)
            positive = distribution.exceedance > 0.0
            axes[2, column].semilogy(distribution.t_max[positive], distribution.exceedance[positive], label=label)
        axes[0, column].set_title(f"{kind}")
        axes[0, column].set_ylabel("CDF")
        axes[1, column].set_ylabel("PDF (1/ps)")
        axes[2, column].set_ylabel("P[T > T_max]")
        axes[2, column].set_xlabel("T_max (ps)")
        axes[2, column].set_ylim(1e-12, 2.0)
        for axis in axes[:, column]:
            axis.grid(True, which="both", alpha=0.3)
            axis.legend(fontsize=8)
    figure.suptitle(f"{cell} {corner}, {state}, slew {slew:g} ps, load {load:g} fF")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    temporary = Path(path).with_name(f".{Path(path).name}.tmp.png")
    figure.savefig(temporary, dpi=80)
    plt.close(figure)
    temporary.replace(path)
    return Path(path)


def plot_check_point(cell, corner, states, slew, load, results, folder):
    key = (round(float(slew), 6), round(float(load), 6))
    paths = []
    for state in states:
        if ((state, *key), EDGES[0], KINDS[0]) not in results:
            raise ValueError(f"{cell} {corner}: no reconstruction of {state} at the check point "
                             f"({slew:g} ps, {load:g} fF)")
        paths.append(plot_point(cell, corner, state, *key, results,
                                Path(folder) / f"{cell}_{file_name(state)}.png"))
    return paths


def check_sweep(frame, tail_probability):
    """Every sweep reaches the tail probability on both sides."""
    for where, rows in frame.groupby(["state", "slew_ps", "load_ff", "edge", "kind"]):
        if rows["cdf"].iloc[0] > tail_probability or rows["p_fail"].iloc[-1] > tail_probability:
            raise ValueError(f"sweep of {where} ends at CDF {rows['cdf'].iloc[0]:.3g} and "
                             f"P {rows['p_fail'].iloc[-1]:.3g}, short of {tail_probability:g}")
        if np.any(np.diff(rows["t_max_ps"].to_numpy()) <= 0.0):
            raise ValueError(f"sweep of {where} does not rise")
