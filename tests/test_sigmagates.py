import dataclasses
import json
import math
import re
import zlib
from pathlib import Path

import numpy as np
import pytest

from irva import checkpoint, cli, intervals, sigmagates
from irva.montecarlo import MEASURES
from irva.nominal import SIGMA_TABLES

from conftest import CONFIG

CELL = "INVx1_ASAP7_75t_R"
OTHER = "NAND3xp33_ASAP7_75t_R"
RUN = "trial-20261219"
SEED = 20261219
SAMPLES = 200
STATE = "A=rise"

# SYNTHETIC CHECK POINT RECORD
# Delays stay under 40 ps, where the 2 ps floor is the limit, and transitions above it, where 5 % is.
SPREAD = {"delay_rise": (30.0, 2.0), "transition_rise": (60.0, 3.0), "delay_fall": (25.0, 1.5),
          "transition_fall": (50.0, 2.0)}
PAIRS = {("MM0", "MM1"): ("delay_rise", "delay_fall"), ("MM1", "MM2"): ("transition_rise", "transition_fall")}
ALL_DEVICE_SCALE = 1.2  # all-device sigma over the two-device sigma
PAIRED_ERROR_PS = 0.2
UNSEEN_ERROR_PS = 0.3
TABLE_OF = {f"{kind}_{edge}": table for table, (kind, edge) in SIGMA_TABLES.items()}


def generator_for(seed, *names):
    words = [zlib.crc32(name.encode()) for name in names]
    return np.random.Generator(np.random.PCG64(np.random.SeedSequence(seed, spawn_key=words)))


def mode_entry(generator, transistors, scale, samples):
    values = {measure: [float(value) for value in generator.normal(mean, scale * sigma, samples)]
              for measure, (mean, sigma) in SPREAD.items()}
    z = generator.standard_normal((samples, len(transistors)))
    return {"transistors": list(transistors), "z": z.tolist(),
            "values": values, "deck_volts": {name: (z[:, column] * 0.014).tolist()
                                             for column, name in enumerate(transistors)},
            "digests": [[f"{index:064x}", f"{index + samples:064x}"] for index in range(samples)]}


def state_record(seed, cell, name, samples=SAMPLES):
    generator = generator_for(seed, cell, name)
    two_device = []
    for pair, measures in PAIRS.items():
        entry = mode_entry(generator, pair, 1.0, samples)
        entry["paired"] = {measure: [value + PAIRED_ERROR_PS for value in entry["values"][measure]]
                           for measure in measures}
        two_device.append(entry)
    all_device = mode_entry(generator, ("MM0", "MM1", "MM2"), ALL_DEVICE_SCALE, samples)
    pair_of = {measure: list(pair) for pair, measures in PAIRS.items() for measure in measures}
    reconstruction = {measure: {"sigma": sigma, "mean": mean, "nominal": mean, "pair": pair_of[measure],
                                "t_max_mc": mean + sigma, "probability_at_t_max": 0.159, "decks": 58}
                      for measure, (mean, sigma) in SPREAD.items()}
    return {"reconstruction": reconstruction, "two_device": two_device, "all_device": all_device,
            "law_difference_sigma": 2e-6}


def unseen_row(state, measure, direct, surface, sigmas=(-5.0, -5.0)):
    kind, edge = measure.split("_")
    return {"state": state, "slew_ps": 160.0, "load_ff": 1.44, "edge": edge, "kind": kind,
            "pair": list(next(pair for pair, measures in PAIRS.items() if measure in measures)),
            "sigmas": list(sigmas), "volts": [sigma * 0.014 for sigma in sigmas], "surface": surface,
            "direct": direct, "digests": ["ab" * 32, "cd" * 32]}


def build(states=(STATE,), cell=CELL, run=RUN, seed=SEED):
    """A check point record that passes every sigma gate."""
    record = {"cell": cell, "corner": "tt", "run": run, "scope": "cell", "slew_ps": 160.0, "load_ff": 1.44,
              "samples": SAMPLES, "t_max_sigmas": 1.0, "states": {}, "unseen": [], "library": []}
    for name in states:
        record["states"][name] = state_record(seed, cell, name)
        for measure, (mean, sigma) in SPREAD.items():
            record["library"].append({"group": "A->Y", "table": TABLE_OF[measure], "state": name,
                                      "measure": measure, "entry": sigma})
            record["unseen"] += [unseen_row(name, measure, mean, mean + UNSEEN_ERROR_PS, sigmas)
                                 for sigmas in ((-5.0, -5.0), (3.0, 1.0))]
    return record


def limits_for(settings, comparisons):
    """The configured limits, with the fewest resamples that the joint level allows."""
    configured = sigmagates.limits(settings)
    joint = intervals.joint_level(configured.confidence, comparisons)
    return dataclasses.replace(configured, resamples=intervals.resamples_needed(joint))


