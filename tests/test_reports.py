import json
import re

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


# FLAVOURS AT THE CHECK POINT

FLAVOURS = ["R", "L"]
CELLS = ["INVx1", "NAND3xp33"]


def check_row(cell, table, mean, sigma, group="A->Y"):
    return {"cell": cell, "group": group, "table": table, "mean_ps": mean, "sigma_ps": sigma}


def both_flavours(cell, l_over_r, group="A->Y"):
    """Every table of one group in R, and in L with sigma times l_over_r[table] at the same mean."""
    rows = []
    for number, table in enumerate(SIGMA_TABLES):
        mean, sigma = 40.0 + number, 4.0 - number
        rows += [check_row(f"{cell}_ASAP7_75t_R", table, mean, sigma, group),
                 check_row(f"{cell}_ASAP7_75t_L", table, mean, sigma * l_over_r[table], group)]
    return rows


def test_flavour_row_by_hand():
    # R: 4 ps on 40 ps is 0.1; L: 2.4 ps on 32 ps is 0.075; L/R 0.6 for sigma and 0.75 for sigma over mean
    rows = [check_row("INVx1_ASAP7_75t_R", "ocv_sigma_cell_rise", 40.0, 4.0),
            check_row("INVx1_ASAP7_75t_L", "ocv_sigma_cell_rise", 32.0, 2.4)]
    (row,) = reports.flavour_rows(FLAVOURS, ["INVx1"], rows, {}, {})
    assert (row["cell"], row["group"], row["kind"], row["missing"]) == ("INVx1", "A->Y", "cell_rise", "")
    assert row["R_sigma_over_mean"] == pytest.approx(0.1) and row["L_sigma_over_mean"] == pytest.approx(0.075)
    assert row["L/R_sigma"] == pytest.approx(0.6) and row["L/R_sigma_over_mean"] == pytest.approx(0.75)
    assert (row["R_mean_ps"], row["R_sigma_ps"], row["L_mean_ps"], row["L_sigma_ps"]) == (40.0, 4.0, 32.0, 2.4)


@pytest.mark.parametrize("factor, way", [(0.8, "smaller"), (1.25, "larger")])
def test_a_trend_every_entry_shares_is_clear_with_l_below_and_above(factor, way):
    ratios = dict.fromkeys(SIGMA_TABLES, factor)
    rows = reports.flavour_rows(FLAVOURS, CELLS, both_flavours("INVx1", ratios) + both_flavours("NAND3xp33", ratios),
                                {}, {})
    assert len(rows) == 8
    sentence = reports.flavour_trend(rows, FLAVOURS)
    smaller = 8 if factor < 1 else 0
    assert sentence == (f"Of the 8 entries in both R and L, {smaller} have a smaller sigma over mean in L than in R, "
                        f"the median L/R ratio is {factor:.3g} for sigma and {factor:.3g} for sigma over mean, and "
                        f"the trend is clear for cell_rise (all 2 {way}), cell_fall (all 2 {way}), "
                        f"rise_transition (all 2 {way}) and fall_transition (all 2 {way}).")


@pytest.mark.parametrize("order", [1, -1])
def test_a_kind_that_goes_both_ways_is_not_clear(order):
    # cell_rise: L below R in INVx1 and above in NAND3xp33, in either order of the rows
    first = {**dict.fromkeys(SIGMA_TABLES, 0.5), "ocv_sigma_cell_rise": 0.9}
    second = {**dict.fromkeys(SIGMA_TABLES, 0.5), "ocv_sigma_cell_rise": 1.1}
    rows = reports.flavour_rows(FLAVOURS, CELLS, (both_flavours("INVx1", first)
                                                  + both_flavours("NAND3xp33", second))[::order], {}, {})
    sentence = reports.flavour_trend(rows, FLAVOURS)
    assert sentence.startswith("Of the 8 entries in both R and L, 7 have a smaller sigma over mean in L than in R, "
                               "the median L/R ratio is 0.5 for sigma and 0.5 for sigma over mean")
    assert sentence.endswith("the trend is clear for cell_fall (all 2 smaller), rise_transition (all 2 smaller) and "
                             "fall_transition (all 2 smaller), but not clear for cell_rise (1 of 2 smaller).")


def test_an_equal_entry_is_neither_way():
    rows = reports.flavour_rows(FLAVOURS, ["INVx1"], both_flavours("INVx1", dict.fromkeys(SIGMA_TABLES, 1.0)), {}, {})
    assert reports.flavour_trend(rows, FLAVOURS).endswith(
        "not clear for cell_rise (0 of 1 smaller), cell_fall (0 of 1 smaller), rise_transition (0 of 1 smaller) or "
        "fall_transition (0 of 1 smaller).")


