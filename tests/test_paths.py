import glob
import json
import math
import re
import subprocess
from types import SimpleNamespace
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import CASES, without_cell
from irva import cli, config, kit, liberty, paths, presence, runner
from irva.paths import PathEnd, PathError, Timed

ROOT = Path(__file__).parent.parent
CHAIN = CASES / "chain.v"
FANOUT = CASES / "fanout.v"
SWITCHING = CASES / "switching.v"
STA_OUTPUT = CASES / "sta_paths_tt.txt"
STA_FANOUT = CASES / "sta_paths_fanout_tt.txt"


@pytest.fixture(scope="module")
def cases():
    return {case["name"]: case for case in paths.settings_of(config.load(ROOT / "config" / "irva.toml"))}


@pytest.fixture(scope="module")
def settings(cases):
    return cases["chain"]


def configured(tmp_path, old, new):
    """A copy of the run configuration with one piece of text replaced."""
    text = (ROOT / "config" / "irva.toml").read_text()
    assert old in text, old
    path = tmp_path / "irva.toml"
    path.write_text(text.replace(old, new, 1).replace('refined = "refined.toml"',
                                                      f'refined = "{ROOT / "config" / "refined.toml"}"'))
    return config.load(path)


def end_of(launch, index, arrival, end="out", edge="fall", through="u1", with_sigma=None, sigma=1.0):
    return PathEnd(launch, index, end, edge, arrival, (("in", 0.0), (f"{through}/A", 0.0),
                                                     (f"{through}/Y", arrival / 2), (end, arrival)),
                   arrival if with_sigma is None else with_sigma, sigma)


def timed_of(launch, arrival, worst=None, end="out"):
    path = end_of(launch, 0, arrival, end)
    other = path if worst is None else end_of(launch, 1, worst, end, through="u2")
    return Timed(launch, end, path, other, 1 if worst is None else 2, ())


@pytest.fixture(scope="module")
def settings_file():
    return config.load(ROOT / "config" / "irva.toml")


@pytest.fixture(scope="module")
def chain(settings_file, settings):
    """The chain with the launches of the committed OpenSTA output."""
    design = paths.read_verilog(CHAIN, "chain")
    ends = paths.parse_sta(STA_OUTPUT.read_text(), "case")
    logic = paths.logic_of(design, paths.functions_of(settings_file, design, "tt"), settings["constants"],
                           settings["input"])
    return design, {launch.edge: launch for launch in paths.launches_of(design, ends, logic, "case")}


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
        path.write_text(CHAIN.read_text().replace("endmodule", "  assign out2 = n1 & n2;\nendmodule"))
        with pytest.raises(PathError, match=r"chain.v:12: cannot read assign 'assign out2 = n1 & n2'"):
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

def kept_line(text, pattern):
    """The numbers of the one line of a kept OpenSTA output that the pattern matches, read by a regular expression
    rather than by the product's parser."""
    found = re.findall(rf"^{pattern} ([-+0-9.e ]+)$", text, flags=re.M)
    assert len(found) == 1, pattern
    return [float(value) for value in found[0].split()]


def test_sta_output_gives_both_launches():
    text = STA_OUTPUT.read_text()
    ends = paths.parse_sta(text, "case")
    assert [(end.launch, end.end, end.edge) for end in ends] == [("fall", "out", "rise"), ("rise", "out", "fall")]
    rise = ends[1]
    # the arrival is the mean at the last point; OpenSTA's own arrival in POCV mode adds its sigma
    assert rise.arrival_ps == pytest.approx(kept_line(text, "irva point rise 0 out")[0])
    assert rise.with_sigma_ps == pytest.approx(kept_line(text, r"irva path rise 0 out v")[0] * 1e12)
    assert rise.with_sigma_ps > rise.arrival_ps
    assert len(rise.points) == 16
    assert rise.points[3] == ("u2/A", *[pytest.approx(value) for value in kept_line(text, "irva point rise 0 u2/A")])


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

@pytest.mark.parametrize("sta, worst, passes", [(110.01, 110.01, False), (109.99, 125.0, True),
                                               (89.99, 95.0, False), (90.01, 80.0, True)])
def test_an_end_just_past_the_limit_along_its_switching_path_fails(sta, worst, passes):
    rows, found = paths.compare("fanout", [timed_of("rise", sta, worst)], {("rise", "out"): 100.0}, 10.0)
    assert rows[0]["passes"] is passes
    assert found["error_pct"] == pytest.approx(sta - 100.0)
    assert rows[0]["worst_error_pct"] == pytest.approx(worst - 100.0)
    assert rows[0]["path"] == ["in", "u1/A", "u1/Y", "out"] and rows[0]["stages"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_is_the_largest_error_in_both_orders(order):
    timed = [timed_of("rise", 91.0), timed_of("fall", 108.0, 130.0)][::order]
    rows, worst = paths.compare("chain", timed, {("rise", "out"): 100.0, ("fall", "out"): 100.0}, 10.0)
    assert worst["launch"] == "rise" and worst["error_pct"] == pytest.approx(-9.0)


@pytest.mark.parametrize("simulated, message", [
    ({}, "chain: no ngspice arrival for the rise launch to out"),
    ({("rise", "out"): 0.0}, "is not a positive time"),
    ({("rise", "out"): float("nan")}, "is not a positive time"),
])
def test_a_missing_or_garbled_ngspice_arrival_fails(simulated, message):
    with pytest.raises(PathError, match=message):
        paths.compare("chain", [timed_of("rise", 100.0)], simulated, 10.0)


# DECK

def test_deck_ties_the_side_inputs_and_measures_each_launch_after_its_edge(settings_file, settings, chain):
    design, launches = chain
    rise = paths.deck(settings_file, design, "tt", launches["rise"], settings, 600.0, 1.0)
    fall = paths.deck(settings_file, design, "tt", launches["fall"], settings, 600.0, 1.0)
    assert "vcase_s1 s1 0 {vdd}" in rise and "vcase_s0 s0 0 0" in rise
    assert "cload_out out 0 5.76f" in rise
    assert re.search(r"measure tran arrival_out trig v\(in\) val=\{vdd\*0\.5\} rise=1 "
                     r"targ v\(out\) val=\{vdd\*0\.5\} td=\{t1\} fall=LAST", rise)
    assert re.search(r"measure tran arrival_out trig v\(in\) val=\{vdd\*0\.5\} fall=1 "
                     r"targ v\(out\) val=\{vdd\*0\.5\} td=\{t1\} rise=LAST", fall)
    assert "xu3 " in rise and rise.count(".subckt XOR2xp5_ASAP7_75t_R ") == 1


def test_each_launch_deck_ramps_once_from_its_own_level(settings_file, settings, chain):
    design, launches = chain
    for edge, start, end in (("rise", "0", "{vdd}"), ("fall", "{vdd}", "0")):
        text = paths.deck(settings_file, design, "tt", launches[edge], settings, 600.0, 1.0)
        assert re.findall(r"^vin .*$", text, re.M) == [f"vin in 0 pwl(0 {start} {{t1}} {start} {{t1+ramp}} {end})"]
        other = "fall" if edge == "rise" else "rise"
        assert f" {other}=1 " not in text and text.count(f" {edge}=1 ") == 1
        assert f", {edge} launch, " in text.splitlines()[0]


def test_each_deck_measures_the_last_crossing_of_every_listed_net(settings_file, settings, chain):
    design, launches = chain
    text = paths.deck(settings_file, design, "tt", launches["rise"], settings, 600.0, 1.0)
    nets = ["in", "n1", "n2", "n3", "n4", "n5", "n6", "out"]
    assert [net for net, _ in launches["rise"].nets] == sorted(nets)
    for net in nets:
        assert f".measure tran cross_{net} when v({net})={{vdd*0.5}} td={{t1}} cross=LAST" in text
        assert f".measure tran final_{net} find v({net}) at={{t2}}" in text
    assert "cross_s1" not in text and "cross_s0" not in text


# ONE PATH BY HAND

def _tables(files):
    """(cell, related pin, when) -> tables, and (cell, pin) -> the rise and fall capacitance that a max path takes,
    read independently of the product's own reader."""
    timing, caps = {}, {}
    for name in files:
        text = re.sub(r"/\*.*?\*/", "", Path(name).read_text(), flags=re.S)
        library = parse_liberty(text)
        for cell in library.get_groups("cell"):
            cell_name = cell.args[0].strip('"')
            for pin in cell.get_groups("pin"):
                pin_name = pin.args[0].strip('"')
                if str(pin["direction"]).strip('"') == "input":
                    # a max path takes the upper end of a capacitance range where the pin has one
                    caps[(cell_name, pin_name)] = tuple(
                        float(pin[f"{edge}_capacitance_range"][1]) if pin.get(f"{edge}_capacitance_range")
                        else float(pin[f"{edge}_capacitance"]) for edge in ("rise", "fall"))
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
    fan-out."""
    files = sorted(glob.glob(str(ROOT / "lib" / "tt" / "*_R.lib")))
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


def test_dead_when_groups_leave_the_output_slew_to_the_live_group(settings):
    """u4 holds B at 0 through s0, so only the `!B` group of A->Y is live. OpenSTA's slew at u4/Y on each launch
    must be a bilinear lookup of that group's transition table at the slew of u4/A and the load of u5/A."""
    files = sorted(glob.glob(str(ROOT / "lib" / "tt" / "*_R.lib")))
    design = paths.read_verilog(CHAIN, "chain")
    ends = {end.launch: end for end in paths.parse_sta(paths.run_sta(files, CHAIN, design, settings), "sta")}
    timing, caps = _tables(files)
    live = timing[("XOR2xp5_ASAP7_75t_R", "A", "!B")]
    for launch, edge in (("rise", "fall"), ("fall", "rise")):
        points = {point[0]: point for point in ends[launch].points}
        column = 2 if edge == "rise" else 3
        load = caps[("XOR2xp5_ASAP7_75t_R", "A")][0 if edge == "rise" else 1]
        expected = _bilinear(live[f"{edge}_transition"], points["u4/A"][column], load)
        assert points["u4/Y"][column] == pytest.approx(expected, abs=0.01), launch


def test_a_non_unate_group_that_the_constants_rule_out_in_part_stays(tmp_path, settings):
    """XOR2xp5 with A->Y as one non_unate group without `when`, made from the committed fragment. With B held,
    OpenSTA marks the edge disabled by a constant because one of its senses cannot occur, yet the path runs
    through it."""
    files = sorted(glob.glob(str(ROOT / "lib" / "tt" / "*_R.lib")))
    original = next(name for name in files if Path(name).name == "XOR2xp5_ASAP7_75t_R.lib")
    groups = Path(original).read_text().split("      timing () {\n")
    assert [re.search(r'when : "(.*)"', group).group(1) for group in groups[1:]] == ["!B", "B", "!A", "A"]
    merged = groups[1].replace("timing_sense : positive_unate;", "timing_sense : non_unate;")
    merged = merged.replace('        when : "!B";\n', "")
    variant = tmp_path / "XOR2xp5_ASAP7_75t_R.lib"
    variant.write_text("      timing () {\n".join([groups[0], merged] + groups[3:]))
    files = [str(variant) if name == original else name for name in files]
    design = paths.read_verilog(CHAIN, "chain")
    ends = paths.parse_sta(paths.run_sta(files, CHAIN, design, settings), "sta")
    assert [(end.launch, end.end) for end in ends] == [("fall", "out"), ("rise", "out")]
    assert all({"u4/A", "u4/Y", "u5/A", "u5/Y"} <= set(end.pins) for end in ends)


# MORE NETLIST, OUTPUT AND SETTINGS CASES

@pytest.mark.parametrize("change, message", [
    (lambda text: "/* a\n   b */\n" + text.replace(".B(s1), .C(s1)", ".B(s1), s1"), r"chain.v:8: instance u2"),
    (lambda text: text.replace(".Y(out));", ".Y(out))"), r"chain.v:11: cannot read statement"),
    (lambda text: text.replace("input in,", "input [1:0] in,"), r"chain.v:5: instance u1 pin A connects 2 bits"),
    (lambda text: text.replace(".Y(n1))", ".Y(n1) x)"), r"chain.v:5: instance u1 connection"),
    (lambda text: "module chain (in, out);\n  input in;\n  output out;\nendmodule\n", "has no instances"),
])
def test_more_garbled_netlists_fail(tmp_path, change, message):
    path = tmp_path / "chain.v"
    path.write_text(change(CHAIN.read_text()))
    with pytest.raises(PathError, match=message):
        paths.read_verilog(path, "chain")


def rise_arrival(text):
    return re.search(r"^irva path rise 0 out v (\S+)$", text, flags=re.M).group(1)


def rise_mean(text):
    return re.search(r"^irva point rise 0 out (\S+) ", text, flags=re.M).group(1)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(rise_arrival(text), "1e999"), "is not a positive time"),
    (lambda text: re.sub(r"irva point rise 0 .*\n", "", text), "path rise 0 has no points"),
    (lambda text: text.replace(rise_arrival(text), "1.0e-10"), "beyond its arrival with sigma"),
    (lambda text: text.replace(f"irva point rise 0 out {rise_mean(text)}", "irva point rise 0 out 0.000000"),
     "arrives at 0.0 ps"),
    (lambda text: text.replace(f"irva path rise 0 out v {rise_arrival(text)}", "irva path rise 0 out v"),
     r"case:2: unexpected OpenSTA output: irva path rise 0 out v$"),
    (lambda text: text.replace("irva path fall 0 out ^", "irva path rise 0 out ^"), "case:19: path rise 0 is "
     "reported twice"),
    (lambda text: text.replace("irva quantile 3.0\n", ""), "no POCV quantile line"),
    (lambda text: text.replace("irva quantile 3.0", "irva quantile 0"), "quantile 0.0 is not positive"),
])
def test_more_garbled_sta_output_fails(change, message):
    with pytest.raises(PathError, match=message):
        paths.parse_sta(change(STA_OUTPUT.read_text()), "case")


