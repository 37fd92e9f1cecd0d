import json
import math
from types import SimpleNamespace

import numpy as np
import pytest

from quietline import pending
from quietline.crosstalk import production, surrogate, tables, verify
from quietline.simulation.pool import SimulationError


@pytest.mark.parametrize("name, table_value, simulated, missed", [
    ("arrival.in_phase.rise.far", 104.9e-12, 100e-12, False),
    ("arrival.in_phase.rise.far", 105.1e-12, 100e-12, True),
    ("arrival.in_phase.rise.far", 94.9e-12, 100e-12, True),
    ("arrival.quiet_end.fall.near", 11.99e-12, 10e-12, False),
    ("arrival.quiet_end.fall.near", 12.01e-12, 10e-12, True),
    ("slew.out_phase.rise", 38.01e-12, 40e-12, False),
    ("glitch.high", 0.4199, 0.4, False),
    ("glitch.high", 0.4201, 0.4, True),
])
def test_bound_just_inside_and_just_past(name, table_value, simulated, missed):
    assert verify.misses(verify.share(name, table_value, simulated)) is missed


@pytest.mark.parametrize("rows, expected", [
    ([(1.0, 100.0, 103e-12, 100e-12), (2.0, 200.0, 109e-12, 100e-12)], 2.0),
    ([(2.0, 200.0, 109e-12, 100e-12), (1.0, 100.0, 103e-12, 100e-12)], 2.0),
])
def test_worst_point_in_both_orders(rows, expected):
    worst = verify.worst_of("hd/x/two/arrival.in_phase.rise.receiver", "arrival.in_phase.rise.receiver", rows)
    assert worst.eta == expected and worst.share == pytest.approx(1.8)


def test_a_missing_or_garbled_direct_run_fails():
    with pytest.raises(verify.VerifyError, match="no held-out point"):
        verify.worst_of("hd/x/two/glitch.low", "glitch.low", [])
    with pytest.raises(verify.VerifyError, match="not finite"):
        verify.share("glitch.low", 0.1, math.nan)


def test_describe_names_the_error_and_the_point():
    worst = verify.Worst("k", "arrival.in_phase.rise.near", 1.4, 107e-12, 100e-12, 3.05, 200.0)
    assert verify.describe(worst) == "held-out worst +7.00 % or +7.00 ps (bound 5 % or 2 ps) at eta 3.05 and 200 um"
    worst = verify.Worst("k", "glitch.low", 1.5, 0.33, 0.30, 3.05, 200.0)
    assert verify.describe(worst).startswith("held-out worst +30.0 mV (bound 20 mV)")


def rows_of(text):
    return [pending.Row(number, *parse) for number, parse in enumerate(
        [(line.split()[0], *line.split()[0].split(":", 2), " ".join(line.split()[1:])) for line in text], 1)]


def worst(key, value):
    return verify.Worst(key, key.rsplit("/", 1)[1], value, 0.0, 0.0, 1.0, 100.0)


KEY = "hd/sky130_fd_sc_hd__buf_8/two/arrival.in_phase.rise.far"
CELLS = {"hd/sky130_fd_sc_hd__buf_8", "hdll/sky130_fd_sc_hdll__buf_8"}


def test_an_unlisted_miss_fails_and_a_listed_miss_passes():
    problems, _ = verify.pending_problems([worst(KEY, 1.3)], {}, [], CELLS)
    assert len(problems) == 1 and "is not on signoff/pending" in problems[0]
    listed = rows_of([f"quietline:tables:{KEY} left out of the tables: held-out worst +7 %"])
    assert verify.pending_problems([worst(KEY, 1.3)], {}, listed, CELLS) == ([], [])


def test_an_uncertain_table_that_meets_the_bound_must_stand_on_the_list():
    problems, _ = verify.pending_problems([worst(KEY, 0.2)], {KEY: 1.2}, [], CELLS)
    assert len(problems) == 1 and "predictive standard deviation reaches 1.200 times its bound" in problems[0]
    listed = rows_of([f"quietline:tables:{KEY} left out of the tables as uncertain"])
    assert verify.pending_problems([worst(KEY, 0.2)], {KEY: 1.2}, listed, CELLS) == ([], [])


