import hashlib
import importlib.util
import json
import re
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("capacitance_study", ROOT / "tools" / "capacitance_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

DECK = CASES / "capacitance_receiver.sp"
IGNORED = ("version", "coremod", "capmod", "nseg")
CORNER = study.Corner(name="tt", model="", vdd=0.7, temperature=25.0, thresholds=None, delay=0.5, lower=0.1,
                      upper=0.9)


# LUMPED SWEEP INVERSION

def delay(load):
    return 2.0 + 8.0 * load - 0.45 * load ** 2


def transition(load):
    return 3.0 + 5.0 * load + 0.3 * load ** 2


@pytest.fixture
def curve():
    loads = np.array(study.SWEEP_FF)[::-1]
    return study.Curve(loads, delay(loads), transition(loads))


@pytest.mark.parametrize("load", [0.33, 3.33, 7.93])
def test_inversion_between_samples(curve, load):
    assert curve.invert(curve.delay, delay(load)) == pytest.approx(load, abs=3e-4)
    assert curve.invert(curve.transition, transition(load)) == pytest.approx(load, abs=3e-4)


@pytest.mark.parametrize("target", [delay(0.2) - 1e-6, delay(8.0) + 1e-6])
def test_inversion_refuses_a_target_outside_the_sweep(curve, target):
    with pytest.raises(study.StudyError, match="outside the lumped sweep"):
        curve.invert(curve.delay, target)


# CHARGE CONVENTIONS

def test_conventions_from_a_known_charge():
    """A linear 0.40 fF gate, 0.084 fC of Miller charge between 60 and 80 % of the ramp and 0.070 fC after it."""
    gate, miller, tail = 0.40e-15, 0.084e-15, 0.070e-15
    full, hold = 50.0, 400.0
    start = study.START_PS
    end = start + full + hold
    times = [0.0, start, start + 0.6 * full, start + 0.8 * full, start + full, start + full + 50.0, end]
    ramp = np.interp(times, [start, start + full], [0.0, 1.0])
    charge = (gate * CORNER.vdd * ramp + miller * np.interp(times, [start + 0.6 * full, start + 0.8 * full], [0, 1])
              + tail * np.interp(times, [start + full, start + full + 50.0], [0, 1]))
    expected = {"1": 0.40 + 0.154 / 0.7, "2": 0.40 + 0.084 / 0.56, "3": 0.40}
    for edge, sign in (("rise", -1.0), ("fall", 1.0)):
        values = {name: sign * (np.interp(stop, times, charge) - np.interp(begin, times, charge))
                  for name, (begin, stop) in study.windows(CORNER, full, end).items()}
        for convention, value in expected.items():
            assert study.capacitance(values, edge, CORNER, convention) == pytest.approx(value, rel=1e-9), \
                f"convention {convention}, {edge} input"


# NGSPICE LOGS

def expected():
    return study.measures_of(DECK.read_text())


def test_clean_log():
    values = study.read_log((CASES / "capacitance_clean.txt").read_text(), expected(), DECK, IGNORED)
    assert values["delay"] == pytest.approx(2.087051e-11)
    assert set(values) == set(expected())


def broken_logs():
    clean = (CASES / "capacitance_clean.txt").read_text()
    return {
        "failed": (CASES / "capacitance_failed_measure.txt").read_text(),
        "garbled": (CASES / "capacitance_garbled_measure.txt").read_text(),
        "missing": re.sub(r"^delay\s+=.*\n", "", clean, flags=re.MULTILINE),
        "cut": clean[:clean.index("Measurements for Transient Analysis")],
        "error": clean.replace("No. of Data Rows", "doAnalyses: TRAN:  Timestep too small; time = 1.2e-11\n"
                                                   "No. of Data Rows"),
    }


@pytest.mark.parametrize("kind, named", [("failed", "delay"), ("garbled", "delay"), ("missing", "delay"),
                                         ("cut", "delay"), ("error", "log line 146: doAnalyses")])
def test_broken_log_names_the_deck(kind, named):
    with pytest.raises(study.StudyError, match=rf"tests/cases/capacitance_receiver\.sp: .*{named}"):
        study.read_log(broken_logs()[kind], expected(), DECK, IGNORED)


def fake_study(tmp_path):
    text = ".measure tran delay trig v(in) val=0.35 rise=1 targ v(out) val=0.35 fall=1\n" \
           ".measure tran final_out find v(out) at=400p\n"
    return SimpleNamespace(cache=tmp_path, corners={"tt": CORNER}, spiceinit="", ignored=IGNORED,
                           deck=lambda job, hold: text.replace("400p", f"{hold:g}p"))


def cache_entry(fake, job, hold, values):
    text = fake.deck(job, hold)
    digest = hashlib.sha256((text + fake.spiceinit).encode()).hexdigest()
    folder = fake.cache / job.corner / job.stage / job.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"result-{digest[:16]}.json").write_text(json.dumps(dict(values=values, problems=[])))


def test_cached_deck_without_a_measure_fails(tmp_path):
    fake = fake_study(tmp_path)
    job = study.Job("table", "case", "tt", "alone", ())
    cache_entry(fake, job, study.FIRST_HOLD_PS, {"final_out": 0.0})
    with pytest.raises(study.StudyError, match=r"tt/table/case/result-\w+\.json: cache entry of a failed deck"):
        study.simulate(fake, job)


def test_unsettled_output_names_the_deck(tmp_path):
    fake = fake_study(tmp_path)
    job = study.Job("table", "case", "tt", "alone", ())
    hold = study.FIRST_HOLD_PS
    for attempt in range(study.HOLD_DOUBLINGS + 1):
        cache_entry(fake, job, hold, {"delay": 2e-11, "final_out": 0.01})
        hold *= 2
    with pytest.raises(study.StudyError, match=r"tt/table/case/deck\.sp: an output is not within"):
        study.simulate(fake, job)


# DECK TEXT

PWL = re.compile(r"^vin in 0 pwl\((.*)\)$", re.MULTILINE)


@pytest.fixture(scope="module")
def rendered(settings, tmp_path_factory):
    bench = study.Study(settings, tmp_path_factory.mktemp("capacitance"))
    receiver = ("XOR2xp5", "B", {"A": 1})
    return {
        "rise": bench.path("tt", "NAND3xp33", receiver, "rise", 40.0, 2, 1.44, study.FIRST_HOLD_PS),
        "fall": bench.alone("tt", receiver, "fall", 40.0, 1.44, study.FIRST_HOLD_PS),
    }


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_deck_holds_one_edge_from_the_operating_point(rendered, edge):
    text = rendered[edge]
    sources = [line for line in text.splitlines() if line.lower().startswith("v")]
    assert [line for line in sources if re.search(r"pwl|pulse|sin\(|exp\(", line, re.IGNORECASE)] == \
        [PWL.search(text).group(0)]
    words = PWL.search(text).group(1).split()
    times = [float(word.rstrip("p")) for word in words[0::2]]
    levels = words[1::2]
    low, high = ("0", "{vdd}") if edge == "rise" else ("{vdd}", "0")
    assert times == [0.0, study.START_PS, study.START_PS + 40.0 / 0.8]
    assert levels == [low, low, high]
    assert re.search(r"^\.tran 0\.25p \S+p 0 0\.25p$", text, re.MULTILINE)
    assert not re.search(r"\buic\b|^\.ic\b|^\.nodeset\b", text, re.IGNORECASE | re.MULTILINE)
    assert f"trig v(in) val={{vdd*0.5}} {edge}=1" in text
