import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..lines.ladder_size import REFERENCE
from ..simulation import kit
from ..simulation.layout import BuildLayout
from ..simulation.outputs import StepOutputs
from . import production, surrogate, tables

# the held-out points come from a Sobol sequence of their own, never the surrogate's
SEED = 34
POINTS = 16
# Fixed points of every pair and topology, as shares of the box's log eta and log length. The
# out-phase windows change fastest at the largest eta on the longest lines, where sixteen points
# drawn to fill the box seldom land. None lies on the surrogate's candidate grid.
EDGE_POINTS = ((1.0, 0.91), (1.0, 0.955), (1.0, 0.99), (0.97, 0.97), (0.99, 0.94))
# fixed points of single pairs, in eta and um, near the steepest places of their tables and where
# a table strays between the samples at the largest eta
PAIR_POINTS = {
    ("buf_8", "ring"): ((15.37, 1732.0), (15.38, 1861.0), (14.63, 1861.0), (15.0, 1929.0), (14.63, 2000.0),
                        (10.41, 65.45)),
    ("buf_8", "two"): ((2.448, 1732.0),),
    ("clkbuf_4", "two"): ((2.448, 1000.0), (2.448, 1134.0)),
    ("clkbuf_4", "ring"): ((15.38, 277.7), (15.0, 277.7), (14.63, 277.7), (14.63, 310.0), (13.5, 310.0)),
}
CHECK = "tables"
# A table whose fit's predictive standard deviation passes its bound at any node is left out,
# whatever its held-out points give. The surrogate's summary names the largest ratio of each table.
RATIO_FIELD = "node_ratios"
# histogram bins as bound shares
BINS = (0.0, 0.25, 0.5, 1.0, 2.0, math.inf)


class VerifyError(Exception):
    pass


def held_out(box, cell="", topology="", count=POINTS, seed=SEED):
    """Unit points and their (eta, length in um): the Sobol points, then the edge points, then the
    pair's own points of this topology."""
    fixed = []
    for eta, length_um in PAIR_POINTS.get((cell, topology), ()):
        if not (box.etas[0] <= eta <= box.etas[1] and box.lengths_um[0] <= length_um <= box.lengths_um[1]):
            raise VerifyError(f"the fixed point of {cell} {topology} at eta {eta:g} and {length_um:g} um lies "
                              f"outside its box, eta {box.etas[0]:.4g} to {box.etas[1]:.4g} and "
                              f"{box.lengths_um[0]:.4g} um to {box.lengths_um[1]:.4g} um")
        fixed.append(box.to_unit(eta, length_um))
    unit = np.vstack([surrogate.unit_points(count, seed=seed), np.array(EDGE_POINTS, float),
                      np.array(fixed, float).reshape(-1, 2)])
    return unit, [box.from_unit(point) for point in unit]


def disjoint(fit_unit, held_unit, tolerance=1e-9):
    """Raises VerifyError when a held-out point is one of the fit's own points."""
    fit_unit = np.asarray(fit_unit, float).reshape(-1, 2)
    for point in np.asarray(held_unit, float).reshape(-1, 2):
        if len(fit_unit) and np.min(np.max(np.abs(fit_unit - point), axis=1)) <= tolerance:
            raise VerifyError(f"held-out point {tuple(point)} is one of the fit's own points")


def share(name, table_value, simulated):
    """The bound is taken at the simulated value, not the table's."""
    if not (math.isfinite(table_value) and math.isfinite(simulated)):
        raise VerifyError(f"{name}: a value is not finite (table {table_value!r}, simulation {simulated!r})")
    return abs(table_value - simulated) / surrogate.bound(name, simulated)


def misses(value):
    return value > 1.0


@dataclass
class Worst:
    key: str
    name: str
    share: float
    table: float
    simulated: float
    eta: float
    length_um: float


def worst_of(key, name, rows):
    """Each row is (eta, length_um, table, simulated), and the first of equal shares wins."""
    if not rows:
        raise VerifyError(f"{key}: no held-out point to judge")
    best = None
    for eta, length_um, table_value, simulated in rows:
        value = share(name, table_value, simulated)
        if best is None or value > best.share:
            best = Worst(key, name, value, table_value, simulated, eta, length_um)
    return best