def evaluate(settings, *records):
    pairs = [(Path(f"char/tt/{record['cell']}.checkpoint.json"), record) for record in records]
    comparisons = max(sigmagates.flavour_comparisons(pairs).values())
    return sigmagates.evaluate(pairs, limits_for(settings, comparisons))


def agreement_row(rows, state=STATE, measure="delay_rise"):
    kind, edge = measure.split("_")
    return next(row for row in rows["agreement"] if (row["state"], row["kind"], row["edge"]) == (state, kind, edge))


def library_entry(record, state=STATE, measure="delay_rise"):
    return next(entry for entry in record["library"] if (entry["state"], entry["measure"]) == (state, measure))


def two_device(record, measure, state=STATE):
    return next(entry for entry in record["states"][state]["two_device"] if measure in entry["paired"])


def gates_of(misses):
    return sorted(miss.gate for miss in misses)


def unseen_line(lines, name):
    return next(line for line in lines if line.split()[1:3] == ["unseen", name])


@pytest.fixture(scope="module")
def base(settings):
    """The passing one-state record and its gates, for the limits that the cases read back."""
    record = build()
    summary, rows, misses = evaluate(settings, record)
    return record, summary, rows, misses


def test_configured_limits(settings):
    found = sigmagates.limits(settings)
    assert (found.confidence, found.unseen_pct, found.unseen_ps, found.seed, found.samples) == (0.95, 5.0, 2.0, SEED,
                                                                                                 200)


def test_sample_count_follows_the_configuration(settings):
    record = build()
    limits = dataclasses.replace(limits_for(settings, 4), samples=199)
    with pytest.raises(ValueError, match="200 samples a mode, where the configuration asks for 199"):
        sigmagates.evaluate([(Path("char/tt/x.checkpoint.json"), record)], limits)


# PASSING RECORD

def test_passing_record(settings):
    record = build(states=(STATE, "A=fall"))
    summary, rows, misses = evaluate(settings, record)
    assert misses == []
    assert summary["flavours"] == {"R": {"comparisons": 8, "joint_level": pytest.approx(1.0 - 0.05 / 8, abs=1e-15)}}
    for name in ("agreement", "library", "unseen", "paired"):
        assert rows[name] and all(row["passes"] for row in rows[name]), name
    assert len(rows["agreement"]) == len(rows["paired"]) == 8
    assert len(rows["library"]) == 8 and len(rows["unseen"]) == 16
    lines = sigmagates.lines(summary, rows)
    assert not [line for line in lines if line.startswith("FAIL")]
    assert unseen_line(lines, "off-grid").startswith(f"pass  unseen off-grid {CELL}: 0 of 16 miss, worst error "
                                                     f"{UNSEEN_ERROR_PS:+.3f} ps")
    assert unseen_line(lines, "paired").startswith(f"pass  unseen paired {CELL}: 0 of 8 miss")


def test_joint_interval_is_taken_at_the_library_level(settings, base):
    record, summary, rows, _ = base
    row = agreement_row(rows)
    values = two_device(record, "delay_rise")["values"]["delay_rise"]
    resamples = limits_for(settings, 4).resamples
    seed = sigmagates._seed(SEED, CELL, STATE, "two_device", "delay_rise")
    joint = intervals.sigma_interval(values, 1.0 - 0.05 / 4, resamples, seed)
    plain = intervals.sigma_interval(values, 0.95, resamples, seed)
    assert summary["flavours"]["R"]["joint_level"] == pytest.approx(1.0 - 0.05 / 4, abs=1e-15)
    assert row["two_device_joint"] == [joint.lower, joint.upper]
    assert row["two_device_plain"] == [plain.lower, plain.upper]
    assert joint.lower < plain.lower < plain.upper < joint.upper


# ONE JOINT LEVEL A FLAVOUR

@pytest.mark.parametrize("states", [{"R": 1, "L": 3}, {"R": 3, "L": 1}])
def test_joint_level_of_each_flavour(settings, states):
    cells = {"R": "INVx1_ASAP7_75t_R", "L": "NAND3xp33_ASAP7_75t_L"}
    records = {flavour: build(states=[f"S{index}" for index in range(count)], cell=cells[flavour])
               for flavour, count in states.items()}
    summary, rows, misses = evaluate(settings, *records.values())
    assert misses == []
    assert list(summary["flavours"]) == ["L", "R"]
    assert summary["expected_outside_plain"] == pytest.approx(0.05 * 16)

    # each library's level, never the level of the run's 16 comparisons
    resamples = limits_for(settings, 4 * max(states.values())).resamples
    for flavour, record in records.items():
        level = 1.0 - 0.05 / (4 * states[flavour])
        assert level != pytest.approx(1.0 - 0.05 / 16, abs=1e-6)
        assert summary["flavours"][flavour] == {"comparisons": 4 * states[flavour],
                                                "joint_level": pytest.approx(level, abs=1e-15)}
        row = next(row for row in rows["agreement"] if (row["cell"], row["state"], row["kind"], row["edge"])
                   == (cells[flavour], "S0", "transition", "fall"))
        values = two_device(record, "transition_fall", "S0")["values"]["transition_fall"]
        seed = sigmagates._seed(SEED, cells[flavour], "S0", "two_device", "transition_fall")
        joint = intervals.sigma_interval(values, level, resamples, seed)
        assert row["two_device_joint"] == [joint.lower, joint.upper]

    lines = sigmagates.lines(summary, rows)
    assert lines[:2] == [f"sigma gates of the {flavour} library: {4 * states[flavour]} comparisons, joint level "
                         f"{100 * (1.0 - 0.05 / (4 * states[flavour])):.4f} %" for flavour in ("L", "R")]


