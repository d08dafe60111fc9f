import pytest

from irva import gates
from irva.gates import PendingError

CELL = "INVx1_ASAP7_75t_R"


def row(error_ps, passes, direct=40.0):
    return {"group": "A->Y", "table": "cell_fall", "axis": "slew", "slew_ps": 25.0, "load_ff": 5.76,
            "direct": direct, "interpolated": direct + error_ps, "error_ps": error_ps,
            "error_pct": 100.0 * error_ps / direct, "passes": passes}


def details(midpoints, sigma_midpoints=()):
    return {"cell": CELL, "corner": "tt", "midpoints": list(midpoints), "sigma_midpoints": list(sigma_midpoints)}


# WORST ROW

LIMITS = {"midpoints": (5.0, 2.0), "sigma_midpoints": (5.0, 0.667)}


def test_worst_picks_larger_error():
    small, large = row(2.5, False), row(-4.0, False)
    assert gates.worst([small, large, row(9.0, True)], 5.0, 2.0) is large
    assert gates.worst([large, small, row(9.0, True)], 5.0, 2.0) is large


def test_worst_is_furthest_past_its_limit():
    # 3.1 ps on 60 ps is 1.03 times its 3 ps limit, 2.1 ps on 30 ps is 1.05 times its 2 ps limit
    wide, narrow = row(3.1, False, direct=60.0), row(2.1, False, direct=30.0)
    assert gates.worst([wide, narrow], 5.0, 2.0) is narrow
    assert gates.worst([narrow, wide], 5.0, 2.0) is narrow


def test_worst_none_when_all_pass():
    assert gates.worst([row(0.1, True), row(-0.2, True)], 5.0, 2.0) is None


# MIDPOINT MISSES

def test_failing_midpoint_is_a_miss():
    misses = gates.midpoint_misses(details([row(0.1, True), row(3.0, False)]), False, LIMITS)
    assert [(miss.gate, miss.cell, miss.corner) for miss in misses] == [("NLDM midpoint", CELL, "tt")]
    assert misses[0].row == f"irva:liberty:{CELL}/tt/present"
    assert misses[0].figure.startswith("1 of 2 midpoints miss")


def test_failing_sigma_midpoint_is_a_miss():
    misses = gates.midpoint_misses(details([row(0.1, True)], [row(0.5, False)]), True, LIMITS)
    assert [miss.gate for miss in misses] == ["sigma midpoint"]


def test_passing_midpoints_give_no_miss():
    assert gates.midpoint_misses(details([row(0.1, True), row(-0.1, True)], [row(0.01, True)]), True, LIMITS) == []


def test_details_without_rows():
    with pytest.raises(ValueError, match="no NLDM midpoint"):
        gates.midpoint_misses(details([]), False, LIMITS)
    with pytest.raises(ValueError, match="sigma_midpoints"):
        gates.midpoint_misses({"cell": CELL, "corner": "tt", "midpoints": [row(0.1, True)]}, False, LIMITS)


def test_sigma_tables_need_their_midpoints():
    with pytest.raises(ValueError, match="without a sigma midpoint check"):
        gates.midpoint_misses(details([row(0.1, True)], []), True, LIMITS)
    assert gates.midpoint_misses(details([row(0.1, True)], []), False, LIMITS) == []


# PENDING LIST

def test_read_pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# cells left out\n\n"
                    f"irva:liberty:{CELL}/ss/present  sigma midpoints miss at the slow corner\n"
                    "irva:liberty:NAND3*/ff/present\tkit table ends before our loads\n")
    assert gates.read_pending(path) == {
        f"irva:liberty:{CELL}/ss/present": "sigma midpoints miss at the slow corner",
        "irva:liberty:NAND3*/ff/present": "kit table ends before our loads",
    }


def test_row_without_reason(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"irva:liberty:{CELL}/ss/present  reason\nirva:liberty:{CELL}/tt/present\n")
    with pytest.raises(PendingError, match=":2:"):
        gates.read_pending(path)


def test_missing_pending_list(tmp_path):
    with pytest.raises(PendingError, match="not found"):
        gates.read_pending(tmp_path / "pending")


def test_listed():
    rows = {f"irva:liberty:{CELL}/ss/present": "reason", "irva:liberty:NAND3*/ff/present": "reason"}
    assert gates.listed(rows, f"irva:liberty:{CELL}/ss/present")
    assert gates.listed(rows, "irva:liberty:NAND3xp33_ASAP7_75t_R/ff/present")
    assert not gates.listed(rows, f"irva:liberty:{CELL}/tt/present")
    assert not gates.listed(rows, "irva:liberty:NAND3xp33_ASAP7_75t_R/tt/present")