def describe(worst):
    error = worst.table - worst.simulated
    if worst.name.startswith("glitch."):
        text = f"{error * 1e3:+.1f} mV (bound 20 mV)"
    else:
        percent = 100 * error / abs(worst.simulated) if worst.simulated else math.inf
        text = f"{percent:+.2f} % or {error * 1e12:+.2f} ps (bound 5 % or 2 ps)"
    return f"held-out worst {text} at eta {worst.eta:.3g} and {worst.length_um:.4g} um"


def key_of(kit_name, cell, topology, name):
    return f"{kit_name}/{cell}/{topology}/{name}"


def left_out_reasons(worsts, uncertain_keys):
    """Each table left out, keyed as the worsts are, with its reason. uncertain_keys maps the key of
    an uncertain table to its ratio."""
    reasons = {}
    for worst in worsts:
        found = []
        if worst.key in uncertain_keys:
            found.append(describe_uncertain(uncertain_keys[worst.key]))
        if misses(worst.share):
            found.append(describe(worst))
        if found:
            reasons[worst.key] = ", and ".join(found)
    return reasons


def pending_problems(worsts, uncertain_keys, pending_rows, cells):
    """A table left out, for a miss or as uncertain, must stand on the list as
    quietline:tables:KIT/CELL/TOPOLOGY/OUTPUT, and a listed one that is neither any more must come off.
    Rows of cells that this run did not simulate are only named as not measured (DR-9)."""
    measured = {worst.key: worst for worst in worsts}
    reasons = left_out_reasons(worsts, uncertain_keys)
    listed = {row.item: row for row in pending_rows if row.name == "quietline" and row.check == CHECK}
    problems, unmeasured = [], []

    # rows of this run's tables
    for key, worst in sorted(measured.items()):
        if key in reasons and key not in listed:
            problems.append(f"{key} is left out ({reasons[key]}) and is not on signoff/pending as "
                            f"quietline:{CHECK}:{key}")
        if key not in reasons and key in listed:
            problems.append(f"quietline:{CHECK}:{key} is on signoff/pending but meets the bound now "
                            f"({describe(worst)}) and its fit is certain; take it off")

    # listed rows not measured
    for key, row in sorted(listed.items()):
        if key in measured:
            continue
        parts = key.split("/")
        if len(parts) != 4:
            problems.append(f"line {row.line}: quietline:{CHECK}:{key} is not KIT/CELL/TOPOLOGY/OUTPUT")
        elif f"{parts[0]}/{parts[1]}" in cells:
            problems.append(f"line {row.line}: quietline:{CHECK}:{key} names no table of this run")
        else:
            unmeasured.append(f"quietline:{CHECK}:{key}")
    return problems, unmeasured


def histogram(shares):
    counts = [0] * (len(BINS) - 1)
    for value in shares:
        for index in range(len(BINS) - 1):
            if BINS[index] <= value < BINS[index + 1]:
                counts[index] += 1
                break
    return counts


def sign(value, floor):
    if abs(value) <= floor:
        return 0
    return 1 if value > 0 else -1


def twin_signs(name, hdll_table, hd_table, hdll_simulated, hd_simulated):
    """A difference within a tenth of the bound at hd's simulated value counts as none, in the
    tables and in simulation alike."""
    floor = 0.1 * surrogate.bound(name, hd_simulated)
    return sign(hdll_table - hd_table, floor) == sign(hdll_simulated - hd_simulated, floor)


def mode_of(name):
    quantity, *rest = name.split(".")
    return "glitch" if quantity == "glitch" else rest[0]