# UNSEEN POINTS, OFF THE GRID

@pytest.mark.parametrize("direct, surface, passes", [
    (30.0, 32.01, False),
    (30.0, 31.99, True),
    (30.0, 27.99, False),
    (30.0, 28.01, True),
    (60.0, 60.0 * 1.0501, False),
    (60.0, 60.0 * 1.0499, True),  # 2.994 ps, inside only because 5 % of 60 ps is above the 2 ps floor
    (60.0, 60.0 * 0.9499, False),
])
def test_offgrid_limits(settings, direct, surface, passes):
    record = build()
    record["unseen"].append(unseen_row(STATE, "transition_fall", direct, surface, (1.0, -3.0)))
    _, rows, misses = evaluate(settings, record)
    assert rows["unseen"][-1]["passes"] is passes
    assert gates_of(misses) == ([] if passes else ["unseen points"])


# UNSEEN POINTS, AT THE MONTE CARLO DRAWS

@pytest.mark.parametrize("measure, change, passes", [
    ("delay_rise", lambda direct: direct + 2.01, False),
    ("delay_rise", lambda direct: direct + 1.99, True),
    ("delay_fall", lambda direct: direct - 2.01, False),
    ("transition_rise", lambda direct: direct * 1.0501, False),
    ("transition_rise", lambda direct: direct * 1.0499, True),
    ("transition_fall", lambda direct: direct * 0.9499, False),
])
def test_paired_limits(settings, measure, change, passes):
    record = build()
    entry = two_device(record, measure)
    direct = entry["values"][measure][17]
    assert (direct < 40.0) == measure.startswith("delay")
    entry["paired"][measure][17] = change(direct)
    _, rows, misses = evaluate(settings, record)
    row = next(row for row in rows["paired"] if row["measure"] == measure)
    assert row["passes"] is passes
    assert gates_of(misses) == ([] if passes else ["unseen points"])
    if not passes:
        assert row["worst_direct"] == direct and row["worst_surface"] == change(direct)


# LIBRARY AGAINST ALL DEVICES

@pytest.mark.parametrize("end, factor, passes", [
    ("lower", 1.0 - 1e-6, False),
    ("lower", 1.0 + 1e-6, True),
    ("upper", 1.0 + 1e-6, False),
    ("upper", 1.0 - 1e-6, True),
])
def test_library_limits(settings, base, end, factor, passes):
    _, _, rows, _ = base
    lower, upper = agreement_row(rows, measure="transition_fall")["all_device_joint"]
    bound = lower / math.sqrt(2.0) if end == "lower" else upper
    record = build()
    library_entry(record, measure="transition_fall")["entry"] = bound * factor
    _, rows, misses = evaluate(settings, record)
    row = next(row for row in rows["library"] if row["table"] == "ocv_sigma_fall_transition")
    assert row["passes"] is passes
    assert gates_of(misses) == ([] if passes else ["library against all devices"])


# TWO-DEVICE AGREEMENT

@pytest.mark.parametrize("end, factor, passes", [
    ("upper", 1.0 + 1e-6, False),
    ("upper", 1.0 - 1e-6, True),
    ("lower", 1.0 - 1e-6, False),
    ("lower", 1.0 + 1e-6, True),
])
def test_agreement_limits(settings, base, end, factor, passes):
    _, _, rows, _ = base
    lower, upper = agreement_row(rows, measure="transition_rise")["two_device_joint"]
    record = build()
    record["states"][STATE]["reconstruction"]["transition_rise"]["sigma"] = (upper if end == "upper"
                                                                             else lower) * factor
    _, rows, misses = evaluate(settings, record)
    assert agreement_row(rows, measure="transition_rise")["passes"] is passes
    assert gates_of(misses) == ([] if passes else ["two-device agreement"])


# WORST OF SEVERAL

