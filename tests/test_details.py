import json
import re
from types import SimpleNamespace

import numpy as np
import pytest

from irva import characterise, checkpoint, cli, reconstruction, sigmagates
from irva.bench import Measurement
from irva.ranking import Row
from irva.sampling import Result

from conftest import CONFIG

POINT = ("A|", 160.0, 1.44)
PAIR = ("MM0", "MM1")
SIGMAS = {"MM0": 0.0144, "MM1": 0.0051}  # V, 3 and 24 fins


def one_point(digests):
    """Ranking, grid and reconstruction of one point whose two axes and values all differ."""
    x, y = reconstruction.grid_axes(SIGMAS["MM0"], SIGMAS["MM1"], 7, 6.0)
    values = {f"{kind}_{edge}": 40.0 + offset + 300.0 * x[:, None] - 900.0 * y[None, :] + 5000.0 * x[:, None] ** 2
              for offset, (kind, edge) in enumerate((k, e) for k in ("delay", "transition") for e in ("rise", "fall"))}
    sampled = {(POINT, PAIR): {"x": x, "y": y, "values": values, "digests": digests}}
    minus = {name: 40.0 for name in values}
    rows = [Row("MM0", SIGMAS["MM0"], minus, {name: 52.0 for name in values}),
            Row("MM1", SIGMAS["MM1"], minus, {name: 46.0 for name in values})]
    pairs = {(edge, kind): PAIR for edge in ("rise", "fall") for kind in ("delay", "transition")}
    ranked = {POINT: {"rows": rows, "pairs": pairs, "decks": 4}}
    results = {}
    for (edge, kind) in pairs:
        surface = reconstruction.Surface(x, y, values[f"{kind}_{edge}"])
        found = reconstruction.distribution(surface, SIGMAS["MM0"], SIGMAS["MM1"], 8.0, 20, 1e-9)
        results[(POINT, edge, kind)] = Result(PAIR, 40.0, found.mean, found.sigma, found.mean, 1e-3, 0.0, 53, found)
    return ranked, sampled, results, x, y, values


@pytest.fixture(scope="module")
def stored():
    """Details of one point, written and read back as JSON."""
    ranked, sampled, results, x, y, values = one_point([f"{index:064x}" for index in range(49)])
    details = characterise.sigma_details(ranked, sampled, results, SIGMAS, 6.0, [1e-3])
    return json.loads(json.dumps(details)), x, y, values


def test_grid_keeps_its_axes_and_order(stored):
    details, x, y, values = stored
    grid, = details["grids"]
    assert (grid["state"], grid["slew_ps"], grid["load_ff"], grid["pair"]) == ("A|", 160.0, 1.44, ["MM0", "MM1"])
    assert grid["x_volts"] == pytest.approx(x, rel=1e-15) and grid["y_volts"] == pytest.approx(y, rel=1e-15)
    assert grid["values"]["transition_fall"][6][1] == values["transition_fall"][6, 1]
    assert grid["values"]["delay_rise"][1][6] == values["delay_rise"][1, 6]
    assert grid["digests"][1 * 7 + 6] == f"{13:064x}"


def test_reconstruction_rows_carry_share_and_tails(stored):
    details, *_ = stored
    assert len(details["reconstruction"]) == 4
    for row in details["reconstruction"]:
        assert row["pair"] == ["MM0", "MM1"] and row["pair_share"] == pytest.approx(1.0)
        assert row["all_device_sigma"] == pytest.approx(row["sigma"], rel=1e-12)
        tail, = row["tails"]
        assert tail["probability"] == 1e-3 and tail["t_max"] > row["mean"] + 2.5 * row["sigma"]


def test_missing_grid_fails():
    ranked, sampled, results, *_ = one_point([f"{index:064x}" for index in range(49)])
    with pytest.raises(ValueError, match=re.escape("A| at 160 ps, 1.44 fF: no grid of MM0/MM1 behind the reconstruction "
                                                   "of delay_fall")):
        characterise.sigma_details(ranked, {}, results, SIGMAS, 6.0, [1e-3])


