import pandas
import pytest
from scipy.stats import norm

from irva import distributions, reconstruction
from irva.sampling import Result

SIGMA_X, SIGMA_Y = 0.0144, 0.0102  # V
D0, SLOPE_X, SLOPE_Y = 40.0, 400.0, -900.0  # ps, ps/V
SIGMA = (SLOPE_X**2 * SIGMA_X**2 + SLOPE_Y**2 * SIGMA_Y**2) ** 0.5
POINT = ("A|", 160.0, 1.44)


@pytest.fixture(scope="module")
def linear():
    x, y = reconstruction.grid_axes(SIGMA_X, SIGMA_Y, 7, 6.0)
    surface = reconstruction.Surface(x, y, D0 + SLOPE_X * x[:, None] + SLOPE_Y * y[None, :])
    return reconstruction.distribution(surface, SIGMA_X, SIGMA_Y, 8.0, 50, 1e-9)


@pytest.fixture(scope="module")
def results(linear):
    result = Result(("MM0", "MM1"), D0, D0, SIGMA, D0, 1e-3, 0.0, 53, linear)
    return {(POINT, edge, kind): result for edge in ("rise", "fall") for kind in ("delay", "transition")}


def test_tails_against_the_closed_form(linear):
    found = distributions.tails(linear, [1e-3, 1e-6, 1e-9])
    assert [tail["probability"] for tail in found] == [1e-3, 1e-6, 1e-9]
    for tail in found:
        assert tail["t_max"] == pytest.approx(D0 + SIGMA * norm.isf(tail["probability"]), abs=1e-3 * SIGMA)
    assert found[0]["extension_share"] < 1e-3 < found[2]["extension_share"]


def test_sweep_written_and_read_back(results, linear, tmp_path):
    path = distributions.write_sweeps(results, tmp_path / "cell.sweep.csv", 1e-9)
    frame = pandas.read_csv(path)
    assert list(frame.columns) == distributions.SWEEP_COLUMNS
    assert len(frame) == 4 * linear.t_max.size
    rows = frame[(frame.edge == "fall") & (frame.kind == "transition")]
    assert rows.t_max_ps.to_numpy() == pytest.approx(linear.t_max, rel=1e-8)
    assert rows.cdf.to_numpy() == pytest.approx(linear.cdf, rel=1e-8, abs=1e-15)
    assert rows.p_fail.to_numpy() == pytest.approx(linear.exceedance, rel=1e-8, abs=1e-15)
    distributions.check_sweep(frame, 1e-9)


def test_sweep_short_of_the_tail_fails(results, tmp_path):
    frame = pandas.read_csv(distributions.write_sweeps(results, tmp_path / "cell.sweep.csv", 1e-9))
    with pytest.raises(ValueError, match="short of 1e-10"):
        distributions.write_sweeps(results, tmp_path / "other.sweep.csv", 1e-10)
    assert not (tmp_path / "other.sweep.csv").exists()
    cut = frame.drop(frame.index[-1])
    with pytest.raises(ValueError, match="short of 1e-09"):
        distributions.check_sweep(cut, 1e-9)


def test_nothing_to_write_fails(tmp_path):
    with pytest.raises(ValueError, match="no reconstruction"):
        distributions.write_sweeps({}, tmp_path / "cell.sweep.csv", 1e-9)


def test_check_point_plots(results, tmp_path):
    paths = distributions.plot_check_point("INVx1_ASAP7_75t_R", "tt", ["A|"], 160, 1.44, results, tmp_path)
    assert [path.name for path in paths] == ["INVx1_ASAP7_75t_R_A.png"]
    assert paths[0].read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(ValueError, match=r"no reconstruction of B\|A=1 at the check point"):
        distributions.plot_check_point("INVx1_ASAP7_75t_R", "tt", ["B|A=1"], 160, 1.44, results, tmp_path)