def test_a_listed_row_that_passes_fails_the_run():
    listed = rows_of([f"quietline:tables:{KEY} left out of the tables: held-out worst +7 %"])
    problems, _ = verify.pending_problems([worst(KEY, 0.9)], {}, listed, CELLS)
    assert len(problems) == 1 and "meets the bound now" in problems[0]


def test_a_row_of_a_cell_outside_the_run_is_not_measured():
    other = "hd/sky130_fd_sc_hd__mux2_1/ring/slew.quiet_end.fall"
    listed = rows_of([f"quietline:tables:{other} left out of the tables: held-out worst +9 %"])
    problems, unmeasured = verify.pending_problems([worst(KEY, 0.5)], {}, listed, CELLS)
    assert problems == [] and unmeasured == [f"quietline:tables:{other}"]
    # stale row of this run
    stale = "hd/sky130_fd_sc_hd__buf_8/ring/delay.in_phase.rise.wire"
    problems, _ = verify.pending_problems([worst(KEY, 0.5)], {}, rows_of([f"quietline:tables:{stale} old"]), CELLS)
    assert "names no table of this run" in problems[0]


@pytest.mark.parametrize("hdll, hd", [(110e-12, 100e-12), (100e-12, 110e-12)])
def test_twin_sign_in_both_orders(hdll, hd):
    name = "arrival.quiet_start.rise.far"
    assert verify.twin_signs(name, hdll, hd, hdll, hd)
    assert not verify.twin_signs(name, hd, hdll, hdll, hd)


def test_twin_sign_takes_a_difference_within_a_tenth_of_the_bound_as_none():
    name = "arrival.quiet_start.rise.far"
    # the bound at 100 ps is 5 ps, so 0.4 ps is no difference and 0.6 ps is one
    assert verify.twin_signs(name, 100e-12, 100e-12, 100.4e-12, 100e-12)
    assert not verify.twin_signs(name, 100e-12, 100e-12, 100.6e-12, 100e-12)


def test_histogram_bins_at_their_edges():
    assert verify.histogram([0.0, 0.2499, 0.25, 0.99, 1.0, 2.0, 7.0]) == [2, 1, 1, 1, 2]


def test_held_out_points_are_not_the_fit_points():
    box = surrogate.Box((0.5, 8.0), (20.0, 2000.0))
    unit, points = verify.held_out(box)
    assert len(points) == verify.POINTS + len(verify.EDGE_POINTS) == 21
    # the fit takes its first points from another seed and the rest from its candidate grid
    fit = np.vstack([surrogate.unit_points(surrogate.FIRST_POINTS), box.candidates()])
    verify.disjoint(fit, unit)
    with pytest.raises(verify.VerifyError, match="one of the fit's own points"):
        verify.disjoint(np.vstack([fit, unit[3:4]]), unit)
    # same points for both twins
    assert np.array_equal(unit, verify.held_out(box)[0])


def test_edge_and_pair_points_follow_the_sobol_points():
    box = surrogate.Box((0.8, 15.39), (20.0, 2000.0))
    unit, points = verify.held_out(box, "buf_8", "ring")
    assert len(points) == 16 + 5 + 6
    assert np.array_equal(unit[:16], verify.held_out(box)[0][:16])
    # the edge points at the largest eta, then the pair's own in eta and um
    assert points[16][0] == 15.39 and points[16][1] == pytest.approx(2000.0 * 100 ** -0.09)
    assert points[21] == pytest.approx((15.37, 1732.0)) and points[26] == pytest.approx((10.41, 65.45))
    # the clkbuf_4 ring's points between its samples at the largest eta
    points = verify.held_out(box, "clkbuf_4", "ring")[1]
    assert len(points) == 16 + 5 + 5
    assert points[21] == pytest.approx((15.38, 277.7)) and points[25] == pytest.approx((13.5, 310.0))
    # another pair and topology take the edge points alone
    assert len(verify.held_out(box, "inv_2", "ring")[1]) == len(verify.held_out(box, "buf_8", "three")[1]) == 21