def test_arrival_with_sigma_in_ps_and_the_path_sigma():
    text = STA_OUTPUT.read_text()
    rise = paths.parse_sta(text, "case")[1]
    with_sigma, mean = float(rise_arrival(text)) * 1e12, float(rise_mean(text))
    assert rise.with_sigma_ps == pytest.approx(with_sigma)
    # by hand: the arrival with sigma less the mean, over the quantile of 3
    assert "irva quantile 3.0" in text
    assert rise.sigma_ps == pytest.approx((with_sigma - mean) / 3.0, rel=1e-9)
    assert 0.5 < rise.sigma_ps < 5.0


def test_a_path_exactly_at_the_limit_passes():
    rows, _ = paths.compare("chain", [timed_of("rise", 110.0)], {("rise", "out"): 100.0}, 10.0)
    assert rows[0]["passes"] is True


def test_no_path_fails():
    with pytest.raises(PathError, match="no path to compare"):
        paths.compare("chain", [], {}, 10.0)


def test_deck_window_holds_after_the_ramp(settings_file, settings, chain):
    design, launches = chain
    text = paths.deck(settings_file, design, "tt", launches["fall"], settings, 600.0, 1.0)
    t1, t2, ramp = map(float, re.search(r"\.param t1=(\S+)p t2=(\S+)p ramp=(\S+)p", text).groups())
    assert t2 - t1 == pytest.approx(ramp + 600.0)
    assert re.search(r"^\.tran 1p (\S+)p ", text, re.M).group(1) == f"{t2 + 2:g}"
    assert "final_out find v(out) at={t2}" in text


def test_drawn_deck_carries_the_area_law_of_each_instance(settings_file, settings, chain):
    design, launches = chain
    draws = {("u1", "MM0"): 1.5, ("u7", "MM1"): -0.25}
    text = paths.deck(settings_file, design, "tt", launches["rise"], settings, 600.0, 1.0, draws, "drawn")
    assert ".param z_u1_mm0=1.5 " in text and ".param z_u7_mm1=-0.25 " in text
    assert re.search(r"^xu1 .* INVx1_ASAP7_75t_R dvt_MM0=\{mc_u1_mm0\}$", text, re.M)
    assert ".param sigma0=0.025 lmin=2e-08" in text
    with pytest.raises(PathError, match="1 drawn transistors are not in the netlist"):
        paths.deck(settings_file, design, "tt", launches["rise"], settings, 600.0, 1.0, {("u9", "MM0"): 1.0},
                   "drawn")


@pytest.mark.parametrize("name, kept", [("chain", STA_OUTPUT), ("fanout", STA_FANOUT)])
def test_live_sta_matches_the_committed_output(cases, name, kept):
    """`sta_paths_tt.txt` and `sta_paths_fanout_tt.txt` are `paths.run_sta` on the committed tt fragments. The
    same Tcl must give the same paths, so a change to the constants, the disabled arcs, the input slew, the paths
    listed or POCV mode in `sta/paths.tcl` shows here. A new `lib/` needs both files written again."""
    files = sorted(glob.glob(str(ROOT / "lib" / "tt" / "*_R.lib")))
    case = cases[name]
    design = paths.design_of(case)
    live = paths.parse_sta(paths.run_sta(files, case["netlist"], design, case), "sta")
    kept = paths.parse_sta(kept.read_text(), "case")
    assert [(end.launch, end.end, end.edge, [point[0] for point in end.points]) for end in live] == \
        [(end.launch, end.end, end.edge, [point[0] for point in end.points]) for end in kept]
    for found, expected in zip(live, kept):
        assert found.with_sigma_ps == pytest.approx(expected.with_sigma_ps, abs=1e-3)
        assert [point[1:] for point in found.points] == [pytest.approx(point[1:], abs=1e-3)
                                                         for point in expected.points]

# SWITCHING PATHS

@pytest.fixture(scope="module")
def switching(settings_file):
    design = paths.read_verilog(SWITCHING, "switching")
    return design, paths.logic_of(design, paths.functions_of(settings_file, design, "tt"), [("s1", 1)], "in")


@pytest.mark.parametrize("a, b, pin", [(60.0, 70.0, "A"), (70.0, 60.0, "B")])
def test_a_nand_whose_inputs_fall_switches_on_the_earlier_one(switching, a, b, pin):
    _, logic = switching
    pins, switches = paths.switching_path(logic, "rise", "y", {"in": 45.0, "a": a, "b": b}, "case")
    driver = {"A": "ua", "B": "ub"}[pin]
    assert pins == ("in", f"{driver}/A", f"{driver}/Y", f"uy/{pin}", "uy/Y", "y")
    assert [(switch.instance, switch.pin) for switch in switches] == [("uy", pin)]
    assert sorted(switches[0].inputs) == [("A", "a", a - 45.0), ("B", "b", b - 45.0)]


@pytest.mark.parametrize("a, b, pin", [(60.0, 70.0, "B"), (70.0, 60.0, "A")])
def test_a_nand_whose_inputs_rise_switches_on_the_later_one(switching, a, b, pin):
    _, logic = switching
    pins, _ = paths.switching_path(logic, "fall", "y", {"in": 45.0, "a": a, "b": b}, "case")
    assert pins[-3:] == (f"uy/{pin}", "uy/Y", "y")


@pytest.mark.parametrize("times, pin", [({"a": 60.0, "d": 70.0, "b": 80.0}, "C"),
                                        ({"a": 60.0, "b": 70.0, "d": 80.0}, "A")])
def test_a_glitching_sequence_switches_on_the_input_that_sets_the_output_last(switching, times, pin):
    """uz (MAJIxp5) starts at 1 with A = 0, B = 1, C = 0 on a falling launch. A rising takes it to 0, B falling
    after it takes it back to 1, and C rising takes it to 0 again, so C switches it. With C before B the output
    stays at 0 from A on."""
    _, logic = switching
    pins, switches = paths.switching_path(logic, "fall", "z", {"in": 45.0} | times, "case")
    assert pins[-3:] == (f"uz/{pin}", "uz/Y", "z")
    assert [entry[0] for entry in switches[0].inputs] == [{"a": "A", "d": "B", "b": "C"}[net] for net in times]


def test_a_switching_input_without_a_crossing_fails(switching):
    _, logic = switching
    with pytest.raises(PathError, match="case: the rise launch to y: net b at uy/B switches but has no ngspice "
                                        "crossing, so the switching path is undecided"):
        paths.switching_path(logic, "rise", "y", {"in": 45.0, "a": 60.0}, "case")


def listed(launch, index, driver, pin, with_sigma, end="y"):
    points = tuple((name, 10.0 * number, 20.0, 20.0) for number, name in
                   enumerate(["in", f"{driver}/A", f"{driver}/Y", f"uy/{pin}", "uy/Y", end]))
    return PathEnd(launch, index, end, "rise", 40.0 + with_sigma / 10.0, points, with_sigma, 1.0)


def test_an_end_switches_along_its_listed_path_beside_the_worst(switching):
    _, logic = switching
    ends = [listed("rise", 0, "ub", "B", 60.0), listed("rise", 1, "ua", "A", 55.0)]
    crossings = {("rise", "in"): 45.0, ("rise", "a"): 60.0, ("rise", "b"): 70.0}
    [timed] = paths.switching_ends(ends, logic, crossings, 5, "case")
    assert (timed.path.index, timed.worst.index, timed.listed) == (1, 0, 2)


