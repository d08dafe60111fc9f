import json

import numpy as np
import pytest

from irva import characterise, reconstruction
from irva.ranking import Row
from irva.sampling import Result

POINT = ("A|", 160.0, 1.44)
PAIR = ("MM0", "MM1")
SIGMAS = {"MM0": 0.0144, "MM1": 0.0051}  # V, 3 and 24 fins


@pytest.fixture(scope="module")
def stored():
    """Details of one point whose two axes and values all differ, written and read back as JSON."""
    x, y = reconstruction.grid_axes(SIGMAS["MM0"], SIGMAS["MM1"], 7, 6.0)
    values = {f"{kind}_{edge}": 40.0 + offset + 300.0 * x[:, None] - 900.0 * y[None, :] + 5000.0 * x[:, None] ** 2
              for offset, (kind, edge) in enumerate((k, e) for k in ("delay", "transition") for e in ("rise", "fall"))}
    sampled = {(POINT, PAIR): {"x": x, "y": y, "values": values, "digests": [f"{index:064x}" for index in range(49)]}}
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
