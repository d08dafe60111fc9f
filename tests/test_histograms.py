"""Kit error histograms, on a small signoff out folder written for these tests (tests/cases/signoff_models).

Hand figures of the case: errors 100 (own - kit) / kit are +10, -2, +4, -20 and +1 %, so the median of
|error| is 4 %, signoff's figure in the case's report.json, and the worst is -20 % (NAND3xp33 fall_transition).
Against ngspice, at tt, the single-state items give +2 % (INVx1) and -5 % (NAND3xp33); one item spans two
side states and one is at ss."""
import hashlib
import json
import shutil
from pathlib import Path

import numpy
import pytest

from irva import cli, histograms
from irva.histograms import HistogramError

CASE = Path(__file__).parent / "cases" / "signoff_models"


@pytest.fixture
def folder(tmp_path):
    target = tmp_path / "signoff"
    shutil.copytree(CASE, target)
    return target


def _edit_csv(folder, old, new):
    path = folder / "models" / "reference.tt.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def _figure(folder, value):
    path = folder / "report.json"
    report = json.loads(path.read_text())
    report["figures"]["kit_median_error_tt_plain_pct"] = value
    path.write_text(json.dumps(report))


def test_errors_are_signed_ours_over_the_kit():
    rows = histograms.read_reference(CASE / "models" / "reference.tt.csv")
    assert histograms.errors_pct(rows) == pytest.approx([10.0, -2.0, 4.0, -20.0, 1.0])


def test_write_prints_signoffs_median_and_the_run(folder, tmp_path):
    summary = histograms.write(folder, ["tt"], "run-x", tmp_path / "out", folder)
    (row,) = summary
    assert row["median_abs_pct"] == pytest.approx(4.0)
    assert row["entries"] == 5 and row["cells"] == 2
    assert row["worst_pct"] == pytest.approx(-20.0)
    assert row["worst"].startswith("NAND3xp33_ASAP7_75t_R A-Y fall_transition")
    assert row["simulated"] == 2 and row["spanning"] == 1
    assert row["simulated_median_abs_pct"] == pytest.approx(3.5)
    png = tmp_path / "out" / "kit_error_R_tt.png"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    text = (tmp_path / "out" / "kit_error.md").read_text()
    assert "run-x" in text and "| R | tt | 2 | 5 | 4.000 | 4.000 |" in text
    assert "median |error| 4.00 % over the R rows" in histograms.label("run-x", "R", "tt", 5, 4.0, 4.0)
    assert "run run-x" in histograms.label("run-x", "R", "tt", 5, 4.0, 4.0)


def test_the_worst_is_the_largest_magnitude_in_both_orders(folder, tmp_path):
    # the -20 % row becomes -1 %, and the +10 % row the worst
    _edit_csv(folder, "fall_transition,1 1,16,20", "fall_transition,1 1,19.8,20")
    _figure(folder, 2.0)
    (row,) = histograms.write(folder, ["tt"], "run-x", tmp_path / "out", folder)
    assert row["worst_pct"] == pytest.approx(10.0)
    assert row["worst"].startswith("INVx1_ASAP7_75t_R A-Y cell_rise")


def test_a_median_just_past_the_agreement_fails(folder, tmp_path):
    _figure(folder, 4.0 + histograms.MEDIAN_AGREEMENT_PCT * 1.1)
    with pytest.raises(HistogramError, match="differ by more than"):
        histograms.write(folder, ["tt"], "run-x", tmp_path / "out", folder)
    _figure(folder, 4.0 + histograms.MEDIAN_AGREEMENT_PCT * 0.9)
    histograms.write(folder, ["tt"], "run-x", tmp_path / "out", folder)


def test_a_garbled_value_fails_with_its_line(folder):
    path = _edit_csv(folder, "cell_fall,0 1,49,50", "cell_fall,0 1,4x9,50")
    with pytest.raises(HistogramError, match=f"{path}:3: own_ps"):
        histograms.read_reference(path)


def test_a_short_line_fails_with_its_line(folder):
    path = _edit_csv(folder, "rise_transition,1 0,26,25", "rise_transition,1 0,26")
    with pytest.raises(HistogramError, match=f"{path}:4: 6 fields"):
        histograms.read_reference(path)