# CHECK POINT OF ONE STATE

CELL = "NAND3xp33_ASAP7_75t_R"
STATE = "A|B=1,C=1"


@pytest.fixture
def check_point(monkeypatch, tmp_path):
    """`irva check-point` with the measurement replaced by the point above; it returns the outcome and
    the folder it writes in."""
    digests = [[f"{2 * index:064x}", f"{2 * index + 1:064x}"] for index in range(49)]
    ranked, sampled, results, *_ = one_point(digests)
    bench = SimpleNamespace(name=CELL, corner_name="tt",
                            stats={"grid": {"decks": 98, "cached": 98, "wall_seconds": 1.0, "ngspice_seconds": 2.0}})
    measured = {POINT: Measurement({name: 40.0 for name in ("delay_rise", "delay_fall")}, ("ab" * 32, "cd" * 32),
                                   200.0, True, 0.1)}
    record = {"slew_ps": POINT[1], "load_ff": POINT[2],
              "states": {POINT[0]: {"reconstruction": {f"{kind}_{edge}": {"sigma": result.sigma, "pair": list(PAIR)}
                                                       for (_, edge, kind), result in results.items()}}}}
    extra = {"bench": bench, "measured": measured, "ranked": ranked, "sampled": sampled, "results": results,
             "sigma_of": SIGMAS, "rank_sigma": 6.0, "probabilities": [1e-3]}
    monkeypatch.setattr(characterise, "check_state", lambda *arguments: (bench, record, extra))

    def run():
        return cli.main(["--config", str(CONFIG), "check-point", "NAND3xp33", "--flavour", "R", "--state", STATE,
                         "--run", "test", "--jobs", "1", "--out", str(tmp_path / "char")])
    return run, extra, tmp_path / "char" / "tt" / "states"


def test_check_point_writes_its_grids(check_point):
    run, extra, folder = check_point
    assert run() == 0
    path = folder / f"{CELL}.A_B_1_C_1.details.json"
    assert checkpoint.details_path(folder / f"{CELL}.A_B_1_C_1.checkpoint.json") == path
    assert not (folder.parent / f"{CELL}.details.json").exists()
    details = json.loads(path.read_text())
    assert (details["cell"], details["corner"], details["state"], details["run"]) == (CELL, "tt", STATE, "test")
    grid, = details["grids"]
    x, y = reconstruction.grid_axes(SIGMAS["MM0"], SIGMAS["MM1"], 7, 6.0)
    assert grid["x_volts"] == pytest.approx(x, rel=1e-15) and grid["y_volts"] == pytest.approx(y, rel=1e-15)
    assert max(abs(value) for value in grid["x_volts"]) == pytest.approx(6.0 * SIGMAS["MM0"])  # V, not mV
    assert grid["values"]["delay_fall"] == extra["sampled"][(POINT, PAIR)]["values"]["delay_fall"].tolist()
    assert len(grid["digests"]) == 49
    assert all(len(pair) == 2 and all(re.fullmatch("[0-9a-f]{64}", digest) for digest in pair)
               for pair in grid["digests"])
    assert len(details["reconstruction"]) == 4 and details["decks"] == {"total": 98, "cached": 98}

    record_path = folder / f"{CELL}.A_B_1_C_1.checkpoint.json"
    sigmagates.check_details(json.loads(record_path.read_text()), record_path)
    details["grids"][0]["digests"][7] = details["grids"][0]["digests"][7][:1]
    path.write_text(json.dumps(details))
    with pytest.raises(ValueError, match=f"{re.escape(str(path))}: .*point 7: .*is not a SHA-256"):
        sigmagates.check_details(json.loads(record_path.read_text()), record_path)


def test_check_point_without_a_grid_writes_nothing(check_point, capsys):
    run, extra, folder = check_point
    extra["sampled"].clear()
    assert run() == 2
    assert "no grid of MM0/MM1 behind the reconstruction" in capsys.readouterr().err
    # the folder holds only the lock of the state, taken before any deck
    assert not folder.exists() or [path.suffix for path in folder.iterdir()] == [".lock"]