@pytest.mark.parametrize("errors", [(2.5, -3.5), (-3.5, 2.5)])
def test_offgrid_worst_of_two_failing(settings, errors):
    record = build()
    record["unseen"] += [unseen_row(STATE, "delay_rise", 30.0, 30.0 + error) for error in errors]
    summary, rows, misses = evaluate(settings, record)
    assert unseen_line(sigmagates.lines(summary, rows), "off-grid").startswith(
        f"FAIL  unseen off-grid {CELL}: 2 of 10 miss, worst error -3.500 ps")
    [miss] = misses
    assert miss.gate == "unseen points" and miss.figure.startswith("2 miss, worst ")
    assert "-3.500 ps" in miss.figure and "+2.500 ps" not in miss.figure


@pytest.mark.parametrize("order", ["passing first", "failing first"])
def test_offgrid_worst_is_by_excess(settings, order):
    # 2.9 ps on 60 ps is 4.83 %, inside; 2.1 ps on 30 ps is over the 2 ps floor
    rows_added = [unseen_row(STATE, "transition_rise", 60.0, 62.9), unseen_row(STATE, "delay_rise", 30.0, 32.1)]
    record = build()
    record["unseen"] += rows_added if order == "passing first" else rows_added[::-1]
    summary, rows, misses = evaluate(settings, record)
    assert unseen_line(sigmagates.lines(summary, rows), "off-grid") == \
        f"FAIL  unseen off-grid {CELL}: 1 of 10 miss, worst error +2.100 ps (+7.00 %)"
    [miss] = misses
    assert miss.figure.startswith("1 miss, worst ") and "+2.100 ps" in miss.figure


@pytest.mark.parametrize("indices", [(3, 7), (7, 3)])
def test_paired_worst_of_two_failing(settings, indices):
    record = build()
    entry = two_device(record, "delay_rise")
    for index, error in zip(indices, (2.5, -3.5)):
        entry["paired"]["delay_rise"][index] = entry["values"]["delay_rise"][index] + error
    summary, rows, misses = evaluate(settings, record)
    row = next(row for row in rows["paired"] if row["measure"] == "delay_rise")
    assert row["worst_error_ps"] == pytest.approx(-3.5, abs=1e-9)
    assert row["worst_direct"] == entry["values"]["delay_rise"][indices[1]]
    assert unseen_line(sigmagates.lines(summary, rows), "paired").startswith(
        f"FAIL  unseen paired {CELL}: 1 of 4 miss, worst error -3.500 ps")
    [miss] = misses
    assert miss.figure.startswith("1 miss, worst ") and "-3.500 ps" in miss.figure


def first_before(first, second):
    """A member of first and a member of second, the first one at the lower index."""
    return next((i, j) for i in first for j in second if i < j)


@pytest.mark.parametrize("order", ["passing first", "failing first"])
def test_paired_worst_in_a_measure_is_by_excess(settings, order):
    record = build()
    entry = two_device(record, "transition_rise")
    direct = entry["values"]["transition_rise"]
    high = [index for index, value in enumerate(direct) if value > 62.0]
    low = [index for index, value in enumerate(direct) if value < 58.0]
    passing, failing = first_before(high, low) if order == "passing first" else first_before(low, high)[::-1]

    # 4.9 % of more than 62 ps is more ps than 5.1 % of less than 58 ps
    entry["paired"]["transition_rise"][passing] = direct[passing] * 1.049
    entry["paired"]["transition_rise"][failing] = direct[failing] * 1.051
    assert direct[passing] * 0.049 > direct[failing] * 0.051
    _, rows, misses = evaluate(settings, record)
    row = next(row for row in rows["paired"] if row["measure"] == "transition_rise")
    assert row["worst_direct"] == direct[failing] and not row["passes"]
    [miss] = misses
    assert f"{direct[failing] * 0.051:+.3f} ps" in miss.figure


@pytest.mark.parametrize("failing", ["delay_rise", "delay_fall"])
def test_paired_worst_over_measures_is_by_excess(settings, failing):
    # delay_rise comes before transition_rise in the rows, delay_fall after it
    record = build()
    wide = two_device(record, "transition_rise")
    wide["paired"]["transition_rise"][5] = wide["values"]["transition_rise"][5] * 1.049
    entry = two_device(record, failing)
    entry["paired"][failing][9] = entry["values"][failing][9] + 2.1
    summary, rows, misses = evaluate(settings, record)
    assert wide["values"]["transition_rise"][5] * 0.049 > 2.1
    assert unseen_line(sigmagates.lines(summary, rows), "paired") == (
        f"FAIL  unseen paired {CELL}: 1 of 4 miss, worst error +2.100 ps "
        f"({100 * 2.1 / entry['values'][failing][9]:+.2f} %)")
    assert [miss.gate for miss in misses] == ["unseen points"]