def publish(build, kit_name, cell, topology, left_out, folder, fit):
    """Each table that missed moves to left_out with its reason, and every file keeps its fit's
    stamp."""
    source = surrogate.fit_folder(build, kit_name, cell)
    written = []
    for quantity in surrogate.QUANTITY_UNITS:
        table_file = tables.read_table_file(source / tables.file_name(topology, quantity))
        if table_file.fit != fit:
            raise VerifyError(f"{source / tables.file_name(topology, quantity)} belongs to fit {table_file.fit}, "
                              f"but {surrogate.summary_path(build)} holds fit {fit}; run the surrogate again")
        for name, reason in left_out.items():
            short = name.split(".", 1)[1]
            if name.startswith(quantity + ".") and short in table_file.tables:
                del table_file.tables[short]
                table_file.left_out[short] = reason
        written.append(tables.write_table_file(folder, table_file))
    return written


def topology_entry(summary, cell_name, topology):
    cells = summary.get("cells")
    entry = cells.get(cell_name) if isinstance(cells, dict) else None
    if not isinstance(entry, dict):
        raise VerifyError(f"the surrogate's summary holds no {cell_name}; run the surrogate first")
    found = entry.get("topologies", {}).get(topology) if isinstance(entry.get("topologies"), dict) else None
    if not isinstance(found, dict):
        raise VerifyError(f"the surrogate's summary holds no {topology} fit of {cell_name}; run the surrogate again")
    return found


