import glob
import math
import re
from types import SimpleNamespace
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from conftest import CASES
from irva import config, paths
from irva.paths import PathEnd, PathError

ROOT = Path(__file__).parent.parent
CHAIN = CASES / "chain.v"
STA_OUTPUT = CASES / "sta_paths_tt.txt"


@pytest.fixture(scope="module")
def settings():
    return paths.settings_of(config.load(ROOT / "config" / "irva.toml"))


def end_of(launch, index, arrival, end="out", edge="fall"):
    return PathEnd(launch, index, end, edge, arrival, (("in", 0.0), ("u1/A", 0.0), ("u1/Y", arrival / 2),
                                                     (end, arrival)), arrival, 1.0)


# NETLIST

def test_chain_reads_every_instance():
    design = paths.read_verilog(CHAIN, "chain")
    assert design.inputs == ("in", "s1", "s0") and design.outputs == ("out",)
    assert [instance.cell.split("_")[0] for instance in design.instances] == [
        "INVx1", "NAND3xp33", "AOI22xp5", "XOR2xp5", "XOR2xp5", "MAJIxp5", "BUFx8"]
    assert dict(design.instances[2].pins) == {"A1": "n2", "A2": "s1", "B1": "s1", "B2": "s0", "Y": "n3"}


@pytest.mark.parametrize("old, new, message", [
    (".B(s1), .C(s1)", ".B(s1), s1", r"chain.v:6: instance u2 connection 's1' is not .PIN\(net\)"),
    ("assign", "assign", None),
    ("module chain", "module other", "no module chain"),
])
def test_a_garbled_netlist_fails_with_its_line(tmp_path, old, new, message):
    if message is None:
        path = tmp_path / "chain.v"
        path.write_text(CHAIN.read_text().replace("endmodule", "  assign out2 = n1;\nendmodule"))
        with pytest.raises(PathError, match=r"chain.v:12: cannot read statement"):
            paths.read_verilog(path, "chain")
        return
    path = tmp_path / "chain.v"
    text = CHAIN.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(PathError, match=message):
        paths.read_verilog(path, "chain")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(PathError, match="netlist not found"):
        paths.read_verilog(tmp_path / "none.v", "chain")


# OPENSTA OUTPUT

def test_sta_output_gives_both_launches():
    ends = paths.parse_sta(STA_OUTPUT.read_text(), "case")
    assert [(end.launch, end.end, end.edge) for end in ends] == [("fall", "out", "rise"), ("rise", "out", "fall")]
    rise = ends[1]
    # the arrival is the mean at the last point; OpenSTA's own arrival in POCV mode adds its sigma
    assert rise.arrival_ps == pytest.approx(127.928505)
    assert rise.with_sigma_ps > rise.arrival_ps
    assert len(rise.points) == 16
    assert rise.points[3] == ("u2/A", pytest.approx(14.526154), pytest.approx(14.046391), pytest.approx(12.523209))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("irva done\n", ""), "ends before 'irva done'"),
    (lambda text: text.replace("irva point rise 0 u3/Y", "irva point rise 0 u3/Y x", 1), r"case:\d+: unexpected"),
    (lambda text: "Warning: ignored something\n" + text, "case:1: unexpected OpenSTA output: Warning"),
    (lambda text: re.sub(r"irva (path|point) fall.*\n", "", text), "no path launched by a fall input"),
    (lambda text: text.replace("irva point rise 0 out ", "irva point rise 0 u7/Y "), "ends at u7/Y, reported out"),
    (lambda text: text + "irva path rise 1 out v 1e-10\n", "output after the end line"),
])
def test_garbled_sta_output_fails(change, message):
    with pytest.raises(PathError, match=message):
        paths.parse_sta(change(STA_OUTPUT.read_text()), "case")


# COMPARISON

@pytest.mark.parametrize("sta, passes", [(110.01, False), (109.99, True), (89.99, False), (90.01, True)])
def test_a_path_just_past_the_limit_fails(sta, passes):
    rows, worst = paths.compare([end_of("rise", 0, sta)], {("rise", 0): 100.0}, 10.0)
    assert rows[0]["passes"] is passes
    assert worst["error_pct"] == pytest.approx(sta - 100.0)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_is_the_largest_error_in_both_orders(order):
    ends = [end_of("rise", 0, 91.0), end_of("fall", 0, 108.0)][::order]
    rows, worst = paths.compare(ends, {("rise", 0): 100.0, ("fall", 0): 100.0}, 10.0)
    assert worst["launch"] == "rise" and worst["error_pct"] == pytest.approx(-9.0)