def test_unseen_miss_reports_the_worst_of_both_kinds(settings):
    record = build()
    record["unseen"].append(unseen_row(STATE, "delay_rise", 30.0, 32.5))
    entry = two_device(record, "delay_fall")
    entry["paired"]["delay_fall"][0] = entry["values"]["delay_fall"][0] + 3.0
    _, _, misses = evaluate(settings, record)
    [miss] = misses
    assert miss.figure.startswith("2 miss, worst ") and "at the two-device draws" in miss.figure


@pytest.mark.parametrize("measures", [("delay_rise", "delay_fall"), ("delay_fall", "delay_rise")])
def test_library_and_agreement_misses_report_the_worst(settings, base, measures):
    _, _, rows, _ = base
    record = build()
    for measure, factor in zip(measures, (1.5, 3.0)):
        row = agreement_row(rows, measure=measure)
        library_entry(record, measure=measure)["entry"] = factor * row["all_device_joint"][1]
        record["states"][STATE]["reconstruction"][measure]["sigma"] = factor * row["two_device_joint"][1]
    _, _, misses = evaluate(settings, record)
    figures = {miss.gate: miss.figure for miss in misses}
    assert set(figures) == {"two-device agreement", "library against all devices"}
    assert figures["two-device agreement"].startswith(f"2 miss, worst {STATE} {measures[1]}:")
    assert figures["library against all devices"].startswith(f"2 miss, worst A->Y {TABLE_OF[measures[1]]}:")


# DESIGN REVIEW FINDING 5

def test_doubled_sigma_caught_at_the_full_run(settings, record_property):
    states = [f"S{index:02d}" for index in range(17)]
    record = build(states=states)
    record["states"]["S07"]["reconstruction"]["delay_fall"]["sigma"] = 2.0 * SPREAD["delay_fall"][1]
    summary, rows, misses = evaluate(settings, record)

    figures = summary["flavours"]["R"]
    line = f"joint level {figures['joint_level']:.6f} over {figures['comparisons']} comparisons"
    print(line)
    record_property("joint_level", line)
    assert figures["comparisons"] == 68
    assert figures["joint_level"] == pytest.approx(1.0 - 0.05 / 68, abs=1e-15)
    failing = [(row["state"], row["kind"], row["edge"]) for row in rows["agreement"] if not row["passes"]]
    assert failing == [("S07", "delay", "fall")]
    assert agreement_row(rows, "S08", "delay_fall")["passes"]
    assert [(miss.cell, miss.gate) for miss in misses] == [(CELL, "two-device agreement")]
    assert misses[0].row == f"irva:liberty:{CELL}/tt/present"


# PLAIN INTERVAL COUNT

def test_count_outside_the_plain_interval(settings):
    states = (STATE, "A=fall")
    record = build(states=states)
    _, rows, _ = evaluate(settings, record)
    moved = [(STATE, "delay_rise", "upper"), ("A=fall", "transition_fall", "upper"), ("A=fall", "delay_rise", "lower")]
    for state, measure, end in moved:
        row = agreement_row(rows, state, measure)
        plain, joint = row["two_device_plain"], row["two_device_joint"]
        between = (plain[1] + joint[1]) / 2 if end == "upper" else (plain[0] + joint[0]) / 2
        record["states"][state]["reconstruction"][measure]["sigma"] = between

    summary, rows, misses = evaluate(settings, record)
    assert misses == []
    assert (summary["outside_plain"], summary["expected_outside_plain"]) == (3, pytest.approx(0.4))
    lines = sigmagates.lines(summary, rows)
    assert lines[:2] == ["sigma gates of the R library: 8 comparisons, joint level 99.3750 %",
                         "sigma gates: 3 reconstructed sigmas outside their plain 95 % interval, 0.4 expected"]
    assert sum(line.endswith("(outside plain)") for line in lines) == 3


# LOADING RECORDS

GRID_POINTS = 7


def details_of(record):
    """Details whose grids and reconstructions match every sigma of the record."""
    axis = [0.014 * (index - 3) for index in range(GRID_POINTS)]  # V, +-3 sigma of a 3-fin device
    grids, reconstruction = [], []
    for name, state in record["states"].items():
        here = {"state": name, "slew_ps": record["slew_ps"], "load_ff": record["load_ff"]}
        for pair in PAIRS:
            values = {measure: [[SPREAD[measure][0] + i - j for j in range(GRID_POINTS)] for i in range(GRID_POINTS)]
                      for measure in MEASURES}
            digests = [[f"{2 * index:064x}", f"{2 * index + 1:064x}"] for index in range(GRID_POINTS ** 2)]
            grids.append({**here, "pair": list(pair), "x_volts": axis, "y_volts": axis, "values": values,
                          "digests": digests})
        for measure, recon in state["reconstruction"].items():
            kind, edge = measure.split("_")
            reconstruction.append({**here, "kind": kind, "edge": edge, "pair": recon.get("pair"),
                                   "sigma": recon.get("sigma")})
    return {"cell": record["cell"], "corner": record["corner"], "grids": grids, "reconstruction": reconstruction}