def real(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def fit_units(summary, cell_name, topology, box):
    points = topology_entry(summary, cell_name, topology).get("points")
    if (not isinstance(points, list) or not points
            or not all(isinstance(point, list) and len(point) == 2 and all(real(value) and value > 0 for value in point)
                       for point in points)):
        raise VerifyError(f"the surrogate's summary lists no readable fit points of {cell_name} {topology}")
    return [box.to_unit(eta, length_um) for eta, length_um in points]


def deviation_ratios(summary, cell_name, topology):
    """The largest predictive standard deviation of each table over its bound, at the table's own
    nodes, as the surrogate wrote it."""
    ratios = topology_entry(summary, cell_name, topology).get(RATIO_FIELD)
    if not isinstance(ratios, dict):
        raise VerifyError(f"the surrogate's summary gives no {RATIO_FIELD} of {cell_name} {topology}; "
                          "run the surrogate again")
    missing = [name for name in production.OUTPUTS if name not in ratios]
    if missing:
        raise VerifyError(f"the surrogate's {RATIO_FIELD} of {cell_name} {topology} lack {', '.join(missing)}")
    for name in production.OUTPUTS:
        if not real(ratios[name]) or ratios[name] < 0:
            raise VerifyError(f"the surrogate's {RATIO_FIELD} of {cell_name} {topology} give {name} as "
                              f"{ratios[name]!r}, not a finite ratio")
    return {name: float(ratios[name]) for name in production.OUTPUTS}


def uncertain_tables(ratios):
    """The tables whose ratio passes 1 at some node, each with that ratio."""
    return {name: ratio for name, ratio in ratios.items() if surrogate.uncertain(ratio)}


def describe_uncertain(ratio):
    return f"uncertain: the fit's predictive standard deviation reaches {ratio:.3f} times its bound at a node"


def read_summary(build):
    """The surrogate's own reader refuses a summary that is missing, garbled or of another format."""
    try:
        return surrogate.read_summary(build)
    except surrogate.SurrogateError as error:
        raise VerifyError(str(error)) from None


def held_out_runs(pool, build, cells, kit_names, summary):
    """Direct runs at the held-out points of every twin pair and topology, keyed by (kit, pair,
    topology), each a list of ((eta, length_um), outputs). Each deck is refused before any run when
    a point is one of the fit's own."""
    requests, keys = [], []
    for cell in cells:
        for topology, box in surrogate.boxes(build, cell).items():
            unit, points = held_out(box, cell, topology)
            for kit_name in kit_names:
                full = kit.full_name(kit_name, cell)
                disjoint(fit_units(summary, full, topology, box), unit)
                requests.append(production.DeckRequest(kit_name, full, topology, points, steps=REFERENCE,
                                                       label="heldout"))
                keys.append((kit_name, cell, topology))
    built = production.build_decks(pool, requests, build)
    results = pool.run([deck for deck, _ in built])
    simulated = {}
    for key, (_, plan), values in zip(keys, built, results):
        for point, figures in zip(plan.points, production.deck_figures(values, plan)):
            simulated.setdefault(key, []).append(((point.eta, point.length_um), production.outputs(figures)))
    return simulated


def compare(kit_name, cell, topology, read, rows):
    """read maps each output to a table, and each row is ((eta, length_um), simulated outputs).
    Returns the worst point of every output, a record of every point, and the worst point of every
    part. The parts are differences of arrivals and are reported, not gated."""
    full = kit.full_name(kit_name, cell)
    absent = [name for name in production.OUTPUTS if name not in read]
    if absent:
        raise VerifyError(f"the tables of {full} {topology} hold no {', '.join(absent)}")
    # table values at each point
    points = []
    for (eta, length_um), outputs in rows:
        missing = [name for name in production.OUTPUTS if name not in outputs]
        if missing:
            raise VerifyError(f"the direct run of {full} {topology} at eta {eta:.3g} and {length_um:.4g} um gives "
                              f"no {', '.join(missing)}")
        points.append((eta, length_um, {name: read[name].lookup(eta, length_um) for name in production.OUTPUTS},
                       outputs))
    # gated outputs
    worsts, records = [], []
    for name in production.OUTPUTS:
        judged = [(eta, length_um, looked[name], outputs[name]) for eta, length_um, looked, outputs in points]
        worsts.append(worst_of(key_of(kit_name, full, topology, name), name, judged))
        records += [{"kit": kit_name, "cell": cell, "topology": topology, "name": name, "eta": eta,
                     "length_um": length_um, "table": table_value, "simulated": value,
                     "share": share(name, table_value, value)}
                    for eta, length_um, table_value, value in judged]
    # parts of the arrivals
    parts = []
    for mode in production.TABLE_MODES:
        for edge in production.EDGES:
            split = [(eta, length_um, production.parts(looked, mode, edge), production.parts(outputs, mode, edge))
                     for eta, length_um, looked, outputs in points]
            for part in split[0][2]:
                name = f"part.{mode}.{edge}.{part}"
                parts.append(worst_of(key_of(kit_name, full, topology, name), name,
                                      [(eta, length_um, table[part], simulated[part])
                                       for eta, length_um, table, simulated in split]))
    return worsts, records, parts


def check(pool, build="build", cells=("buf_8",), kit_names=("hdll", "hd"), pending_rows=(), run_name="of this build",
          log=print):
    """The held-out runs are judged against the fit's own tables, and the step then publishes them
    less the tables that miss or that the fit leaves uncertain."""
    folder = BuildLayout(build).verify
    published = {(kit_name, cell): tables.table_folder(build, kit_name, kit.full_name(kit_name, cell))
                 for kit_name in kit_names for cell in cells}
    with StepOutputs(folder / "result.json", folder / "report.md", folder / "histograms.png",
                     *published.values()) as outputs:
        # uncertain tables of the fit
        start = time.monotonic()
        summary = read_summary(build)
        uncertain_keys = {}
        for cell in cells:
            for kit_name in kit_names:
                full = kit.full_name(kit_name, cell)
                for topology in surrogate.boxes(build, cell):
                    found = uncertain_tables(deviation_ratios(summary, full, topology))
                    uncertain_keys.update({key_of(kit_name, full, topology, name): ratio
                                           for name, ratio in found.items()})

        # direct runs and the fit's tables
        simulated = held_out_runs(pool, build, cells, kit_names, summary)
        worsts, records, parts = [], [], []
        for (kit_name, cell, topology), rows in simulated.items():
            full = kit.full_name(kit_name, cell)
            read = surrogate.read_values(build, kit_name, full, topology, surrogate.fit_folder(build, kit_name, full))
            found = compare(kit_name, cell, topology, read, rows)
            worsts += found[0]
            records += found[1]
            parts += found[2]

        # publish the tables kept
        reasons = left_out_reasons(worsts, uncertain_keys)
        for (kit_name, cell, topology) in simulated:
            full = kit.full_name(kit_name, cell)
            prefix = f"{kit_name}/{full}/{topology}/"
            left_out = {key[len(prefix):]: reason for key, reason in reasons.items() if key.startswith(prefix)}
            publish(build, kit_name, full, topology, left_out, outputs.folder(published[(kit_name, cell)]),
                    summary["fit"])

        # pending list and report
        run_cells = {f"{kit_name}/{kit.full_name(kit_name, cell)}" for kit_name in kit_names for cell in cells}
        problems, unmeasured = pending_problems(worsts, uncertain_keys, pending_rows, run_cells)
        seconds = time.monotonic() - start
        result = {"run": run_name, "fit": summary["fit"], "seconds": round(seconds, 1), "points": POINTS,
                  "edge_points": len(EDGE_POINTS),
                  "records": records, "worst": [worst.__dict__ for worst in worsts],
                  "uncertain": uncertain_keys, "parts": [worst.__dict__ for worst in parts]}
        text = report(result, kit_names, run_name)
        outputs.write_json(folder / "result.json", result)
        outputs.write_text(folder / "report.md", text)
        picture(outputs.path(folder / "histograms.png"), records, kit_names)
    return worsts, uncertain_keys, problems, unmeasured, text


def picture(path, records, kit_names):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pairs = sorted({record["cell"] for record in records})
    modes = [*production.TABLE_MODES, "glitch"]
    figure, axes = pyplot.subplots(len(pairs), len(modes), figsize=(3 * len(modes), 2.6 * len(pairs)), squeeze=False)
    edges = [0.0, 0.25, 0.5, 1.0, 2.0, 4.0]
    for row, cell in enumerate(pairs):
        for column, mode in enumerate(modes):
            axis = axes[row][column]
            for kit_name in kit_names:
                shares = [min(record["share"], 3.99) for record in records
                          if record["cell"] == cell and record["kit"] == kit_name and mode_of(record["name"]) == mode]
                axis.hist(shares, bins=edges, alpha=0.6, label=kit_name)
            axis.axvline(1.0, color="black", linewidth=0.8)
            axis.set_title(f"{cell} {mode.replace('_', '-')}", fontsize=8)
            axis.set_xlabel("error / bound", fontsize=7)
            axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=90, format="png")
    pyplot.close(figure)
    return path