def test_edge_and_pair_points_lie_off_the_candidate_grid():
    box = surrogate.Box((0.8, 15.39), (20.0, 2000.0))
    unit, _ = verify.held_out(box, "buf_8", "ring")
    verify.disjoint(box.candidates(), unit)


@pytest.mark.parametrize("box", [surrogate.Box((0.8, 15.36), (20.0, 2000.0)),
                                 surrogate.Box((0.8, 15.39), (20.0, 1999.0)),
                                 surrogate.Box((10.5, 15.39), (20.0, 2000.0)),
                                 surrogate.Box((0.8, 15.39), (66.0, 2000.0))])
def test_a_pair_point_just_outside_its_box_fails(box):
    with pytest.raises(verify.VerifyError, match="fixed point of buf_8 ring .* lies outside its box"):
        verify.held_out(box, "buf_8", "ring")


BOX = surrogate.Box((0.5, 8.0), (20.0, 2000.0))
FIT = "dddddddddddddddd"
FULL = {kit_name: f"sky130_fd_sc_{kit_name}__buf_8" for kit_name in ("hdll", "hd")}


def truth(name, eta, length_um):
    """Bilinear in log eta and log length, so that a table on the box's corners holds it exactly."""
    x, y = math.log(eta), math.log(length_um)
    value = 2.0 + 0.1 * x + 0.2 * y + 0.01 * x * y
    if name.startswith("glitch."):
        return 0.05 * value
    return {"near": 1.0, "far": 1.5, "receiver": 2.0}.get(name.rsplit(".", 1)[1], 0.5) * value * 50e-12


def ratios(**special):
    return {name: special.get(name.replace(".", "_"), 0.1) for name in production.OUTPUTS}


def summary_of(points=((1.0, 100.0),), node_ratios=None):
    """A summary of the surrogate's format, whose two-line fit is the one that the stand-in writes."""
    node_ratios = node_ratios or ratios()
    topology = {"points": [list(point) for point in points], "simulations": len(points), "ratio": 0.2,
                "inputs": "length", "leave_one_out": {"length": 0.1, "elmore": 0.2}, verify.RATIO_FIELD: node_ratios}
    return {"format": surrogate.SUMMARY_FORMAT, "fit": FIT,
            "cells": {full: {"kit": kit_name, "topologies": {name: json.loads(json.dumps(topology))
                                                             for name in surrogate.TOPOLOGIES}}
                      for kit_name, full in FULL.items()}}


class StandIn:
    """A fit of the two-line bus of both buf_8 twins on the box's corners, written to a build, and a
    pool whose direct runs give truth() times the factor of each output."""

    def __init__(self, tmp_path, monkeypatch, summary, factors=None):
        self.build = tmp_path / "build"
        self.factors = factors or {}
        self.requests = []
        path = surrogate.summary_path(self.build)
        path.parent.mkdir(parents=True)
        path.write_text(summary if isinstance(summary, str) else json.dumps(summary))
        for kit_name, full in FULL.items():
            for quantity, scale in surrogate.QUANTITY_UNITS.items():
                held = {name.split(".", 1)[1]: np.array([[truth(name, eta, length) / scale for length in BOX.lengths_um]
                                                         for eta in BOX.etas])
                        for name in production.OUTPUTS if name.startswith(quantity + ".")}
                tables.write_table_file(surrogate.fit_folder(self.build, kit_name, full), tables.TableFile(
                    kit=kit_name, cell=full, topology="two", quantity=quantity, unit=tables.UNITS[quantity],
                    etas=np.array(BOX.etas), lengths_um=np.array(BOX.lengths_um), transition=0.1,
                    arcs={edge: {"pin": "A", "side": {}, "sense": "positive_unate"} for edge in tables.EDGES},
                    steps=20, corner="tt_025C_1v80", run="test", fit=FIT, simulations=12, tables=held))
        monkeypatch.setattr(surrogate, "boxes", lambda build, cell: {"two": BOX})
        monkeypatch.setattr(production, "build_decks", self.build_decks)
        monkeypatch.setattr(production, "deck_figures", lambda values, plan: values)
        monkeypatch.setattr(production, "outputs", lambda figures: figures)

    def build_decks(self, pool, requests, build):
        self.requests += list(requests)
        return [(request, SimpleNamespace(points=[SimpleNamespace(eta=eta, length_um=length)
                                                  for eta, length in request.points]))
                for request in requests]

    def run(self, decks):
        return [[{name: truth(name, eta, length) * self.factors.get(name, 1.0) for name in production.OUTPUTS}
                 for eta, length in deck.points] for deck in decks]

    def published(self, kit_name, quantity):
        return tables.read_table_file(tables.table_folder(self.build, kit_name, FULL[kit_name])
                                      / tables.file_name("two", quantity))