def test_a_missing_flavour_and_a_missing_cell_are_named_never_filled():
    rows = both_flavours("INVx1", dict.fromkeys(SIGMA_TABLES, 0.8))
    rows += [row for row in both_flavours("NAND3xp33", dict.fromkeys(SIGMA_TABLES, 0.8))
             if row["cell"].endswith("_R")]
    missing = {"NAND3xp33_ASAP7_75t_L": "not characterised in run x (no record at tt)",
               "AOI22xp5_ASAP7_75t_R": "not characterised in run x (no record at tt)",
               "AOI22xp5_ASAP7_75t_L": "not characterised in run x (no record at tt)"}
    out = reports.flavour_rows(FLAVOURS, CELLS + ["AOI22xp5"], rows, missing, {})
    nand = [row for row in out if row["cell"] == "NAND3xp33"]
    assert len(nand) == 4 and all(row["missing"] == "NAND3xp33_ASAP7_75t_L" for row in nand)
    assert all(row["L_sigma_ps"] is None and row["L/R_sigma"] is None and row["R_sigma_ps"] for row in nand)
    (aoi,) = [row for row in out if row["cell"] == "AOI22xp5"]
    assert aoi["missing"] == "AOI22xp5_ASAP7_75t_R, AOI22xp5_ASAP7_75t_L" and aoi["R_mean_ps"] is None
    sentence = reports.flavour_trend(out, FLAVOURS)
    assert sentence.startswith("Of the 4 entries in both R and L, 4 have a smaller sigma over mean")
    assert sentence.endswith("5 rows lack R or L and are not counted.")


def test_a_cell_left_out_in_one_flavour_keeps_no_figure():
    rows = both_flavours("INVx1", dict.fromkeys(SIGMA_TABLES, 0.8))
    out = reports.flavour_rows(FLAVOURS, ["INVx1"], rows, {"INVx1_ASAP7_75t_L": "left out of the tt library"}, {})
    assert all(row["L_mean_ps"] is None and row["missing"] == "INVx1_ASAP7_75t_L" for row in out)
    assert reports.flavour_trend(out, FLAVOURS) == "No entry is in both R and L, so no trend can be stated."


def test_one_flavour_configured_compares_nothing():
    rows = reports.flavour_rows(["R"], ["INVx1"], both_flavours("INVx1", dict.fromkeys(SIGMA_TABLES, 0.8))[::2],
                                {}, {})
    assert len(rows) == 4 and "L_mean_ps" not in rows[0]
    assert reports.flavour_trend(rows, ["R"]) == "Only flavour R is configured, so no flavour is compared."


def check_point_details(record, details, mean):
    """The made-up details with every figure that check_point_rows reads, at mean ps."""
    for row in details["reconstruction"]:
        row.update(nominal=mean, mean=mean, t_max=mean + 3 * row["sigma"], failure_probability=1.35e-3,
                   extension_share=1e-6, decks=106,
                   tails=[{"probability": probability, "t_max": mean + 5 * row["sigma"], "extension_share": 1e-6}
                          for probability in (1e-3, 1e-6, 1e-9)])
    return record, details


@pytest.mark.parametrize("value", ["4x", None, -39.0, float("nan")])
def test_a_garbled_mean_in_a_details_file_fails_naming_the_file(settings, tmp_path, value):
    rows, sources = [], {}
    for flavour in FLAVOURS:
        record, details = check_point_details(*made_up(lambda table, i, j: 0.9), 39.0)
        record["cell"] = f"{record['cell'][:-1]}{flavour}"
        at = next(row for row in details["reconstruction"] if row["slew_ps"] == 160 and row["load_ff"] == 1.44
                  and row["kind"] == "delay" and row["edge"] == "fall")
        if flavour == "L":
            at["mean"] = value
        path = tmp_path / "tt" / f"{record['cell']}.details.json"
        path.parent.mkdir(exist_ok=True)
        path.write_text(json.dumps(details))
        found, _, _ = reports.check_point_rows(settings, record, json.loads(path.read_text()))
        rows += found
        sources[record["cell"]] = path
    message = re.escape(f"{tmp_path / 'tt' / 'INVx1_ASAP7_75t_L.details.json'}: A->Y ocv_sigma_cell_fall at the "
                        "check point: mean_ps is ")
    with pytest.raises(ValueError, match=message + ".*, not a positive time"):
        reports.flavour_rows(FLAVOURS, ["INVx1"], rows, {}, sources)


