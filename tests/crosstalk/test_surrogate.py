import json
import math

import numpy as np
import pytest

from quietline.crosstalk import production, surrogate, tables
from quietline.library import reduction
from quietline.library.drivers import Conditions
from quietline.lines import analytic, modes, wires
from quietline.simulation.pool import SimulationError


def test_bounds_of_an_array_agree_with_bound():
    values = np.array([-100e-12, 39e-12, 41e-12, 0.0])
    for name in ("arrival.in_phase.rise.far", "glitch.high"):
        assert np.allclose(surrogate.bounds(name, values), [surrogate.bound(name, value) for value in values])


def test_bound_is_five_percent_or_two_picoseconds_and_twenty_millivolts():
    assert surrogate.bound("arrival.in_phase.rise.far", 100e-12) == pytest.approx(5e-12)
    assert surrogate.bound("arrival.in_phase.rise.far", 39e-12) == pytest.approx(2e-12)
    assert surrogate.bound("slew.quiet_end.fall", -100e-12) == pytest.approx(5e-12)
    assert surrogate.bound("glitch.low", 0.9) == pytest.approx(0.02)


@pytest.mark.parametrize("values, expected", [((0.1, 0.7, 0.3), 1), ((0.7, 0.1, 0.3), 0), ((0.3, 0.1, 0.7), 2)])
def test_pick_takes_the_largest_ratio_in_any_order(values, expected):
    assert surrogate.pick(values) == expected


def test_pick_leaves_out_points_taken():
    assert surrogate.pick((0.1, 0.7, 0.3), taken=[1]) == 2
    with pytest.raises(surrogate.SurrogateError, match="every candidate"):
        surrogate.pick((0.1, 0.7), taken=[0, 1])
    with pytest.raises(surrogate.SurrogateError, match="not finite"):
        surrogate.pick((0.1, math.nan))


@pytest.mark.parametrize("ratio, simulations, stops", [
    (0.2499, 12, True), (0.2501, 12, False), (0.25, 12, False),
    (0.9, 59, False), (0.9, 60, True),
])
def test_stop_rule(ratio, simulations, stops):
    assert surrogate.stop(ratio, simulations) is stops


def test_stop_rule_refuses_a_count_past_the_limit():
    with pytest.raises(surrogate.SurrogateError, match="past the limit"):
        surrogate.stop(0.1, 61)


def test_share_out_never_passes_the_limit():
    assert surrogate.share_out(["two", "three", "ring"], 48) == {"two": 8, "three": 8, "ring": 8}
    assert surrogate.share_out(["two", "three", "ring"], 20) == {"two": 7, "three": 7, "ring": 6}
    assert surrogate.share_out(["three"], 24) == {"three": 8}
    assert surrogate.share_out(["two", "ring"], 1) == {"two": 1}
    assert surrogate.share_out(["two"], 0) == {}


def test_the_same_seed_gives_the_same_points_twice():
    first = surrogate.unit_points(4)
    assert np.array_equal(first, surrogate.unit_points(4))
    assert not np.array_equal(first, surrogate.unit_points(4, seed=surrogate.SEED + 1))
    assert np.all((first >= 0) & (first < 1))


def test_box_maps_both_ends_exactly():
    box = surrogate.Box((0.5, 8.0), (20.0, 2000.0))
    assert box.from_unit((0.0, 1.0)) == (0.5, 2000.0)
    assert box.from_unit((0.5, 0.5)) == pytest.approx((2.0, 200.0))
    assert box.to_unit(2.0, 200.0) == pytest.approx([0.5, 0.5])


def smooth_correction():
    unit = np.array([(0.1, 0.1), (0.9, 0.2), (0.2, 0.8), (0.8, 0.9)])
    residuals = {"arrival.in_phase.rise.far": 1e-12 * (1 + unit[:, 0] + 2 * unit[:, 1]),
                 "glitch.low": 0.01 * (1 + unit[:, 0])}
    return surrogate.Correction(residuals).fit(unit, residuals), unit


def test_believed_points_lower_the_deviation_and_keep_the_mean():
    correction, _ = smooth_correction()
    point = np.array([[0.5, 0.5]])
    before = correction.predict(point)
    after = correction.believed(point).predict(point)
    for name in correction.names:
        assert after[name][0] == pytest.approx(before[name][0], rel=1e-6, abs=1e-18)
        assert after[name][1][0] < 0.5 * before[name][1][0]


def test_choose_spreads_its_points():
    correction, unit = smooth_correction()
    candidates = surrogate.Box((0.5, 8.0), (20.0, 2000.0)).candidates(9)
    prior = {"arrival.in_phase.rise.far": np.full(len(candidates), 100e-12),
             "glitch.low": np.full(len(candidates), 0.1)}
    chosen = surrogate.choose(correction, prior, candidates, 4)
    assert len(set(chosen)) == 4
    # each next choice is the largest ratio once the earlier ones are believed
    first = surrogate.pick(surrogate.ratios(correction, prior, candidates))
    assert chosen[0] == first


def stepped_correction(order=(0, 1, 2, 3, 4)):
    """Samples at the unit square's corners and centre whose correction is 6 bounds at (1, 1) and
    none elsewhere, with a flat prior of 100 ps whose bound is 5 ps."""
    unit = np.array([(0.0, 0.0), (1.0, 0.0), (0.0, 1.0), (1.0, 1.0), (0.5, 0.5)])[list(order)]
    step = np.where(np.all(unit == 1.0, axis=1), 6.0, 0.0)
    residuals = {"arrival.out_phase.fall.far": step, "glitch.low": 0.0 * step}
    return surrogate.Correction(residuals).fit(unit, residuals), unit


def flat_prior(count):
    return {"arrival.out_phase.fall.far": np.full(count, 100e-12), "glitch.low": np.full(count, 0.1)}


