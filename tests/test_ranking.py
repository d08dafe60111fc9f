import pytest

from irva import checkpoint, nominal
from irva.bench import Bench
from irva.ranking import Row, all_device_sigma, order, pair_share, rank, sigmas, top_pair


def row(name, spread):
    """A transistor whose fall delay moves by spread between its minus and plus decks."""
    return Row(name, 0.01, {"delay_fall": 30.0, "delay_rise": 40.0}, {"delay_fall": 30.0 + spread, "delay_rise": 40.0})


def test_larger_score_first():
    rows = [row("MM0", 2.0), row("MM1", 9.0), row("MM2", 5.0)]
    assert top_pair(rows, "fall", "delay") == ("MM1", "MM2")


def test_pick_follows_the_score():
    rows = [row("MM0", 9.0), row("MM1", 2.0), row("MM2", 5.0)]
    assert top_pair(rows, "fall", "delay") == ("MM0", "MM2")


def test_sign_does_not_matter():
    rows = [row("MM0", -9.0), row("MM1", 5.0)]
    assert top_pair(rows, "fall", "delay") == ("MM0", "MM1")
    assert top_pair(list(reversed(rows)), "fall", "delay") == ("MM0", "MM1")


def test_ties_go_by_natural_name():
    rows = [row("MM10", 4.0), row("MM2", 4.0), row("MM1", 1.0)]
    assert top_pair(rows, "fall", "delay") == ("MM2", "MM10")
    assert [r.transistor for r in order(rows, "rise", "delay")] == ["MM1", "MM2", "MM10"]


def test_needs_two_transistors():
    with pytest.raises(ValueError, match="two transistors"):
        top_pair([row("MM0", 1.0)], "fall", "delay")
    with pytest.raises(ValueError):
        top_pair([], "fall", "delay")


def test_delay_and_transition_rank_apart():
    """The output stage can set the slew while the first stage sets the delay."""
    def shifted(name, delay, transition):
        minus = {"delay_rise": 40.0, "transition_rise": 20.0}
        plus = {"delay_rise": 40.0 + delay, "transition_rise": 20.0 + transition}
        return Row(name, 0.01, minus, plus)

    rows = [shifted("MM0", 9.0, 0.5), shifted("MM1", 1.0, 6.0), shifted("MM2", 4.0, 0.2), shifted("MM3", 0.3, 3.0)]
    assert top_pair(rows, "rise", "delay") == ("MM0", "MM2")
    assert top_pair(rows, "rise", "transition") == ("MM1", "MM3")


# SHARE OF THE SAMPLED PAIR

RANK_SIGMA = 6.0


def ranking():
    # fall delay spreads of 6, -12, 3 and 2.4 ps, by hand: the pair MM1, MM0 carries
    # (144 + 36) / (144 + 36 + 9 + 5.76) and the others add (3 / 12)^2 + (2.4 / 12)^2 ps^2
    return [row("MM0", 6.0), row("MM1", -12.0), row("MM2", 3.0), row("MM3", 2.4)]


def test_share_by_hand():
    share, others = pair_share(ranking(), ("MM1", "MM0"), "fall", "delay", RANK_SIGMA)
    assert share == pytest.approx(180.0 / 194.76, rel=1e-12)
    assert others == pytest.approx(0.1025, rel=1e-12)
    assert all_device_sigma(1.3, others) == pytest.approx((1.69 + 0.1025) ** 0.5, rel=1e-12)


@pytest.mark.parametrize("rows", [ranking(), list(reversed(ranking()))])
def test_share_in_both_orders(rows):
    strong, strong_others = pair_share(rows, ("MM0", "MM1"), "fall", "delay", RANK_SIGMA)
    weak, weak_others = pair_share(rows, ("MM2", "MM3"), "fall", "delay", RANK_SIGMA)
    assert strong == pytest.approx(180.0 / 194.76, rel=1e-12)
    assert weak == pytest.approx(14.76 / 194.76, rel=1e-12)
    assert weak_others == pytest.approx(1.25, rel=1e-12)
    assert strong_others < weak_others


@pytest.mark.parametrize("pair", [("MM0", "MM0"), ("MM0", "MM9"), ("MM0",)])
def test_share_of_a_bad_pair(pair):
    with pytest.raises(ValueError, match="not two ranked transistors"):
        pair_share(ranking(), pair, "fall", "delay", RANK_SIGMA)


def test_share_of_a_flat_ranking():
    with pytest.raises(ValueError, match="share is undefined"):
        pair_share([row("MM0", 0.0), row("MM1", 0.0)], ("MM0", "MM1"), "fall", "delay", RANK_SIGMA)


# BUFx8: OUTPUT STAGE SETS THE SLEW

def test_bufx8_transition_pair_is_the_output_stage(settings):
    bench = Bench(settings, "BUFx8", "R", "tt")
    output_stage = {transistor.polarity: transistor.name for transistor in bench.cell.transistors
                    if transistor.drain == "Y" or transistor.source == "Y"}
    assert sorted(transistor.nfin for transistor in bench.cell.transistors
                  if transistor.name in output_stage.values()) == [24, 24]
    here = checkpoint.point(settings, bench.name)
    measured = nominal.measure(bench, [here], 2)
    sigma_of = sigmas(bench, settings.sigma0_volts("R"), settings.number("grid.lmin_nm"))
    ranked = rank(bench, [here], measured, sigma_of, settings.number("variation.rank_sigma"), 2)
    pairs = ranked[nominal.key(bench.arcs.states[0], *here)]["pairs"]
    print(f"BUFx8_R at {here[0]:g} ps, {here[1]:g} fF: "
          + ", ".join(f"{kind} {edge} {pair}" for (edge, kind), pair in sorted(pairs.items())))

    # the pull-up drives the rising output and ranks first for its slew, the pull-down the falling one
    assert pairs[("rise", "transition")][0] == output_stage["p"]
    assert pairs[("fall", "transition")][0] == output_stage["n"]