def test_a_zero_kit_value_fails(folder):
    path = _edit_csv(folder, "cell_rise,2 2,40.4,40", "cell_rise,2 2,40.4,0")
    with pytest.raises(HistogramError, match=f"{path}:6: kit_ps must be a positive time"):
        histograms.read_reference(path)


def test_a_table_other_than_delay_or_transition_fails(folder):
    path = _edit_csv(folder, "cell_rise,0 0", "ocv_sigma_cell_rise,0 0")
    with pytest.raises(HistogramError, match=f"{path}:2: table"):
        histograms.read_reference(path)


def test_a_wrong_header_fails(folder):
    path = _edit_csv(folder, "own_ps,kit_ps", "kit_ps,own_ps")
    with pytest.raises(HistogramError, match=f"{path}:1: header"):
        histograms.read_reference(path)


def test_missing_inputs_fail(folder, tmp_path):
    (folder / "models" / "reference.tt.csv").unlink()
    with pytest.raises(HistogramError, match="reference table not found"):
        histograms.write(folder, ["tt"], "run-x", tmp_path / "out", folder)
    with pytest.raises(HistogramError, match="report not found"):
        histograms.signoff_median(tmp_path / "none.json", "tt")


def test_an_empty_table_fails(folder):
    path = folder / "models" / "reference.tt.csv"
    path.write_text(",".join(histograms.COLUMNS) + "\n")
    with pytest.raises(HistogramError, match="no entries"):
        histograms.read_reference(path)


def test_a_missing_or_garbled_figure_fails(folder):
    _figure(folder, "4.0")
    with pytest.raises(HistogramError, match="kit_median_error_tt_plain_pct is missing or not a number"):
        histograms.signoff_median(folder / "report.json", "tt")
    with pytest.raises(HistogramError, match="kit_median_error_ff_plain_pct is missing"):
        histograms.signoff_median(CASE / "report.json", "ff")
    (folder / "report.json").write_text('{"figures": {\n')
    with pytest.raises(HistogramError, match="report.json:2: not JSON"):
        histograms.signoff_median(folder / "report.json", "tt")


def test_a_garbled_arcs_item_fails(folder):
    path = folder / "report.json"
    path.write_text(path.read_text().replace('"table_ps": 19.0, "ngspice_ps": [20.0, 20.0]',
                                             '"table_ps": 19.0, "ngspice_ps": "20"'))
    with pytest.raises(HistogramError, match="NAND3xp33_ASAP7_75t_R/tt/slew/A-Y/rise lacks"):
        histograms.simulated(path, "tt")


def test_no_arcs_items_fail(folder):
    path = folder / "report.json"
    report = json.loads(path.read_text())
    del report["checks"]["arcs"]
    path.write_text(json.dumps(report))
    with pytest.raises(HistogramError, match="no arcs check"):
        histograms.simulated(path, "tt")
    with pytest.raises(HistogramError, match="at corner ff"):
        histograms.simulated(CASE / "report.json", "ff")


def test_single_state_items_only():
    errors, spanning = histograms.single_state(histograms.simulated(CASE / "report.json", "tt"))
    assert sorted(errors) == pytest.approx([-5.0, 2.0])
    assert spanning == 1


def test_each_flavour_takes_its_own_rows(folder, tmp_path):
    path = folder / "models" / "reference.tt.csv"
    lines = path.read_text().splitlines()
    lines += [line.replace("_R,", "_L,") for line in lines[1:3]]   # +10 and -2 again, as flavour L
    path.write_text("\n".join(lines) + "\n")
    # all seven |errors| are 10, 2, 4, 20, 1, 10, 2: median 4
    summary = {row["flavour"]: row for row in histograms.write(folder, ["tt"], "run-x", tmp_path / "out", folder)}
    assert summary["L"]["median_abs_pct"] == pytest.approx(numpy.median([10.0, 2.0]))
    assert summary["R"]["median_abs_pct"] == pytest.approx(4.0)
    assert (tmp_path / "out" / "kit_error_L_tt.png").is_file()


def test_a_cell_without_a_flavour_fails():
    with pytest.raises(HistogramError, match="no flavour"):
        histograms.flavour_of("INVx1")