def share_table(worsts, names, columns, uncertain_keys):
    """Rows of names, columns of (kit, cell, topology), each entry the worst share of that table."""
    lines = ["| table | " + " | ".join(f"{kit_name} {topology}" for kit_name, _, topology in columns) + " |",
             "|---|" + "---|" * len(columns)]
    by_key = {worst.key: worst for worst in worsts}
    for name in names:
        cells = []
        for kit_name, full, topology in columns:
            key = key_of(kit_name, full, topology, name)
            worst = by_key.get(key)
            mark = " u" if key in uncertain_keys else ""
            cells.append("" if worst is None else f"{worst.share:.2f}{mark}")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def report(result, kit_names, run_name):
    records = result["records"]
    worsts = [Worst(**entry) for entry in result["worst"]]
    lines = [
        "# Unseen-point check of the tables",
        "",
        f"Written by `python -m quietline` (quietline/crosstalk/verify.py) in the run {run_name}.",
        "",
        f"Each twin pair and topology is checked at {POINTS} held-out points from a scrambled Sobol sequence of "
        f"its own (seed {SEED}), at {len(EDGE_POINTS)} fixed points at the largest eta on the longest lines and "
        "in the last interval of both axes, and at the fixed points that some pairs name for a topology, the "
        "same points for both twins, on the pair's shared axes. Each point is "
        f"simulated directly with N = {REFERENCE} ladders on the extracted cell netlists through the production "
        "deck template, and set against the value read from the fit's tables. The bound is 5 % or 2 ps, "
        "whichever is larger, on arrivals and slews, and 20 mV on glitch peaks, and the worst point of each table "
        "counts. A table that misses is left out of `build/tables` and stands on `signoff/pending` by name with "
        "its error. A table whose fit's predictive standard deviation passes its bound at any node is left out "
        "as uncertain in the same way, whatever its held-out points give.",
        "",
        f"The check took {result['seconds']:.0f} s of wall time.",
        "",
        "## Error histograms",
        "",
        "Errors as shares of the bound, over every output, edge, topology and held-out point of a mode. "
        "`build/verify/histograms.png` draws the same counts.",
        "",
        "| pair | kit | mode | under 0.25 | 0.25 to 0.5 | 0.5 to 1 | 1 to 2 | 2 and over |",
        "|---|---|---|---|---|---|---|---|",
    ]
    # error histograms
    for cell in sorted({record["cell"] for record in records}):
        for kit_name in kit_names:
            for mode in [*production.TABLE_MODES, "glitch"]:
                counts = histogram(record["share"] for record in records if record["cell"] == cell
                                   and record["kit"] == kit_name and mode_of(record["name"]) == mode)
                lines.append(f"| {cell} | {kit_name} | {mode.replace('_', '-')} | "
                             + " | ".join(str(count) for count in counts) + " |")

    # worst point of every table
    uncertain_keys = result["uncertain"]
    lines += ["", "## Worst point of every table", "",
              "The worst error of each table as a share of its bound, by output, kit and topology. An entry over 1 "
              "misses, and an entry marked u is left out as uncertain.", ""]
    columns = sorted({(worst.key.split("/")[0], worst.key.split("/")[1], worst.key.split("/")[2]) for worst in worsts},
                     key=lambda item: (item[1], kit_names.index(item[0]), ["two", "three", "ring"].index(item[2])))
    lines += share_table(worsts, production.OUTPUTS, columns, uncertain_keys)
    missed = [worst for worst in worsts if misses(worst.share)]
    doubtful = [worst for worst in worsts if worst.key in uncertain_keys]
    left = left_out_reasons(worsts, uncertain_keys)
    lines += ["", f"{len(missed)} of the {len(worsts)} tables miss, {len(doubtful)} are uncertain, and "
                  f"{len(left)} are left out in all."]
    if left:
        lines += ["", "| table | reason |", "|---|---|"]
        lines += [f"| {key} | {reason} |" for key, reason in sorted(left.items())]

    # parts of the arrivals
    parts = [Worst(**entry) for entry in result["parts"]]
    names = list(dict.fromkeys(worst.name for worst in parts))
    lines += ["", "## Parts of the arrivals", "",
              "The driver part is the near-end arrival, the wire part the far end's less the near end's, and the "
              "receiver part the receiver output's less the far end's. The SDF writes these differences of the "
              "tables. Their worst errors at the same points, as shares of 5 % or 2 ps of the simulated part, are "
              "reported here and gate nothing.", ""]
    lines += share_table(parts, names, columns, {})

    # twin ordering
    lines += ["", "## Twin ordering", "",
              "For every held-out point and output, whether hdll less hd from the tables has the sign that direct "
              "simulation gives. A simulated difference within a tenth of the bound counts as none, and then the "
              "tables must give none too.", "",
              "| pair | topology | eta | length um | outputs whose sign matches |", "|---|---|---|---|---|"]
    total, matched = 0, 0
    keyed = {(record["kit"], record["cell"], record["topology"], record["name"], record["eta"], record["length_um"]):
             record for record in records}
    points = sorted({(record["cell"], record["topology"], record["eta"], record["length_um"]) for record in records},
                    key=lambda item: (item[0], ["two", "three", "ring"].index(item[1]), item[3], item[2]))
    if len(kit_names) == 2:
        for cell, topology, eta, length_um in points:
            count = 0
            for name in production.OUTPUTS:
                first = keyed[(kit_names[0], cell, topology, name, eta, length_um)]
                second = keyed[(kit_names[1], cell, topology, name, eta, length_um)]
                count += twin_signs(name, first["table"], second["table"], first["simulated"], second["simulated"])
            total += len(production.OUTPUTS)
            matched += count
            lines.append(f"| {cell} | {topology} | {eta:.3g} | {length_um:.4g} | {count} of {len(production.OUTPUTS)} |")
        lines += ["", f"The sign matches in {matched} of {total} comparisons."]
    return "\n".join(lines) + "\n"
