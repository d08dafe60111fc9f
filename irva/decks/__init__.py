from dataclasses import dataclass
from pathlib import Path

import jinja2

from .. import kit, ngspice

ENVIRONMENT = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)

EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float

    def ramp_ps(self, slew_ps):
        """Full-swing time of a straight ramp whose measured slew is the table's."""
        return slew_ps * self.slew_derate / ((self.slew_upper_rise - self.slew_lower_rise) / 100.0)


@dataclass(frozen=True)
class Draw:
    """A standard normal draw for one transistor, with its length and finger fin counts as the kit writes them."""
    transistor: str
    parameter: str
    z: float
    length: str
    nfins: tuple


@dataclass(frozen=True)
class Setup:
    """Everything a transient deck depends on but the hold time."""
    title: str
    cell: object
    corner: dict
    model: str
    osdi: str
    thresholds: Thresholds
    pin: str
    output: str
    side: tuple
    output_on_rise: str
    slew_ps: float
    load_ff: float
    shifts: tuple
    delay_before_ps: float
    step_ps: float
    settle_pct: float
    draws: tuple = ()
    sigma0_volts: float = 0.0
    lmin_nm: float = 0.0
    gmin_stepping: bool = False  # operating point by gmin stepping only (.option noopiter)


def other(edge):
    return "fall" if edge == "rise" else "rise"


def _edge(setup, input_edge):
    thresholds = setup.thresholds
    output = output_edge(setup, input_edge)
    if output == "rise":
        slew_from, slew_to = thresholds.slew_lower_rise, thresholds.slew_upper_rise
        settle_at = 1.0 - setup.settle_pct / 100.0
        output_mid = thresholds.output_rise
    else:
        slew_from, slew_to = thresholds.slew_upper_fall, thresholds.slew_lower_fall
        settle_at = setup.settle_pct / 100.0
        output_mid = thresholds.output_fall
    input_mid = thresholds.input_rise if input_edge == "rise" else thresholds.input_fall
    lower, upper = input_span(thresholds, input_edge)
    return dict(input=input_edge, output=output, input_mid=_share(input_mid), output_mid=_share(output_mid),
                slew_from=_share(slew_from), slew_to=_share(slew_to), settle_at=f"{settle_at:.6g}",
                transition_from=_share(ramp_share(lower, input_edge)), transition_to=_share(ramp_share(upper, input_edge)),
                threshold_at=_share(ramp_share(input_mid, input_edge)))


def input_span(thresholds, input_edge):
    """The input's own slew thresholds in percent of the swing, in the order that the ramp crosses them."""
    if input_edge == "rise":
        return thresholds.slew_lower_rise, thresholds.slew_upper_rise
    return thresholds.slew_upper_fall, thresholds.slew_lower_fall


def ramp_share(level_pct, input_edge):
    """Percent of the ramp's full-swing time at which the input crosses a level given in percent of vdd."""
    return level_pct if input_edge == "rise" else 100.0 - level_pct


def _share(percent):
    return f"{percent / 100.0:.6g}"


def output_edge(setup, input_edge):
    return setup.output_on_rise if input_edge == "rise" else other(setup.output_on_rise)


def timeline(setup, hold_ps):
    """Start of the input ramp, end of the window and the ramp's full-swing time, in ps."""
    ramp = setup.thresholds.ramp_ps(setup.slew_ps)
    t1 = setup.delay_before_ps
    t2 = t1 + ramp + hold_ps
    return t1, t2, ramp


def transient(setup, hold_ps, input_edge):
    """The deck of one input edge. Each edge starts from the DC operating point of its own deck, because a cell
    that switched a few hundred ps before still holds charge on floating internal nodes: AOI22xp5's output rise
    after a falling edge read 0.48 % fast with a hold of 400 ps and still 0.22 % fast after 4.8 ns."""
    if input_edge not in EDGES:
        raise ValueError(f"no input edge {input_edge!r}")
    t1, t2, ramp = timeline(setup, hold_ps)
    cell = setup.cell
    nodes = list(cell.ports)
    known = {transistor.parameter for transistor in cell.transistors}
    unknown = [name for name, _ in setup.shifts if name not in known]
    unknown += [draw.parameter for draw in setup.draws if draw.parameter not in known]
    shared = {name for name, _ in setup.shifts} & {draw.parameter for draw in setup.draws}
    if shared:
        raise ValueError(f"{cell.name}: {', '.join(sorted(shared))} both shifted and drawn")
    if setup.draws and not (setup.sigma0_volts > 0 and setup.lmin_nm > 0):
        raise ValueError(f"{cell.name}: drawn thresholds need a positive sigma0 and minimum length")
    if unknown:
        # ngspice ignores an unknown subcircuit parameter without a word
        raise ValueError(f"{cell.name} has no threshold parameter {', '.join(unknown)}")
    low, high = "0", "{vdd}"
    template = ENVIRONMENT.get_template("transient.sp.j2")
    return template.render(
        title=f"{setup.title}, input {input_edge}",
        simulator=ngspice.version(),
        spiceinit=ngspice.spiceinit(setup.osdi).strip().replace("\n", "; "),
        hashes=[("model", kit.file_hash(setup.model)), ("osdi", kit.file_hash(setup.osdi)),
                ("ngspice", kit.file_hash(ngspice.binary()))],
        model=setup.model,
        temperature=_number(setup.corner["temperature"]),
        vdd=_number(setup.corner["vdd"]),
        subcircuit=cell.instrumented_text.rstrip(),
        cell=cell.name,
        nodes=nodes,
        shifts=[(name, _number(value)) for name, value in setup.shifts],
        draws=[dict(name=draw.transistor.lower(), parameter=draw.parameter, z=_number(draw.z), length=draw.length,
                    nfins="+".join(draw.nfins)) for draw in setup.draws],
        sigma0=_number(setup.sigma0_volts),
        lmin=_number(setup.lmin_nm * 1e-9),
        side=list(setup.side),
        pin=setup.pin,
        output=setup.output,
        slew_ps=_number(setup.slew_ps),
        load_ff=_number(setup.load_ff),
        t1_ps=_number(t1), t2_ps=_number(t2), ramp_ps=_number(ramp),
        start_level=low if input_edge == "rise" else high,
        end_level=high if input_edge == "rise" else low,
        stop_ps=_number(t2 + 2 * setup.step_ps),
        step_ps=_number(setup.step_ps),
        gmin_stepping=setup.gmin_stepping,
        edge=_edge(setup, input_edge),
    )


def operating_point(text):
    """The operating point deck of a transient deck: the same circuit with .op for .tran and no measures."""
    lines = text.splitlines()
    analyses = [index for index, line in enumerate(lines) if line.startswith(".tran ")]
    if len(analyses) != 1:
        raise ValueError(f"a transient deck holds one .tran line, not {len(analyses)}")
    lines[analyses[0]] = ".op"
    return "\n".join(line for line in lines if not line.startswith(".measure ")) + "\n"


def count(digests):
    """Decks behind a list of measurements, each a list of deck digests."""
    return sum(len(pair) for pair in digests)


def shift_measures(setup):
    """Names of the measures that read back each drawn shift in volts."""
    return [f"shift_{draw.transistor.lower()}" for draw in setup.draws]


def _number(value):
    return f"{float(value):.9g}"
