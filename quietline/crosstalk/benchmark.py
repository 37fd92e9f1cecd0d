import time

import numpy as np

from ..lines.ladder_size import REFERENCE
from ..simulation import kit
from ..simulation.layout import BuildLayout
from ..simulation.outputs import StepOutputs
from . import production, surrogate, tables, verify

# nodes a side of the brute-force grid, spaced evenly in log eta and log length
GRID_NODES = 8
METHODS = ("surrogate", "grid")
TOPOLOGY_ORDER = ("two", "three", "ring")


class BenchmarkError(Exception):
    pass


def folder(build):
    return BuildLayout(build).benchmark


def grid_axes(box, count=GRID_NODES):
    return tables.grid_nodes(box.etas[0], box.etas[1], count), tables.grid_nodes(box.lengths_um[0],
                                                                                 box.lengths_um[1], count)


def grid_tables(etas, lengths, nodes):
    """nodes maps (eta index, length index) to the outputs simulated at that node. Each output gets
    a table that is bilinear in log eta and log length between the nodes."""
    missing = [(i, j) for i in range(len(etas)) for j in range(len(lengths)) if (i, j) not in nodes]
    if missing:
        i, j = missing[0]
        raise BenchmarkError(f"the grid has no run at {len(missing)} of its nodes, the first at eta {etas[i]:.3g} "
                             f"and {lengths[j]:.4g} um")
    found = {}
    for name in production.OUTPUTS:
        values = np.empty((len(etas), len(lengths)))
        for i in range(len(etas)):
            for j in range(len(lengths)):
                if name not in nodes[(i, j)]:
                    raise BenchmarkError(f"the run at eta {etas[i]:.3g} and {lengths[j]:.4g} um gives no {name}")
                values[i, j] = nodes[(i, j)][name]
        found[name] = tables.CrosstalkTable(name, etas, lengths, values)
    return found


def fit_simulations(summary, cell_name, topology):
    count = verify.topology_entry(summary, cell_name, topology).get("simulations")
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise BenchmarkError(f"the surrogate's summary gives no count of simulations of {cell_name} {topology}")
    return count


def fit_figures(build, cells, kit_names, summary):
    """The simulations and uncertain tables of each fit by (kit, pair, topology), read before any
    run, which also fails when a held-out point is a node of the grid or a sample of the fit."""
    found = {}
    for cell in cells:
        for topology, box in surrogate.boxes(build, cell).items():
            unit, _ = verify.held_out(box, cell, topology)
            etas, lengths = grid_axes(box)
            verify.disjoint([box.to_unit(eta, length) for eta in etas for length in lengths], unit)
            for kit_name in kit_names:
                full = kit.full_name(kit_name, cell)
                verify.disjoint(verify.fit_units(summary, full, topology, box), unit)
                found[(kit_name, cell, topology)] = (
                    fit_simulations(summary, full, topology),
                    verify.uncertain_tables(verify.deviation_ratios(summary, full, topology)))
    return found


def grid_runs(pool, build, cells, kit_names):
    """Production decks at every node of each topology's grid, one row of eta a deck. Returns the
    axes by (pair, topology) and the outputs by (kit, pair, topology) and node."""
    requests, keys, axes = [], [], {}
    for cell in cells:
        for topology, box in surrogate.boxes(build, cell).items():
            etas, lengths = grid_axes(box)
            axes[(cell, topology)] = (etas, lengths)
            for kit_name in kit_names:
                full = kit.full_name(kit_name, cell)
                for row, eta in enumerate(etas):
                    requests.append(production.DeckRequest(kit_name, full, topology,
                                                           [(float(eta), float(length)) for length in lengths],
                                                           label=f"grid.row{row + 1}"))
                    keys.append((kit_name, cell, topology, row))
    built = production.build_decks(pool, requests, build)
    results = pool.run([deck for deck, _ in built])
    nodes = {}
    for (kit_name, cell, topology, row), (_, plan), values in zip(keys, built, results):
        for column, figures in enumerate(production.deck_figures(values, plan)):
            nodes.setdefault((kit_name, cell, topology), {})[(row, column)] = production.outputs(figures)
    return axes, nodes


def judged(method, kit_name, cell, topology, read, rows, simulations, uncertain_names):
    """The worst point of every table of one method, with its counts."""
    worsts, _, _ = verify.compare(kit_name, cell, topology, read, rows)
    missed = [worst for worst in worsts if verify.misses(worst.share)]
    worst = max(worsts, key=lambda item: item.share)
    return {"method": method, "kit": kit_name, "cell": cell, "topology": topology, "simulations": simulations,
            "tables": len(worsts), "worst": worst.__dict__, "missed": [item.key for item in missed],
            "uncertain": sorted(verify.key_of(kit_name, kit.full_name(kit_name, cell), topology, name)
                                for name in uncertain_names),
            "shares": {item.name: item.share for item in worsts}}


def totals(entries):
    """One row of a kit and method from its topologies. The first of equal worst shares wins."""
    worst = None
    for entry in entries:
        if worst is None or entry["worst"]["share"] > worst["share"]:
            worst = entry["worst"]
    missed = [key for entry in entries for key in entry["missed"]]
    uncertain = [key for entry in entries for key in entry["uncertain"]]
    return {"simulations": sum(entry["simulations"] for entry in entries),
            "tables": sum(entry["tables"] for entry in entries), "worst": worst, "missed": missed,
            "uncertain": uncertain, "left_out": sorted(set(missed) | set(uncertain))}