@pytest.mark.parametrize("order", [(0, 1, 2, 3, 4), (4, 3, 2, 1, 0)])
def test_change_ratio_by_hand_in_either_order_of_the_samples(order):
    correction, _ = stepped_correction(order)
    points = np.array([(1.0, 1.0), (0.9, 0.95), (0.1, 0.05)])
    found = surrogate.change_ratios(correction, flat_prior(3), points)["arrival.out_phase.fall.far"]
    mean = correction.predict(points)["arrival.out_phase.fall.far"][0]
    # a sample's own place changes only by the fit's noise, and the two others are measured from the step's corner
    # and from the origin, over 5 % of the predicted value
    values = 100e-12 + mean * 5e-12
    assert found[0] == pytest.approx(abs(mean[0] - 6.0) * 5e-12 / (0.05 * values[0]), rel=1e-6) and found[0] < 0.05
    assert found[1] == pytest.approx(abs(mean[1] - 6.0) * 5e-12 / (0.05 * values[1]), rel=1e-6)
    assert found[2] == pytest.approx(abs(mean[2]) * 5e-12 / (0.05 * values[2]), rel=1e-6)
    assert found[1] > 0.5


def test_steep_ratio_adds_deviation_and_change_and_takes_the_larger_output():
    correction, _ = stepped_correction()
    points = np.array([(0.75, 0.75), (0.25, 0.25)])
    prior = flat_prior(2)
    deviations = surrogate.output_ratios(correction, prior, points)
    changes = surrogate.change_ratios(correction, prior, points)
    each = {name: np.hypot(deviations[name], changes[name]) for name in deviations}
    assert np.allclose(surrogate.steep_ratios(correction, prior, points), np.maximum(*each.values()))
    assert each["arrival.out_phase.fall.far"][0] > each["glitch.low"][0]
    # an output that jumps takes no part
    assert np.allclose(surrogate.steep_ratios(correction, prior, points, ["arrival.out_phase.fall.far"]),
                       each["glitch.low"])
    with pytest.raises(surrogate.SurrogateError, match="every output jumps"):
        surrogate.steep_ratios(correction, prior, points, list(each))


def test_the_outputs_of_a_window_that_crossed_twice_at_one_sample_jump():
    names = [surrogate.window_name(mode, edge) for mode in production.TABLE_MODES for edge in production.EDGES]
    flags = [{name: True for name in names}, {name: name != "out_phase_rise" for name in names}]
    assert surrogate.jumping_outputs(flags[:1]) == []
    expected = ["arrival.out_phase.rise.near", "arrival.out_phase.rise.far", "arrival.out_phase.rise.receiver",
                "slew.out_phase.rise"]
    assert surrogate.jumping_outputs(flags) == surrogate.jumping_outputs(flags[::-1]) == expected
    assert set(expected) <= set(production.OUTPUTS)


def test_a_sample_is_never_chosen_again():
    correction, unit = stepped_correction()
    candidates = surrogate.Box((0.5, 8.0), (20.0, 2000.0)).candidates(5)
    prior = flat_prior(len(candidates))
    known = surrogate.sampled(correction, candidates)
    assert sorted(tuple(candidates[index]) for index in known) == sorted(map(tuple, unit))
    chosen = surrogate.choose(correction, prior, candidates, len(candidates) - len(unit))
    assert not set(chosen) & set(known) and len(set(chosen)) == len(chosen)
    with pytest.raises(surrogate.SurrogateError, match="every candidate is taken"):
        surrogate.choose(correction, prior, candidates, len(candidates) - len(unit) + 1)


def test_a_steep_choice_goes_next_to_the_step_where_the_deviation_does_not():
    correction, _ = stepped_correction()
    candidates = surrogate.Box((0.5, 8.0), (20.0, 2000.0)).candidates(17)
    prior = flat_prior(len(candidates))
    steep = candidates[surrogate.pick(surrogate.steep_ratios(correction, prior, candidates))]
    plain = candidates[surrogate.pick(surrogate.ratios(correction, prior, candidates))]
    assert np.hypot(*(steep - 1.0)) < 0.5 < np.hypot(*(plain - 1.0))
    # with the stepped output jumping, the steep choice follows the flat output alone
    flat = surrogate.choose(correction, prior, candidates, 2, jumping=["arrival.out_phase.fall.far"])
    believed = correction.believed(candidates[flat[:1]])
    deviation = surrogate.output_ratios(believed, prior, candidates)["glitch.low"]
    change = surrogate.change_ratios(believed, prior, candidates)["glitch.low"]
    known = surrogate.sampled(correction, candidates)
    assert flat[1] == surrogate.pick(np.hypot(deviation, change), known + flat[:1])


def test_choose_alternates_deviation_and_steep_choices():
    correction, _ = stepped_correction()
    candidates = surrogate.Box((0.5, 8.0), (20.0, 2000.0)).candidates(17)
    prior = flat_prior(len(candidates))
    chosen = surrogate.choose(correction, prior, candidates, 3)
    assert chosen[0] == surrogate.pick(surrogate.ratios(correction, prior, candidates))
    known = surrogate.sampled(correction, candidates)
    believed = correction.believed(candidates[chosen[:1]])
    assert chosen[1] == surrogate.pick(surrogate.steep_ratios(believed, prior, candidates), known + chosen[:1])
    believed = correction.believed(candidates[chosen[:2]])
    assert chosen[2] == surrogate.pick(surrogate.ratios(believed, prior, candidates), known + chosen[:2])


def test_a_kernel_without_a_matern_part_fails():
    model = type("Model", (), {"kernel_": surrogate.WhiteKernel(1e-6)})()
    with pytest.raises(surrogate.SurrogateError, match="holds no Matern part"):
        surrogate.length_scales(model)


class FailingPool:
    workers = 2

    def __init__(self):
        self.calls = 0

    def run(self, decks):
        self.calls += 1
        raise SimulationError(decks[0].name, "ngspice reported a failure", ["timestep too small"])