def listed(*names):
    return rows_of([f"quietline:tables:{kit_name}/{FULL[kit_name]}/two/{name} left out" for name in names
                    for kit_name in FULL])


def test_a_ratio_just_past_one_is_left_out_and_one_just_under_kept(tmp_path, monkeypatch):
    summary = summary_of(node_ratios=ratios(arrival_out_phase_rise_far=1.001, arrival_out_phase_fall_far=0.999))
    fit = StandIn(tmp_path, monkeypatch, summary)
    worsts, uncertain, problems, _, text = verify.check(fit, build=fit.build, pending_rows=listed(
        "arrival.out_phase.rise.far"), log=lambda line: None)
    assert problems == [] and all(worst.share < 1e-9 for worst in worsts)
    assert uncertain == {f"{kit_name}/{FULL[kit_name]}/two/arrival.out_phase.rise.far": 1.001 for kit_name in FULL}
    # published without the uncertain table
    published = fit.published("hd", "arrival")
    assert "reaches 1.001 times its bound" in published.left_out["out_phase.rise.far"]
    assert "out_phase.fall.far" in published.tables and "out_phase.rise.far" not in published.tables
    assert "0 of the 68 tables miss, 2 are uncertain, and 2 are left out in all." in text
    # sixteen Sobol points, five edge points and one of the pair, the same for both twins, at N = 40
    assert [len(request.points) for request in fit.requests] == [22] * 2
    assert fit.requests[0].points == fit.requests[1].points and fit.requests[0].steps == verify.REFERENCE


def test_a_miss_is_left_out_and_parts_are_reported_without_a_gate(tmp_path, monkeypatch):
    # Both out-phase fall arrivals stay within the bound, while their difference, the wire part, is
    # 0.415 of truth against the table's 0.5, four bounds off.
    factors = {"slew.quiet_end.fall": 1 / 1.06, "arrival.out_phase.fall.near": 1.04,
               "arrival.out_phase.fall.far": 0.97}
    fit = StandIn(tmp_path, monkeypatch, summary_of(), factors)
    worsts, uncertain, problems, _, text = verify.check(fit, build=fit.build, pending_rows=listed(
        "slew.quiet_end.fall"), log=lambda line: None)
    missed = {worst.key.rsplit("/", 1)[1] for worst in worsts if verify.misses(worst.share)}
    assert problems == [] and uncertain == {} and missed == {"slew.quiet_end.fall"}
    assert "held-out worst +6.00 %" in fit.published("hdll", "slew").left_out["quiet_end.fall"]
    assert fit.published("hdll", "arrival").left_out == {}
    result = json.loads((fit.build / "verify" / "result.json").read_text())
    wire = max(part["share"] for part in result["parts"] if part["name"] == "part.out_phase.fall.wire")
    assert wire > 3 and "## Parts of the arrivals" in text


