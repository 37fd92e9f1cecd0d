import json
import math
from types import SimpleNamespace

import numpy as np
import pytest

from quietline.crosstalk import benchmark, production, surrogate, tables, verify

BOX = surrogate.Box((0.5, 8.0), (20.0, 2000.0))
FIT = "eeeeeeeeeeeeeeee"
FULL = {kit_name: f"sky130_fd_sc_{kit_name}__buf_8" for kit_name in ("hdll", "hd")}
# every corner of every cell differs
VALUES = np.array([[1.0, 2.0, 3.0], [4.0, 5.0, 7.0], [11.0, 13.0, 17.0]])
ETAS, LENGTHS = [1.0, 2.0, 4.0], [10.0, 100.0, 1000.0]


def nodes_of(scale=1.0):
    return {(i, j): {name: VALUES[i, j] * scale for name in production.OUTPUTS}
            for i in range(len(ETAS)) for j in range(len(LENGTHS))}


def test_grid_tables_interpolate_in_log_off_the_nodes_in_both_axes_and_in_the_last_interval():
    found = benchmark.grid_tables(ETAS, LENGTHS, nodes_of())
    table = found["arrival.out_phase.fall.receiver"]
    # last interval of both axes, eta 3 of 2 to 4 and 500 um of 100 to 1000
    u, v = math.log(3 / 2) / math.log(2), math.log(5) / math.log(10)
    hand = (1 - u) * (1 - v) * 5 + (1 - u) * v * 7 + u * (1 - v) * 13 + u * v * 17
    assert table.lookup(3.0, 500.0) == pytest.approx(hand, rel=1e-12)
    assert hand == pytest.approx(11.8954, abs=1e-4)
    # first interval of eta and last of length
    u = math.log(1.5) / math.log(2)
    hand = (1 - u) * (1 - v) * 2 + (1 - u) * v * 3 + u * (1 - v) * 5 + u * v * 7
    assert table.lookup(1.5, 500.0) == pytest.approx(hand, rel=1e-12)
    # on the last node, and past it refused
    assert table.lookup(4.0, 1000.0) == 17.0
    with pytest.raises(tables.TablesError, match="not extrapolated"):
        table.lookup(4.5, 500.0)
    with pytest.raises(tables.TablesError, match="not extrapolated"):
        table.lookup(3.0, 1001.0)


def test_a_grid_without_a_node_or_an_output_fails():
    nodes = nodes_of()
    del nodes[(2, 1)]
    with pytest.raises(benchmark.BenchmarkError, match="no run at 1 of its nodes, the first at eta 4 and 100 um"):
        benchmark.grid_tables(ETAS, LENGTHS, nodes)
    nodes = nodes_of()
    del nodes[(0, 2)]["glitch.high"]
    with pytest.raises(benchmark.BenchmarkError, match="at eta 1 and 1000 um gives no glitch.high"):
        benchmark.grid_tables(ETAS, LENGTHS, nodes)


def entry(share, missed=(), uncertain=()):
    return {"simulations": 64, "tables": 34, "worst": {"share": share, "key": f"k{share}"}, "missed": list(missed),
            "uncertain": list(uncertain)}


@pytest.mark.parametrize("first, second", [(0.7, 2.5), (2.5, 0.7)])
def test_totals_take_the_worst_topology_in_both_orders(first, second):
    found = benchmark.totals([entry(first, ["a"], ["b"]), entry(second, ["c"], ["a"])])
    assert found["worst"]["share"] == 2.5 and found["simulations"] == 128 and found["tables"] == 68
    assert found["missed"] == ["a", "c"] and found["left_out"] == ["a", "b", "c"]


def truth(name, eta, length_um):
    """Curved in log length, so that the grid's bilinear tables and the fit's corners both miss it a
    little, and the fit more."""
    x, y = math.log(eta), math.log(length_um)
    value = 2.0 + 0.1 * x + 0.2 * y + 0.05 * y * y
    return 0.05 * value if name.startswith("glitch.") else value * 50e-12