@pytest.mark.parametrize("simulated, message", [
    ({}, "no ngspice arrival for the rise path 0"),
    ({("rise", 0): 0.0}, "is not a positive time"),
    ({("rise", 0): float("nan")}, "is not a positive time"),
])
def test_a_missing_or_garbled_ngspice_arrival_fails(simulated, message):
    with pytest.raises(PathError, match=message):
        paths.compare([end_of("rise", 0, 100.0)], simulated, 10.0)


def test_a_garbled_case_value_fails(tmp_path):
    path = tmp_path / "irva.toml"
    path.write_text((ROOT / "config" / "irva.toml").read_text().replace("s1 = 1", "s1 = 2")
                    .replace('refined = "refined.toml"', f'refined = "{ROOT / "config" / "refined.toml"}"'))
    with pytest.raises(PathError, match="paths.cases.s1 must be 0 or 1"):
        paths.settings_of(config.load(path))


# DECK

def test_deck_ties_the_side_inputs_and_measures_each_launch_after_its_edge(settings):
    design = paths.read_verilog(CHAIN, "chain")
    ends = paths.parse_sta(STA_OUTPUT.read_text(), "case")
    text = paths.deck(config.load(ROOT / "config" / "irva.toml"), design, "tt", ends, settings, 600.0, 1.0)
    assert "vcase_s1 s1 0 {vdd}" in text and "vcase_s0 s0 0 0" in text
    assert "cload_out out 0 5.76f" in text
    assert re.search(r"measure tran arrival_rise_0 trig v\(in\) val=\{vdd\*0\.5\} rise=1 "
                     r"targ v\(out\) val=\{vdd\*0\.5\} td=\{t1\} fall=1", text)
    assert re.search(r"measure tran arrival_fall_0 trig v\(in\) val=\{vdd\*0\.5\} fall=1 "
                     r"targ v\(out\) val=\{vdd\*0\.5\} td=\{t2\} rise=1", text)
    assert "xu3 " in text and text.count(".subckt XOR2xp5_ASAP7_75t_R ") == 1


# ONE PATH BY HAND

def _tables(files):
    """(cell, related pin, when) -> tables, and (cell, pin) -> the upper ends of the rise and fall capacitance
    ranges, read independently of the product's own reader."""
    timing, caps = {}, {}
    for name in files:
        text = re.sub(r"/\*.*?\*/", "", Path(name).read_text(), flags=re.S)
        library = parse_liberty(text)
        for cell in library.get_groups("cell"):
            cell_name = cell.args[0].strip('"')
            for pin in cell.get_groups("pin"):
                pin_name = pin.args[0].strip('"')
                if str(pin["direction"]).strip('"') == "input":
                    # a max path takes the upper end of each capacitance range
                    caps[(cell_name, pin_name)] = (float(pin["rise_capacitance_range"][1]),
                                                   float(pin["fall_capacitance_range"][1]))
                for group in pin.get_groups("timing"):
                    when = group.get("when")
                    key = (cell_name, str(group["related_pin"]).strip('"'), str(when).strip('"') if when else None)
                    entry = {}
                    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        found = group.get_groups(table)[0]
                        entry[table] = ([float(v) for v in str(found["index_1"][0]).strip('"').split(",")],
                                        [float(v) for v in str(found["index_2"][0]).strip('"').split(",")],
                                        found.get_array("values"))
                    timing[key] = entry
    return timing, caps