@pytest.mark.parametrize("cap, message", [
    (1, r"case: the rise launch to y switches along in > ua/A > uy/A > y, which is not among the 1 paths that "
        r"OpenSTA lists at paths.path_count = 1, so the end is undecided"),
    (2, r"case: the rise launch to y switches along in > ua/A > uy/A > y, which is not among the 1 paths that "
        r"OpenSTA lists to it$"),
])
def test_an_end_whose_switching_path_is_not_listed_fails(switching, cap, message):
    _, logic = switching
    crossings = {("rise", "in"): 45.0, ("rise", "a"): 60.0, ("rise", "b"): 70.0}
    with pytest.raises(PathError, match=message):
        paths.switching_ends([listed("rise", 0, "ub", "B", 60.0)], logic, crossings, cap, "case")


@pytest.mark.parametrize("order", [1, -1])
def test_the_latest_path_is_opensta_own_arrival_in_both_orders(order):
    # the later mean carries the smaller sigma, so a choice by the mean would pick the other one
    early, late = end_of("rise", 0, 98.0, with_sigma=104.0), end_of("rise", 1, 97.0, with_sigma=105.0)
    assert paths.latest([early, late][::order]) is late
    same = [end_of("rise", 0, 98.0, with_sigma=104.0), end_of("rise", 1, 98.0, with_sigma=104.0)]
    assert paths.latest(same).index == 0 and paths.latest(same[::-1]).index == 1


def test_levels_before_the_launch_hold_a_constant_through_a_cell(settings_file, cases):
    case = cases["fanout"]
    design = paths.design_of(case)
    logic = paths.logic_of(design, paths.functions_of(settings_file, design, "tt"), case["constants"], "in")
    for launch in ("rise", "fall"):
        assert (logic.before(launch)["k1"], logic.before(launch)["k0"]) == (1, 0)
        assert (logic.after(launch)["k1"], logic.after(launch)["k0"]) == (1, 0)
    assert (logic.before("rise")["in"], logic.before("rise")["n1"]) == (0, 1)
    assert (logic.before("fall")["in"], logic.before("fall")["n1"]) == (1, 0)
    ends = paths.parse_sta(STA_FANOUT.read_text(), "case")
    edges = {(launch.edge, end): edge for launch in paths.launches_of(design, ends, logic, "case")
             for end, edge in launch.ends}
    assert edges == {(end.launch, end.end): end.edge for end in ends}


def test_an_end_against_the_level_of_the_cells_fails(settings_file, cases):
    case = cases["fanout"]
    design = paths.design_of(case)
    logic = paths.logic_of(design, paths.functions_of(settings_file, design, "tt"), case["constants"], "in")
    text = STA_FANOUT.read_text()
    index = fanout_index(text, "rise", "y1")
    ends = paths.parse_sta(text.replace(f"irva path rise {index} y1 v", f"irva path rise {index} y1 ^"), "case")
    with pytest.raises(PathError, match=f"case: OpenSTA's path rise {index} ends in a rise at y1, but the cells' "
                                        "functions take it to 0"):
        paths.launches_of(design, ends, logic, "case")


@pytest.mark.parametrize("old, new, message", [
    ("INVx1_ASAP7_75t_R ub (.A(in), .Y(b));", "INVx1_ASAP7_75t_R ub (.A(in), .Y(a));",
     "switching.v: net a has more than one driver"),
    ("INVx1_ASAP7_75t_R ub (.A(in), .Y(b));", "INVx1_ASAP7_75t_R ub (.A(w), .Y(b));",
     "switching.v: instances ub, uy, uz have an input that no port or cell drives"),
    (".C(s1), .Y(y)", ".Y(y)", "switching.v: instance uy of NAND3xp33_ASAP7_75t_R does not connect C"),
    (".C(s1), .Y(y)", ".C(s1), .Y(1'b0)", "switching.v: instance uy drives the constant 1'b0"),
])
def test_a_netlist_that_cannot_be_evaluated_fails(tmp_path, settings_file, old, new, message):
    text = SWITCHING.read_text()
    assert old in text
    path = tmp_path / "switching.v"
    path.write_text(text.replace(old, new))
    design = paths.read_verilog(path, "switching")
    with pytest.raises(PathError, match=re.escape(message)):
        paths.logic_of(design, paths.functions_of(settings_file, design, "tt"), [("s1", 1)], "in")


# NGSPICE RUNS

def fake_ngspice(launches, broken=None):
    """A stand-in for ngspice that answers every measure of a launch deck, each launch with its own arrival."""
    runs = []

    def run(text, folder, osdi, expected, ignored):
        edge = "rise" if ", rise launch, " in text.splitlines()[0] else "fall"
        runs.append(text)
        if broken == "cross":
            raise runner.MeasureFailed("measure failed: cross_n4")
        levels = dict(launches[edge].nets)
        values = {}
        for name in expected:
            kind, net = name.split("_", 1)
            values[name] = {"arrival": 1e-10 if edge == "rise" else 2e-10, "cross": 5e-11,
                            "final": 0.35 if broken == "settle" and net == "n3" else 0.7 * levels[net]}[kind]
        return values, [], 0.1
    return run, runs


def test_simulate_runs_one_deck_a_launch_and_returns_both(tmp_path, monkeypatch, settings_file, settings, chain):
    design, launches = chain
    run, runs = fake_ngspice(launches)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(runner, "run_ngspice", run)
    arrivals, crossings, cached = paths.simulate(settings_file, design, "tt", list(launches.values()), settings)
    assert arrivals == {("rise", "out"): pytest.approx(100.0), ("fall", "out"): pytest.approx(200.0)}
    assert crossings[("rise", "n4")] == pytest.approx(50.0) and len(crossings) == 16
    assert len(runs) == 2 and cached == 0
    assert [text.count("\nvin ") for text in runs] == [1, 1]


@pytest.mark.parametrize("broken, message", [
    ("cross", r"chain tt rise launch: measure failed after the window doublings \(hold 600 ps: measure failed: "
              r"cross_n4; hold 1200 ps: .*; hold 2400 ps: .*; hold 4800 ps: .*\)"),
    ("settle", r"chain tt rise launch: measure failed after the window doublings \(hold 600 ps: n3 not settled"),
])
def test_a_net_that_does_not_cross_or_settle_fails_the_deck(tmp_path, monkeypatch, settings_file, settings, chain,
                                                          broken, message):
    design, launches = chain
    run, runs = fake_ngspice(launches, broken)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(runner, "run_ngspice", run)
    with pytest.raises(PathError, match=message):
        paths.simulate(settings_file, design, "tt", [launches["rise"]], settings)
    assert len(runs) == settings_file.count("window.window_doublings") + 1


# FAN-OUT CASE

def test_fanout_reads_every_instance():
    design = paths.read_verilog(FANOUT, "fanout")
    assert design.inputs == ("in", "s1", "s0") and design.outputs == ("y1", "y2", "y3", "y4")
    assert len(design.instances) == 19
    kinds = [instance.cell.split("_")[0] for instance in design.instances]
    assert {kind: kinds.count(kind) for kind in set(kinds)} == {
        "INVx1": 5, "NAND3xp33": 4, "AOI22xp5": 2, "XOR2xp5": 4, "MAJIxp5": 3, "BUFx8": 1}
    receivers = {}
    for instance in design.instances:
        for pin, net in instance.pins:
            if pin != "Y":
                receivers[net] = receivers.get(net, 0) + 1
    assert (receivers["n1"], receivers["n2"], receivers["n5"]) == (3, 2, 4)
    # XOR2xp5 B held by a port at 0 and 1, and through an inverter at 1 and 0
    assert [dict(instance.pins)["B"] for instance in design.instances
            if instance.cell.startswith("XOR2")] == ["s0", "k1", "s1", "k0"]


def test_fanout_sta_output_lists_every_distinct_path_to_every_output(cases):
    design = paths.design_of(cases["fanout"])
    ends = paths.parse_sta(STA_FANOUT.read_text(), "case")
    paths.check_ends(ends, design, cases["fanout"]["path_count"], "case")
    assert sorted({(end.launch, end.end, end.edge) for end in ends}) == [
        ("fall", "y1", "rise"), ("fall", "y2", "rise"), ("fall", "y3", "fall"), ("fall", "y4", "fall"),
        ("rise", "y1", "fall"), ("rise", "y2", "fall"), ("rise", "y3", "rise"), ("rise", "y4", "rise")]
    counts = {(end.launch, end.end): sum(1 for other in ends if (other.launch, other.end) == (end.launch, end.end))
              for end in ends}
    assert counts == {(launch, end): count for launch in ("rise", "fall")
                      for end, count in (("y1", 1), ("y2", 4), ("y3", 4), ("y4", 2))}
    # reconvergence: OpenSTA's latest path to y3 runs through u13/B into u15/A, and u15/B is listed as well
    y3 = [end for end in ends if end.launch == "rise" and end.end == "y3"]
    assert paths.latest(y3).pins[-5:-1] == ("u13/B", "u13/Y", "u15/A", "u15/Y")
    assert any("u15/B" in end.pins for end in y3)


def fanout_index(text, launch, end):
    """The index of the one path that the kept fan-out output lists from a launch to an end."""
    found = re.findall(rf"^irva path {launch} (\d+) {end} ", text, flags=re.M)
    assert len(found) == 1, (launch, end, found)
    return int(found[0])


def without_y1(text):
    index = fanout_index(text, "rise", "y1")
    return re.sub(rf"irva (path|point) rise {index} .*\n", "", text)


def y1_renamed(text):
    index = fanout_index(text, "fall", "y1")
    return text.replace(f"irva path fall {index} y1 ", f"irva path fall {index} n5 ", 1) \
        .replace(f"irva point fall {index} y1 ", f"irva point fall {index} n5 ")


@pytest.mark.parametrize("change, cap, message", [
    (without_y1, 5, "no rise-launched path to y1"),
    (lambda text: text, 1, "the rise launch reaches y4 by 2 paths, more than paths.path_count = 1"),
    (y1_renamed, 5, "ends at n5, which is no output of fanout"),
])
def test_an_output_missed_or_reached_by_too_many_paths_fails(cases, change, cap, message):
    design = paths.design_of(cases["fanout"])
    ends = paths.parse_sta(change(STA_FANOUT.read_text()), "case")
    with pytest.raises(PathError, match=message):
        paths.check_ends(ends, design, cap, "case")


# CASES IN THE CONFIGURATION

def test_every_case_in_the_order_written(cases):
    assert list(cases) == ["chain", "fanout"]
    fanout = cases["fanout"]
    assert fanout["loads"] == [("y1", 23.04), ("y2", 2.88), ("y3", 1.44), ("y4", 5.76)]
    assert fanout["constants"] == [("s0", 0), ("s1", 1)]
    assert fanout["slew_ps"] == cases["chain"]["slew_ps"] == 40.0 and fanout["limit_pct"] == 10.0