def test_a_figure_within_the_agreement_is_printed_beside_the_flavours_own(folder, tmp_path):
    _figure(folder, 4.005)
    (row,) = histograms.write(folder, ["tt"], "run-x", tmp_path / "out", folder)
    assert row["median_abs_pct"] == pytest.approx(4.0) and row["signoff_corner_pct"] == pytest.approx(4.005)
    # hand figures of the case: mean of +10, -2, +4, -20, +1 and the 95th percentile of their magnitudes
    assert row["mean_pct"] == pytest.approx(-1.4)
    assert row["p95_abs_pct"] == pytest.approx(18.0)


def test_a_fixed_figure_just_past_the_agreement_fails(folder, tmp_path):
    _figure(folder, 4.015)
    with pytest.raises(HistogramError, match="differ by more than"):
        histograms.write(folder, ["tt"], "run-x", tmp_path / "out", folder)


def test_a_median_at_zero_agrees_with_a_zero_figure():
    assert histograms.check_median(numpy.array([0.0, 0.0, 0.0, 5.0, -5.0]), 0.01, "case") == 0.0


def test_a_long_line_fails_with_its_line(folder):
    path = _edit_csv(folder, "rise_transition,1 0,26,25", "rise_transition,1 0,26,25,1")
    with pytest.raises(HistogramError, match=f"{path}:4: 8 fields"):
        histograms.read_reference(path)


def test_an_infinite_value_fails(folder):
    path = _edit_csv(folder, "cell_fall,0 1,49,50", "cell_fall,0 1,inf,50")
    with pytest.raises(HistogramError, match=f"{path}:3: own_ps must be a positive time"):
        histograms.read_reference(path)


@pytest.mark.parametrize("value", [True, float("nan")])
def test_a_figure_that_is_no_number_fails(folder, value):
    _figure(folder, value)
    with pytest.raises(HistogramError, match="missing or not a number"):
        histograms.signoff_median(folder / "report.json", "tt")


@pytest.mark.parametrize("old, new", [('"table_ps": 19.0', '"table_ps": true'),
                                      ('"ngspice_ps": [20.0, 20.0]', '"ngspice_ps": [0.0, 0.0]')])
def test_an_arcs_item_without_a_time_fails(folder, old, new):
    path = folder / "report.json"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(HistogramError, match="lacks a table_ps"):
        histograms.simulated(path, "tt")


def test_a_spread_is_found_in_either_order():
    items = [("C_R", "a", 30.0, [31.0, 28.0]), ("C_R", "b", 30.0, [28.0, 31.0])]
    errors, spanning = histograms.single_state(items)
    assert spanning == 2 and len(errors) == 0


def test_an_empty_flavour_fails():
    with pytest.raises(HistogramError, match="no flavour"):
        histograms.flavour_of("INVx1_")


# RUN
# The run named must be the run of every cell in the merged libraries that signoff read (report.json's inputs,
# relative to the folder that signoff ran in).

LIBRARY = "lib/tt/irva_asap7_R_tt.lib"


def _edit_library(folder, old, new, signed=True):
    """Edit the case's merged library; signed records the new text in report.json as signoff would."""
    path = folder / LIBRARY
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    if signed:
        report = json.loads((folder / "report.json").read_text())
        report["inputs"][LIBRARY] = hashlib.sha256(path.read_bytes()).hexdigest()
        (folder / "report.json").write_text(json.dumps(report))


def test_a_run_that_signoff_did_not_read_is_refused_and_nothing_written(folder, tmp_path):
    with pytest.raises(HistogramError, match=r"report.json: no cell of run nosuchrun in the libraries that signoff "
                                             r"read \(runs run-x\)"):
        histograms.write(folder, ["tt"], "nosuchrun", tmp_path / "out", folder)
    assert not (tmp_path / "out").exists()


def test_cells_of_another_run_are_refused(folder, tmp_path):
    _edit_library(folder, "NAND3xp33_ASAP7_75t_R (run run-x)", "NAND3xp33_ASAP7_75t_R (run run-y)")
    for run in ("run-x", "run-y"):
        with pytest.raises(HistogramError, match=rf"hold cells of other runs than {run}: .*{LIBRARY} "
                                                 r"\(run-x, run-y\)"):
            histograms.write(folder, ["tt"], run, tmp_path / "out", folder)
    assert not (tmp_path / "out").exists()


def test_a_library_changed_since_signoff_read_it_is_refused(folder, tmp_path):
    _edit_library(folder, "INVx1_ASAP7_75t_R (run run-x)", "INVx1_ASAP7_75t_R (run run-x) ", signed=False)
    with pytest.raises(HistogramError, match=f"{LIBRARY}: changed since signoff read it"):
        histograms.write(folder, ["tt"], "run-x", tmp_path / "out", folder)