def _bilinear(table, slew, load):
    slews, loads, values = table
    i = max(0, min(len(slews) - 2, sum(1 for s in slews if s <= slew) - 1))
    j = max(0, min(len(loads) - 2, sum(1 for c in loads if c <= load) - 1))
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def test_one_path_against_a_hand_sum_of_table_lookups(settings):
    """The rise-launched path at tt through the committed fragments, stage by stage: each delay looked up
    bilinearly at the slew that OpenSTA reports at the stage's input pin and the summed capacitance of its
    fan-out. OpenSTA merges slews over every arc into a pin, so the slews are taken from it, not summed here."""
    files = sorted(glob.glob(str(ROOT / "lib" / "tt" / "*.lib")))
    design = paths.read_verilog(CHAIN, "chain")
    output = paths.run_sta(files, CHAIN, design, settings)
    ends = {end.launch: end for end in paths.parse_sta(output, "sta")}
    timing, caps = _tables(files)

    # stage, related pin, when group at s1 = 1 and s0 = 0, and the fan-out pins of its output
    stages = [
        ("INVx1_ASAP7_75t_R", "A", None, [("NAND3xp33_ASAP7_75t_R", "A")], -1),
        ("NAND3xp33_ASAP7_75t_R", "A", None, [("AOI22xp5_ASAP7_75t_R", "A1")], -1),
        ("AOI22xp5_ASAP7_75t_R", "A1", "(A2 * B1 * !B2)", [("XOR2xp5_ASAP7_75t_R", "A")], -1),
        ("XOR2xp5_ASAP7_75t_R", "A", "!B", [("XOR2xp5_ASAP7_75t_R", "A")], 1),
        ("XOR2xp5_ASAP7_75t_R", "A", "B", [("MAJIxp5_ASAP7_75t_R", "A")], -1),
        ("MAJIxp5_ASAP7_75t_R", "A", "(B * !C)", [("BUFx8_ASAP7_75t_R", "A")], -1),
        ("BUFx8_ASAP7_75t_R", "A", None, [], 1),
    ]
    points = ends["rise"].points
    edge, arrival = "rise", 0.0
    for number, (cell, pin, when, fanout, sense) in enumerate(stages):
        input_point, output_point = points[1 + 2 * number], points[2 + 2 * number]
        slew = input_point[2] if edge == "rise" else input_point[3]
        out_edge = edge if sense > 0 else ("fall" if edge == "rise" else "rise")
        load = (sum(caps[pin_of][0 if out_edge == "rise" else 1] for pin_of in fanout) if fanout
                else settings["loads"][0][1])
        delay = _bilinear(timing[(cell, pin, when)][f"cell_{out_edge}"], slew, load)
        assert output_point[1] - input_point[1] == pytest.approx(delay, rel=1e-3, abs=1e-3), output_point[0]
        arrival += delay
        edge = out_edge
    assert edge == ends["rise"].edge == "fall"
    assert ends["rise"].arrival_ps == pytest.approx(arrival, rel=1e-3)
    assert not math.isclose(ends["fall"].arrival_ps, arrival, rel_tol=2e-2)


# MORE NETLIST, OUTPUT AND SETTINGS CASES

@pytest.mark.parametrize("change, message", [
    (lambda text: "/* a\n   b */\n" + text.replace(".B(s1), .C(s1)", ".B(s1), s1"), r"chain.v:8: instance u2"),
    (lambda text: text.replace(".Y(out));", ".Y(out))"), r"chain.v:11: cannot read statement"),
    (lambda text: text.replace("input in,", "input [1:0] in,"), r"port '\[1:0\] in' is not a plain scalar name"),
    (lambda text: text.replace(".Y(n1))", ".Y(n1) x)"), r"chain.v:5: instance u1 connection"),
    (lambda text: "module chain (in, out);\n  input in;\n  output out;\nendmodule\n", "has no instances"),
])
def test_more_garbled_netlists_fail(tmp_path, change, message):
    path = tmp_path / "chain.v"
    path.write_text(change(CHAIN.read_text()))
    with pytest.raises(PathError, match=message):
        paths.read_verilog(path, "chain")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("1.3374529261866996e-10", "1e999"), "is not a positive time"),
    (lambda text: re.sub(r"irva point rise 0 .*\n", "", text), "path rise 0 has no points"),
    (lambda text: text.replace("1.3374529261866996e-10", "1.0e-10"), "beyond its arrival with sigma"),
    (lambda text: text.replace("irva point rise 0 out 127.928505", "irva point rise 0 out 0.000000"),
     "arrives at 0.0 ps"),
    (lambda text: text.replace("irva quantile 3.0\n", ""), "no POCV quantile line"),
    (lambda text: text.replace("irva quantile 3.0", "irva quantile 0"), "quantile 0.0 is not positive"),
])
def test_more_garbled_sta_output_fails(change, message):
    with pytest.raises(PathError, match=message):
        paths.parse_sta(change(STA_OUTPUT.read_text()), "case")


def test_arrival_with_sigma_in_ps_and_the_path_sigma():
    rise = paths.parse_sta(STA_OUTPUT.read_text(), "case")[1]
    assert rise.with_sigma_ps == pytest.approx(133.74529261866996)
    # hand figure: (133.745293 - 127.928505) / 3
    assert rise.sigma_ps == pytest.approx(1.938929, rel=1e-5)


def test_a_path_exactly_at_the_limit_passes():
    rows, _ = paths.compare([end_of("rise", 0, 110.0)], {("rise", 0): 100.0}, 10.0)
    assert rows[0]["passes"] is True


def test_no_path_fails():
    with pytest.raises(PathError, match="no path to compare"):
        paths.compare([], {}, 10.0)


