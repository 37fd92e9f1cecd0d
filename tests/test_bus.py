import pytest

from quietline import analytic, bus, modes
from quietline.bus import Bus, BusError, Case
from quietline.pool import Pool

PARAMS = {"rline": 1000.0, "cline": 1e-12, "ccline": 0.4e-12}


@pytest.mark.parametrize("topology", ["two", "three", "ring"])
@pytest.mark.parametrize("steps", [1, 3, 40])
def test_ladder_totals_equal_the_inputs(topology, steps):
    line_bus = Bus(topology, steps)
    totals = bus.totals(bus.ladder(line_bus), PARAMS)
    for line in line_bus.lines:
        assert totals[("r", line)] == pytest.approx(1000.0)
        assert totals[("cg", line)] == pytest.approx(1e-12)
    pairs = [key for key in totals if key[0] == "cc"]
    assert sorted(pairs) == sorted(("cc", a, b) for a, b in line_bus.pairs)
    for key in pairs:
        assert totals[key] == pytest.approx(0.4e-12)
    # every line of the ring has two neighbours, so it carries 2 Cc, the paper's infinite bus
    coupled = {line: sum(totals[key] for key in pairs if line in key[1:]) for line in line_bus.lines}
    expected = {"two": 0.4e-12, "three": 0.8e-12, "ring": 0.8e-12}[topology]
    assert coupled[line_bus.observed] == pytest.approx(expected)


def test_t_ladder_has_half_sections_at_the_ends():
    text = bus.ladder(Bus("two", 4))
    assert "r1_0 l1_0 l1_1 {rline/(2*4)}" in text
    assert "r1_2 l1_2 l1_3 {rline/(4)}" in text
    assert "r1_4 l1_4 l1_e {rline/(2*4)}" in text


def test_opposite_end_drives_the_victim_from_its_far_end():
    line_bus = Bus("three", 5, opposite=True)
    assert line_bus.near(2) == "l2_e" and line_bus.far(2) == "l2_0"
    assert line_bus.near(1) == "l1_0" and line_bus.far(1) == "l1_e"
    assert Bus("ring", 2).victims == [1, 3] and Bus("ring", 2).aggressors == [2, 4]


def test_unknown_topology_and_empty_ladder_fail():
    with pytest.raises(BusError, match="unknown topology"):
        Bus("five", 3)
    with pytest.raises(BusError):
        Bus("two", 0)


def test_modes_are_defined_relative_to_the_victim():
    assert modes.aggressor_edge(modes.IN_PHASE, modes.FALL) == modes.FALL
    assert modes.aggressor_edge(modes.OUT_PHASE, modes.FALL) == modes.RISE
    assert modes.aggressor_edge(modes.QUIET, modes.RISE) is None
    assert modes.steps(modes.OUT_PHASE) == (1, -1)
    with pytest.raises(modes.ModeError):
        modes.aggressor_edge("sideways", modes.RISE)
    with pytest.raises(modes.ModeError):
        modes.opposite("up")


@pytest.fixture(scope="module")
def opposite_peaks(tmp_path_factory):
    pool = Pool(build=tmp_path_factory.mktemp("build"), workers=2, log=lambda text: None)
    decks = [bus.ideal_deck(Bus(topology, 40, opposite=True), [Case(eta=1, e1=0, e2=1)], f"peak.{topology}")
             for topology in ("two", "three", "ring")]
    return dict(zip(("two", "three", "ring"), pool.run(decks)))


@pytest.mark.parametrize("topology, n, infinite", [("two", 1, False), ("three", 2, False), ("ring", 1, True)])
def test_opposite_end_ladder_gives_the_exact_peak(opposite_peaks, topology, n, infinite):
    exact = analytic.opposite_peak(n, 1, infinite)
    measured = opposite_peaks[topology]["vmax_0"]
    assert measured == pytest.approx(exact, rel=0.02)
    # the same ring without the 2c substitution would give the two-line value, far outside 2 %
    if infinite:
        assert abs(measured - analytic.opposite_peak(1, 1)) > 0.1
