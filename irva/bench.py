import dataclasses
import time
from dataclasses import dataclass

from . import arcs, decks, header, kit, netlist, runner

KINDS = ("delay", "transition")


@dataclass
class Measurement:
    """One measurement's figures in ps and fF, with the SHA-256 of each deck that made them (EDGES order)."""
    values: dict
    digests: tuple
    hold_ps: float
    cached: bool
    seconds: float


def capacitance_spans(thresholds, input_edge):
    """Share of the swing over which each partial charge of the input is taken: the input's own transition,
    and from the start of its ramp to its delay threshold."""
    lower, upper = decks.input_span(thresholds, input_edge)
    middle = thresholds.input_rise if input_edge == "rise" else thresholds.input_fall
    return {"transition": (decks.ramp_share(upper, input_edge) - decks.ramp_share(lower, input_edge)) / 100.0,
            "threshold": decks.ramp_share(middle, input_edge) / 100.0}


class Bench:
    """A cell at one corner, ready to make decks."""

    def __init__(self, config, cell, flavour, corner):
        self.config = config
        self.cell = netlist.read_cell(config, cell, flavour)
        self.name = self.cell.name
        self.corner = config.corner(corner)
        self.corner_name = corner
        self.arcs = arcs.read_arcs(config, self.name, corner)
        self.header = header.kit_header(config, [self.name], corner)
        self.thresholds = self.header.thresholds()
        for name, key in (("vdd", "nom_voltage"), ("temperature", "nom_temperature")):
            if abs(self.corner[name] - self.header.number(key)) > 1e-9:
                raise kit.KitError(f"corner {corner}: {name} {self.corner[name]:g} differs from the kit Liberty's "
                                   f"{key} {self.header.number(key):g} ({self.header.source})")
        self.model = kit.model_file(config, corner)
        self.osdi = kit.osdi_file(config)
        self.vdd = self.corner["vdd"]
        self.first_hold = config.number("window.first_hold_ps")
        self.margin = config.number("window.window_margin")
        self.doublings = config.count("window.window_doublings")
        self.halvings = config.count("window.step_halvings")
        self.settle_pct = config.number("window.settle_pct")
        self.delay_before = config.number("window.delay_before_ps")
        self.step = config.number("window.max_step_ps")
        self.steps_per_transition = config.number("window.steps_per_transition")
        self.ignored_parameters = tuple(config.texts("ngspice.ignored_model_parameters"))
        self.stats = {}
        missing = set(self.cell.inputs) ^ set(self.arcs.inputs)
        if missing or self.arcs.output not in self.cell.ports:
            raise kit.KitError(f"{self.name}: pins of the netlist and the kit Liberty differ")

    def restrict(self, state_name):
        """Keep one side state, in every group that allows it."""
        known = [state.name for state in self.arcs.states]
        if state_name not in known:
            raise kit.KitError(f"{self.name} has no side state {state_name} (states: {'; '.join(known)})")
        groups = [dataclasses.replace(group, states=[state for state in group.states if state.name == state_name])
                  for group in self.arcs.groups if state_name in [state.name for state in group.states]]
        self.arcs = dataclasses.replace(self.arcs, groups=groups)

    def setup(self, state, slew, load, shifts=(), role="nominal", base=None, draws=()):
        shifted = " ".join(f"{name}={value * 1e3:+.3f}mV" for name, value in shifts) or "no shift"
        if draws:
            shifted = "drawn " + " ".join(f"{draw.transistor}={draw.z:+.4f}" for draw in draws)
        title = (f"{self.name} {self.corner_name} {role} {state.name} slew {slew:g} ps load {load:g} fF, {shifted}")
        return decks.Setup(
            title=title, cell=self.cell, corner=self.corner, model=self.model, osdi=self.osdi,
            thresholds=self.thresholds, pin=state.pin, output=self.arcs.output, side=state.side,
            output_on_rise=state.output_on_rise, slew_ps=float(slew), load_ff=float(load),
            shifts=tuple(shifts), delay_before_ps=self.delay_before, step_ps=self.step_after(base, slew),
            settle_pct=self.settle_pct, draws=tuple(draws),
            sigma0_volts=self.config.sigma0_volts(self.cell.flavour) if draws else 0.0,
            lmin_nm=self.config.number("grid.lmin_nm") if draws else 0.0)

    def draw(self, transistor, z):
        """A standard normal draw that the deck turns into volts with its own area law."""
        found = self.cell.transistor(transistor)
        return decks.Draw(found.name, found.parameter, float(z), found.length_text, tuple(found.nfin_texts))

    def job(self, setup, hold):
        return runner.Job(setup.title, setup, hold, self.doublings, self.halvings, self.ignored_parameters)

    def convert(self, setup, outcome):
        t1, _, _ = decks.timeline(setup, outcome.hold_ps)
        raw = outcome.values
        values = {}
        for edge in decks.EDGES:
            values[f"delay_{edge}"] = raw[f"delay_{edge}"] * 1e12
            values[f"transition_{edge}"] = raw[f"transition_{edge}"] * 1e12 / self.thresholds.slew_derate
            values[f"settle_{edge}"] = raw[f"settle_{edge}"] * 1e12 - t1
        # the source delivers charge to a rising input, so its current is negative there
        for edge, sign in (("rise", -1.0), ("fall", 1.0)):
            values[f"capacitance_{edge}"] = sign * raw[f"charge_{edge}"] / self.vdd * 1e15
            for span, swing in capacitance_spans(self.thresholds, edge).items():
                values[f"capacitance_{edge}_{span}"] = sign * raw[f"charge_{edge}_{span}"] / (swing * self.vdd) * 1e15
        for draw, name in zip(setup.draws, decks.shift_measures(setup)):
            values[f"shift_{draw.transistor}"] = raw[name]
        return Measurement(values, outcome.digests, outcome.hold_ps, outcome.cached, outcome.seconds)

    def step_after(self, nominal, slew):
        """Nominal decks take the fixed step; later decks one scaled to the point's fastest edge."""
        if nominal is None:
            return self.step
        fastest = min(nominal.values["transition_rise"], nominal.values["transition_fall"],
                      self.thresholds.ramp_ps(slew))
        return max(self.step, fastest / self.steps_per_transition)

    def hold_after(self, nominal):
        """Hold for decks at a point whose nominal run is known."""
        return self.margin * max(nominal.values["settle_rise"], nominal.values["settle_fall"])

    def run(self, setups, holds, workers, what):
        jobs = [self.job(setup, hold) for setup, hold in zip(setups, holds)]
        start = time.perf_counter()
        outcomes = runner.run(jobs, workers, what)
        step = self.stats.setdefault(what.split()[-1], {"decks": 0, "cached": 0, "bad_cache_entries": 0,
                                                        "warnings": 0, "warning_texts": {},
                                                        "ngspice_seconds": 0.0, "wall_seconds": 0.0})
        step["decks"] += sum(outcome.decks for outcome in outcomes)
        step["cached"] += sum(outcome.cached_decks for outcome in outcomes)
        step["bad_cache_entries"] += sum(outcome.bad_entries for outcome in outcomes)
        for outcome in outcomes:
            step["warnings"] += len(outcome.warnings)
            for text in outcome.warnings:
                step["warning_texts"][text] = step["warning_texts"].get(text, 0) + 1
        step["ngspice_seconds"] += sum(outcome.fresh_seconds for outcome in outcomes)
        step["wall_seconds"] += time.perf_counter() - start
        return [self.convert(setup, outcome) for setup, outcome in zip(setups, outcomes)]