@pytest.mark.parametrize("old, new, message", [
    ("s1 = 1", "s1 = true", "paths.cases.s1 must be a number"),
    ("out = 5.76", 'out = "5.76"', "paths.loads_ff.out must be a number"),
])
def test_a_setting_that_is_no_number_fails(tmp_path, old, new, message):
    path = tmp_path / "irva.toml"
    text = (ROOT / "config" / "irva.toml").read_text()
    assert old in text
    path.write_text(text.replace(old, new).replace('refined = "refined.toml"',
                                                   f'refined = "{ROOT / "config" / "refined.toml"}"'))
    with pytest.raises(PathError, match=message):
        paths.settings_of(config.load(path))


def test_deck_windows_hold_each_half(settings):
    design = paths.read_verilog(CHAIN, "chain")
    ends = paths.parse_sta(STA_OUTPUT.read_text(), "case")
    text = paths.deck(config.load(ROOT / "config" / "irva.toml"), design, "tt", ends, settings, 600.0, 1.0)
    t1, t2, t3, ramp = map(float, re.search(r"\.param t1=(\S+)p t2=(\S+)p t3=(\S+)p ramp=(\S+)p", text).groups())
    assert t2 - t1 == pytest.approx(ramp + 600.0) and t3 - t2 == pytest.approx(ramp + 600.0)
    assert "final_arrival_rise_0 find v(out) at={t2}" in text
    assert "final_arrival_fall_0 find v(out) at={t3}" in text


def test_drawn_deck_carries_the_area_law_of_each_instance(settings):
    design = paths.read_verilog(CHAIN, "chain")
    ends = paths.parse_sta(STA_OUTPUT.read_text(), "case")
    draws = {("u1", "MM0"): 1.5, ("u7", "MM1"): -0.25}
    text = paths.deck(config.load(ROOT / "config" / "irva.toml"), design, "tt", ends, settings, 600.0, 1.0,
                      draws, "drawn")
    assert ".param z_u1_mm0=1.5 " in text and ".param z_u7_mm1=-0.25 " in text
    assert re.search(r"^xu1 .* INVx1_ASAP7_75t_R dvt_MM0=\{mc_u1_mm0\}$", text, re.M)
    assert ".param sigma0=0.025 lmin=2e-08" in text
    with pytest.raises(PathError, match="1 drawn transistors are not in the netlist"):
        paths.deck(config.load(ROOT / "config" / "irva.toml"), design, "tt", ends, settings, 600.0, 1.0,
                   {("u9", "MM0"): 1.0}, "drawn")


def test_live_sta_matches_the_committed_output(settings):
    """`sta_paths_tt.txt` is `paths.run_sta` on the merged tt library of the run that wrote `lib/`. The same
    Tcl on the committed tt fragments must give the same paths, so a change to the constants, the disabled
    arcs, the input slew or POCV mode in `sta/paths.tcl` shows here. A new `lib/` needs the file written again."""
    files = sorted(glob.glob(str(ROOT / "lib" / "tt" / "*.lib")))
    design = paths.read_verilog(CHAIN, "chain")
    live = paths.parse_sta(paths.run_sta(files, CHAIN, design, settings), "sta")
    kept = paths.parse_sta(STA_OUTPUT.read_text(), "case")
    assert [(end.launch, end.end, end.edge, [point[0] for point in end.points]) for end in live] == \
        [(end.launch, end.end, end.edge, [point[0] for point in end.points]) for end in kept]
    for found, expected in zip(live, kept):
        assert found.with_sigma_ps == pytest.approx(expected.with_sigma_ps, abs=1e-3)
        assert [point[1:] for point in found.points] == [pytest.approx(point[1:], abs=1e-3)
                                                         for point in expected.points]


# PATH SIGMA

@pytest.mark.parametrize("sigma, inside", [(1.99, False), (2.01, True), (2.99, True), (3.01, False)])
def test_path_sigma_just_past_either_end_of_the_interval(sigma, inside):
    end = PathEnd("rise", 0, "out", "fall", 100.0, (), 100.0 + 3 * sigma, sigma)
    interval = SimpleNamespace(lower=2.0, upper=3.0)
    row = paths.sigma_row(end, [99.0, 101.0, 100.0], interval)
    assert row["inside"] is inside
    assert row["montecarlo_sigma_ps"] == pytest.approx(1.0) and row["montecarlo_mean_ps"] == pytest.approx(100.0)


@pytest.mark.parametrize("values", [[100.0], [100.0, float("nan"), 101.0]])
def test_path_sigma_of_an_unusable_sample_fails(values):
    end = PathEnd("rise", 0, "out", "fall", 100.0, (), 103.0, 1.0)
    with pytest.raises(PathError, match="no usable Monte Carlo sample"):
        paths.sigma_row(end, values, SimpleNamespace(lower=0.5, upper=1.5))