def test_a_held_out_point_of_the_fit_fails_before_any_run(tmp_path, monkeypatch):
    _, points = verify.held_out(BOX)
    fit = StandIn(tmp_path, monkeypatch, summary_of(points=[(1.0, 100.0), points[5]]))
    with pytest.raises(verify.VerifyError, match="one of the fit's own points"):
        verify.check(fit, build=fit.build, log=lambda line: None)
    assert fit.requests == [] and not (fit.build / "tables").exists() and not (fit.build / "verify").exists()


def garbled(summary, change):
    change(summary["cells"][FULL["hd"]]["topologies"]["two"])
    return summary


ANOTHER = "sky130_fd_sc_hd__inv_2"


@pytest.mark.parametrize("summary, message", [
    ("{", "summary.json cannot be read"),
    (json.dumps({"cells": {}}), "names no fit"),
    ({**summary_of(), "cells": {ANOTHER: summary_of()["cells"][FULL["hd"]]}}, f"holds no {FULL['hdll']}"),
    (garbled(summary_of(), lambda entry: entry.pop(verify.RATIO_FIELD)), "gives no node ratio of each output"),
    (garbled(summary_of(), lambda entry: entry[verify.RATIO_FIELD].pop("glitch.low")),
     "gives no node ratio of each output"),
    (garbled(summary_of(), lambda entry: entry[verify.RATIO_FIELD].update({"glitch.low": "high"})),
     "gives no node ratio of each output"),
    (garbled(summary_of(), lambda entry: entry[verify.RATIO_FIELD].update({"glitch.low": math.nan})),
     "gives no node ratio of each output"),
    (garbled(summary_of(), lambda entry: entry[verify.RATIO_FIELD].update({"glitch.low": -0.5})),
     "give glitch.low as -0.5, not a finite ratio"),
    (garbled(summary_of(), lambda entry: entry.update({"points": [[1.0]]})), "lists no point of each simulation"),
    (garbled(summary_of(), lambda entry: entry.update({"points": [[-1.0, 100.0]]})), "no readable fit points"),
    ({**summary_of(), "format": 1}, "its format is 1"),
])
def test_a_garbled_summary_fails_before_any_run(tmp_path, monkeypatch, summary, message):
    fit = StandIn(tmp_path, monkeypatch, summary)
    with pytest.raises(verify.VerifyError, match=message):
        verify.check(fit, build=fit.build, log=lambda line: None)
    assert fit.requests == [] and not (fit.build / "tables").exists()


def test_a_missing_summary_fails(tmp_path, monkeypatch):
    fit = StandIn(tmp_path, monkeypatch, summary_of())
    surrogate.summary_path(fit.build).unlink()
    with pytest.raises(verify.VerifyError, match="summary.json is missing; run the surrogate"):
        verify.check(fit, build=fit.build, log=lambda line: None)


def test_a_direct_run_or_a_table_without_an_output_fails():
    read = {name: tables.CrosstalkTable(name, BOX.etas, BOX.lengths_um, [[1.0, 1.0], [1.0, 1.0]])
            for name in production.OUTPUTS}
    outputs = {name: 1.0 for name in production.OUTPUTS}
    del outputs["arrival.quiet_start.fall.receiver"]
    with pytest.raises(verify.VerifyError, match="gives no arrival.quiet_start.fall.receiver"):
        verify.compare("hd", "buf_8", "two", read, [((1.0, 100.0), outputs)])
    del read["glitch.high"]
    with pytest.raises(verify.VerifyError, match="hold no glitch.high"):
        verify.compare("hd", "buf_8", "two", read, [((1.0, 100.0), outputs)])


def test_a_failed_direct_run_fails_the_check(monkeypatch, tmp_path):
    fit = StandIn(tmp_path, monkeypatch, summary_of())

    class FailingPool:
        workers = 2

        def run(self, decks):
            raise SimulationError("bus.heldout", "measure far_0_1 is missing from the output")

    with pytest.raises(SimulationError, match="missing from the output"):
        verify.check(FailingPool(), build=fit.build, log=lambda text: None)

    # nothing published or reported
    assert not (fit.build / "tables").exists() and not (fit.build / "verify").exists()
