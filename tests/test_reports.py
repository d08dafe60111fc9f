import json

import pytest

from irva import reports
from irva.characterise import SIGMA_TABLES

from conftest import CASES

INV = "INVx1_ASAP7_75t_R"


def made_up(share_of):
    """The INVx1 case record with a reconstruction row behind every sigma entry; share_of(table, i, j) in 0..1."""
    record = json.loads((CASES / f"{INV}_tt.json").read_text())
    sigma = record["groups"][0]["sigma"]
    states = {table: [["A|"] * len(sigma["loads_ff"]) for _ in sigma["slews_ps"]] for table in SIGMA_TABLES}
    rows = []
    for table, (kind, edge) in SIGMA_TABLES.items():
        for i, slew in enumerate(sigma["slews_ps"]):
            for j, load in enumerate(sigma["loads_ff"]):
                rows.append({"state": "A|", "slew_ps": slew, "load_ff": load, "edge": edge, "kind": kind,
                             "pair": ["MM0", "MM1"], "sigma": sigma[table][i][j], "pair_share": share_of(table, i, j),
                             "all_device_sigma": sigma[table][i][j] * 1.1})
    return record, {"sigma_states": [states], "reconstruction": rows}


def test_every_entry_has_its_share():
    record, details = made_up(lambda table, i, j: 0.9)
    rows = reports.entry_rows(record, details)
    assert len(rows) == 4 * 3 * 3
    row = next(row for row in rows if row["table"] == "ocv_sigma_cell_fall" and row["slew_ps"] == 160
               and row["load_ff"] == 1.44)
    assert row["sigma_ps"] == 1.676423 and row["pair_share_pct"] == pytest.approx(90.0)
    assert row["all_device_ps"] == pytest.approx(1.676423 * 1.1)


def test_low_share_just_past_the_floor():
    shares = {("ocv_sigma_fall_transition", 2, 0): 0.799, ("ocv_sigma_rise_transition", 1, 1): 0.80}
    record, details = made_up(lambda table, i, j: shares.get((table, i, j), 0.95))
    low = reports.low_share(reports.entry_rows(record, details), 80.0)
    assert [(row["table"], row["slew_ps"], row["load_ff"]) for row in low] == [
        ("ocv_sigma_fall_transition", 160, 1.44)]


@pytest.mark.parametrize("order", [1, -1])
def test_low_share_smallest_first_in_both_orders(order):
    shares = {("ocv_sigma_cell_rise", 0, 0): 0.61, ("ocv_sigma_cell_fall", 2, 2): 0.42}
    record, details = made_up(lambda table, i, j: shares.get((table, i, j), 0.95))
    details["reconstruction"] = details["reconstruction"][::order]
    low = reports.low_share(reports.entry_rows(record, details), 80.0)
    assert [row["pair_share_pct"] for row in low] == pytest.approx([42.0, 61.0])


@pytest.mark.parametrize("order", [1, -1])
def test_low_share_smallest_first_across_cells(order):
    first, first_details = made_up(lambda table, i, j: 0.42 if (table, i, j) == ("ocv_sigma_cell_fall", 2, 2) else 0.95)
    second, second_details = made_up(lambda table, i, j: 0.61 if (table, i, j) == ("ocv_sigma_cell_rise", 0, 0) else 0.95)
    second["cell"] = "BUFx8_ASAP7_75t_R"
    rows = reports.entry_rows(first, first_details) + reports.entry_rows(second, second_details)
    low = reports.low_share(rows[::order], 80.0)
    assert [(row["cell"], row["pair_share_pct"]) for row in low] == [(INV, pytest.approx(42.0)),
                                                                   ("BUFx8_ASAP7_75t_R", pytest.approx(61.0))]


# TAILS AT THE CHECK POINT

def test_tail_columns():
    row = {"state": "A|", "tails": [{"probability": 1e-9, "t_max": 52.5, "extension_share": 0.9},
                                    {"probability": 1e-3, "t_max": 47.25, "extension_share": 1e-6}]}
    columns = reports.tail_columns(row, [1e-3, 1e-9])
    assert columns == {"t_max_0.001_ps": 47.25, "share_0.001": 1e-6, "t_max_1e-09_ps": 52.5, "share_1e-09": 0.9}
    with pytest.raises(ValueError, match=r"no T_max at P = 1e-06 in the details of A\|"):
        reports.tail_columns(row, [1e-3, 1e-6])