@pytest.mark.parametrize("old, new", [
    ("(run run-x)\n * cells taken", "run-x\n * cells taken"),   # garbled: no cell with a run
    ("cells written afresh in this build:", "cells:"),          # a fragment or another file, not a merged library
])
def test_no_merged_library_with_its_runs_is_refused(folder, tmp_path, old, new):
    _edit_library(folder, "INVx1_ASAP7_75t_R (run run-x)\n * cells taken from committed fragments:\n"
                          " *   NAND3xp33_ASAP7_75t_R (run run-x)",
                  "INVx1_ASAP7_75t_R (run run-x)\n * cells taken from committed fragments:\n *   none")
    _edit_library(folder, old, new)
    with pytest.raises(HistogramError, match="signoff read no merged irva library of corner tt"):
        histograms.write(folder, ["tt"], "run-x", tmp_path / "out", folder)


def test_a_report_without_inputs_is_refused(folder, tmp_path):
    report = json.loads((folder / "report.json").read_text())
    del report["inputs"]
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(HistogramError, match="report.json: no inputs of the run"):
        histograms.write(folder, ["tt"], "run-x", tmp_path / "out", folder)


def test_a_later_corner_that_fails_leaves_nothing_written(folder, tmp_path):
    # the ss library is in place and of the run, but signoff's ss table is missing
    (folder / "lib" / "ss").mkdir()
    ss = folder / "lib" / "ss" / "irva_asap7_R_ss.lib"
    ss.write_text((folder / LIBRARY).read_text().replace("_tt", "_ss"))
    report = json.loads((folder / "report.json").read_text())
    report["inputs"]["lib/ss/irva_asap7_R_ss.lib"] = hashlib.sha256(ss.read_bytes()).hexdigest()
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(HistogramError, match="reference.ss.csv: signoff's reference table not found"):
        histograms.write(folder, ["tt", "ss"], "run-x", tmp_path / "out", folder)
    assert not (tmp_path / "out").exists()


def test_command_refuses_a_run_it_cannot_find(folder, edited, tmp_path, monkeypatch, capsys):
    settings = edited((r'^\[\[corners\]\]\nname = "ss"(.|\n)*?temperature = 0\n', ""))
    out = tmp_path / "reports"
    out.mkdir()
    (out / "kit_error.md").write_text("# Kit error of run full-1\n")
    monkeypatch.chdir(folder)
    arguments = ["--config", settings.source, "histograms", "--signoff", str(folder), "--out", str(out)]
    assert cli.main(arguments + ["--run", "nosuchrun"]) == 2
    assert capsys.readouterr().err == (f"irva: {folder / 'report.json'}: no cell of run nosuchrun in the libraries "
                                       "that signoff read (runs run-x)\n")
    assert [path.name for path in out.iterdir()] == ["kit_error.md"]
    assert (out / "kit_error.md").read_text() == "# Kit error of run full-1\n"

    assert cli.main(arguments + ["--run", "run-x"]) == 0
    assert (out / "kit_error.md").read_text().startswith("# Kit error of run run-x\n")


# TWO FLAVOURS
# tests/cases/signoff_flavours: errors of R are +10, -2 and +4 % (median of |error| 4 %), of L -6, +1, +3, -12 and
# +7 % (median 6 %). Over all eight the median is 5 %, signoff's figure in the case's report.json.

FLAVOURS = Path(__file__).parent / "cases" / "signoff_flavours"


@pytest.fixture
def flavours_folder(tmp_path):
    target = tmp_path / "signoff"
    shutil.copytree(FLAVOURS, target)
    return target


