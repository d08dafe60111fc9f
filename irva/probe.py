import statistics

from . import checkpoint, decks, nominal, ranking, runner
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
            "digests": list(result.digests),
        })
    return rows


# ONE COPY OR TWO

def two_copies(text, output):
    """A deck with a second instance of the cell on its own output and load, measured as copy2_*.

    Only the timing probe uses it: both copies take the same draws, so the second copy must measure what the
    first does.
    """
    out = []
    for line in text.splitlines():
        out.append(line)
        if line.startswith("xdut "):
            words = line.split()
            words[0] = "xdut_2"
            words = [f"{output}_2" if word == output else word for word in words]
            out.append(" ".join(words))
        elif line.startswith(f"cload {output} "):
            out.append(line.replace(f"cload {output} ", f"cload_2 {output}_2 ", 1))
        elif line.startswith((".measure tran delay_", ".measure tran transition_")):
            out.append(line.replace(".measure tran ", ".measure tran copy2_", 1)
                       .replace(f"v({output})", f"v({output}_2)"))
    return "\n".join(out) + "\n"


def copies_timing(config, cell, flavour, repeats, workers):
    """ngspice time of a two-copy Monte Carlo deck against two one-copy decks, fresh runs only, for the deck of
    the rising input."""
    corner = config.text("grid.sigma_corner")
    bench = Bench(config, cell, flavour, corner)
    here = checkpoint.point(config, bench.name)
    measured = nominal.measure(bench, [here], workers)
    state = bench.arcs.states[0]
    base = measured[nominal.key(state, *here)]
    names = [transistor.name for transistor in bench.cell.transistors][:2]
    draws = [bench.draw(name, 1.0) for name in names]
    setup = bench.setup(state, *here, (), "copies probe", base, draws)
    hold = bench.hold_after(base)
    one = decks.transient(setup, hold, "rise")
    two = two_copies(one, bench.arcs.output)
    expected = runner.expected_measures(setup, "rise")
    doubled = expected + [f"copy2_{name}" for name in expected if name.startswith(("delay_", "transition_"))]

    folder = runner.BUILD / "runs" / "copies"
    seconds = {"one": [], "two": []}
    for _ in range(repeats):
        values, _, elapsed = runner.run_ngspice(one, folder / "one", setup.osdi, expected, bench.ignored_parameters)
        seconds["one"].append(elapsed)
        both, _, elapsed = runner.run_ngspice(two, folder / "two", setup.osdi, doubled, bench.ignored_parameters)
        seconds["two"].append(elapsed)
    for name in expected:
        if name.startswith(("delay_", "transition_")) and abs(both[f"copy2_{name}"] - values[name]) > 1e-15:
            raise ValueError(f"copies probe: the second copy measures {name} {both[f'copy2_{name}']:g} s "
                             f"against {values[name]:g} s")
    one_copy = statistics.median(seconds["one"])
    two_copy = statistics.median(seconds["two"])
    return {"cell": bench.name, "corner": corner, "state": state.name, "slew_ps": here[0], "load_ff": here[1],
            "repeats": repeats, "one_copy_s": one_copy, "two_one_copy_decks_s": 2 * one_copy,
            "two_copy_deck_s": two_copy, "ratio": two_copy / (2 * one_copy)}
