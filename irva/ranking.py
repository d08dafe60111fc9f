import re
from dataclasses import dataclass

from . import netlist
from .bench import KINDS
from .decks import EDGES, count as count_decks
from .nominal import key


@dataclass
class Row:
    transistor: str
    sigma_volts: float
    minus: dict
    plus: dict

    def score(self, edge, kind):
        name = f"{kind}_{edge}"
        return abs(self.plus[name] - self.minus[name])


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def order(rows, edge, kind):
    """Most sensitive first; equal scores go by transistor name."""
    return sorted(rows, key=lambda row: (-row.score(edge, kind), natural(row.transistor)))


def top_pair(rows, edge, kind):
    ranked = order(rows, edge, kind)
    if len(ranked) < 2:
        raise ValueError("ranking needs at least two transistors")
    return ranked[0].transistor, ranked[1].transistor


def sigmas(bench, sigma0_volts, lmin_nm):
    return {t.name: netlist.sigma_volts(sigma0_volts, lmin_nm, t) for t in bench.cell.transistors}


def rank(bench, points, nominal, sigma_of, rank_sigma, workers):
    """Each transistor alone at minus and plus rank_sigma, at every state and point."""
    setups, holds, keys = [], [], []
    for state in bench.arcs.states:
        for slew, load in points:
            base = nominal[key(state, slew, load)]
            for transistor in bench.cell.transistors:
                for sign in (-1, 1):
                    shift = sign * rank_sigma * sigma_of[transistor.name]
                    setups.append(bench.setup(state, slew, load, ((transistor.parameter, shift),), "ranking", base))
                    holds.append(bench.hold_after(base))
                    keys.append((key(state, slew, load), transistor.name, sign))
    results = bench.run(setups, holds, workers, f"{bench.name} {bench.corner_name} ranking")
    measured = dict(zip(keys, results))

    out = {}
    for state in bench.arcs.states:
        for slew, load in points:
            point = key(state, slew, load)
            rows = [Row(t.name, sigma_of[t.name], measured[(point, t.name, -1)].values,
                        measured[(point, t.name, 1)].values) for t in bench.cell.transistors]
            pairs = {(edge, kind): top_pair(rows, edge, kind) for edge in EDGES for kind in KINDS}
            digests = [list(measured[(point, t.name, sign)].digests) for t in bench.cell.transistors
                       for sign in (-1, 1)]
            out[point] = {"rows": rows, "pairs": pairs, "decks": count_decks(digests), "digests": digests}
    return out


# VARIANCE OF THE SAMPLED PAIR

def pair_share(rows, pair, edge, kind, rank_sigma):
    """Share of the linear variance that the pair carries, and the all-device estimate's extra variance.

    Each score spans 2 * rank_sigma, so score / (2 * rank_sigma) is a transistor's linear sigma in ps.
    """
    missing = set(pair) - {row.transistor for row in rows}
    if len(set(pair)) != 2 or missing:
        raise ValueError(f"pair {pair} is not two ranked transistors")
    scores = {row.transistor: row.score(edge, kind) for row in rows}
    total = sum(score**2 for score in scores.values())
    if not total > 0.0:
        raise ValueError(f"{kind}_{edge}: every transistor scores zero, so the pair's share is undefined")
    carried = sum(scores[name] ** 2 for name in pair)
    others = sum((score / (2.0 * rank_sigma)) ** 2 for name, score in scores.items() if name not in pair)
    return carried / total, others


def all_device_sigma(sigma, others):
    """The reconstructed sigma with the other transistors' linear variance added."""
    return (sigma**2 + others) ** 0.5
