import pytest

from quietline import ladder, modes
from quietline.bus import Bus, ideal_deck
from quietline.bus import Point
from quietline.pool import Pool


def worst(delay=0.0, slew=0.0, glitch=0.0):
    return {"delay": (delay, None), "slew": (slew, None), "glitch": (glitch, None)}


@pytest.mark.parametrize("delay, chosen", [(3.99, 3), (4.01, 5)])
def test_selection_just_under_and_just_past_four_percent(delay, chosen):
    errors = {1: worst(delay=20), 2: worst(delay=9), 3: worst(delay=delay), 5: worst(delay=1), 10: worst()}
    assert ladder.select(errors) == chosen


@pytest.mark.parametrize("slew, chosen", [(3.99, 2), (4.01, 3)])
def test_selection_on_slew(slew, chosen):
    errors = {1: worst(slew=8), 2: worst(slew=slew), 3: worst(slew=1)}
    assert ladder.select(errors) == chosen


@pytest.mark.parametrize("glitch, chosen", [(4.99, 2), (5.01, 3)])
def test_selection_on_glitch(glitch, chosen):
    errors = {1: worst(glitch=30), 2: worst(glitch=glitch), 3: worst(glitch=0.1)}
    assert ladder.select(errors) == chosen


def test_selection_takes_the_smallest_passing_size_in_either_order():
    errors = {2: worst(delay=5), 5: worst(delay=1), 3: worst(delay=2)}
    assert ladder.select(errors) == 3
    assert ladder.select(dict(reversed(list(errors.items())))) == 3


def test_no_passing_size_fails():
    with pytest.raises(ladder.LadderError, match="no candidate"):
        ladder.select({1: worst(delay=9), 2: worst(glitch=6)})


def synthetic(points, delays, reference_delay):
    results = {}
    for point in points:
        for steps in ladder.CANDIDATES + (ladder.REFERENCE,):
            delay = reference_delay if steps == ladder.REFERENCE else delays[steps]
            results[(point, steps)] = {"delay": delay, "slew": 1.0}
    return results


def test_worst_is_taken_in_both_orders():
    first = Point("two", False, modes.QUIET, 1.0)
    second = Point("three", False, modes.QUIET, 1.0)
    delays = {steps: 1.0 for steps in ladder.CANDIDATES}
    results = synthetic([first, second], delays, 1.0)
    results[(first, 3)] = {"delay": 1.03, "slew": 1.0}
    results[(second, 3)] = {"delay": 1.05, "slew": 1.0}
    for order in ([first, second], [second, first]):
        errors = ladder.candidate_errors(results, order)
        assert errors[3]["delay"][0] == pytest.approx(5.0)
        assert errors[3]["delay"][1] == second


def test_entry_with_zero_exact_delay_does_not_count():
    point = Point("two", False, modes.IN_PHASE, 1.0)
    delays = {steps: 0.05 for steps in ladder.CANDIDATES}
    results = synthetic([point], delays, 0.001)
    errors = ladder.candidate_errors(results, [point])
    assert errors[3]["delay"][0] == 0.0
    assert not ladder.delay_computable(point, results)


def test_entry_with_a_large_initial_jump_does_not_count():
    # opposite drive, in-phase, three lines at eta 4: the exact jump is 0.63 of the step
    point = Point("three", True, modes.IN_PHASE, 4.0)
    assert ladder.exact_jump(point) == pytest.approx(0.6346, abs=1e-3)
    results = synthetic([point], {steps: 0.3 for steps in ladder.CANDIDATES}, 0.2)
    assert not ladder.delay_computable(point, results)
    assert ladder.candidate_errors(results, [point])[1]["delay"][0] == 0.0


def test_paper_tables_are_complete():
    assert sorted(ladder.PAPER_TABLES) == [1, 2, 3, 4, 5, 6]
    for direction, mode, values in ladder.PAPER_TABLES.values():
        assert direction in ("same", "opposite") and mode in modes.MODES
        for n in (1, 2):
            assert sorted(values[n]) == sorted(ladder.PAPER_ETAS)


def test_ring_at_eta_15_quiet_fails_the_rule_at_three_steps(tmp_path):
    pool = Pool(build=tmp_path, workers=2, log=lambda text: None)
    point = Point("ring", False, modes.QUIET, 15.3)
    decks = [ideal_deck(Bus("ring", steps), [point.case()], f"dr1.N{steps}") for steps in (3, 40)]
    three, forty = pool.run(decks)
    error = abs(ladder.percent(three["t50_0"], forty["t50_0"]))
    assert error > ladder.DELAY_PERCENT
    results = {(point, 3): ladder.figures(three, 0, point.case()),
               (point, ladder.REFERENCE): ladder.figures(forty, 0, point.case())}
    for steps in ladder.CANDIDATES:
        results.setdefault((point, steps), results[(point, ladder.REFERENCE)])
    assert not ladder.passes(ladder.candidate_errors(results, [point])[3])


def test_production_n_file(tmp_path):
    with pytest.raises(ladder.LadderError, match="missing"):
        ladder.production_n(tmp_path)
    (tmp_path / "ladder").mkdir()
    (tmp_path / "ladder" / "production_n").write_text("seven\n")
    with pytest.raises(ladder.LadderError, match="not one of"):
        ladder.production_n(tmp_path)
    (tmp_path / "ladder" / "production_n").write_text("5\n")
    assert ladder.production_n(tmp_path) == 5