def write(folder, record, name=None, details=None):
    path = Path(folder) / (name or f"{record['cell']}.checkpoint.json")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
    checkpoint.details_path(path).write_text(json.dumps(details or details_of(record)))
    return path


def test_load_counts_the_run_only(settings, tmp_path):
    folder = tmp_path / "char" / "tt"
    first = write(folder, build())
    second = write(folder, build(states=("A=0", "A=1"), cell=OTHER), f"states/{OTHER}.A_0.checkpoint.json")
    write(folder, build(states=(STATE, "A=fall", "A=2"), run="older"), f"states/{CELL}.older.checkpoint.json")
    records = sigmagates.load(folder, RUN)
    assert sorted(path for path, _ in records) == sorted([first, second])
    limits = limits_for(settings, 12)
    summary, rows, misses = sigmagates.evaluate(records, limits)
    assert summary["flavours"]["R"]["comparisons"] == 12 and misses == []
    assert {row["cell"] for row in rows["agreement"]} == {CELL, OTHER}


def test_load_without_a_record_of_the_run(tmp_path):
    folder = tmp_path / "char" / "tt"
    write(folder, build(run="older"))
    with pytest.raises(ValueError, match=f"no check point record of run {RUN}"):
        sigmagates.load(folder, RUN)
    with pytest.raises(ValueError, match="no check point record"):
        sigmagates.load(tmp_path / "missing", RUN)


def test_load_state_in_two_records(tmp_path):
    folder = tmp_path / "char" / "tt"
    write(folder, build(states=("A=fall", STATE)))
    write(folder, build(), f"states/{CELL}.A_rise.checkpoint.json")
    with pytest.raises(ValueError, match=f"states/{CELL}.A_rise.checkpoint.json.*{CELL} {STATE} in both"):
        sigmagates.load(folder, RUN)


def drop_value(record):
    two_device(record, "delay_rise")["values"]["transition_fall"].pop()


def nan_sample(record):
    record["states"][STATE]["all_device"]["values"]["delay_fall"][12] = float("nan")


def drop_pair(record):
    del two_device(record, "transition_fall")["paired"]["transition_fall"]


def pair_twice(record):
    entry = two_device(record, "delay_rise")
    two_device(record, "transition_rise")["paired"]["delay_rise"] = list(entry["paired"]["delay_rise"])


def no_all_device(record):
    record["states"][STATE]["all_device"] = None


def without_all_device(record):
    del record["states"][STATE]["all_device"]


def bare_cell(record):
    record["cell"] = "INVx1"


def extra_key(record):
    record["notes"] = "spare"


def missing_key(record):
    del record["library"]


def short_paired(record):
    two_device(record, "delay_fall")["paired"]["delay_fall"].pop()


def library_state(record):
    record["library"][0]["state"] = "A=fall"


def unseen_without_direct(record):
    del record["unseen"][1]["direct"]


def reconstruction_without_sigma(record):
    del record["states"][STATE]["reconstruction"]["delay_rise"]["sigma"]


def unseen_direct_zero(record):
    record["unseen"][1]["direct"] = 0.0


def negative_sigma(record):
    record["states"][STATE]["reconstruction"]["delay_rise"]["sigma"] = -0.1


def one_deck_digest(record):
    record["states"][STATE]["all_device"]["digests"][5] = ["ab" * 32]


def short_digest(record):
    record["unseen"][0]["digests"][1] = "cd" * 31


@pytest.mark.parametrize("garble, message", [
    (unseen_direct_zero, r"unseen\[1\]: direct run of 0.0 ps, so it has no relative error"),
    (negative_sigma, "reconstruction delay_rise has sigma -0.1"),
    (one_deck_digest, r"all_device: \['abab.*'\] is not a SHA-256 for each of the 2 decks"),
    (short_digest, r"unseen\[0\]: \['abab.*', 'cdcd.*'\] is not a SHA-256 for each of the 2 decks"),
    (bare_cell, "cell 'INVx1' is not a kit cell name, so its flavour is unknown"),
    (missing_key, r"missing \['library'\]"),
    (extra_key, r"extra \['notes'\]"),
    (drop_value, "transition_fall holds 199 samples, not 200"),
    (nan_sample, "delay_fall holds a value that is not a finite number"),
    (drop_pair, r"no two-device pair for \['transition_fall'\]"),
    (pair_twice, r"two two-device pairs claim \['delay_rise'\]"),
    (no_all_device, "a Monte Carlo mode is missing"),
    (without_all_device, r"missing \['all_device'\]"),
    (short_paired, "paired delay_fall holds 199 samples"),
    (library_state, r"library\[0\]: 'A=fall' 'delay_rise' is not a state"),
    (unseen_without_direct, r"unseen\[1\]: keys differ \(missing \['direct'\]"),
    (reconstruction_without_sigma, r"reconstruction delay_rise: keys differ \(missing \['sigma'\]"),
])
def test_load_garbled_record(tmp_path, garble, message):
    record = build()
    garble(record)
    path = write(tmp_path / "char" / "tt", record)
    with pytest.raises(ValueError, match=f"{re.escape(str(path))}: .*{message}"):
        sigmagates.load(tmp_path / "char" / "tt", RUN)


