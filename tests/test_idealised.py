import pytest

from quietline import analytic, idealised, modes
from quietline.bus import Point
from quietline.idealised import IdealisedError


def moment_row(label, share):
    return (label, 1.0 * (1 + share), 2.0, 1.0, 2.0)


@pytest.mark.parametrize("share, fails", [(0.0099, False), (0.0101, True), (-0.0101, True)])
def test_moment_bound_of_one_percent(share, fails):
    misses, _ = idealised.moment_misses([moment_row("a", share)])
    assert bool(misses) == fails


def test_moment_bound_on_m1():
    misses, _ = idealised.moment_misses([("a", 1.0, 2.0 * 1.0101, 1.0, 2.0)])
    assert misses and "m1" in misses[0]


def test_worst_moment_in_both_orders():
    rows = [moment_row("small", 0.002), moment_row("large", 0.008)]
    for order in (rows, rows[::-1]):
        _, worst = idealised.moment_misses(order)
        assert worst[1] == "large m0"
        assert worst[0] == pytest.approx(0.8)


@pytest.mark.parametrize("value, fails", [(0.4079, False), (0.4081, True), (0.3921, False), (0.3919, True)])
def test_peak_bound_of_two_percent(value, fails):
    misses, _ = idealised.peak_misses([("three", value, 0.40)])
    assert bool(misses) == fails


@pytest.mark.parametrize("value, fails", [(0.1049, False), (0.1051, True)])
def test_peak_floor_of_half_a_percent_of_e(value, fails):
    # at 0.1 E, 2 % is 0.002 E, so the 0.005 E floor rules
    misses, _ = idealised.peak_misses([("small", value, 0.10)])
    assert bool(misses) == fails


def test_worst_peak_in_both_orders():
    rows = [("a", 0.401, 0.40), ("b", 0.406, 0.40)]
    for order in (rows, rows[::-1]):
        _, worst = idealised.peak_misses(order)
        assert worst[1] == "b"


@pytest.mark.parametrize("values", [{}, {"m0_0": float("nan")}, {"m0_0": "1e-9x"}])
def test_missing_or_garbled_measure_fails(values):
    with pytest.raises(IdealisedError):
        idealised.measured(values, "m0_0")


def test_check_takes_e2_from_its_own_table():
    # a check that asked quietline.modes for E2 could not see a swapped mode
    point = Point("three", False, modes.OUT_PHASE, 1.0)
    assert idealised.core_moments(point) == analytic.same_direction_moments(2, 1.0, 0.0, 0.0, 1.0, -1.0)
    assert point.case().e2 == modes.steps(modes.OUT_PHASE)[1]
    assert idealised.MODE_E2 == {modes.IN_PHASE: 1.0, modes.QUIET: 0.0, modes.OUT_PHASE: -1.0}


def test_every_topology_and_mode_is_checked():
    points = idealised.moment_points()
    assert {(p.topology, p.drive, p.opposite) for p in points} == {
        (t, m, o) for t in idealised.TOPOLOGIES for m in idealised.MODE_E2 for o in (False, True)}
    assert {p.topology for p in idealised.peak_points() if p.opposite} == set(idealised.TOPOLOGIES)
