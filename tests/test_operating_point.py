import pytest

from irva import decks, runner
from irva.bench import Bench

SHIFTS_V = (0.14, 0.15, 0.16)


@pytest.fixture(scope="module")
def ranked(settings, tmp_path_factory):
    """NAND2xp33_R at tt, A|B=1, 10 ps and 1.44 fF, with MM1 shifted by each of SHIFTS_V as in the ranking."""
    folder = tmp_path_factory.mktemp("operating_point")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(folder)
        bench = Bench(settings, "NAND2xp33", "R", "tt")
        state = next(state for state in bench.arcs.states if state.name == "A|B=1")
        nominal = bench.run([bench.setup(state, 10.0, 1.44)], [bench.first_hold], 1, "NAND2xp33 tt nominal")[0]
        setups = [bench.setup(state, 10.0, 1.44, (("dvt_MM1", shift),), "ranking", nominal) for shift in SHIFTS_V]
        hold = bench.hold_after(nominal)
        plain = setups[1]
        try:
            runner.check_operating_point(decks.transient(plain, hold, "fall"), folder / "op", plain,
                                         bench.ignored_parameters)
            operating_point = "sound"
        except runner.OperatingPointOff as error:
            operating_point = str(error)
        try:
            runner.run_ngspice(decks.transient(plain, hold, "fall"), folder, bench.osdi,
                               runner.expected_measures(plain, "fall"), bench.ignored_parameters)
            direct = "ran"
        except runner.TimestepTooSmall as error:
            direct = str(error)
        results = bench.run(setups, [hold] * len(setups), 1, "NAND2xp33 tt ranking")
    return operating_point, direct, dict(zip(SHIFTS_V, results))


def test_direct_newton_operating_point_is_off_the_rails_there(ranked):
    operating_point, direct, _ = ranked
    assert operating_point.startswith("operating point off the rails, ")
    assert "Timestep too small" in direct


def test_gmin_stepping_gives_the_value_between_its_neighbours(ranked):
    """The pmos of B is off while B is held high, so 10 mV either side moves the delay by less than 1e-6."""
    _, _, results = ranked
    for name in ("delay_rise", "transition_rise", "delay_fall", "transition_fall"):
        low, middle, high = (results[shift].values[name] for shift in SHIFTS_V)
        assert min(low, high) * (1 - 1e-6) <= middle <= max(low, high) * (1 + 1e-6), (name, low, middle, high)