@pytest.mark.parametrize("old, new, message", [
    ('netlist = "tests/cases/fanout.v"\n', "", "missing key 'paths.cases.fanout.netlist'"),
    ('top = "fanout"', 'tops = "fanout"', "unknown key 'paths.cases.fanout.tops'"),
    ("y3 = 1.44", 'y3 = "1.44"', "'paths.cases.fanout.loads_ff.y3' must be a number"),
    ("y3 = 1.44", "y3 = -1.44", "'paths.cases.fanout.loads_ff.y3' must not be negative"),
    ("constants = { s1 = 1, s0 = 0 }\n\n", "constants = { s1 = 2, s0 = 0 }\n\n",
     "'paths.cases.chain.constants.s1' must be 0 or 1"),
    ("constants = { s1 = 1, s0 = 0 }\n\n", "constants = { s1 = true, s0 = 0 }\n\n",
     "'paths.cases.chain.constants.s1' must be a number"),
    ("[paths.cases.chain]\n", "[paths.cases.chain]\nloads = 1\n", "unknown key 'paths.cases.chain.loads'"),
    ("[paths.cases.fanout]", "[paths.cases.fan-out]", "case name 'paths.cases.fan-out' is not a plain name"),
    ("slew_ps = 40.0", "slew_ps = 0.0", "'paths.slew_ps' must be positive"),
])
def test_a_missing_or_garbled_case_entry_fails_naming_the_key(tmp_path, old, new, message):
    with pytest.raises((PathError, config.ConfigError), match=re.escape(message)):
        paths.settings_of(configured(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ('input = "in"\nloads_ff = { y1', 'input = "s1"\nloads_ff = { y1',
     "'paths.cases.fanout.constants.s1' is no side input"),
    ('input = "in"\nloads_ff = { y1', 'input = "y1"\nloads_ff = { y1',
     "'paths.cases.fanout.input' is y1, which is no input"),
    ("y4 = 5.76 }", "y4 = 5.76, y5 = 1.0 }", "'paths.cases.fanout.loads_ff.y5' is no output"),
    (", y4 = 5.76 }", " }", "output y4 of tests/cases/fanout.v has no load in 'paths.cases.fanout.loads_ff'"),
    ("constants = { s1 = 1, s0 = 0 }\n", "constants = { s1 = 1 }\n",
     "input s0 of tests/cases/chain.v is neither 'paths.cases.chain.input' nor held"),
])
def test_a_case_that_disagrees_with_its_netlist_fails(tmp_path, old, new, message):
    case = paths.settings_of(configured(tmp_path, old, new))
    with pytest.raises(PathError, match=re.escape(message)):
        for entry in case:
            paths.design_of(entry)


def test_no_case_fails(tmp_path):
    text = (ROOT / "config" / "irva.toml").read_text()
    text = text[:text.index("# a chain of every arc type")] + "[paths.cases]\n"
    path = tmp_path / "irva.toml"
    path.write_text(text)
    with pytest.raises(PathError, match="'paths.cases' holds no case"):
        paths.settings_of(config.load(path))


# WORST OF A CASE AND OF A CORNER

def rows_of(case, *errors, library="irva_asap7_R_tt"):
    return [{"case": case, "launch": "rise", "index": index, "end": f"y{index}", "edge": "fall", "stages": 3,
             "sta_ps": 100.0 + error, "ngspice_ps": 100.0, "error_pct": error, "passes": abs(error) <= 10.0,
             "worst_sta_ps": 105.0 + error, "worst_error_pct": 5.0 + error, "switches": [], "library": library,
             "flavour": library.split("_")[2]}
            for index, error in enumerate(errors)]


def library_of(flavour="R", files=None):
    name = f"irva_asap7_{flavour}_tt"
    return {"name": name, "flavour": flavour, "files": files or [f"build/lib/tt/{name}.lib"], "left_out": []}


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_of_each_case_and_of_the_corner_in_both_orders(order):
    found = [({"name": "chain", "netlist": "chain.v", "top": "chain"}, rows_of("chain", 4.0, -7.5)[::order]),
             ({"name": "fanout", "netlist": "fanout.v", "top": "fanout"}, rows_of("fanout", 7.0, -3.0)[::order])]
    report = paths.corner_report("tt", [library_of()], found[::order], 10.0)
    worst = {case["case"]: case["worst"]["error_pct"] for case in report["cases"]}
    assert worst == {"chain": -7.5, "fanout": 7.0}
    assert report["worst"]["case"] == "chain" and report["worst"]["error_pct"] == -7.5
    assert len(report["rows"]) == 4


def test_the_first_of_equal_errors_is_the_worst():
    rows = rows_of("chain", 5.0, -5.0)
    assert paths.worst_of(rows) is rows[0] and paths.worst_of(rows[::-1]) is rows[1]


# REPORT

def test_the_report_names_the_run_and_every_end():
    rows = rows_of("chain", 4.0) + rows_of("fanout", -2.0, 10.01)
    rows[2]["switches"] = [{"instance": "u15", "pin": "B", "inputs": [["B", "n11", 74.69], ["A", "n13", 77.47]]}]
    found = [({"name": "chain", "netlist": "c.v", "top": "chain", "library": "irva_asap7_R_tt"}, rows[:1]),
             ({"name": "fanout", "netlist": "f.v", "top": "fanout", "library": "irva_asap7_R_tt"}, rows[1:])]
    text = paths.paths_report([paths.corner_report("tt", [library_of()], found, 10.0)], "full-test")
    lines = text.splitlines()
    assert lines[0] == "# Timed paths of run full-test"
    assert "`irva paths --report` (`irva/paths.py`)" in text and "`full-test`" in text
    assert "| tt | irva_asap7_R_tt | R | `build/lib/tt/irva_asap7_R_tt.lib` |" in lines
    assert "| fanout | irva_asap7_R_tt | tt | rise | y1 | fall | 110.01 | 100.00 | +10.01 | no |" in lines
    assert ("| chain | irva_asap7_R_tt | tt | rise | y0 | fall | 3 | 104.00 | 100.00 | +4.00 | yes | 109.00 | "
            "+9.00 |") in lines
    assert ("| fanout | irva_asap7_R_tt | tt | rise | y1 | fall | 3 | 110.01 | 100.00 | +10.01 | no | 115.01 | "
            "+15.01 |") in lines
    assert "| fanout | irva_asap7_R_tt | tt | rise | y1 | u15 | B | B (n11) 74.69, A (n13) 77.47 |" in lines
    assert "`sta_ps` and `error_pct` are OpenSTA's arrival along the path that switches the end" in text
    assert "given for information and are not judged" in text
    assert "Every library holds every cell that each case needs." in lines
    assert lines[-1] == "1 of 3 ends miss 10 %."


def test_the_report_names_the_library_of_each_end_and_the_blocked_cases():
    found = [({"name": "chain", "netlist": "c.v", "top": "chain", "library": "irva_asap7_R_tt"},
              rows_of("chain", 4.0)),
             ({"name": "chain", "netlist": "build/paths/netlists/L/chain.v", "top": "chain",
               "library": "irva_asap7_L_tt"}, rows_of("chain", -6.0, library="irva_asap7_L_tt"))]
    blocked = [{"case": "fanout", "library": "irva_asap7_L_tt", "corner": "tt",
                "cells": ["XOR2xp5_ASAP7_75t_L", "MAJIxp5_ASAP7_75t_L"]}]
    report = paths.corner_report("tt", [library_of("R"), library_of("L")], found, 10.0, blocked)
    ss = paths.corner_report("ss", [library_of("R")], [found[0]], 10.0) | {"missing": [{"flavour": "L"}]}
    lines = paths.paths_report([report, ss], "full-test").splitlines()
    assert "| tt | irva_asap7_L_tt | L | `build/lib/tt/irva_asap7_L_tt.lib` |" in lines
    assert "| chain | irva_asap7_R_tt | tt | rise | y0 | fall | 104.00 | 100.00 | +4.00 | yes |" in lines
    assert "| chain | irva_asap7_L_tt | tt | rise | y0 | fall | 94.00 | 100.00 | -6.00 | yes |" in lines
    assert "| tt | fanout | irva_asap7_L_tt | XOR2xp5_ASAP7_75t_L, MAJIxp5_ASAP7_75t_L |" in lines
    assert ("No library of flavour L at ss. Every cell of it is left out and stands on `signoff/pending`, so "
            "nothing was timed with that flavour.") in lines
    assert report["worst"]["library"] == "irva_asap7_L_tt"


def test_a_corner_where_every_case_is_blocked_has_no_worst():
    blocked = [{"case": "chain", "library": "irva_asap7_R_tt", "corner": "tt", "cells": ["XOR2xp5_ASAP7_75t_R"]}]
    report = paths.corner_report("tt", [library_of()], [], 10.0, blocked)
    assert report["worst"] is None and report["rows"] == []
    assert paths.paths_report([report], "full-test").splitlines()[-1] == "Every end is within 10 %."


def test_a_report_of_no_corner_fails():
    with pytest.raises(PathError, match="no corner to report"):
        paths.paths_report([], "full-test")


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


def test_path_sigma_is_taken_along_the_switching_path():
    switching = end_of("rise", 1, 100.0, end="y3", with_sigma=103.0, sigma=1.0)
    worst = end_of("rise", 0, 110.0, end="y3", through="u2", with_sigma=125.0, sigma=5.0)
    values = 100.0 + np.random.default_rng(5).standard_normal(200)
    [row] = paths.sigma_rows([Timed("rise", "y3", switching, worst, 2, ())], {("rise", "y3"): values}, 0.95, 400, 5,
                             "fanout", "tt")
    assert row["sta_sigma_ps"] == 1.0 and row["sta_mean_ps"] == 100.0 and row["index"] == 1 and row["inside"]
    assert row["path"] == ["in", "u1/A", "u1/Y", "y3"]


def sigma_result(*insides):
    rows = [{"launch": "rise", "index": index, "end": f"y{index}", "edge": "fall", "sta_mean_ps": 100.0,
             "sta_sigma_ps": 2.0, "montecarlo_mean_ps": 95.0, "montecarlo_sigma_ps": 2.5,
             "interval_ps": [2.2, 2.9], "inside": inside} for index, inside in enumerate(insides)]
    return {"run": "full-test", "corner": "tt", "samples": 200, "cases": [{"case": "fanout", "rows": rows}]}


def test_an_outside_end_without_its_row_fails():
    unlisted, remove = paths.sigma_pending(sigma_result(True, False), {"miss:joint-interval-coverage": "x"})
    assert [key for key, _ in unlisted] == ["miss:path-sigma-fanout-rise-y1"] and remove == []
    reason = paths.sigma_reason(sigma_result(False), unlisted[0][1])
    assert "2.000 ps at tt" in reason and "[2.200, 2.900] ps" in reason and "full-test" in reason