class StandIn:
    """A fit of the two-line bus of both buf_8 twins on the box's corners, and a pool whose runs
    give truth() at every point."""

    def __init__(self, tmp_path, monkeypatch):
        self.build = tmp_path / "build"
        self.requests = []
        points = [[1.0, 100.0 + index] for index in range(12)]
        topology = {"points": points, "simulations": 12, "ratio": 0.2, "inputs": "length",
                    "leave_one_out": {"length": 0.1, "elmore": 0.2},
                    verify.RATIO_FIELD: {name: 1.5 if name == "glitch.low" else 0.1 for name in production.OUTPUTS}}
        summary = {"format": surrogate.SUMMARY_FORMAT, "fit": FIT,
                   "cells": {full: {"kit": kit_name, "topologies": {name: topology for name in surrogate.TOPOLOGIES}}
                             for kit_name, full in FULL.items()}}
        path = surrogate.summary_path(self.build)
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(summary))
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
        return [[{name: truth(name, eta, length) for name in production.OUTPUTS} for eta, length in deck.points]
                for deck in decks]


def test_the_grid_takes_one_row_of_eta_a_deck_at_the_production_ladder(tmp_path, monkeypatch):
    fit = StandIn(tmp_path, monkeypatch)
    axes, nodes = benchmark.grid_runs(fit, fit.build, ["buf_8"], ("hdll", "hd"))
    etas, lengths = axes[("buf_8", "two")]
    assert len(fit.requests) == 2 * benchmark.GRID_NODES == 16
    assert all(request.steps is None and len(request.points) == 8 for request in fit.requests)
    assert fit.requests[3].points == [(etas[3], length) for length in lengths]
    assert (etas[0], etas[-1], lengths[0], lengths[-1]) == (*BOX.etas, *BOX.lengths_um)
    assert len(nodes[("hd", "buf_8", "two")]) == 64


def test_a_held_out_point_on_the_grid_fails_before_any_run(tmp_path, monkeypatch):
    fit = StandIn(tmp_path, monkeypatch)
    etas, lengths = benchmark.grid_axes(BOX)
    on_node = np.array([BOX.to_unit(etas[2], lengths[5])])
    monkeypatch.setattr(verify, "held_out", lambda box, cell, topology: (on_node, [(etas[2], lengths[5])]))
    with pytest.raises(verify.VerifyError, match="one of the fit's own points"):
        benchmark.run(fit, build=fit.build, log=lambda line: None)
    assert fit.requests == [] and not (fit.build / "benchmark").exists()


def test_the_report_sets_both_methods_side_by_side(tmp_path, monkeypatch):
    fit = StandIn(tmp_path, monkeypatch)
    result, text = benchmark.run(fit, build=fit.build, run_name="of the test", log=lambda line: None)
    fitted, gridded = result["kits"]["hd/surrogate"], result["kits"]["hd/grid"]
    assert (fitted["simulations"], gridded["simulations"]) == (12, 64)
    assert fitted["uncertain"] == [f"hd/{FULL['hd']}/two/glitch.low"] and gridded["uncertain"] == []
    # the grid follows the curve closer than the fit's corners
    assert 0 < gridded["worst"]["share"] < fitted["worst"]["share"]
    assert "| hd | surrogate | 12 | 34 |" in text and "| hd | grid | 64 | 34 |" in text
    assert (fit.build / "benchmark" / "report.md").read_text() == text
    # The held-out decks are the check's own, at N = 40: sixteen Sobol points, five edge points and the
    # one point of the buf_8 two-line bus.
    held = [request for request in fit.requests if request.label == "heldout"]
    assert [len(request.points) for request in held] == [22, 22] and held[0].steps == verify.REFERENCE


def test_a_held_out_point_of_the_fit_fails_before_any_grid_run(tmp_path, monkeypatch):
    fit = StandIn(tmp_path, monkeypatch)
    summary = json.loads(surrogate.summary_path(fit.build).read_text())
    _, points = verify.held_out(BOX)
    summary["cells"][FULL["hd"]]["topologies"]["two"]["points"][4] = list(points[9])
    surrogate.summary_path(fit.build).write_text(json.dumps(summary))
    with pytest.raises(verify.VerifyError, match="one of the fit's own points"):
        benchmark.run(fit, build=fit.build, log=lambda line: None)
    assert fit.requests == [] and not (fit.build / "benchmark").exists()