def test_load_not_json(tmp_path):
    folder = tmp_path / "char" / "tt"
    write(folder, build())
    path = folder / "states" / f"{CELL}.A_fall.checkpoint.json"
    path.parent.mkdir()
    path.write_text(json.dumps(build(states=("A=fall",)))[:-40])
    with pytest.raises(ValueError, match=f"{re.escape(str(path))}: not valid JSON"):
        sigmagates.load(folder, RUN)


# COMMAND

@pytest.fixture
def gates_folder(tmp_path, base):
    """A record of a made-up run whose library entry is far above the all-device interval."""
    _, _, rows, _ = base
    record = build()
    library_entry(record)["entry"] = 4.0 * agreement_row(rows)["all_device_joint"][1]
    write(tmp_path / "char" / "tt", record)

    # The joint level of one state takes 1601 resamples; the run's 100,000 would only slow the test. INVx1 alone
    # has one state a flavour, so the command's own check of the resamples passes.
    text = CONFIG.read_text()
    for pattern, line in ((r"^bootstrap_resamples = \d+$", "bootstrap_resamples = 1601"),
                          (r"^cells = .*$", 'cells = ["INVx1"]')):
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
        assert count == 1
    (tmp_path / "irva.toml").write_text(text)
    return tmp_path


def run_gates(folder, *cells):
    report = folder / "gates" / "sigma.json"
    status = cli.main(["--config", str(folder / "irva.toml"), "gates", "--run", RUN, "--char", str(folder / "char"),
                       "--report", str(report), *(["--cells", *cells] if cells else [])])
    return status, json.loads(report.read_text())


def test_command_prints_the_miss(gates_folder, capsys):
    status, report = run_gates(gates_folder)
    out = capsys.readouterr().out
    assert status == 1
    assert f"miss      irva:liberty:{CELL}/tt/present: library against all devices: 1 miss, worst A->Y " \
           f"ocv_sigma_cell_rise:" in out
    assert f"FAIL  library {CELL} A->Y ocv_sigma_cell_rise" in out
    assert [miss["row"] for miss in report["misses"]] == [f"irva:liberty:{CELL}/tt/present"]


def test_command_selected_cells(gates_folder, capsys):
    status, report = run_gates(gates_folder, OTHER)
    assert status == 0
    assert "miss      " not in capsys.readouterr().out
    assert [miss["cell"] for miss in report["misses"]] == [CELL]

    status, _ = run_gates(gates_folder, CELL)
    assert status == 1
    assert f"miss      irva:liberty:{CELL}/tt/present" in capsys.readouterr().out


def test_command_other_run_fails(gates_folder, capsys):
    status = cli.main(["--config", str(gates_folder / "irva.toml"), "gates", "--run", "nosuchrun", "--char",
                       str(gates_folder / "char"), "--report", str(gates_folder / "sigma.json")])
    assert status == 2
    assert "no check point record of run nosuchrun" in capsys.readouterr().err


# SAMPLES THAT DO NOT VARY

def test_two_device_samples_that_do_not_vary_fail(settings):
    # a pair that does not move the delay (the least sensitive pair) gives equal samples and no interval
    record = build()
    state = record["states"][STATE]
    entry = next(entry for entry in state["two_device"] if "delay_rise" in entry["paired"])
    entry["values"]["delay_rise"] = [47.64395] * SAMPLES
    entry["paired"]["delay_rise"] = [47.64395] * SAMPLES
    state["reconstruction"]["delay_rise"]["sigma"] = 1e-6
    next(entry for entry in record["library"] if entry["measure"] == "delay_rise")["entry"] = 1e-6
    summary, rows, misses = evaluate(settings, record)
    row = next(row for row in rows["agreement"] if (row["kind"], row["edge"]) == ("delay", "rise"))
    assert not row["passes"] and not row["inside_plain"] and row["two_device_joint"] is None
    assert [miss.gate for miss in misses] == ["two-device agreement", "library against all devices"]
    assert "all equal 47.64395 ps, so their sigma has no interval" in misses[0].figure
    assert any("undefined (samples do not vary)" in line for line in sigmagates.lines(summary, rows))