@pytest.mark.parametrize("row", ["miss:path-sigma-fanout-rise-y1", "miss:path-sigma-fanout-*"])
def test_an_outside_end_with_its_row_passes(row):
    assert paths.sigma_pending(sigma_result(True, False), {row: "figures"}) == ([], [])


def test_a_row_of_an_inside_end_is_reported_for_removal():
    pending = {"miss:path-sigma-fanout-rise-y0": "old figures", "miss:path-sigma-fanout-rise-y1": "figures",
               "miss:path-sigma-chain-rise-out": "old figures"}
    unlisted, remove = paths.sigma_pending(sigma_result(True, False), pending)
    assert unlisted == [] and remove == ["miss:path-sigma-fanout-rise-y0", "miss:path-sigma-chain-rise-out"]


def test_the_sigma_report_holds_every_case():
    result = sigma_result(True, False) | {"libraries": ["lib/tt/a.lib"], "level": 0.95}
    result["cases"][0] |= {"netlist": "tests/cases/fanout.v", "transistors": 150, "decks": 200, "cached": 0}
    text = paths.sigma_report(result)
    assert text.startswith("# Path sigma of run full-test\n")
    assert "| fanout | rise | y1 | fall | 100.00 | 2.000 | 95.00 | 2.500 | [2.200, 2.900] | no |" in text


@pytest.mark.parametrize("row, status", [("", 1), ("miss:path-sigma-fanout-rise-y1  figures\n", 0)])
def test_path_sigma_fails_on_an_outside_end_without_its_row(tmp_path, monkeypatch, capsys, row, status):
    pending = tmp_path / "pending"
    pending.write_text("# open items\n" + row)
    result = sigma_result(True, False) | {"libraries": ["a.lib"], "level": 0.95}
    result["cases"][0] |= {"netlist": "tests/cases/fanout.v", "transistors": 150, "decks": 200, "cached": 0}
    monkeypatch.setattr(paths, "path_sigma", lambda *arguments: (result, []))
    library_file(tmp_path)
    assert cli.main(["path-sigma", "--run", "full-test", "--lib", str(tmp_path / "{corner}" / "*.lib"),
                     "--pending", str(pending), "--out", str(tmp_path / "out"),
                     "--report", str(tmp_path / "path_sigma.md")]) == status
    captured = capsys.readouterr()
    assert ("miss:path-sigma-fanout-rise-y1 is not listed" in captured.err) is bool(status)
    assert "path sigma tt: flavour R alone, on irva_asap7_R_tt" in captured.out.splitlines()
    assert (tmp_path / "path_sigma.md").read_text().startswith("# Path sigma of run full-test")


def test_path_sigma_refuses_another_flavour(tmp_path, settings_file):
    library, _ = presence.library(settings_file, [library_file(tmp_path, flavour="L")], "tt", empty_pending(tmp_path))
    with pytest.raises(PathError, match="irva_asap7_L_tt: path sigma runs on flavour R alone, not L"):
        paths.path_sigma(settings_file, "tt", library, "full-test", 1, tmp_path / "work")


def test_a_blocked_case_keeps_its_path_sigma_rows():
    result = sigma_result(True) | {"blocked": [{"case": "chain", "library": "irva_asap7_R_tt", "corner": "tt",
                                                "cells": ["XOR2xp5_ASAP7_75t_R"]}]}
    pending = {"miss:path-sigma-chain-rise-out": "figures", "miss:path-sigma-fanout-rise-y9": "old figures"}
    assert paths.sigma_pending(result, pending) == ([], ["miss:path-sigma-fanout-rise-y9"])


def test_a_library_pattern_that_matches_nothing_fails(tmp_path, capsys):
    assert cli.main(["paths", "--corners", "tt", "--lib", str(tmp_path / "{corner}" / "*.lib")]) == 2
    assert f"{tmp_path}/tt/*.lib: no Liberty file matches" in capsys.readouterr().err


# FLAVOURS AND LEFT-OUT CELLS

SETTINGS = config.load(ROOT / "config" / "irva.toml")


def library_file(folder, corner="tt", without=(), flavour="R"):
    """The committed fragments of a corner merged into one library in folder/CORNER, less the cell groups of
    some kinds. Flavour L takes that library with its cell names renamed: a stand-in that OpenSTA reads like an
    L library, with R tables."""
    files = sorted(glob.glob(str(ROOT / "lib" / corner / "*_R.lib")))
    path = liberty.merge(SETTINGS, files, [], Path(folder) / corner / f"irva_asap7_{flavour}_{corner}.lib", "R",
                         corner)
    for kind in without:
        without_cell(path, kit.cell_name(kind, "R"))
    path.write_text(path.read_text().replace("_ASAP7_75t_R", f"_ASAP7_75t_{flavour}")
                    .replace(f"irva_asap7_R_{corner}", f"irva_asap7_{flavour}_{corner}"))
    return path


def empty_pending(folder):
    path = Path(folder) / "pending"
    path.write_text("# open items\n")
    return path


def run_paths(capsys, tmp_path, pending, *options, lib="*.lib"):
    status = cli.main(["paths", "--corners", "tt", "--lib", str(tmp_path / "lib" / "{corner}" / lib), "--pending",
                       str(pending), "--out", str(tmp_path / "out"), *options])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


@pytest.fixture
def cases_run(monkeypatch):
    """A stand-in for the timing of each case on its library, recording what runs."""
    ran = []

    def case_rows(config, corner, case, library):
        ran.append((case["name"], library.name, case["netlist"]))
        return rows_of(case["name"], 2.0, library=library.name)

    monkeypatch.setattr(paths, "case_rows", case_rows)
    return ran


def test_each_case_runs_with_each_flavour_alone_and_its_cells_renamed(tmp_path, settings_file, cases_run):
    files = [library_file(tmp_path), library_file(tmp_path, flavour="L")]
    libraries, problems = presence.libraries(settings_file, files[::-1], "tt", empty_pending(tmp_path))
    assert problems == [] and [(library.name, library.flavour) for library in libraries] == [
        ("irva_asap7_R_tt", "R"), ("irva_asap7_L_tt", "L")]
    report, blocked = paths.check(settings_file, "tt", libraries, tmp_path / "work", cases_only=True)
    work = tmp_path / "work" / "L"
    assert cases_run == [("chain", "irva_asap7_R_tt", "tests/cases/chain.v"),
                         ("fanout", "irva_asap7_R_tt", "tests/cases/fanout.v"),
                         ("chain", "irva_asap7_L_tt", str(work / "chain.v")),
                         ("fanout", "irva_asap7_L_tt", str(work / "fanout.v"))]
    assert (work / "chain.v").read_text() == CHAIN.read_text().replace("_ASAP7_75t_R", "_ASAP7_75t_L")
    assert blocked == [] and report["blocked"] == []
    assert [(case["case"], case["library"]) for case in report["cases"]] == [
        ("chain", "irva_asap7_R_tt"), ("fanout", "irva_asap7_R_tt"), ("chain", "irva_asap7_L_tt"),
        ("fanout", "irva_asap7_L_tt")]
    assert [row["library"] for row in report["rows"]] == ["irva_asap7_R_tt"] * 2 + ["irva_asap7_L_tt"] * 2


def test_a_flavoured_case_is_timed_and_run_on_that_flavour(tmp_path, settings_file, settings):
    library = library_file(tmp_path, flavour="L")
    case = paths.flavoured_case(settings, "L", tmp_path / "work")
    design, ends, _, launches, source = paths.timed_case(settings_file, "tt", case, [library])
    assert source == "sta chain on irva_asap7_L_tt.lib"
    assert {instance.cell for instance in design.instances} == {
        kit.cell_name(kind, "L") for kind in ("INVx1", "NAND3xp33", "AOI22xp5", "XOR2xp5", "MAJIxp5", "BUFx8")}
    kept = paths.parse_sta(STA_OUTPUT.read_text(), "case")
    assert [end.with_sigma_ps for end in ends] == [pytest.approx(end.with_sigma_ps, abs=1e-3) for end in kept]
    text = paths.deck(settings_file, design, "tt", launches[0], case, 600.0, 1.0)
    assert ".subckt INVx1_ASAP7_75t_L " in text and "_ASAP7_75t_R" not in text


@pytest.mark.parametrize("row, status, message", [
    ("irva:liberty:XOR2xp5_ASAP7_75t_R/tt/present  left out by its sigma gate; blocks chain and fanout", 0, None),
    ("irva:liberty:XOR2xp5_ASAP7_75t_R/*/present  left out by its sigma gate; blocks chain, fanout", 0, None),
    ("irva:liberty:XOR2xp5_ASAP7_75t_R/tt/present  left out by its sigma gate; blocks chain", 1,
     "pending:2: irva:liberty:XOR2xp5_ASAP7_75t_R/tt/present does not name fanout, which the absence of "
     "XOR2xp5_ASAP7_75t_R blocks with irva_asap7_R_tt"),
    ("irva:liberty:XOR2xp5_ASAP7_75t_R/tt/present  left out by its sigma gate; blocks chains and fanouts", 1,
     "does not name chain, which"),
    ("", 1, "XOR2xp5_ASAP7_75t_R is not in irva_asap7_R_tt, and irva:liberty:XOR2xp5_ASAP7_75t_R/tt/present is not "
            "on"),
])
def test_a_case_that_needs_a_left_out_cell_is_blocked_and_named(tmp_path, capsys, cases_run, row, status, message):
    library_file(tmp_path / "lib", without=["XOR2xp5"])
    pending = tmp_path / "pending"
    pending.write_text(f"# open items\n{row}\n")
    found, out, err = run_paths(capsys, tmp_path, pending, "--cases-only")
    assert found == status, err
    assert cases_run == []
    for case in ("chain", "fanout"):
        assert f"blocked: {case} with irva_asap7_R_tt needs XOR2xp5_ASAP7_75t_R, left out of that library" in out
    assert out[-2].startswith("timed paths tt: 0 path ends in 0 cases on 1 library, 2 blocked, none timed, ")
    assert (err == "") if message is None else (message in err), err
    report = json.loads((tmp_path / "out" / "tt.json").read_text())
    assert [item["case"] for item in report["blocked"]] == ["chain", "fanout"] and report["rows"] == []


def test_a_left_out_cell_without_its_row_fails_where_no_case_needs_it(tmp_path, capsys, cases_run):
    library_file(tmp_path / "lib", without=["NAND2xp33"])
    status, out, err = run_paths(capsys, tmp_path, empty_pending(tmp_path), "--cases-only")
    assert status == 1 and len(cases_run) == 2 and not any(line.startswith("blocked:") for line in out)
    assert (f"irva: NAND2xp33_ASAP7_75t_R is not in irva_asap7_R_tt, and "
            f"irva:liberty:NAND2xp33_ASAP7_75t_R/tt/present is not on {tmp_path / 'pending'}") in err


