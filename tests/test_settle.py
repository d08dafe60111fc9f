import re
import subprocess

import pytest

from irva import decks, ngspice
from irva.bench import Bench

# the slowest table points: the largest load, with the fastest and the slowest input slew
POINTS = {"BUFx8": [(10.0, 184.32), (160.0, 184.32)], "XOR2xp5": [(10.0, 23.04), (160.0, 23.04)]}
LIMIT_PCT = 0.1
REFERENCE_HOLD_PS = 3000.0


def reference_deck(bench, state, slew, load, input_edge, step_ps):
    """The edge alone from the DC operating point, written here rather than from the product's template."""
    vdd = bench.vdd
    ramp = bench.thresholds.ramp_ps(slew)
    start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    output = decks.output_edge(state, input_edge)
    lower = bench.thresholds.slew_lower_rise if output == "rise" else bench.thresholds.slew_upper_fall
    upper = bench.thresholds.slew_upper_rise if output == "rise" else bench.thresholds.slew_lower_fall
    input_mid = bench.thresholds.input_rise if input_edge == "rise" else bench.thresholds.input_fall
    output_mid = bench.thresholds.output_rise if output == "rise" else bench.thresholds.output_fall
    nodes = " ".join(bench.cell.ports)
    side = "\n".join(f"vside_{pin} {pin} 0 {vdd * level}" for pin, level in state.side)
    stop = 20.0 + ramp + REFERENCE_HOLD_PS
    return f"""* reference: {bench.name} {bench.corner_name} {state.name} input {input_edge} alone
.include {bench.model}
.temp {bench.corner['temperature']}
{bench.cell.instrumented_text}
xcell {nodes} {bench.name}
vsupply VDD 0 {vdd}
vground VSS 0 0
{side}
vstimulus {state.pin} 0 pwl(0 {start} 20p {start} {20.0 + ramp}p {end})
cout {bench.arcs.output} 0 {load}f
.tran {step_ps}p {stop}p 0 {step_ps}p
.measure tran delay trig v({state.pin}) val={vdd * input_mid / 100} {input_edge}=1 targ v({bench.arcs.output}) val={vdd * output_mid / 100} {output}=1
.measure tran transition trig v({bench.arcs.output}) val={vdd * lower / 100} {output}=1 targ v({bench.arcs.output}) val={vdd * upper / 100} {output}=1
.end
""", output


def run_reference(text, folder, osdi):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(ngspice.spiceinit(osdi))
    (folder / "reference.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "reference.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    values = dict(re.findall(r"^(delay|transition)\s*=\s*([-+0-9.eE]+)", result.stdout, flags=re.M))
    assert set(values) == {"delay", "transition"}, f"{folder}/reference.sp: {result.stdout[-600:]}"
    return {name: float(value) * 1e12 for name, value in values.items()}


@pytest.fixture(scope="module")
def measured(settings, tmp_path_factory):
    """The product's measurement and the reference of every edge at the slowest points, at tt and ss."""
    folder = tmp_path_factory.mktemp("settle")
    rows = []
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(folder)
        for cell, points in POINTS.items():
            for corner in ("tt", "ss"):
                bench = Bench(settings, cell, "R", corner)
                setups = [bench.setup(state, slew, load) for state in bench.arcs.states for slew, load in points]
                results = bench.run(setups, [bench.first_hold] * len(setups), 2, f"{cell} {corner} settle")
                for setup, result, (state, (slew, load)) in zip(
                        setups, results, [(state, point) for state in bench.arcs.states for point in points]):
                    for input_edge in decks.EDGES:
                        text, output = reference_deck(bench, state, slew, load, input_edge, setup.step_ps)
                        reference = run_reference(text, folder / f"{cell}_{corner}_{len(rows)}", bench.osdi)
                        rows.append({"where": f"{cell} {corner} {state.name} {slew:g} ps {load:g} fF "
                                              f"input {input_edge}",
                                     "delay": (result.values[f"delay_{output}"], reference["delay"]),
                                     "transition": (result.values[f"transition_{output}"],
                                                    reference["transition"])})
    return rows


def error_pct(pair):
    product, reference = pair
    return 100.0 * (product - reference) / reference


@pytest.mark.parametrize("kind", ["delay", "transition"])
def test_every_edge_equals_the_edge_alone(measured, kind, record_property):
    assert len(measured) == 2 * 2 * (1 + 4) * 2
    worst = max(measured, key=lambda row: abs(error_pct(row[kind])))
    record_property(f"worst_{kind}", f"{worst['where']}: {error_pct(worst[kind]):+.4f} %")
    misses = [f"{row['where']}: {error_pct(row[kind]):+.4f} %" for row in measured
              if abs(error_pct(row[kind])) > LIMIT_PCT]
    assert not misses, misses


def test_the_reference_sees_a_first_edge(settings, tmp_path, monkeypatch):
    """The comparison can fail: BUFx8's falling input 412.5 ps after a rising one reads its delay 1.8 % short."""
    monkeypatch.chdir(tmp_path)
    bench = Bench(settings, "BUFx8", "R", "tt")
    state = bench.arcs.states[0]
    setup = bench.setup(state, 10.0, 184.32)
    alone, output = reference_deck(bench, state, 10.0, 184.32, "fall", setup.step_ps)
    ramp = bench.thresholds.ramp_ps(10.0)
    early = alone.replace(f"vstimulus A 0 pwl(0 {bench.vdd} 20p {bench.vdd} {20.0 + ramp}p 0.0)",
                          f"vstimulus A 0 pwl(0 0.0 20p 0.0 {20.0 + ramp}p {bench.vdd} 432.5p {bench.vdd} "
                          f"{432.5 + ramp}p 0.0)")
    assert early != alone
    values = run_reference(early, tmp_path / "early", bench.osdi)
    reference = run_reference(alone, tmp_path / "alone", bench.osdi)
    assert output == "fall"
    assert error_pct((values["delay"], reference["delay"])) < -1.0