def test_each_flavour_beside_signoffs_figure_over_every_library(flavours_folder, tmp_path):
    out = tmp_path / "out"
    summary = histograms.write(flavours_folder, ["tt"], "run-x", out, flavours_folder, flavours=["R", "L"])
    found = {row["flavour"]: row for row in summary}
    assert found["R"]["median_abs_pct"] == pytest.approx(4.0) and found["L"]["median_abs_pct"] == pytest.approx(6.0)
    assert found["R"]["signoff_corner_pct"] == found["L"]["signoff_corner_pct"] == pytest.approx(5.0)
    assert (found["R"]["entries"], found["L"]["entries"]) == (3, 5)
    assert found["L"]["worst_pct"] == pytest.approx(-12.0)
    assert found["L"]["simulated"] == 1 and found["L"]["spanning"] == 1
    assert found["R"]["simulated_median_abs_pct"] == pytest.approx(2.0)
    assert found["L"]["simulated_median_abs_pct"] == pytest.approx(5.0)
    text = (out / "kit_error.md").read_text()
    assert "| R | tt | 2 | 3 | 4.000 | 5.000 |" in text and "| L | tt | 2 | 5 | 6.000 | 5.000 |" in text
    assert (out / "kit_error_R_tt.png").is_file() and (out / "kit_error_L_tt.png").is_file()
    title = histograms.label("run-x", "L", "tt", 5, 6.0, 5.0)
    assert "median |error| 6.00 % over the L rows" in title
    assert "signoff's tt figure 5.00 % spans every library at tt" in title


@pytest.mark.parametrize("offset, agrees", [(0.011, False), (-0.011, False), (0.009, True), (-0.009, True)])
def test_the_median_over_both_flavours_must_agree_with_signoffs_figure(flavours_folder, tmp_path, offset, agrees):
    _figure(flavours_folder, 5.0 + offset)
    out = tmp_path / "out"
    if agrees:
        histograms.write(flavours_folder, ["tt"], "run-x", out, flavours_folder, flavours=["R", "L"])
        assert (out / "kit_error.md").is_file()
        return
    with pytest.raises(HistogramError, match=r"median \|error\| of the CSV is 5.0000 %, signoff's figure is "
                                             r"(5.0110|4.9890) %; they differ by more than"):
        histograms.write(flavours_folder, ["tt"], "run-x", out, flavours_folder, flavours=["R", "L"])
    assert not out.exists()


@pytest.mark.parametrize("old, new, line, message", [
    ("NAND3xp33_ASAP7_75t_L,A-Y,combinational,fall_transition,1 1,22,25",
     "NAND3xp33_ASAP7_75t_L,A-Y,combinational,fall_transition,1 1,2x2,25", 8, "own_ps '2x2' is not a number"),
    ("INVx1_ASAP7_75t_L,A-Y,combinational,cell_fall,0 1,101,100",
     "INVx1_ASAP7_75t_,A-Y,combinational,cell_fall,0 1,101,100", 6, "no flavour suffix"),
])
def test_a_garbled_row_of_the_second_flavour_fails_and_nothing_is_written(flavours_folder, tmp_path, old, new, line,
                                                                          message):
    path = _edit_csv(flavours_folder, old, new)
    out = tmp_path / "out"
    with pytest.raises(HistogramError, match=f"{path}:{line}: .*{message}"):
        histograms.write(flavours_folder, ["tt"], "run-x", out, flavours_folder, flavours=["R", "L"])
    assert not out.exists()


def test_rows_of_a_flavour_that_is_not_configured_fail(flavours_folder, tmp_path):
    with pytest.raises(HistogramError, match="reference.tt.csv: rows of flavour L, which the configuration does not"):
        histograms.write(flavours_folder, ["tt"], "run-x", tmp_path / "out", flavours_folder, flavours=["R"])


def test_a_configured_flavour_without_rows_is_named(flavours_folder, tmp_path):
    out = tmp_path / "out"
    summary = histograms.write(flavours_folder, ["tt"], "run-x", out, flavours_folder, flavours=["R", "L", "SL"])
    (row,) = [row for row in summary if row["flavour"] == "SL"]
    assert row["entries"] == 0 and row["plot"] is None
    text = (out / "kit_error.md").read_text()
    assert "| SL | tt | 0 | 0 | no row | 5.000 |" in text
    assert "reference table holds no row of the flavour: SL at tt." in text
    assert not (out / "kit_error_SL_tt.png").exists()


def test_corner_medians_for_the_run_report(flavours_folder):
    rows = histograms.corner_medians(flavours_folder, ["tt"], ["R", "L", "SL"])
    assert [(row["flavour"], row["entries"], row["median_abs_pct"], row["signoff_corner_pct"]) for row in rows] == [
        ("R", 3, pytest.approx(4.0), 5.0), ("L", 5, pytest.approx(6.0), 5.0), ("SL", 0, None, 5.0)]