def test_all_device_samples_that_do_not_vary_fail(settings):
    record = build()
    record["states"][STATE]["all_device"]["values"]["transition_fall"] = [50.0] * SAMPLES
    summary, rows, misses = evaluate(settings, record)
    library = [row for row in rows["library"] if row["table"] == "ocv_sigma_fall_transition"]
    assert [row["passes"] for row in library] == [False] and library[0]["lower"] is None
    assert [miss.gate for miss in misses] == ["library against all devices"]
    assert "all-device samples do not vary" in misses[0].figure


def test_negative_direct_delay_is_a_measurement(settings):
    # a large shift can move the switching point past the input's midpoint, so a delay may be negative
    record = build()
    record["unseen"][0].update(direct=-26.8, surface=-26.5)
    summary, rows, misses = evaluate(settings, record)
    assert rows["unseen"][0]["passes"] and misses == []
    record["unseen"][0].update(surface=-29.0)
    summary, rows, misses = evaluate(settings, record)
    assert not rows["unseen"][0]["passes"] and [miss.gate for miss in misses] == ["unseen points"]


def test_load_accepts_a_negative_delay(tmp_path):
    record = build()
    record["unseen"][0].update(direct=-26.8, surface=-26.5)
    write(tmp_path / "char" / "tt", record)
    [(path, data)] = sigmagates.load(tmp_path / "char" / "tt", RUN)
    assert data["unseen"][0]["direct"] == -26.8


# DETAILS BESIDE A RECORD

def grid_of(details, pair=("MM1", "MM2")):
    return next(grid for grid in details["grids"] if grid["pair"] == list(pair))


def short_digest(details):
    grid_of(details)["digests"][48][1] = "cd" * 31 + "c"


def upper_digest(details):
    grid_of(details)["digests"][0][0] = "AB" * 32


def one_deck(details):
    grid_of(details)["digests"][5].pop()


def one_point_short(details):
    grid_of(details)["digests"].pop()


def no_grid(details):
    details["grids"].remove(grid_of(details))


def other_point(details):
    grid_of(details)["load_ff"] = 1.44 * (1 + 1e-8)


def short_row(details):
    grid_of(details)["values"]["transition_fall"][6].pop()


def nan_value(details):
    grid_of(details)["values"]["delay_rise"][2][3] = math.nan


def flat_axis(details):
    grid_of(details)["y_volts"][4] = grid_of(details)["y_volts"][3]


def other_sigma(details):
    row = next(row for row in details["reconstruction"] if (row["kind"], row["edge"]) == ("transition", "fall"))
    row["sigma"] *= 1 + 1e-12


def without_digests(details):
    del grid_of(details)["digests"]


@pytest.mark.parametrize("garble, message", [
    (short_digest, r"point 48: .* is not a SHA-256 for each of the 2 decks"),
    (upper_digest, r"point 0: .* is not a SHA-256"),
    (one_deck, r"point 5: .* is not a SHA-256 for each of the 2 decks"),
    (one_point_short, "48 deck pairs, not one for each of the 49 grid points"),
    (no_grid, r"0 grids of \['MM1', 'MM2'\], not one"),
    (other_point, r"0 grids of \['MM1', 'MM2'\], not one"),
    (short_row, "transition_fall is not 7 rows of 7 values"),
    (nan_value, "delay_rise: nan is not a finite number"),
    (flat_axis, "does not increase"),
    (other_sigma, "transition_fall .*: details hold sigma"),
    (without_digests, r"keys differ \(missing \['digests'\]"),
])
def test_load_garbled_details(tmp_path, garble, message):
    record = build()
    details = details_of(record)
    garble(details)
    path = write(tmp_path / "char" / "tt", record, details=details)
    with pytest.raises(ValueError, match=f"{re.escape(str(checkpoint.details_path(path)))}: .*{message}"):
        sigmagates.load(tmp_path / "char" / "tt", RUN)


def test_load_matches_the_point_within_its_rounding(tmp_path):
    record = build()
    details = details_of(record)
    for grid in details["grids"]:
        grid["load_ff"] = 1.44 * (1 + 1e-10)
    write(tmp_path / "char" / "tt", record, details=details)
    assert len(sigmagates.load(tmp_path / "char" / "tt", RUN)) == 1


def test_load_needs_the_details(tmp_path):
    folder = tmp_path / "char" / "tt"
    path = write(folder, build(states=("A=0",), cell=OTHER), f"states/{OTHER}.A_0.checkpoint.json")
    assert sigmagates.load(folder, RUN)
    details = folder / "states" / f"{OTHER}.A_0.details.json"
    details.write_text(details.read_text()[:-30])
    with pytest.raises(ValueError, match=f"{re.escape(str(details))}: not valid JSON"):
        sigmagates.load(folder, RUN)
    details.unlink()
    with pytest.raises(ValueError, match=f"{re.escape(str(details))}: no details beside {re.escape(str(path))}"):
        sigmagates.load(folder, RUN)