def stub_decks(monkeypatch, requests_seen=None):
    """build_decks without an alignment run, one named deck a request."""
    def build_decks(pool, requests, build="build"):
        if requests_seen is not None:
            requests_seen.append(list(requests))
        return [(type("Deck", (), {"name": f"{request.cell}.{request.topology}.{request.label}",
                                   "rerun": request.rerun})(), None) for request in requests]
    monkeypatch.setattr(production, "build_decks", build_decks)


def test_a_failed_deck_fails_the_round(monkeypatch):
    stub_decks(monkeypatch)
    box = surrogate.Box((0.5, 8.0), (20.0, 2000.0))
    state = surrogate.CellState("hd", "sky130_fd_sc_hd__buf_8", prior=None, arcs={},
                                topologies={"two": surrogate.TopologyState(box)})
    pool = FailingPool()
    with pytest.raises(SimulationError, match="timestep too small|ngspice reported a failure"):
        surrogate.run_round(pool, "build", [state], first=True, log=lambda text: None)
    # nothing kept or predicted
    topology = state.topologies["two"]
    assert topology.points == [] and topology.values == [] and topology.correction is None
    assert pool.calls == 1


def test_one_deck_a_topology_and_round_whatever_the_workers():
    points = [(0.1, 0.2), (0.3, 0.4), (0.5, 0.6), (0.7, 0.8)]
    assert surrogate.round_decks(points, first=True) == [points[:1], points[1:]]
    assert surrogate.round_decks(points, first=False) == [points]
    assert surrogate.round_decks(points[:1], first=True) == [points[:1]]


def simulated_outputs():
    """Outputs whose modes, edges and ends all differ by far more than their bounds."""
    found = {}
    mode_scale = {"in_phase": 1.0, "quiet_start": 2.0, "quiet_end": 2.6, "out_phase": 4.0}
    edge_scale = {"rise": 1.0, "fall": 1.5}
    end_scale = {"near": 100e-12, "far": 160e-12, "receiver": 200e-12}
    for name in production.OUTPUTS:
        quantity, *rest = name.split(".")
        if quantity == "glitch":
            found[name] = 0.3 if rest[0] == "low" else 0.5
        elif quantity == "arrival":
            found[name] = mode_scale[rest[0]] * edge_scale[rest[1]] * end_scale[rest[2]]
        else:
            found[name] = mode_scale[rest[0]] * edge_scale[rest[1]] * 80e-12
    return found


def test_second_simulation_passes_a_table_off_by_an_accuracy_miss():
    simulated = simulated_outputs()
    read = {name: 1.12 * value for name, value in simulated.items()}
    assert surrogate.second_misses(read, simulated) == []


@pytest.mark.parametrize("swap", [("arrival.in_phase.rise.near", "arrival.out_phase.rise.near"),
                                  ("arrival.out_phase.rise.near", "arrival.in_phase.rise.near"),
                                  ("slew.quiet_end.rise", "slew.quiet_end.fall"),
                                  ("slew.quiet_end.fall", "slew.quiet_end.rise"),
                                  ("glitch.low", "glitch.high")])
def test_second_simulation_catches_a_swapped_mode_or_edge(swap):
    simulated = simulated_outputs()
    read = dict(simulated)
    read[swap[0]] = simulated[swap[1]]
    misses = surrogate.second_misses(read, simulated)
    assert [miss[0] for miss in misses] == [swap[0]]


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_second_simulation_catches_a_factor_of_two(factor):
    simulated = simulated_outputs()
    read = dict(simulated)
    read["arrival.quiet_start.fall.far"] = factor * simulated["arrival.quiet_start.fall.far"]
    assert [miss[0] for miss in surrogate.second_misses(read, simulated)] == ["arrival.quiet_start.fall.far"]


def test_second_simulation_leaves_out_confusions_within_the_bound():
    simulated = simulated_outputs()
    simulated["arrival.quiet_end.rise.near"] = simulated["arrival.quiet_start.rise.near"] + 1e-12
    labels = [label for label, _ in surrogate.confusions("arrival.quiet_start.rise.near", simulated)]
    assert "arrival.quiet_end.rise.near" not in labels and "arrival.in_phase.rise.near" in labels


def test_second_simulation_without_an_output_fails():
    simulated = simulated_outputs()
    read = dict(simulated)
    del read["glitch.high"]
    with pytest.raises(surrogate.SurrogateError, match="glitch.high"):
        surrogate.second_misses(read, simulated)


class ListingPool:
    """Lists the decks of a round and stops it there."""

    workers = 2

    def __init__(self):
        self.decks = []

    def run(self, decks):
        self.decks += decks
        raise SimulationError(decks[0].name, "stopped after listing the round's decks")


def listed_round(monkeypatch, first, cells=("sky130_fd_sc_hd__buf_8",), workers=2):
    """The requests of one round of cells of two topologies each, four points a topology."""
    seen = []
    stub_decks(monkeypatch, seen)
    monkeypatch.setattr(surrogate, "round_points", lambda cells, first, workers: {
        (position, topology): [(0.1, 0.2), (0.3, 0.4), (0.5, 0.6), (0.7, 0.8)]
        for position, cell_state in enumerate(cells) for topology in cell_state.topologies})
    box = surrogate.Box((0.5, 8.0), (20.0, 2000.0))
    states = [surrogate.CellState("hd", cell, prior=None, arcs={},
                                  topologies={topology: surrogate.TopologyState(box) for topology in ("two", "three")})
              for cell in cells]
    pool = ListingPool()
    pool.workers = workers
    with pytest.raises(SimulationError, match="stopped after listing"):
        surrogate.run_round(pool, "build", states, first=first, log=lambda text: None)
    return seen, pool


def rerun_flags(monkeypatch, first):
    # a deck marked rerun is simulated a second time at half the step by the pool, which doubles its cost
    _, pool = listed_round(monkeypatch, first)
    return {deck.name.split(".", 1)[1]: deck.rerun for deck in pool.decks}