def run(pool, build="build", cells=("buf_8",), kit_names=("hdll", "hd"), run_name="of this build", log=print):
    """The surrogate's tables are the fit's own, before the unseen-point check publishes them, so
    that both methods are judged on every table they made."""
    target = folder(build)
    with StepOutputs(target / "result.json", target / "report.md") as outputs:
        start = time.monotonic()
        summary = verify.read_summary(build)
        fits = fit_figures(build, cells, kit_names, summary)

        # brute-force grid
        axes, nodes = grid_runs(pool, build, cells, kit_names)
        grid_seconds = time.monotonic() - start
        log(f"benchmark: {sum(len(found) for found in nodes.values())} grid runs in {grid_seconds:.0f} s")

        # held-out runs of the check
        held = verify.held_out_runs(pool, build, cells, kit_names, summary)

        # both methods at the held-out points
        entries = []
        for (kit_name, cell, topology), rows in held.items():
            full = kit.full_name(kit_name, cell)
            fitted = surrogate.read_values(build, kit_name, full, topology, surrogate.fit_folder(build, kit_name, full))
            simulations, uncertain_names = fits[(kit_name, cell, topology)]
            entries.append(judged("surrogate", kit_name, cell, topology, fitted, rows, simulations, uncertain_names))
            etas, lengths = axes[(cell, topology)]
            gridded = grid_tables(etas, lengths, nodes[(kit_name, cell, topology)])
            entries.append(judged("grid", kit_name, cell, topology, gridded, rows, len(etas) * len(lengths), {}))

        # summary and report
        kits = {f"{kit_name}/{method}": totals([entry for entry in entries
                                                 if entry["kit"] == kit_name and entry["method"] == method])
                for kit_name in kit_names for method in METHODS}
        result = {"run": run_name, "fit": summary["fit"], "grid_nodes": GRID_NODES, "points": verify.POINTS,
                  "grid_seconds": round(grid_seconds, 1), "seconds": round(time.monotonic() - start, 1),
                  "entries": entries, "kits": kits}
        text = report(result, kit_names)
        outputs.write_json(target / "result.json", result)
        outputs.write_text(target / "report.md", text)
    return result, text


def bounds(share):
    return f"{share:.2f}"


def report(result, kit_names):
    count = result["grid_nodes"]
    lines = [
        "# The surrogate against a brute-force grid",
        "",
        f"Written by `python -m quietline` (quietline/crosstalk/benchmark.py) in the run {result['run']}.",
        "",
        f"The brute-force tables of each kit and topology are bilinear in log eta and log length between "
        f"production decks on a grid of {count} by {count} nodes, spaced evenly in log over the pair's shared box "
        f"and simulated with the production ladder. The surrogate's tables are those of fit {result['fit']} "
        f"before the unseen-point check publishes them. Both are set against the same direct runs at the {result['points']} held-out points "
        f"of each topology, simulated with N = {REFERENCE} ladders, and judged by the unseen-point check's bound "
        "of 5 % or 2 ps on arrivals and slews and 20 mV on glitch peaks, the worst point of each table counting. "
        "No held-out point is a node of the grid or a sample of the fit. Errors are shares of the bound, and a "
        "table misses above 1. A surrogate table whose predictive standard deviation passes its bound at a "
        "node is left out as uncertain by the check, and the grid has no such rule.",
        "",
        f"The grid's runs took {result['grid_seconds']:.0f} s of wall time and the whole benchmark "
        f"{result['seconds']:.0f} s.",
        "",
        "## Both methods",
        "",
        "| kit | method | simulations | tables | worst error | worst table | tables that miss | left out as "
        "uncertain | left out in all |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    # methods side by side
    for kit_name in kit_names:
        for method in METHODS:
            entry = result["kits"][f"{kit_name}/{method}"]
            worst = entry["worst"]
            where = f"{worst['key'].split('/', 2)[2]} at eta {worst['eta']:.3g} and {worst['length_um']:.4g} um"
            uncertain = str(len(entry["uncertain"])) if method == "surrogate" else "no such rule"
            lines.append(f"| {kit_name} | {method} | {entry['simulations']} | {entry['tables']} | "
                         f"{bounds(worst['share'])} | {where} | {len(entry['missed'])} | {uncertain} | "
                         f"{len(entry['left_out'])} |")

    # each topology
    lines += ["", "## By topology", "",
              "| kit | topology | surrogate simulations | grid simulations | surrogate worst | grid worst | "
              "surrogate misses | grid misses |", "|---|---|---|---|---|---|---|---|"]
    entries = {(entry["kit"], entry["topology"], entry["method"]): entry for entry in result["entries"]}
    topologies = sorted({entry["topology"] for entry in result["entries"]}, key=TOPOLOGY_ORDER.index)
    for kit_name in kit_names:
        for topology in topologies:
            fitted, gridded = entries[(kit_name, topology, "surrogate")], entries[(kit_name, topology, "grid")]
            lines.append(f"| {kit_name} | {topology} | {fitted['simulations']} | {gridded['simulations']} | "
                         f"{bounds(fitted['worst']['share'])} | {bounds(gridded['worst']['share'])} | "
                         f"{len(fitted['missed'])} | {len(gridded['missed'])} |")

    # tables that miss in either
    lines += ["", "## Tables that miss", "",
              "Every table that misses in one method or both, with the worst error of each method.", "",
              "| kit | topology | table | surrogate | grid |", "|---|---|---|---|---|"]
    rows = 0
    for kit_name in kit_names:
        for topology in topologies:
            fitted, gridded = entries[(kit_name, topology, "surrogate")], entries[(kit_name, topology, "grid")]
            for name in production.OUTPUTS:
                first, second = fitted["shares"][name], gridded["shares"][name]
                if verify.misses(first) or verify.misses(second):
                    rows += 1
                    lines.append(f"| {kit_name} | {topology} | {name} | {bounds(first)} | {bounds(second)} |")
    if not rows:
        lines += ["| none | | | | |"]
    return "\n".join(lines) + "\n"