@pytest.mark.parametrize("reason, status", [("left out; blocks mapping", 0), ("left out; blocks the mapped adder", 1)])
def test_a_library_that_cannot_be_mapped_leaves_its_mapped_netlist_untimed(tmp_path, capsys, cases_run, reason,
                                                                           status):
    """The mapping needs NAND2xp33, so the library without it has no mapped netlist to time; the cases run."""
    library_file(tmp_path / "lib", without=["NAND2xp33"])
    pending = tmp_path / "pending"
    pending.write_text(f"irva:liberty:NAND2xp33_ASAP7_75t_R/tt/present  {reason}\n")
    found, out, err = run_paths(capsys, tmp_path, pending)
    assert found == status, err
    assert [case for case, _, _ in cases_run] == ["chain", "fanout"]
    assert "blocked: mapping with irva_asap7_R_tt needs NAND2xp33_ASAP7_75t_R, left out of that library" in out
    assert ("does not name mapping" in err) is bool(status)


@pytest.mark.parametrize("row, status", [("irva:liberty:*_ASAP7_75t_L/tt/present  not characterised yet", 0),
                                         ("irva:liberty:INVx1_ASAP7_75t_L/tt/present  not characterised yet", 1)])
def test_a_flavour_without_a_library_is_named_and_its_cells_must_be_pending(tmp_path, capsys, cases_run, row,
                                                                           status):
    library_file(tmp_path / "lib")
    pending = tmp_path / "pending"
    pending.write_text(row + "\n")
    found, out, err = run_paths(capsys, tmp_path, pending, "--cases-only", lib="irva_asap7_{flavour}_{corner}.lib")
    assert found == status, err
    assert (f"no library: flavour L at tt ({tmp_path}/lib/tt/irva_asap7_L_tt.lib not found); every L cell is left "
            f"out, so nothing runs with that flavour") in out
    assert [library for _, library, _ in cases_run] == ["irva_asap7_R_tt"] * 2
    assert ("irva:liberty:NAND3xp33_ASAP7_75t_L/tt/present is not on" in err) is bool(status)
    assert "INVx1_ASAP7_75t_L/tt" not in err


def test_a_library_of_two_flavours_fails(tmp_path, settings_file):
    path = library_file(tmp_path)
    path.write_text(path.read_text().replace("cell (INVx1_ASAP7_75t_R)", "cell (INVx1_ASAP7_75t_L)"))
    with pytest.raises(presence.PresenceError, match="cells of the flavours L, R in one library"):
        presence.library(settings_file, [path], "tt", empty_pending(tmp_path))


# YOSYS NETLISTS

YOSYS_SOURCE = CASES / "yosys_small.v"
YOSYS_SMALL = CASES / "yosys_small_mapped.v"


def test_a_yosys_netlist_reads_escaped_names_assigns_and_constants():
    design = paths.read_verilog(YOSYS_SMALL)
    assert design.top == "small"
    assert design.inputs == ("x", "t", "p[1]", "p[0]", "q[1]", "q[0]")
    assert design.outputs == ("y[1]", "y[0]", "z", "w[2]", "w[1]", "w[0]", "v")
    stage = design.by_name["s1.u"]
    assert dict(stage.pins) == {"A": "n1", "B": "p[0]", "C": "1'b1", "Y": "n2"}
    # assign w = { y, 1'h0 } joins w[2] and w[1] to y and ties w[0] low
    assert [design.net(port) for port in ("w[2]", "w[1]", "w[0]", "y[0]")] == ["y[1]", "y[0]", "1'b0", "y[0]"]
    assert design.node("p[0]") == "p_0_" and design.node("1'b1") == "VDD" and design.element("s1.u") == "s1_u"
    assert len(design.instances) == 9


