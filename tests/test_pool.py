import json
import os
import stat

import pytest

from quietline import pool
from quietline.pool import Deck, Pool, SimulationError, check_run, compare_rerun

TEMPLATE = """* pool test
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 $cap
.options reltol=$reltol
.control
tran 1p 5n 0 ${max_step_0}
meas tran d trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
meas tran s find v(b) at=4.9n
quit
.endc
.end
"""


def rc_deck(cap="0.1p", rerun=False):
    return Deck(name="rc", template=TEMPLATE, values={"cap": cap, "max_step_0": "5e-12"},
                measures={"d": "time"}, settle={"s": 1.0}, vdd=1.0, rerun=rerun)


def stub_ngspice(folder, body, version="ngspice-45"):
    """A stand-in for ngspice on the PATH: prints a version, or runs body for a deck."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "ngspice"
    script.write_text(
        "#!/bin/sh\n"
        f'if [ "$1" = "--version" ]; then echo "** {version} : Circuit level simulation program"; exit 0; fi\n'
        f"{body}\n"
    )
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script


@pytest.fixture
def stub_path(tmp_path, monkeypatch):
    def install(body, version="ngspice-45"):
        folder = tmp_path / f"bin{len(os.listdir(tmp_path))}"
        stub_ngspice(folder, body, version)
        monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
        pool._simulator_cache.clear()
        return folder

    yield install
    pool._simulator_cache.clear()


def test_settle_probe_just_inside_and_just_past_one_percent():
    deck = rc_deck()
    assert check_run(deck, "x.sp", 0, "d = 1e-10\ns = 0.9901\n")["s"] == 0.9901
    with pytest.raises(SimulationError, match="settle probe s"):
        check_run(deck, "x.sp", 0, "d = 1e-10\ns = 0.9899\n")


def test_settle_probe_on_a_low_rail():
    deck = Deck(name="low", template="", values={}, measures={}, settle={"s": 0.0}, vdd=1.8)
    check_run(deck, "x.sp", 0, "s = 0.0179\n")
    with pytest.raises(SimulationError):
        check_run(deck, "x.sp", 0, "s = 0.0181\n")
    with pytest.raises(SimulationError):
        check_run(deck, "x.sp", 0, "s = -0.0181\n")


def test_missing_measure_fails():
    with pytest.raises(SimulationError, match="measure d is missing"):
        check_run(rc_deck(), "x.sp", 0, "s = 1.0\n")


def test_failed_measure_line_fails():
    output = "d = 1e-10\n meas tran s find v(b) at=9n failed!\nError: measure  s  find(AT) : out of interval\n"
    with pytest.raises(SimulationError, match="reported a failure") as error:
        check_run(rc_deck(), "x.sp", 0, output)
    assert any("out of interval" in line for line in error.value.lines)


def test_garbled_value_fails():
    with pytest.raises(SimulationError):
        check_run(rc_deck(), "x.sp", 0, "d = 1.0e-1x0\ns = 1.0\n")


def test_value_that_is_not_finite_fails():
    with pytest.raises(SimulationError, match="not finite"):
        check_run(rc_deck(), "x.sp", 0, "d = nan\ns = 1.0\n")


def test_nonzero_exit_fails_with_the_deck_path():
    with pytest.raises(SimulationError, match="status 1") as error:
        check_run(rc_deck(), "build/runs/worker0/rc.sp", 1, "d = 1e-10\ns = 1.0\n")
    assert str(error.value.deck_path) == "build/runs/worker0/rc.sp"


def test_timestep_too_small_fails():
    with pytest.raises(SimulationError):
        check_run(rc_deck(), "x.sp", 0, "doAnalyses: TRAN:  Timestep too small; time = 1e-9\nd = 1e-10\ns = 1\n")


@pytest.mark.parametrize(
    "first, second, fails",
    [
        (100e-12, 100.49e-12, False),   # 0.5 % of 100 ps is 0.5 ps
        (100e-12, 100.51e-12, True),
        (100.51e-12, 100e-12, True),
        (10e-12, 10.19e-12, False),     # below 40 ps the 0.2 ps floor rules
        (10e-12, 10.21e-12, True),
        (10.21e-12, 10e-12, True),
    ],
)
def test_rerun_agreement_limits(first, second, fails):
    deck = rc_deck()
    misses = compare_rerun(deck, {"d": first}, {"d": second})
    assert bool(misses) == fails


def test_rerun_glitch_peak_within_one_millivolt():
    deck = Deck(name="g", template="", values={}, measures={"peak": "volt"})
    assert not compare_rerun(deck, {"peak": 0.2}, {"peak": 0.2009})
    assert compare_rerun(deck, {"peak": 0.2}, {"peak": 0.2011})
    assert compare_rerun(deck, {"peak": 0.2011}, {"peak": 0.2})


def test_rerun_text_has_tighter_reltol_and_half_step():
    deck = rc_deck()
    assert "reltol=1e-3" in deck.text()
    second = deck.text(second=True)
    assert "reltol=1e-4" in second
    assert "0 2.5e-12" in second


def test_unfilled_placeholder_fails():
    deck = Deck(name="bad", template="* t\nc1 a 0 $missing\n", values={}, measures={})
    with pytest.raises(SimulationError, match="placeholder"):
        deck.text()


def test_changed_inlined_netlist_misses_the_cache():
    assert pool.cache_key(rc_deck("0.1p")) != pool.cache_key(rc_deck("0.2p"))
    assert pool.cache_key(rc_deck("0.1p")) == pool.cache_key(rc_deck("0.1p"))


def test_project_include_is_refused():
    deck = Deck(name="inc", template="* t\n.include build/extracted/x.spice\n", values={}, measures={})
    with pytest.raises(SimulationError, match="inlined"):
        pool.cache_key(deck)


def test_another_ngspice_release_misses_the_cache(stub_path):
    real = pool.cache_key(rc_deck())
    stub_path("exit 1", version="ngspice-44")
    other = pool.cache_key(rc_deck())
    assert other != real


def test_same_version_text_from_another_binary_misses_the_cache(stub_path):
    stub_path("exit 1", version="ngspice-45")
    first = pool.cache_key(rc_deck())
    stub_path("exit 2", version="ngspice-45")
    assert pool.cache_key(rc_deck()) != first


def test_real_run_is_cached_and_hit(tmp_path):
    runs = Pool(build=tmp_path, workers=1, log=lambda text: None)
    first = runs.run([rc_deck()])[0]
    assert first["d"] == pytest.approx(1e3 * 0.1e-12, rel=0.05)
    assert runs.loads == 1
    again = runs.run([rc_deck()])[0]
    assert again == first
    assert runs.loads == 1
    entries = list((tmp_path / "cache").glob("*.json"))
    assert len(entries) == 1
    assert json.loads(entries[0].read_text())["values"] == first


def test_failed_run_is_not_cached(tmp_path, stub_path):
    stub_path("echo 'd = 1e-10'; echo 'Error: measure  s  find(AT) : out of interval'; exit 0")
    runs = Pool(build=tmp_path, workers=1, log=lambda text: None)
    with pytest.raises(SimulationError) as error:
        runs.run([rc_deck()])
    assert error.value.deck_path.name == "rc.sp"
    assert not list((tmp_path / "cache").glob("*.json"))


def test_rerun_disagreement_raises(tmp_path, stub_path):
    body = 'if grep -q "reltol=1e-4" "$2"; then echo "d = 1.03e-10"; else echo "d = 1.0e-10"; fi; echo "s = 1.0"'
    stub_path(body)
    runs = Pool(build=tmp_path, workers=1, log=lambda text: None)
    with pytest.raises(SimulationError, match="re-run"):
        runs.run([rc_deck(rerun=True)])


def test_rerun_agreement_passes(tmp_path, stub_path):
    body = 'if grep -q "reltol=1e-4" "$2"; then echo "d = 1.001e-10"; else echo "d = 1.0e-10"; fi; echo "s = 1.0"'
    stub_path(body)
    runs = Pool(build=tmp_path, workers=1, log=lambda text: None)
    assert runs.run([rc_deck(rerun=True)])[0]["d"] == 1.0e-10
    assert runs.loads == 2


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    pool._simulator_cache.clear()
    with pytest.raises(SimulationError, match="not on the PATH"):
        pool.simulator()
