from pathlib import Path

import pytest

from irva import decks, interpolation
from irva.bench import Bench
from test_paths import _tables
from test_settle import reference_deck, run_reference

ROOT = Path(__file__).resolve().parent.parent
STEP_PS = 0.5

# Points off the middle of an interval where the tables of run full-20261221-r9 read 5.1 to 5.6 % fast against
# a direct run: cell, flavour, corner, side state, related pin, when, table, slew in ps, load in fF
POINTS = [
    ("INVx1", "R", "ff", "A|", "A", None, "cell_fall", 152.5, 12.24),
    ("INVx1", "R", "ff", "A|", "A", None, "cell_fall", 145.0, 10.08),
    ("INVx1", "L", "tt", "A|", "A", None, "cell_fall", 152.5, 12.24),
    ("NAND3xp33", "R", "ss", "A|B=1,C=1", "A", None, "cell_rise", 100.0, 1.98),
    ("NAND2xp33", "L", "ss", "B|A=1", "B", None, "cell_fall", 152.5, 3.06),
    ("NAND2xp33", "R", "tt", "B|A=1", "B", None, "cell_fall", 152.5, 3.06),
    ("MAJIxp5", "R", "ss", "A|B=1,C=0", "A", "(B * !C)", "cell_fall", 100.0, 1.98),
    ("BUFx8", "R", "ff", "A|", "A", None, "cell_fall", 85.0, 20.16),
]


@pytest.mark.parametrize("cell, flavour, corner, state_name, related_pin, when, table, slew, load", POINTS,
                         ids=[f"{point[0]}_{point[1]}-{point[2]}-{point[6]}-{point[7]:g}ps-{point[8]:g}fF"
                              for point in POINTS])
def test_committed_table_against_a_direct_run(settings, tmp_path, monkeypatch, record_property,
                                              cell, flavour, corner, state_name, related_pin, when, table, slew,
                                              load):
    monkeypatch.chdir(tmp_path)
    bench = Bench(settings, cell, flavour, corner)
    state = next(state for state in bench.arcs.states if state.name == state_name)
    output = "rise" if table == "cell_rise" else "fall"
    input_edge = next(edge for edge in decks.EDGES if decks.output_edge(state, edge) == output)

    timing, _ = _tables([ROOT / "lib" / corner / f"{bench.name}.lib"])
    slews, loads, values = timing[(bench.name, related_pin, when)][table]
    read = interpolation.bilinear(slews, loads, values, slew, load)
    text, _ = reference_deck(bench, state, slew, load, input_edge, STEP_PS)
    direct = run_reference(text, tmp_path / "direct", bench.osdi)["delay"]

    error = 100.0 * (read - direct) / direct
    record_property("error", f"{bench.name} {corner} {table} at {slew:g} ps, {load:g} fF: table {read:.2f} ps, "
                             f"direct {direct:.2f} ps, {error:+.2f} %")
    assert interpolation.within(read, direct, settings.number("nldm.limit_pct"), settings.number("nldm.limit_ps")), \
        f"table {read:.3f} ps against {direct:.3f} ps direct ({error:+.2f} %)"