def test_only_the_first_point_of_each_topology_in_the_first_round_is_re_run(monkeypatch):
    assert rerun_flags(monkeypatch, first=True) == {"two.round1.part1": True, "two.round1.part2": False,
                                                    "three.round1.part1": True, "three.round1.part2": False}
    assert rerun_flags(monkeypatch, first=False) == {"two.round1.part1": False, "three.round1.part1": False}


def test_every_pair_and_kit_runs_its_round_in_one_pool_run(monkeypatch):
    cells = ("sky130_fd_sc_hdll__buf_8", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_2")
    seen, pool = listed_round(monkeypatch, first=False, cells=cells)
    # one alignment batch and one production batch, holding every cell and topology, three-line decks first
    assert len(seen) == 1 and len(pool.decks) == 6
    assert [(request.cell, request.topology) for request in seen[0]] == [
        (cell, topology) for topology in ("three", "two") for cell in cells]


def test_decks_of_a_round_do_not_depend_on_the_worker_count(monkeypatch):
    def requests(workers):
        seen, _ = listed_round(monkeypatch, first=True, cells=("sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_2"),
                               workers=workers)
        return [(request.cell, request.topology, request.points, request.label, request.rerun)
                for request in seen[0]]
    assert requests(1) == requests(3) == requests(8)


def test_report_states_the_stop_rule(tmp_path):
    text = surrogate.report({"cells": {}}, tmp_path, 12.0, "of the test")
    assert ("Sampling stops when that ratio is below 0.25 on the whole candidate grid or at 60 simulations a cell. "
            "The ratio is taken over all thirty-four outputs, and the output that sets it is named.") in text
    assert len(production.OUTPUTS) == 34
    assert ("| pair | kit | topology | simulations | rounds | final ratio | output at the worst ratio | inputs |"
            in text)


# hdll's header, with a derate of 0.75, ns and pF
HEADER = Conditions(vdd=1.8, temperature=25.0, derate=0.75, lower=0.2, upper=0.8, input_threshold=0.5,
                    output_threshold=0.5, time_unit=1e-9, cap_unit=1e-12)


def kept(edge):
    """A reduced driver whose R_d falls with load and differs between the edges."""
    values = {modes.RISE: (4.0, 2.0), modes.FALL: (2.0, 1.5)}[edge]
    ramps = [reduction.Ramp(0.03, 0.06, values[0]), reduction.Ramp(0.05, 0.02, values[1])]
    return reduction.Reduction("hdll", "cell", edge, "Y", "A", "negative_unate", [0.002, 0.3], ramps, 0.0, 0.01,
                               1e-9, 1e-12, 0.1)


class OneWire:
    def bus_wire(self, topology, eta):
        return wires.Wire(0.9, 40e-18)


def test_reduced_driver_is_read_at_each_lines_effective_capacitance():
    driver = surrogate.ReducedDriver(kept(modes.RISE), HEADER, 20e-12)
    short, long = driver.on_line(90.0, 10e-15, 5e-15), driver.on_line(1800.0, 200e-15, 5e-15)
    # by hand from the reduction, R_d in ohms and d0 to the ramp's own 50 % point
    ramp, effective = kept(modes.RISE).on_line(1800.0, 200e-15, 5e-15, HEADER)
    assert long.r_drv == pytest.approx(ramp.resistance * 1000.0)
    assert long.d0 == pytest.approx((ramp.start + 0.5 * ramp.length) * 1e-9)
    assert effective < 205e-15 and long.slew0 == 20e-12
    # a lighter line reads a larger R_d, and the same line the same driver
    assert short.r_drv > long.r_drv
    assert driver.on_line(1800.0, 200e-15, 5e-15) is long


def test_reduced_driver_refuses_a_line_past_max_capacitance():
    driver = surrogate.ReducedDriver(kept(modes.FALL), HEADER, 20e-12)
    assert driver.on_line(0.0, 0.295e-12, 5e-15 * (1 - 1e-6)).r_drv == pytest.approx(1500.0)
    with pytest.raises(surrogate.SurrogateError, match="outside the reduced driver's 0.002 to 0.3"):
        driver.on_line(0.0, 0.295e-12, 5e-15 * (1 + 1e-6))


def test_load_slope_driver_stays_the_same_on_every_line():
    driver = surrogate.Driver(1200.0, 50e-12, 20e-12, "load slope")
    assert driver.on_line(90.0, 10e-15, 5e-15) is driver


def test_prior_glitch_takes_r_d_at_the_lines_effective_capacitance():
    # three-line bus at eta 2 and 500 um: 450 Ohm, 20 fF to ground and 40 fF to each neighbour
    drivers = {edge: surrogate.ReducedDriver(kept(edge), HEADER, 20e-12) for edge in production.EDGES}
    prior = surrogate.CellPrior("hdll", "cell", drivers, 5e-15, {edge: (0.0, 0.0) for edge in production.EDGES},
                                1.8, 0.75, 1e-9, 1e-12, OneWire())
    found = prior.outputs("three", 2.0, 500.0)
    # by hand, the low victim's glitch from falling aggressors
    ramp, _ = kept(modes.FALL).on_line(450.0, 100e-15, 5e-15, HEADER)
    peak = analytic.same_direction_peak(2, 2.0, ramp.resistance * 1000.0 / 450.0, 5e-15 / 20e-15)
    assert found["glitch.low"] == pytest.approx(abs(peak.value) * 1.8)
    assert 1500.0 < ramp.resistance * 1000.0 < 2000.0


def one_line_prior():
    """A fixed 1200 Ohm driver with 30 ps intrinsic delay on both edges, and a 5 fF receiver."""
    driver = surrogate.Driver(1200.0, 30e-12, 20e-12, "load slope")
    return surrogate.CellPrior("hd", "cell", {edge: driver for edge in production.EDGES}, 5e-15,
                               {modes.RISE: (10e-12, 0.2), modes.FALL: (12e-12, 0.3)}, 1.8, 1.0, 1e-9, 1e-12,
                               OneWire())


@pytest.mark.parametrize("drive, near, far", [
    # two lines at eta 0.5 and 500 um: R 450 Ohm, C 20 fF, Cc 10 fF, C_in 5 fF. The near end's Elmore
    # delay is R_d times all the capacitance it drives, and the far end adds R (C/2 + Cc/2 + C_in),
    # with Cc counted 0, 1 and 2 times in-phase, quiet and out-phase.
    (modes.IN_PHASE, 1200 * 25e-15, 1200 * 25e-15 + 450 * 15e-15),
    (modes.QUIET, 1200 * 35e-15, 1200 * 35e-15 + 450 * 20e-15),
    (modes.OUT_PHASE, 1200 * 45e-15, 1200 * 45e-15 + 450 * 25e-15),
])
def test_both_ends_of_the_prior_against_elmore_delays_by_hand(drive, near, far):
    prior = one_line_prior()
    (near_m0, near_m1), (far_m0, far_m1) = prior.moments("two", 0.5, 500.0, modes.RISE, drive)
    assert near_m0 == pytest.approx(near, rel=1e-12)
    assert far_m0 == pytest.approx(far, rel=1e-12)
    assert far_m0 - near_m0 == pytest.approx(far - near, rel=1e-12)
    # arrivals are the driver's own delay plus the single-pole delay of each end's moments
    found = prior.outputs("two", 0.5, 500.0)
    mode = modes.QUIET_START if drive == modes.QUIET else drive
    assert found[f"arrival.{mode}.rise.near"] == pytest.approx(30e-12 + analytic.pade(near_m0, near_m1).t50)
    assert found[f"arrival.{mode}.rise.far"] == pytest.approx(30e-12 + analytic.pade(far_m0, far_m1).t50)
    assert 30e-12 < found[f"arrival.{mode}.rise.near"] < found[f"arrival.{mode}.rise.far"]


def test_receiver_arrival_is_the_far_end_plus_the_receiver_part():
    prior = one_line_prior()
    found = prior.outputs("two", 0.5, 500.0)
    _, far = prior.moments("two", 0.5, 500.0, modes.FALL, modes.OUT_PHASE)
    slew = math.hypot(analytic.pade(*far).slope, 20e-12)
    assert found["slew.out_phase.fall"] == pytest.approx(slew)
    assert found["arrival.out_phase.fall.receiver"] == pytest.approx(
        found["arrival.out_phase.fall.far"] + 12e-12 + 0.3 * slew * 1e9 * 1e-9, rel=1e-12)


def test_elmore_input_is_the_quiet_far_end_by_hand():
    assert one_line_prior().elmore("two", 0.5, 500.0) == pytest.approx(1200 * 35e-15 + 450 * 20e-15, rel=1e-12)


def test_leave_one_out_matches_fits_without_each_sample():
    correction, unit = smooth_correction()
    for name in correction.names:
        model = correction.models[name]
        points, targets = correction.data[name]
        found = surrogate.leave_one_out(model)
        for index in range(len(points)):
            keep = np.arange(len(points)) != index
            alone = surrogate.GaussianProcessRegressor(kernel=model.kernel_, optimizer=None)
            alone.fit(points[keep], targets[keep])
            assert found[index] == pytest.approx(targets[index] - alone.predict(points[index:index + 1])[0],
                                                 rel=1e-6, abs=1e-9)


@pytest.mark.parametrize("errors, chosen", [
    ({"length": 0.8, "elmore": 0.5}, "elmore"),
    ({"elmore": 0.5, "length": 0.8}, "elmore"),
    ({"length": 0.5, "elmore": 0.8}, "length"),
    ({"elmore": 0.8, "length": 0.5}, "length"),
    # a tie goes to log L in either order
    ({"length": 0.5, "elmore": 0.5}, "length"),
    ({"elmore": 0.5, "length": 0.5}, "length"),
])
def test_least_leave_one_out_error_chooses_the_inputs(errors, chosen):
    assert surrogate.least_error(errors) == chosen


@pytest.mark.parametrize("errors", [{}, {"length": 0.5, "time": 0.1}, {"length": math.nan, "elmore": 0.5},
                                    {"length": 0.5, "elmore": math.inf}])
def test_garbled_leave_one_out_errors_fail(errors):
    with pytest.raises(surrogate.SurrogateError):
        surrogate.least_error(errors)


def synthetic_state(shape):
    """A state whose residual, the same for every output, is shape(share of log L, share of log
    Elmore delay), where the Elmore share is v (1 + 3 u)/4 of the eta share u and length share v."""
    box = surrogate.Box((0.5, 8.0), (20.0, 2000.0))
    state = surrogate.TopologyState(box)
    state.candidates = box.candidates(9)
    state.candidate_elmores = np.exp(state.candidates[:, 1] * (1 + 3 * state.candidates[:, 0]) / 4)
    state.elmore_range = (1.0, math.e)
    state.candidate_priors = {name: np.zeros(len(state.candidates)) for name in production.OUTPUTS}
    for point in surrogate.unit_points(16, seed=5):
        elmore = point[1] * (1 + 3 * point[0]) / 4
        residual = shape(point[1], elmore)
        state.unit.append(tuple(point))
        state.elmores.append(math.exp(elmore))
        state.priors.append({name: 0.0 for name in production.OUTPUTS})
        state.values.append({name: residual * surrogate.bound(name, 0.0) for name in production.OUTPUTS})
    return state


@pytest.mark.parametrize("shape, chosen", [
    (lambda length, elmore: math.sin(2 * math.pi * elmore), "elmore"),
    (lambda length, elmore: math.sin(2 * math.pi * length), "length"),
])
def test_inputs_are_chosen_by_leave_one_out_on_the_fits_own_samples(monkeypatch, shape, chosen):
    monkeypatch.setattr(production, "OUTPUTS", ("arrival.in_phase.rise.far", "glitch.low"))
    state = synthetic_state(shape)
    surrogate.refit([state], workers=1)
    other = "length" if chosen == "elmore" else "elmore"
    assert state.inputs == chosen and state.correction.inputs == chosen
    assert state.errors[chosen] < 0.3 * state.errors[other]
    assert math.isfinite(state.worst) and state.worst_output in production.OUTPUTS


def test_fits_are_the_same_at_any_worker_count():
    unit = surrogate.unit_points(16, seed=3)
    residuals = {f"output{index}": np.sin(3 * unit[:, 0] + index * unit[:, 1]) for index in range(4)}
    alone = surrogate.Correction(residuals).fit(unit, residuals, workers=1)
    shared = surrogate.Correction(residuals).fit(unit, residuals, workers=3)
    grid = surrogate.Box((0.5, 8.0), (20.0, 2000.0)).candidates(7)
    for name, (mean, deviation) in alone.predict(grid).items():
        assert np.array_equal(mean, shared.predict(grid)[name][0])
        assert np.array_equal(deviation, shared.predict(grid)[name][1])
    assert alone.leave_one_out_error() == shared.leave_one_out_error()


def test_regression_inputs_by_hand():
    unit = np.array([[0.25, 0.5]])
    assert np.array_equal(surrogate.regression_inputs("length", unit, [5e-12], (1e-12, 1e-10)), unit)
    # log 5 ps lies log(5)/log(100) of the way from 1 ps to 100 ps
    found = surrogate.regression_inputs("elmore", unit, [5e-12], (1e-12, 1e-10))
    assert found[0] == pytest.approx([0.25, math.log(5) / math.log(100)])
    with pytest.raises(surrogate.SurrogateError, match="not 'slew'"):
        surrogate.regression_inputs("slew", unit, [5e-12], (1e-12, 1e-10))


def point_figures(flagged=(), skews=None, far_scale=1.0):
    """Figures of one point as production.deck_figures gives them. flagged names the windows that
    cross a level twice, and skews gives each coupled window's near-end skew in seconds."""
    skews = skews or {}
    found = {}
    simulated = simulated_outputs()
    for mode in production.TABLE_MODES:
        for edge in production.EDGES:
            name = f"{mode}_{edge}"
            counts = {"near": {20: 1, 50: 1, 80: 1}, "far": {20: 1, 50: 3 if name in flagged else 1, 80: 1}}
            found[name] = {end: simulated[f"arrival.{mode}.{edge}.{end}"] * (far_scale if end != "near" else 1.0)
                           for end in production.ARRIVALS}
            found[name].update(slew=simulated[f"slew.{mode}.{edge}"], spread=0.0, wide_spread=False,
                               crossings=counts, monotone=name not in flagged,
                               skew=None if mode in modes.QUIET_LEVELS else skews.get(name, 0.0))
    found[production.GLITCH_LOW], found[production.GLITCH_HIGH] = 0.3, 0.5
    return found


class Point:
    def __init__(self, eta, length_um):
        self.eta, self.length_um = eta, length_um


def sampled_state():
    state = surrogate.TopologyState(surrogate.Box((0.5, 8.0), (20.0, 2000.0)))
    prior = one_line_prior()
    surrogate.add_sample(state, prior, "two", (0.2, 0.3), Point(1.0, 300.0),
                         point_figures(flagged=("in_phase_rise", "out_phase_fall"),
                                       skews={"out_phase_rise": 3e-12, "out_phase_fall": -5e-12}))
    surrogate.add_sample(state, prior, "two", (0.6, 0.7), Point(2.0, 900.0),
                         point_figures(flagged=("in_phase_rise",), skews={"out_phase_rise": 10e-12,
                                                                          "in_phase_fall": 1e-12}))
    return state


def test_samples_keep_their_flags_and_skews():
    state = sampled_state()
    assert state.points == [(1.0, 300.0), (2.0, 900.0)] and len(state.values) == len(state.elmores) == 2
    assert state.values[0]["arrival.in_phase.rise.far"] == simulated_outputs()["arrival.in_phase.rise.far"]
    flagged = surrogate.flagged_windows(state)
    assert flagged["in_phase_rise"] == 2 and flagged["out_phase_fall"] == 1 and flagged["quiet_end_fall"] == 0
    assert set(flagged) == {f"{mode}_{edge}" for mode in production.TABLE_MODES for edge in production.EDGES}
    # the least and greatest skew of each mode, over both edges and samples in either order
    assert surrogate.skew_ranges(state) == {"in_phase": [0.0, 1e-12], "out_phase": [-5e-12, 10e-12]}
    state.skews.reverse()
    assert surrogate.skew_ranges(state) == {"in_phase": [0.0, 1e-12], "out_phase": [-5e-12, 10e-12]}


def test_a_sample_out_of_order_is_listed():
    state = surrogate.TopologyState(surrogate.Box((0.5, 8.0), (20.0, 2000.0)))
    figures = point_figures()
    figures["quiet_start_rise"]["far"] = figures["out_phase_rise"]["far"] * 1.1
    surrogate.add_sample(state, one_line_prior(), "two", (0.2, 0.3), Point(1.0, 300.0), figures)
    assert [(entry["edge"], entry["quiet"]) for entry in state.breaks] == [("rise", "quiet_start")]


TOPOLOGIES = ("two", "three", "ring")


def written_summary(tmp_path):
    """A summary of one cell as build_tables writes it, from a sampled state."""
    state = sampled_state()
    state.inputs, state.errors, state.worst, state.worst_output = "elmore", {"length": 0.4, "elmore": 0.3}, 0.2, \
        "glitch.low"
    item = surrogate.topology_summary(state, [0.5, 8.0], [20.0, 2000.0],
                                      {name: 0.1 for name in production.OUTPUTS}, 0.05)
    summary = {"format": surrogate.SUMMARY_FORMAT, "run": "of the test", "fit": "0123456789abcdef",
               "cells": {"sky130_fd_sc_hd__buf_8": {"kit": "hd", "pair": "buf_8",
                                                    "topologies": {topology: item for topology in TOPOLOGIES}}}}
    path = surrogate.summary_path(tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(summary))
    return path, json.loads(path.read_text())


def test_a_written_summary_reads_back(tmp_path):
    path, summary = written_summary(tmp_path)
    assert surrogate.read_summary(tmp_path) == summary
    assert surrogate.current_fit(tmp_path) == "0123456789abcdef"
    item = summary["cells"]["sky130_fd_sc_hd__buf_8"]["topologies"]["ring"]
    assert item["inputs"] == "elmore" and item["simulations"] == 2 and item["non_monotone"]["in_phase_rise"] == 2


def test_a_missing_summary_fails(tmp_path):
    with pytest.raises(surrogate.SurrogateError, match="summary.json is missing; run the surrogate"):
        surrogate.read_summary(tmp_path)
    with pytest.raises(surrogate.SurrogateError, match="summary.json is missing; run the surrogate"):
        surrogate.current_fit(tmp_path)


def drop_node_ratio(summary):
    del summary["cells"]["sky130_fd_sc_hd__buf_8"]["topologies"]["two"]["node_ratios"]["glitch.low"]


@pytest.mark.parametrize("edit, match", [
    (lambda path, summary: path.write_text(json.dumps(summary)[:-20]), "cannot be read"),
    (lambda path, summary: path.write_bytes(b"\xff\xfe{"), "cannot be read"),
    (lambda path, summary: path.write_text("[]"), "names no fit"),
    (lambda path, summary: path.write_text(json.dumps({**summary, "format": 1})), "format is 1, not 2"),
    (lambda path, summary: path.write_text(json.dumps({**summary, "format": True})), "format is True, not 2"),
    (lambda path, summary: path.write_text(json.dumps({**summary, "cells": {}})), "lists no cells"),
    (lambda path, summary: (summary["cells"]["sky130_fd_sc_hd__buf_8"]["topologies"].pop("ring"),
                            path.write_text(json.dumps(summary))), "does not hold the topologies"),
    (lambda path, summary: (summary["cells"]["sky130_fd_sc_hd__buf_8"]["topologies"]["two"].update(inputs="time"),
                            path.write_text(json.dumps(summary))), "names the inputs 'time'"),
    (lambda path, summary: (summary["cells"]["sky130_fd_sc_hd__buf_8"]["topologies"]["two"]["leave_one_out"].pop(
        "length"), path.write_text(json.dumps(summary))), "no leave-one-out error"),
    (lambda path, summary: (summary["cells"]["sky130_fd_sc_hd__buf_8"]["topologies"]["two"]["points"].pop(),
                            path.write_text(json.dumps(summary))), "lists no point of each simulation"),
    (lambda path, summary: (drop_node_ratio(summary), path.write_text(json.dumps(summary))), "no node ratio"),
])
def test_a_garbled_summary_fails(tmp_path, edit, match):
    path, summary = written_summary(tmp_path)
    edit(path, summary)
    with pytest.raises(surrogate.SurrogateError, match=f"summary.json .*{match}"):
        surrogate.read_summary(tmp_path)


def write_fit_tables(folder, cells):
    """Every table of each (kit, cell) on a 3 by 3 grid, each holding the output of simulated_outputs
    at every node."""
    simulated = simulated_outputs()
    arc = {"pin": "A", "side": {}, "sense": "positive_unate"}
    for kit_name, cell in cells:
        for topology in TOPOLOGIES:
            for quantity, scale in surrogate.QUANTITY_UNITS.items():
                held = {name.split(".", 1)[1]: np.full((3, 3), simulated[name] / scale) for name in production.OUTPUTS
                        if name.startswith(quantity + ".")}
                tables.write_table_file(surrogate.fit_tables(folder, kit_name, cell), tables.TableFile(
                    kit=kit_name, cell=cell, topology=topology, quantity=quantity, unit=tables.UNITS[quantity],
                    etas=np.array([0.5, 2.0, 8.0]), lengths_um=np.array([20.0, 200.0, 2000.0]), transition=0.1,
                    arcs={"rise": arc, "fall": arc}, steps=20, corner="tt_025C_1v80", run="test",
                    fit="0123456789abcdef", simulations=2, tables=held))


class ValuesPool:
    workers = 3

    def __init__(self):
        self.calls = []

    def run(self, decks):
        self.calls.append([deck.name for deck in decks])
        return [{} for _ in decks]


def test_second_simulations_of_every_cell_run_in_one_pool_run(tmp_path, monkeypatch):
    cells = [("hdll", "sky130_fd_sc_hdll__buf_8"), ("hd", "sky130_fd_sc_hd__buf_8")]
    write_fit_tables(tmp_path, cells)
    seen = []
    stub_decks(monkeypatch, seen)
    monkeypatch.setattr(production, "deck_figures", lambda values, plan: [point_figures()])
    summary = {"cells": {cell: {"kit": kit_name, "topologies": {"three": {"node_ratios": certain_ratios()}}}
                         for kit_name, cell in cells}}
    pool = ValuesPool()
    found = surrogate.second_simulations(pool, tmp_path / "build", summary, tmp_path)
    assert pool.calls == [[f"{cell}.three.second" for _, cell in cells]]
    assert [request.points for request in seen[0]] == [[(2.0, 200.0)], [(2.0, 200.0)]]
    for cell in dict(cells).values():
        where, read, simulated, judged, misses = found[cell]
        assert where == (2.0, 200.0) and misses == [] and judged == list(production.OUTPUTS)
        assert read["arrival.out_phase.fall.receiver"] == pytest.approx(simulated["arrival.out_phase.fall.receiver"])


def certain_ratios(**given):
    ratios = dict.fromkeys(production.OUTPUTS, 0.5)
    ratios.update({name.replace("__", "."): value for name, value in given.items()})
    return ratios


def one_cell_summary(ratios):
    return {"cells": {"sky130_fd_sc_hdll__inv_2": {"kit": "hdll", "topologies": {"three": {"node_ratios": ratios}}}}}


@pytest.mark.parametrize("ratio, judged", [(1.0, True), (1.001, False)])
def test_second_simulation_judges_a_table_up_to_a_node_ratio_of_one(ratio, judged):
    summary = one_cell_summary(certain_ratios(slew__out_phase__rise=ratio))
    found = surrogate.certain_outputs(summary, "sky130_fd_sc_hdll__inv_2", "three")
    assert ("slew.out_phase.rise" in found) == judged
    assert len(found) == len(production.OUTPUTS) - (not judged)


def test_a_factor_of_two_on_an_uncertain_table_is_left_to_the_unseen_point_check():
    simulated = simulated_outputs()
    read = dict(simulated)
    read["slew.out_phase.rise"] = 0.5 * simulated["slew.out_phase.rise"]
    summary = one_cell_summary(certain_ratios(slew__out_phase__rise=4.63))
    judged = surrogate.certain_outputs(summary, "sky130_fd_sc_hdll__inv_2", "three")
    assert surrogate.second_misses(read, simulated, judged) == []
    # the same table certain is judged and misses
    judged = surrogate.certain_outputs(one_cell_summary(certain_ratios()), "sky130_fd_sc_hdll__inv_2", "three")
    assert [miss[0] for miss in surrogate.second_misses(read, simulated, judged)] == ["slew.out_phase.rise"]


@pytest.mark.parametrize("ratios, message", [
    (None, "no node ratio"),
    ({"glitch.low": 0.5}, "no node ratio"),
    (dict.fromkeys(production.OUTPUTS, 2.0), "every table of sky130_fd_sc_hdll__inv_2 three is uncertain"),
])
def test_second_simulation_without_ratios_or_with_nothing_certain_fails(ratios, message):
    with pytest.raises(surrogate.SurrogateError, match=message):
        surrogate.certain_outputs(one_cell_summary(ratios), "sky130_fd_sc_hdll__inv_2", "three")


def test_report_gives_inputs_flags_and_skews(tmp_path):
    cell = "sky130_fd_sc_hd__buf_8"
    write_fit_tables(tmp_path, [("hd", cell)])
    _, summary = written_summary(tmp_path)
    entry = summary["cells"][cell]
    entry["arcs"] = {edge: {"pin": "A", "side": {}, "sense": "positive_unate"} for edge in production.EDGES}
    entry["prior"] = {edge: "load slope" for edge in production.EDGES}
    text = surrogate.report(summary, tmp_path, 12.0, "of the test")
    assert "| buf_8 | hd | two | 0.40 | 0.30 | log eta, log Elmore delay |" in text
    # in-phase rise flagged in both samples and out-phase fall in one, the columns in mode and edge order
    assert "| buf_8 | hd | ring | 100 % | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 50 % |" in text
    assert "| buf_8 | hd | three | 0.0 to 1.0 | -5.0 to 10.0 |" in text
    assert "| buf_8 | hd | two | 2 | 0 | 0.20 | glitch.low | log eta, log Elmore delay | 2 by 2 | 0.05 |" in text


@pytest.mark.parametrize("topologies, first", [(("two", "ring"), "ring"), (("ring", "two"), "ring"),
                                               (("three", "two"), "three"), (("two", "three"), "three")])
def test_the_costliest_deck_of_a_round_goes_first(topologies, first):
    requests = [production.DeckRequest("hd", "cell", topology, [(1.0, 100.0)] * 8) for topology in topologies]
    assert max(requests, key=surrogate.deck_cost).topology == first
    # a point re-run at half the step weighs three
    alone = production.DeckRequest("hd", "cell", "two", [(1.0, 100.0)], rerun=True)
    assert surrogate.deck_cost(alone) == surrogate.deck_cost(production.DeckRequest("hd", "cell", "two",
                                                                                    [(1.0, 100.0)] * 3))


def test_samples_reach_their_own_topology_whatever_the_order_of_the_decks(monkeypatch):
    # each topology's deck gives far ends scaled by its own factor
    scale = {"two": 1.0, "three": 1.5, "ring": 2.0}

    def build_decks(pool, requests, build="build"):
        return [(type("Deck", (), {"name": request.topology, "rerun": request.rerun})(),
                 type("Plan", (), {"points": [Point(*point) for point in request.points],
                                   "topology": request.topology})()) for request in requests]

    monkeypatch.setattr(production, "build_decks", build_decks)
    monkeypatch.setattr(production, "deck_figures", lambda values, plan: [
        point_figures(far_scale=scale[plan.topology]) for _ in plan.points])
    monkeypatch.setattr(surrogate, "refit", lambda touched, workers: None)
    monkeypatch.setattr(surrogate, "round_points", lambda cells, first, workers: {
        (0, topology): [(0.1, 0.2)] * count for topology, count in (("two", 2), ("three", 1), ("ring", 3))})
    box = surrogate.Box((0.5, 8.0), (20.0, 2000.0))
    state = surrogate.CellState("hd", "cell", prior=one_line_prior(), arcs={},
                                topologies={topology: surrogate.TopologyState(box) for topology in scale})
    for topology in scale:
        state.topologies[topology].worst = 1.0
    assert surrogate.run_round(ValuesPool(), "build", [state], first=False, log=lambda text: None)
    far = simulated_outputs()["arrival.in_phase.rise.far"]
    for topology, factor in scale.items():
        found = state.topologies[topology]
        assert len(found.values) == {"two": 2, "three": 1, "ring": 3}[topology]
        assert all(values["arrival.in_phase.rise.far"] == pytest.approx(factor * far) for values in found.values)