def test_the_check_point_rows_of_both_flavours_match(settings):
    rows = []
    for flavour, mean in (("R", 39.0), ("L", 31.2)):
        record, details = check_point_details(*made_up(lambda table, i, j: 0.9), mean)
        record["cell"] = f"INVx1_ASAP7_75t_{flavour}"
        rows += reports.check_point_rows(settings, record, details)[0]
    out = reports.flavour_rows(FLAVOURS, ["INVx1"], rows, {}, {})
    assert [row["kind"] for row in out] == reports.KINDS
    fall = out[1]
    # the INVx1 case's ocv_sigma_cell_fall at 160 ps, 1.44 fF is 1.676423 ps in both flavours
    assert fall["R_sigma_over_mean"] == pytest.approx(1.676423 / 39.0)
    assert fall["L/R_sigma"] == pytest.approx(1.0) and fall["L/R_sigma_over_mean"] == pytest.approx(39.0 / 31.2)


# CELLS OF THE RUN

def _record(char, corner, name, run):
    path = char / corner / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": name, "run": run}))


def test_a_cell_of_the_run_at_every_corner_is_present(tmp_path):
    for corner in ("tt", "ss"):
        _record(tmp_path, corner, INV, "run-x")
    assert reports.absence(tmp_path, ["tt", "ss"], "run-x", INV) is None


def test_a_cell_without_records_of_the_run_is_absent_with_its_reason(tmp_path):
    _record(tmp_path, "tt", "INVx1_ASAP7_75t_L", "run-y")
    assert reports.absence(tmp_path, ["tt", "ss", "ff"], "run-x", "INVx1_ASAP7_75t_L") == (
        "not characterised in run run-x (a record of run run-y at tt, no record at ss and ff)")


def test_a_cell_of_the_run_at_some_corners_only_fails(tmp_path):
    _record(tmp_path, "tt", INV, "run-x")
    _record(tmp_path, "ss", INV, "run-y")
    with pytest.raises(ValueError, match=f"{INV}: records of run run-x at tt, but a record of run run-y at ss, "
                                         "no record at ff"):
        reports.absence(tmp_path, ["tt", "ss", "ff"], "run-x", INV)


def test_a_garbled_record_fails_with_its_file_and_line(tmp_path):
    path = tmp_path / "tt" / f"{INV}.json"
    path.parent.mkdir()
    path.write_text('{"cell": "INVx1_ASAP7_75t_R",\n "run": }\n')
    with pytest.raises(ValueError, match=f"{path}:2: not JSON"):
        reports.absence(tmp_path, ["tt"], "run-x", INV)


# MONTE CARLO AND MIDPOINTS OF EACH FLAVOUR

def test_montecarlo_gates_of_each_flavour():
    report = sigma_report([], [])
    failing = {**agreement_row("INVx1_ASAP7_75t_L"), "passes": False}
    report["rows"]["agreement"] = [agreement_row(), failing, agreement_row("NAND3xp33_ASAP7_75t_L")]
    report["rows"]["unseen"] = [unseen_row(INV, 0.5, 30.0)]
    report["rows"]["paired"] = [paired_row(INV, 0.5, 30.0)]
    text, _ = reports.montecarlo_report("test", report, 0.95, 1.0, ["R", "L", "SL"])
    assert "| gate | passes | R | L | SL | rule |" in text
    assert "| two-device agreement | 2 of 3 | 1 of 1 | 1 of 2 | none |" in text
    assert "| unseen points, off-grid | 1 of 1 | 1 of 1 | none | none |" in text


def test_a_table_without_a_midpoint_is_listed():
    record, _ = made_up(lambda table, i, j: 0.9)
    details = {"midpoints": [_midpoint(table, 10.5, 10.0) for table in ("cell_rise", "cell_fall", "rise_transition")],
               "sigma_midpoints": [_midpoint(table, 1.0, 1.0) for table in SIGMA_TABLES]}
    (row,) = reports.unchecked_tables(INV, "tt", record, details)
    assert (row["kind"], row["group"], row["table"], row["midpoints"]) == ("NLDM", "A->Y", "fall_transition", 0)


def test_midpoint_report_counts_each_flavour():
    rows = reports.midpoint_tables(INV, "tt", "NLDM", [_midpoint("cell_rise", 13.0, 10.0)], 5.0, 2.0)
    rows += reports.midpoint_tables("INVx1_ASAP7_75t_L", "tt", "NLDM", [_midpoint("cell_rise", 10.5, 10.0),
                                                                       _midpoint("cell_fall", 10.5, 10.0)], 5.0, 2.0)
    limits = {"NLDM": (5.0, 2.0), "sigma": (5.0, 0.667)}
    text = reports.midpoint_report("run-x", [], rows, limits, ["R", "L", "SL"],
                                   {"NAND3xp33_ASAP7_75t_L": "not characterised in run run-x"})
    assert "- R: 1 tables of 1 cells, 1 midpoints, 1 tables with a miss, 0 tables without a midpoint." in text
    assert ("- L: 2 tables of 1 cells, 2 midpoints, 0 tables with a miss, 0 tables without a midpoint. Without "
            "records of this run: NAND3xp33_ASAP7_75t_L.") in text
    assert "- SL: no table, because no cell of SL has records of this run." in text
