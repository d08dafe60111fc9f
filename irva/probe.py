from . import nominal, ranking
from .bench import Bench


def slow_corner_probe(config, cell, flavour, corner, workers):
    """One deck at the corner's largest slew and load with the top transistor at plus rank_sigma."""
    bench = Bench(config, cell, flavour, corner)
    slew = max(config.numbers("grid.slews_ps"))
    load = max(config.loads(cell))
    measured = nominal.measure(bench, [(slew, load)], workers)
    sigma_of = ranking.sigmas(bench, config.sigma0_volts(flavour), config.number("grid.lmin_nm"))
    rank_sigma = config.number("variation.rank_sigma")
    ranked = ranking.rank(bench, [(slew, load)], measured, sigma_of, rank_sigma, workers)

    rows = []
    for state in bench.arcs.states:
        point = nominal.key(state, slew, load)
        base = measured[point]
        edge = max(("rise", "fall"), key=lambda name: base.values[f"delay_{name}"])
        top = ranking.top_pair(ranked[point]["rows"], edge, "delay")[0]
        shift = rank_sigma * sigma_of[top]
        setup = bench.setup(state, slew, load, ((bench.cell.transistor(top).parameter, shift),), "probe", base)
        result = bench.run([setup], [bench.hold_after(base)], workers, f"{bench.name} {corner} probe")[0]
        rows.append({
            "cell": bench.name, "corner": corner, "state": state.name, "slew_ps": slew, "load_ff": load,
            "transistor": top, "shift_mV": shift * 1e3, "edge": edge,
            "nominal_delay_ps": base.values[f"delay_{edge}"], "shifted_delay_ps": result.values[f"delay_{edge}"],
            "hold_ps": result.hold_ps, "ngspice_seconds": result.seconds, "cached": result.cached,
            "digest": result.digest,
        })
    return rows