def test_distribution_report_names_the_run():
    row = {"cell": INV, "load_ff": 1.44, "group": "A->Y", "table": "ocv_sigma_cell_rise", "state": "A|",
           "pair": "MM0/MM1", "sigma_ps": 3.665, "t_max_0.001_ps": 50.75, "share_0.001": 6e-7}
    text = reports.distribution_report("full-test", [row], (160.0, 1.44), [1e-3], "tt")
    assert text.startswith("# Delay and transition distribution at the check point, run full-test\n")
    assert "| INVx1_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_cell_rise | A\\| | MM0/MM1 | 3.665 | 50.75 | 6e-07 |" in text


def test_missing_reconstruction_fails():
    record, details = made_up(lambda table, i, j: 0.9)
    details["reconstruction"] = [row for row in details["reconstruction"]
                                 if not (row["kind"] == "transition" and row["slew_ps"] == 40)]
    with pytest.raises(ValueError, match="no reconstruction of ocv_sigma_rise_transition at 40 ps"):
        reports.entry_rows(record, details)


def test_sigma_that_differs_from_its_reconstruction_fails():
    record, details = made_up(lambda table, i, j: 0.9)
    record["groups"][0]["sigma"]["ocv_sigma_cell_rise"][1][2] *= 1.001
    with pytest.raises(ValueError, match="ocv_sigma_cell_rise at 40 ps, 23.04 fF differs"):
        reports.entry_rows(record, details)


# MONTE CARLO REPORT

def agreement_row(cell="INVx1_ASAP7_75t_R", above=(31, 40)):
    return {"cell": cell, "state": "A|", "edge": "rise", "kind": "delay", "pair": ["MM0", "MM1"],
            "reconstructed": 3.7, "mean": 35.0, "t_max": 38.7, "probability": 0.158, "decks": 65,
            "two_device": 3.6, "two_device_plain": [3.3, 4.1], "two_device_joint": [3.2, 4.3],
            "two_device_above": above[0], "all_device": 3.8, "all_device_plain": [3.4, 4.3],
            "all_device_joint": [3.3, 4.5], "all_device_above": above[1], "samples": 200,
            "two_device_decks": 200, "all_device_decks": 200, "law_difference_sigma": 3e-6,
            "inside_plain": True, "passes": True}


def unseen_row(cell, error, direct):
    return {"cell": cell, "state": "A|", "kind": "delay", "edge": "rise", "slew_ps": 160.0, "load_ff": 1.44,
            "sigmas": [5.0, 5.0], "surface": direct + error, "direct": direct, "error_ps": error,
            "error_pct": 100.0 * error / direct, "excess": abs(error) / max(2.0, 0.05 * direct),
            "passes": abs(error) <= max(2.0, 0.05 * direct)}


def paired_row(cell, error, direct):
    return {"cell": cell, "state": "A|", "measure": "delay_rise", "worst_surface": direct + error,
            "worst_direct": direct, "worst_error_ps": error, "worst_error_pct": 100.0 * error / direct,
            "worst_excess": abs(error) / max(2.0, 0.05 * direct), "passes": abs(error) <= max(2.0, 0.05 * direct)}


def sigma_report(unseen, paired):
    return {"run": "test", "summary": {"flavours": {"R": {"comparisons": 4, "joint_level": 0.9875}},
                                       "confidence": 0.95, "outside_plain": 0, "expected_outside_plain": 0.2},
            "rows": {"agreement": [agreement_row()], "library": [], "unseen": unseen, "paired": paired},
            "misses": []}


def test_montecarlo_failure_probability_by_hand():
    row = reports.montecarlo_rows(sigma_report([], []), 0.95)[0]
    assert row["p_two_device"] == pytest.approx(31 / 200) and row["p_all_device"] == pytest.approx(40 / 200)
    # Clopper-Pearson at 31 of 200, from the beta quantiles
    assert row["p_two_device_95"] == "[0.108, 0.213]"  # beta.ppf(0.025, 31, 170), beta.ppf(0.975, 32, 169)
    assert row["decks_two_device"] == 200 and row["decks_reconstructed"] == 65


@pytest.mark.parametrize("order", [1, -1])
def test_montecarlo_report_worst_is_furthest_past_its_limit(order):
    # 2.9 ps on 60 ps passes (4.8 %), 2.1 ps on 30 ps fails
    unseen = [unseen_row(INV, 2.9, 60.0), unseen_row(INV, -2.1, 30.0)][::order]
    paired = [paired_row(INV, 2.9, 60.0), paired_row("BUFx8_ASAP7_75t_R", 0.5, 30.0),
              paired_row(INV, -2.1, 30.0)][::order]
    text, _ = reports.montecarlo_report("test", sigma_report(unseen, paired), 0.95, 1.0)
    lines = [line for line in text.splitlines() if line.startswith(f"| {INV} |")]
    assert any("| -2.1 |" in line and "| 30 |" in line for line in lines)
    assert not any("| 2.9 |" in line for line in lines)
    assert "run test" in text



