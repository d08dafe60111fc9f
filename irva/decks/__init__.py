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


def other(edge):
    return "fall" if edge == "rise" else "rise"


def _edge(setup, input_edge, output_edge, start, end):
    thresholds = setup.thresholds
    if output_edge == "rise":
        slew_from, slew_to = thresholds.slew_lower_rise, thresholds.slew_upper_rise
        settle_at = 1.0 - setup.settle_pct / 100.0
        output_mid = thresholds.output_rise
    else:
        slew_from, slew_to = thresholds.slew_upper_fall, thresholds.slew_lower_fall
        settle_at = setup.settle_pct / 100.0
        output_mid = thresholds.output_fall
    input_mid = thresholds.input_rise if input_edge == "rise" else thresholds.input_fall
    return dict(input=input_edge, output=output_edge, input_mid=_share(input_mid), output_mid=_share(output_mid),
                slew_from=_share(slew_from), slew_to=_share(slew_to), settle_at=f"{settle_at:.6g}",
                window_start=start, window_end=end)


def _share(percent):
    return f"{percent / 100.0:.6g}"


def timeline(setup, hold_ps):
    ramp = setup.thresholds.ramp_ps(setup.slew_ps)
    t1 = setup.delay_before_ps
    t2 = t1 + ramp + hold_ps
    t3 = t2 + ramp + hold_ps
    return t1, t2, t3, ramp


def transient(setup, hold_ps):
    t1, t2, t3, ramp = timeline(setup, hold_ps)
    cell = setup.cell
    nodes = list(cell.ports)
    edges = [
        _edge(setup, "rise", setup.output_on_rise, "t1", "t2"),
        _edge(setup, "fall", other(setup.output_on_rise), "t2", "t3"),
    ]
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
    template = ENVIRONMENT.get_template("transient.sp.j2")
    return template.render(
        title=setup.title,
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
        t1_ps=_number(t1), t2_ps=_number(t2), t3_ps=_number(t3), ramp_ps=_number(ramp),
        stop_ps=_number(t3 + 2 * setup.step_ps),
        step_ps=_number(setup.step_ps),
        edges=edges,
    )


def shift_measures(setup):
    """Names of the measures that read back each drawn shift in volts."""
    return [f"shift_{draw.transistor.lower()}" for draw in setup.draws]


def _number(value):
    return f"{float(value):.9g}"