def test_the_committed_yosys_netlist_is_yosys_own_output(tmp_path):
    """yosys_small_mapped.v is Yosys's write_verilog of yosys_small.v on the committed tt fragments; the same
    script must give the same text below Yosys's version line."""
    reads = " ".join(f"read_liberty -lib {name};" for name in sorted(glob.glob(str(ROOT / "lib" / "tt" / "*_R.lib"))))
    written = tmp_path / "small.v"
    result = subprocess.run(["yosys", "-q", "-p", f"{reads} read_verilog {YOSYS_SOURCE}; hierarchy -top small; "
                             f"flatten; opt_clean; write_verilog -noattr {written}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert written.read_text().splitlines()[1:] == YOSYS_SMALL.read_text().splitlines()[1:]


@pytest.mark.parametrize("old, new, message", [
    (".C(1'h1)", ".C(1'hx)", r"small_mapped.v:28: constant 1'hx has an x or z bit"),
    ("assign w = { y, 1'h0 };", "assign w = { y };",
     r"small_mapped.v:76: assign 'assign w = \{ y \}' joins 3 bits to 2"),
    ("assign w = { y, 1'h0 };", "assign w = y & 3'h3;", r"small_mapped.v:76: cannot read assign .assign w = y & 3'h3."),
    ("assign \\s1.b  = p[0];", "assign \\s1.b  = p[0];\n  assign \\s1.b  = p[1];",
     r"small_mapped.v:75: s1.b is assigned twice"),
    ("assign \\s1.b  = p[0];", "assign x = p[0];", r"small_mapped.v:74: an assign drives input port x"),
    (".B(p[0]),", ".B(p[2]),", r"small_mapped.v:28: bits \[2:2\] lie outside p \[1:0\]"),
    (".B(p[0]),", ".B(p),", r"small_mapped.v:28: instance s1.u pin B connects 2 bits"),
    (".B(p[0]),", ".B(),", r"small_mapped.v:28: instance s1.u leaves pin B open"),
    (".B(p[0]),", ".B(n1[0]),", r"small_mapped.v:28: n1 is no vector"),
    ("INVx1_ASAP7_75t_R u1 (", "INVx1_ASAP7_75t_R \\S1.U  (", "instances s1.u and S1.U have the same name in ngspice"),
    ("  input x;\n", "  inout x;\n", r"small_mapped.v:4: cannot read statement 'inout x'"),
    ("endmodule\n", "", "small_mapped.v: module small has no endmodule"),
    ("endmodule\n", "endmodule\nmodule other (a);\n  input a;\nendmodule\n",
     "small_mapped.v: holds 2 modules, not one"),
    ("  output z;\n", "", r"small_mapped.v:3: port z is declared neither input nor output"),
    ("  wire s;\n", "  wire s;\n  wire \\p[1] ;\n", r"small_mapped.v:25: the escaped name p\[1\] reads like a bit of "
                                                      r"the vector p"),
])
def test_a_garbled_yosys_netlist_fails_with_its_file_and_line(tmp_path, old, new, message):
    text = YOSYS_SMALL.read_text()
    assert old in text, old
    path = tmp_path / "yosys_small_mapped.v"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(PathError, match=message):
        paths.read_verilog(path)


def test_a_net_named_like_a_supply_fails(tmp_path):
    path = tmp_path / "yosys_small_mapped.v"
    path.write_text(re.sub(r"\bm\b", "vdd", YOSYS_SMALL.read_text()))
    with pytest.raises(PathError, match="small_mapped.v: net vdd would be the supply node vdd in ngspice"):
        paths.read_verilog(path)


# CONSTANTS THAT STOP A CASE

@pytest.mark.parametrize("constants, message", [
    ("{ s1 = 0, s0 = 0 }", "'paths.cases.chain.constants.s1' = 0 holds u2/Y (NAND3xp33_ASAP7_75t_R) at 1, so the "
                           "fall launch from in stops at u2/A and reaches no output"),
    ("{ s1 = 1, s0 = 1 }", "'paths.cases.chain.constants.s0' = 1 holds u3/Y (AOI22xp5_ASAP7_75t_R) at 0, so the "
                           "fall launch from in stops at u3/A1 and reaches no output"),
])
def test_a_constant_that_stops_the_chain_is_named_with_its_file(tmp_path, constants, message):
    settings_file = configured(tmp_path, "constants = { s1 = 1, s0 = 0 }\n\n", f"constants = {constants}\n\n")
    case = paths.settings_of(settings_file)[0]
    files = sorted(glob.glob(str(ROOT / "lib" / "tt" / "*_R.lib")))
    with pytest.raises(PathError, match=re.escape(f"{tmp_path / 'irva.toml'}: {message}")):
        paths.timed_case(settings_file, "tt", case, files)


# MAPPED NETLISTS

X_Y0 = ("x", "u1/A", "u1/Y", "s1.u/A", "s1.u/Y", "u2/A", "u2/Y", "y[0]")
P0_Y0 = ("p[0]", "s1.u/B", "s1.u/Y", "u2/A", "u2/Y", "y[0]")
X_Z = ("x", "uz/A", "uz/Y", "z")
T_Z = ("t", "uz/C", "uz/Y", "z")
P1_Y1 = ("p[1]", "u4/A", "u4/Y", "u5/A", "u5/Y", "y[1]")
Q1_Y1 = ("q[1]", "u4/B", "u4/Y", "u5/A", "u5/Y", "y[1]")
Q1_W2 = Q1_Y1[:-1] + ("w[2]",)
Q0_Y1 = ("q[0]", "u5/B", "u5/Y", "y[1]")
T_Y1 = ("t", "u5/C", "u5/Y", "y[1]")
X_V = ("x", "u8/A", "u8/Y", "v")
X_K_V = ("x", "u1/A", "u1/Y", "u7/A", "u7/Y", "u8/B", "u8/Y", "v")


def listed_end(launch, index, pins, arrival, edge="rise"):
    points = tuple((pin, arrival * number / (len(pins) - 1), 20.0, 20.0) for number, pin in enumerate(pins))
    return PathEnd(launch, index, pins[-1], edge, arrival, points, arrival + 3.0, 1.0)


@pytest.fixture(scope="module")
def small(settings_file):
    design = paths.read_verilog(YOSYS_SMALL)
    functions = paths.functions_of(settings_file, design, "tt")
    return design, functions, paths.drivers_of(design, functions)


def mapped_keys(keep=5, listed=40, limit=4096):
    return {"paths_per_launch": keep, "listed_paths": listed, "vector_limit": limit, "load_ff": 5.76}


@pytest.mark.parametrize("pins, edge, inputs, found, vector", [
    (X_Y0, "fall", ("p[0]",), 1, (("p[0]", 1),)),
    (Q0_Y1, "rise", ("t", "p[1]", "q[1]"), 4, (("t", 0), ("p[1]", 0), ("q[1]", 1))),
])
def test_a_path_with_a_known_count_of_vectors(small, pins, edge, inputs, found, vector):
    """x to y[0] needs p[0] = 1 at the NAND3 and nothing else. q[0] to y[1] needs the MAJIxp5's other inputs
    unequal, m = p[1] ^ q[1] against t, which 4 of 8 vectors give (001, 010, 100 and 111). A rising q[0] always
    takes y[1] low, so no vector gives the rising end asked for here, and the first is taken."""
    design, functions, drivers = small
    result = paths.sensitize(design, functions, drivers, listed_end("rise", 0, pins, 100.0, edge), 4096, "case")
    assert (result.inputs, result.found, result.vector) == (inputs, found, vector)


@pytest.mark.parametrize("pins", [X_Z, T_Z, X_V, X_K_V])
def test_a_false_path_has_no_vector(small, pins):
    """s = !t, so uz never sees s and t both at 1, and from t its C pin moves with s. x reaches u8 at A and,
    through u1 and u7, at B, so along either path the other pin switches too."""
    design, functions, drivers = small
    assert paths.sensitize(design, functions, drivers, listed_end("rise", 0, pins, 100.0), 4096, "case") is None


@pytest.mark.parametrize("edge, q1", [("rise", 1), ("fall", 0)])
def test_the_vector_taken_gives_the_end_opensta_edge(small, edge, q1):
    """p[1] rising through the XOR2xp5 rises m where q[1] = 0 and falls it where q[1] = 1, and the MAJIxp5
    inverts, so OpenSTA's end edge decides q[1]."""
    design, functions, drivers = small
    result = paths.sensitize(design, functions, drivers, listed_end("rise", 0, P1_Y1, 100.0, edge), 4096, "case")
    assert result.found == 4 and result.vector == (("t", 0), ("q[1]", q1), ("q[0]", 1))


@pytest.mark.parametrize("limit, fails", [(7, True), (8, False)])
def test_a_search_over_more_vectors_than_the_limit_fails(small, limit, fails):
    design, functions, drivers = small
    path = listed_end("rise", 3, Q0_Y1, 100.0)
    if not fails:
        assert paths.sensitize(design, functions, drivers, path, limit, "case").found == 4
        return
    with pytest.raises(PathError, match=re.escape(
            "case: path rise 3 (q[0] > u5/B > y[1]) has 3 side inputs (t, p[1], q[1]), and their 8 vectors are more "
            "than paths.mapped.vector_limit = 7")):
        paths.sensitize(design, functions, drivers, path, limit, "case")


def listing(order=1):
    """Rise-launched paths with unequal arrivals, the longest of them false, and an alias of one output listed
    before the port that names its net. OpenSTA numbers the paths of each end edge in turn, so the numbers do
    not follow the arrivals."""
    ends = [listed_end("rise", 5, X_Z, 200.0), listed_end("rise", 2, Q1_Y1, 150.0), listed_end("rise", 1, Q1_W2, 150.0),
            listed_end("rise", 0, P1_Y1, 140.0), listed_end("rise", 6, T_Z, 130.0), listed_end("rise", 7, Q0_Y1, 120.0),
            listed_end("rise", 3, T_Y1, 110.0), listed_end("rise", 4, X_Y0, 100.0), listed_end("rise", 8, P0_Y0, 95.0),
            listed_end("fall", 0, P0_Y0, 90.0), listed_end("fall", 1, X_Y0, 95.0)]
    return ends[::order]


@pytest.mark.parametrize("order", [1, -1])
def test_the_longest_sensitized_paths_are_kept_in_both_orders(small, order):
    design, functions, _ = small
    chosen = paths.longest_paths(design, functions, listing(order), mapped_keys(keep=5), "case")
    kept, false, examined = chosen["rise"]
    assert [item.path.pins for item in kept] == [Q1_Y1, P1_Y1, Q0_Y1, T_Y1, X_Y0]
    assert [path.pins for path in false] == [X_Z, T_Z] and examined == 7
    assert [item.path.pins for item in chosen["fall"][0]] == [X_Y0, P0_Y0]


@pytest.mark.parametrize("listed, fails", [(2, True), (3, False)])
def test_a_full_list_leaves_the_longest_undecided(small, listed, fails):
    """Two false paths to a rising z fill a list of two, and both kept paths end falling and are shorter than
    them, so a longer sensitized path to a rising end may lie beyond the list."""
    design, functions, _ = small
    ends = [listed_end("rise", 0, X_Z, 200.0, "rise"), listed_end("rise", 1, T_Z, 190.0, "rise"),
            listed_end("rise", 2, Q1_Y1, 150.0, "fall"), listed_end("rise", 3, P1_Y1, 140.0, "fall"),
            listed_end("fall", 0, Q1_Y1, 150.0, "fall"), listed_end("fall", 1, P1_Y1, 140.0, "fall")]
    keys = mapped_keys(keep=2, listed=listed)
    if not fails:
        assert len(paths.longest_paths(design, functions, ends, keys, "case")["rise"][0]) == 2
        return
    with pytest.raises(PathError, match="case: the paths of the rise launch to a rise end fill OpenSTA's list of "
                                        "paths.mapped.listed_paths = 2 before 2 sensitized paths are certain"):
        paths.longest_paths(design, functions, ends, keys, "case")


def test_a_launch_with_only_false_paths_fails(small):
    design, functions, _ = small
    ends = [listed_end("rise", 0, X_Z, 200.0), listed_end("fall", 0, X_Y0, 95.0)]
    with pytest.raises(PathError, match="case: no path of the rise launch is sensitized by any vector"):
        paths.longest_paths(design, functions, ends, mapped_keys(), "case")


def test_a_mapped_deck_leaves_out_what_sees_only_ideal_sources(settings_file, small):
    """x to y[0]: the XOR2xp5, the MAJIxp5 and the branch to z connect to it only through input ports, so the
    deck holds the five other instances, and w[1] loads y[0]'s node."""
    design, _, _ = small
    launch = paths.Launch("rise", (("y[0]", "fall"),), (("n1", 0), ("n2", 1), ("x", 1), ("y[0]", 0)))
    case = paths.shared_settings(settings_file) | {
        "input": "x", "constants": [("t", 0), ("p[1]", 0), ("p[0]", 1), ("q[1]", 0), ("q[0]", 0)],
        "loads": [(port, 5.76) for port in design.outputs]}
    text = paths.deck(settings_file, design, "tt", launch, case, 600.0, 1.0)
    assert re.findall(r"^x\w+ .*_ASAP7_75t_R$", text, re.M) == [
        "xs1_u VSS VDD n1 p_0_ VDD n2 NAND3xp33_ASAP7_75t_R", "xu1 VSS VDD x n1 INVx1_ASAP7_75t_R",
        "xu2 VSS VDD n2 y_0_ INVx1_ASAP7_75t_R", "xu7 VSS VDD n1 k INVx1_ASAP7_75t_R",
        "xu8 VSS VDD x k q_0_ v NAND3xp33_ASAP7_75t_R"]
    assert re.findall(r"^cload.*$", text, re.M) == ["cload_y_0_ y_0_ 0 5.76f", "cload_w_1_ y_0_ 0 5.76f",
                                                    "cload_v v 0 5.76f"]
    assert "vcase_p_0_ p_0_ 0 {vdd}" in text and "vcase_q_0_ q_0_ 0 0" in text
    assert "targ v(y_0_) val={vdd*0.5} td={t1} fall=LAST" in text
    assert ".subckt XOR2xp5_ASAP7_75t_R " not in text


def merged(folder):
    """The committed tt fragments as one library file."""
    files = sorted(glob.glob(str(ROOT / "lib" / "tt" / "*_R.lib")))
    libraries = [parse_liberty(re.sub(r"/\*.*?\*/", "", Path(name).read_text(), flags=re.S)) for name in files]
    for other in libraries[1:]:
        libraries[0].groups.extend(group for group in other.groups
                                   if group.group_name in ("lu_table_template", "cell"))
    path = Path(folder) / "irva_small_tt.lib"
    path.write_text(str(libraries[0]))
    return path


def test_a_mapped_netlist_keeps_its_longest_paths_and_runs_each(tmp_path, monkeypatch, settings_file):
    """The small netlist on the committed tt tables, with a stand-in for ngspice that puts each net's crossing
    in path order. Six paths a launch are kept. The path from x through u7 to v, which meets x again at u8, lies
    among them on both launches and the false path from t through us to z on the falling one, and both are
    skipped."""
    library = merged(tmp_path)
    (tmp_path / "map").mkdir()
    (tmp_path / "map" / "irva_small_tt.v").write_text(YOSYS_SMALL.read_text())
    simulated = []

    def simulate(config, design, corner, launches, case, draws=None, label="no shift"):
        simulated.append((case["input"], [launch.edge for launch in launches], dict(case["constants"])))
        crossings = {(launch.edge, net): 10.0 * number for launch in launches
                     for number, (net, _) in enumerate(sorted(launch.nets, key=lambda item: item[0] != case["input"]))}
        return {(launch.edge, end): 100.0 for launch in launches for end, _ in launch.ends}, crossings, 0

    monkeypatch.setattr(paths, "simulate", simulate)
    keys = mapped_keys(keep=6) | {"netlist": str(tmp_path / "map" / "{library}.v")}
    summary, rows = paths.mapped_case(settings_file, "tt", library, keys, paths.shared_settings(settings_file))
    assert summary["name"] == "mapped-irva_small_tt" and summary["top"] == "small"
    assert {launch: (entry["kept"], entry["false"]) for launch, entry in summary["listing"].items()} == {
        "rise": (6, [list(X_K_V)]), "fall": (6, [["t", "us/A", "us/Y", "uz/B", "uz/Y", "z"], list(X_K_V)])}
    assert [(row["launch"], row["rank"], row["start"], row["end"]) for row in rows] == [
        ("rise", 1, "q[1]", "y[1]"), ("rise", 2, "p[1]", "y[1]"), ("rise", 3, "q[0]", "y[1]"),
        ("rise", 4, "t", "y[1]"), ("rise", 5, "p[0]", "y[0]"), ("rise", 6, "x", "y[0]"),
        ("fall", 1, "q[1]", "y[1]"), ("fall", 2, "p[1]", "y[1]"), ("fall", 3, "q[0]", "y[1]"),
        ("fall", 4, "t", "y[1]"), ("fall", 5, "x", "y[0]"), ("fall", 6, "p[0]", "y[0]")]
    assert all(row["path"] == row["listed_path"] and not row["rerouted"] for row in rows)
    assert len(simulated) == 12 and all(len(edges) == 1 for _, edges, _ in simulated)
    # the x to y[0] path holds p[0] at 1 and every input outside its search at 0
    assert simulated[5] == ("x", ["rise"], {"t": 0, "p[1]": 0, "p[0]": 1, "q[1]": 0, "q[0]": 0})
    assert rows[5]["held"] == [["p[0]", 1]] and rows[5]["vectors"] == 1


def test_a_missing_mapped_netlist_fails_naming_it(tmp_path, capsys):
    settings = tmp_path / "irva.toml"
    settings.write_text((ROOT / "config" / "irva.toml").read_text()
                        .replace('netlist = "build/map/{library}.v"', f'netlist = "{tmp_path}/map/{{library}}.v"')
                        .replace('refined = "refined.toml"', f'refined = "{ROOT / "config" / "refined.toml"}"'))
    library_file(tmp_path)
    assert cli.main(["--config", str(settings), "paths", "--corners", "tt", "--lib",
                     str(tmp_path / "{corner}" / "irva_asap7_R_{corner}.lib")]) == 2
    assert (f"{tmp_path}/map/irva_asap7_R_tt.v: mapped netlist of {tmp_path}/tt/irva_asap7_R_tt.lib not found"
            in capsys.readouterr().err)


def test_a_garbled_mapped_netlist_fails_naming_file_and_line(tmp_path, settings_file):
    (tmp_path / "map").mkdir()
    (tmp_path / "map" / "irva_small_tt.v").write_text(YOSYS_SMALL.read_text().replace(".Y(n1)", ".Y(n1) n2"))
    keys = mapped_keys() | {"netlist": str(tmp_path / "map" / "{library}.v")}
    with pytest.raises(PathError, match=re.escape(f"{tmp_path}/map/irva_small_tt.v:34: instance u1 connection "
                                                  f"'.Y(n1) n2' is not .PIN(net)")):
        paths.mapped_case(settings_file, "tt", tmp_path / "irva_small_tt.lib", keys,
                          paths.shared_settings(settings_file))


def test_the_mapped_settings_as_written(settings_file):
    assert paths.mapped_settings(settings_file) == {"netlist": "build/map/{library}.v", "load_ff": 5.76,
                                                    "paths_per_launch": 5, "listed_paths": 40, "vector_limit": 4096}


@pytest.mark.parametrize("old, new, message", [
    ('netlist = "build/map/{library}.v"', 'netlist = "build/map/adder.v"', "'paths.mapped.netlist' must name the "
                                                                          "library as {library}"),
    ("paths_per_launch = 5", "paths_per_launch = 0", "'paths.mapped.paths_per_launch' must be positive"),
    ("listed_paths = 40", "listed_paths = 4", "'paths.mapped.listed_paths' is below 'paths.mapped.paths_per_launch'"),
    ("vector_limit = 4096", "vector_limits = 4096", "unknown key 'paths.mapped.vector_limits'"),
    ("load_ff = 5.76 ", "load_ff = -5.76 ", "'paths.mapped.load_ff' must be positive"),
])
def test_a_garbled_mapped_entry_fails_naming_the_key(tmp_path, old, new, message):
    with pytest.raises((PathError, config.ConfigError), match=re.escape(message)):
        paths.mapped_settings(configured(tmp_path, old, new))


def test_the_report_gives_every_mapped_path_apart_from_the_cases():
    chain = rows_of("chain", 4.0)
    mapped = rows_of("mapped-irva_asap7_R_tt", -3.0, 10.5)
    for rank, row in enumerate(mapped, start=1):
        row |= {"rank": rank, "start": "a[0]", "held": [["b[0]", 1], ["cin", 0]], "vectors": 2,
                "path": ["a[0]", "u1/A", "u1/Y", row["end"]], "listed_path": ["a[0]", "u1/A", "u1/Y", row["end"]],
                "rerouted": rank == 2}
    mapped[1]["path"] = ["a[0]", "u2/A", "u2/Y", "y1"]
    listing = {"rise": {"listed": 80, "examined": 7, "false": [["a[1]", "u9/A", "u9/Y", "y3"]], "kept": 5}}
    found = [({"name": "chain", "netlist": "c.v", "top": "chain"}, chain),
             ({"name": "mapped-irva_asap7_R_tt", "netlist": "build/map/irva_asap7_R_tt.v", "top": "adder",
               "listing": listing}, mapped)]
    lines = paths.paths_report([paths.corner_report("tt", [library_of()], found, 10.0)], "full-test").splitlines()
    assert "| mapped-irva_asap7_R_tt | tt | rise | 80 | 7 | 1 | 5 |" in lines
    assert ("| mapped-irva_asap7_R_tt | tt | rise | 2 | a[0] | y1 | fall | 3 | b[0]=1 cin=0 | 2 | 110.50 | 100.00 | "
            "+10.50 | no |") in lines
    assert "- mapped-irva_asap7_R_tt tt rise: a[1] > u9/A > y3" in lines
    assert "- mapped-irva_asap7_R_tt tt rise path 2: listed a[0] > u1/A > y1, switched along a[0] > u2/A > y1" in lines
    assert ("| mapped-irva_asap7_R_tt | irva_asap7_R_tt | tt | rise | y1 | fall | 110.50 | 100.00 | +10.50 | no |"
            in lines)
    assert not any(line.startswith("| mapped-irva_asap7_R_tt | irva_asap7_R_tt | tt | rise | y0 | fall | 3 |")
                   for line in lines)
    assert lines[-1] == "1 of 3 ends miss 10 %."


def test_a_report_without_the_mapped_netlists_says_so():
    found = [({"name": "chain", "netlist": "c.v", "top": "chain"}, rows_of("chain", 4.0))]
    report = paths.corner_report("tt", [library_of()], found, 10.0) | {"cases_only": True}
    text = paths.paths_report([report], "full-test")
    assert "The mapped netlists were not timed at tt (`--cases-only`)." in text and "## Mapped netlists" not in text


def test_paths_of_a_launch_not_asked_for_fail():
    with pytest.raises(PathError, match="case: path fall 0 of a launch that was not asked for"):
        paths.parse_sta(STA_OUTPUT.read_text(), "case", ("rise",))


def test_a_port_that_tcl_would_read_as_its_own_fails(settings):
    design = paths.Design("chain", ("in", "s{1}"), ("out",), (), "chain.v")
    with pytest.raises(PathError, match=re.escape("port s{1} cannot be passed to Tcl")):
        paths.plan_text([ROOT / "lib" / "tt" / "INVx1_ASAP7_75t_R.lib"], CHAIN, design,
                        settings | {"constants": [("s{1}", 1)]})


def test_a_path_through_no_arc_fails(small):
    design, functions, drivers = small
    path = listed_end("rise", 4, ("x", "u1/A", "u2/Y", "y[0]"), 100.0)
    with pytest.raises(PathError, match=re.escape("case: path rise 4 passes u1/A to u2/Y, which is no arc of small")):
        paths.sensitize(design, functions, drivers, path, 4096, "case")


def test_an_undriven_net_in_the_fan_in_fails(tmp_path, settings_file):
    path = tmp_path / "yosys_small_mapped.v"
    path.write_text(YOSYS_SMALL.read_text().replace(".B(p[0]),", ".B(floating),"))
    design = paths.read_verilog(path)
    functions = paths.functions_of(settings_file, design, "tt")
    with pytest.raises(PathError, match=re.escape("case: net floating in the fan-in of y[0] has no driver")):
        paths.sensitize(design, functions, paths.drivers_of(design, functions), listed_end("rise", 0, X_Y0, 90.0),
                        4096, "case")


def sta_renaming(real, old, new):
    """OpenSTA's own answer for every kept path of a mapped netlist, with one pin renamed."""
    def run(libraries, netlist, design, settings):
        text = real(libraries, netlist, design, settings)
        if settings.get("ends"):
            text = re.sub(rf"^(irva (?:path|point) \w+ \d+ ){re.escape(old)} ", rf"\g<1>{new} ", text, flags=re.M)
        return text
    return run


def sta_doubling(real):
    """OpenSTA's own answer for every kept path of a mapped netlist, with its first path listed twice."""
    def run(libraries, netlist, design, settings):
        text = real(libraries, netlist, design, settings)
        if settings.get("ends"):
            lines = [line for line in text.splitlines() if re.match(r"irva (path|point) \w+ 0 ", line)]
            text = text.replace("irva done", "\n".join(line.replace(" 0 ", " 9 ", 1) for line in lines) + "\nirva done")
        return text
    return run


@pytest.mark.parametrize("change, message", [
    (lambda real: sta_renaming(real, "y[1]", "w[2]"), r"rise path 1 from q\[1\]: OpenSTA times path rise 0 to w\[2\], "
                                                      r"not y\[1\]"),
    (sta_doubling, r"rise path 1 from q\[1\]: 2 paths reach y\[1\], more than paths.path_count = 1"),
])
def test_opensta_paths_of_a_kept_path_that_disagree_fail(tmp_path, monkeypatch, settings_file, change, message):
    library = merged(tmp_path)
    (tmp_path / "map").mkdir()
    (tmp_path / "map" / "irva_small_tt.v").write_text(YOSYS_SMALL.read_text())
    monkeypatch.setattr(paths, "run_sta", change(paths.run_sta))
    keys = mapped_keys() | {"netlist": str(tmp_path / "map" / "{library}.v")}
    with pytest.raises(PathError, match=message):
        paths.mapped_case(settings_file, "tt", library, keys, paths.shared_settings(settings_file) | {"path_count": 1})


@pytest.mark.parametrize("pins, constants, message", [
    (".B(1'b0), .C(s1)", "{ s1 = 1, s0 = 0 }", "{tmp}/chain.v: no level of 'paths.cases.chain.constants' frees u2, and "
                                           "the netlist holds u2/Y (NAND3xp33_ASAP7_75t_R) at 1, so the fall launch "
                                           "from in stops at u2/A"),
    (".B(s1), .C(s0)", "{ s1 = 0, s0 = 0 }", "{tmp}/irva.toml: 'paths.cases.chain.constants.s0' = 0 and "
                                           "'paths.cases.chain.constants.s1' = 0 hold u2/Y (NAND3xp33_ASAP7_75t_R) at "
                                           "1, so the fall launch from in stops at u2/A"),
])
def test_constants_that_stop_the_chain_only_together_are_named(tmp_path, pins, constants, message):
    """A tied pin of the netlist holds u2 whatever the constants, and two constants that each hold u2 free it
    only when both flip."""
    (tmp_path / "chain.v").write_text(CHAIN.read_text().replace(".B(s1), .C(s1)", pins))
    settings_file = configured(tmp_path, 'netlist = "tests/cases/chain.v"', f'netlist = "{tmp_path / "chain.v"}"')
    text = Path(settings_file.source).read_text().replace("constants = { s1 = 1, s0 = 0 }\n\n",
                                                           f"constants = {constants}\n\n", 1)
    Path(settings_file.source).write_text(text)
    settings_file = config.load(settings_file.source)
    case = paths.settings_of(settings_file)[0]
    files = sorted(glob.glob(str(ROOT / "lib" / "tt" / "*_R.lib")))
    with pytest.raises(PathError, match=re.escape(message.format(tmp=tmp_path))):
        paths.timed_case(settings_file, "tt", case, files)