def test_montecarlo_report_gives_each_library_its_level():
    report = sigma_report([unseen_row(INV, 0.5, 30.0)], [paired_row(INV, 0.5, 30.0)])
    report["summary"]["flavours"] = {"L": {"comparisons": 12, "joint_level": 1.0 - 0.05 / 12},
                                     "R": {"comparisons": 4, "joint_level": 0.9875}}
    text, _ = reports.montecarlo_report("test", report, 0.95, 1.0)
    assert "| inside the joint interval of its own library, L at 99.5833 % (12 comparisons), R at 98.7500 % " \
           "(4 comparisons) |" in text

# MIDPOINT REPORT

def _midpoint(table, interpolated, direct, group="A->Y", slew=25.0, load=3.6):
    error_ps = interpolated - direct
    return {"group": group, "table": table, "axis": "slew", "slew_ps": slew, "load_ff": load, "direct": direct,
            "interpolated": interpolated, "error_ps": error_ps, "error_pct": 100 * error_ps / direct,
            "passes": abs(error_ps) <= max(2.0, 0.05 * direct)}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_midpoint_is_furthest_past_its_limit_in_both_orders(order):
    # 3 ps on 10 ps is 1.5 past the 2 ps floor; 6 ps on 200 ps is 0.6 of 5 %: the larger in ps is not the worst
    rows = [_midpoint("cell_rise", 13.0, 10.0), _midpoint("cell_rise", 206.0, 200.0, slew=100.0)][::order]
    worst = reports.worst_midpoint(rows, 5.0, 2.0)
    assert worst["direct"] == 10.0


def test_midpoint_tables_one_row_a_table():
    rows = [_midpoint("cell_rise", 10.5, 10.0), _midpoint("cell_rise", 13.0, 10.0, slew=100.0),
            _midpoint("cell_fall", 41.0, 40.0), _midpoint("cell_fall", 40.5, 40.0, group="B->Y")]
    out = {(row["group"], row["table"]): row for row in reports.midpoint_tables("C", "tt", "NLDM", rows, 5.0, 2.0)}
    assert len(out) == 3
    rise = out[("A->Y", "cell_rise")]
    assert rise["midpoints"] == 2 and rise["missing"] == 1
    assert rise["worst_slew_ps"] == 100.0 and rise["worst_ps"] == pytest.approx(3.0)
    assert rise["excess"] == pytest.approx(1.5)
    assert out[("A->Y", "cell_fall")]["excess"] == pytest.approx(0.5)


def test_midpoint_row_without_a_field_fails():
    row = _midpoint("cell_rise", 10.5, 10.0)
    del row["direct"]
    with pytest.raises(ValueError, match="lacks 'direct'"):
        reports.midpoint_tables("C", "tt", "NLDM", [row], 5.0, 2.0)
    with pytest.raises(ValueError, match="no midpoint rows"):
        reports.worst_midpoint([], 5.0, 2.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_midpoint_measures_from_the_direct_run(order):
    # 8 ps past 100 ps direct is 1.6 of 5 %; 3.1 ps past 10 ps is 1.55 of the 2 ps floor
    rows = [_midpoint("cell_rise", 108.0, 100.0), _midpoint("cell_rise", 13.1, 10.0, slew=100.0)][::order]
    assert reports.worst_midpoint(rows, 5.0, 2.0)["direct"] == 100.0


def test_midpoint_tables_count_only_misses_and_give_the_percent():
    (row,) = reports.midpoint_tables("C", "tt", "NLDM", [_midpoint("cell_rise", 13.0, 10.0)], 5.0, 2.0)
    assert row["missing"] == 1 and row["worst_pct"] == pytest.approx(30.0)
    (row,) = reports.midpoint_tables("C", "tt", "NLDM", [_midpoint("cell_rise", 10.5, 10.0)], 5.0, 2.0)
    assert row["missing"] == 0


def test_midpoint_row_without_its_verdict_fails():
    row = _midpoint("cell_rise", 10.5, 10.0)
    del row["passes"]
    with pytest.raises(ValueError, match="lacks 'passes'"):
        reports.midpoint_tables("C", "tt", "NLDM", [row], 5.0, 2.0)
