import math
from pathlib import Path

from . import analytic, modes
from .bus import GLITCH, Bus, Point, ideal_deck

RESISTANCE = 1e3
CAPACITANCE = 1e-12
RC = RESISTANCE * CAPACITANCE
STEPS = 40

MOMENT_SHARE = 0.01
PEAK_SHARE = 0.02
PEAK_FLOOR = 0.005

# The check's own drive numbers, written here apart from quietline.modes: the deck takes its
# aggressor edges from the modes, the core takes E2 from this table, so a swapped mode shows.
MODE_E2 = {modes.IN_PHASE: 1.0, modes.QUIET: 0.0, modes.OUT_PHASE: -1.0}
TOPOLOGIES = {"two": (1, False), "three": (2, False), "ring": (1, True)}
ETAS = (0.4, 1.0, 4.0)
TERMINATIONS = ((0.0, 0.0), (0.5, 0.3))

# the paper's printed values at eta = 1
PAPER_OPPOSITE_PEAK = {"two": 0.27, "three": 0.40, "ring": 0.38}
PAPER_SAME_PEAK = {"two": 0.25, "three": 0.40, "ring": 0.33}
PAPER_THREE_LINE_DELAY = {modes.IN_PHASE: 0.37, modes.QUIET: 0.98, modes.OUT_PHASE: 2.0}


class IdealisedError(Exception):
    pass


def core_moments(point):
    """m0 and m1 of the analytic core, with E2 from the check's own table."""
    n, infinite = TOPOLOGIES[point.topology]
    e2 = MODE_E2[point.drive]
    if point.opposite:
        return analytic.opposite_moments(n, point.eta, 1.0, e2, infinite)
    return analytic.same_direction_moments(n, point.eta, point.rt, point.ct, 1.0, e2, infinite)


def moment_points():
    points = []
    for topology in TOPOLOGIES:
        for mode in MODE_E2:
            for eta in ETAS:
                for rt, ct in TERMINATIONS:
                    points.append(Point(topology, False, mode, eta, rt, ct))
                points.append(Point(topology, True, mode, eta))
    return points


def peak_points():
    return [Point(topology, opposite, GLITCH, eta) for topology in TOPOLOGIES for opposite in (True, False)
            for eta in ETAS]


def measured(values, name):
    if name not in values:
        raise IdealisedError(f"measure {name} is missing")
    value = values[name]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise IdealisedError(f"measure {name} is not a finite number: {value!r}")
    return float(value)


def run(pool, points, moments):
    """Figures of every point from N = 40 ideal-source decks, one deck a topology and drive end."""
    groups = {}
    for point in points:
        groups.setdefault((point.topology, point.opposite), []).append(point)
    built = []
    for (topology, opposite), members in sorted(groups.items()):
        name = f"idealised.{'moments' if moments else 'peaks'}.{topology}.{'opposite' if opposite else 'same'}"
        # the three-line same-direction moment deck is this step's convergence re-run
        rerun = moments and topology == "three" and not opposite
        deck = ideal_deck(Bus(topology, STEPS, opposite), [point.case() for point in members], name,
                          RESISTANCE, CAPACITANCE, rerun=rerun, moments=moments, factor=12 if moments else 6)
        built.append((members, deck))
    outputs = pool.run([deck for _, deck in built])
    results = {}
    for (members, _), values in zip(built, outputs):
        for k, point in enumerate(members):
            if moments:
                results[point] = {
                    "m0": measured(values, f"m0_{k}") / RC,
                    "m1": measured(values, f"m1_{k}") / RC**2,
                    "t50": measured(values, f"t50_{k}") / RC,
                    "slope": (measured(values, f"t80_{k}") - measured(values, f"t20_{k}")) / RC,
                }
            else:
                results[point] = {"peak": max(abs(measured(values, f"vmax_{k}")), abs(measured(values, f"vmin_{k}")))}
    return results


def moment_misses(rows):
    """Rows (label, measured m0, m1, core m0, m1) outside 1 %, and the worst share of the bound."""
    misses, worst = [], (0.0, None)
    for label, m0, m1, core_m0, core_m1 in rows:
        for name, value, core in (("m0", m0, core_m0), ("m1", m1, core_m1)):
            error = abs(value - core) / abs(core)
            if error / MOMENT_SHARE > worst[0]:
                worst = (error / MOMENT_SHARE, f"{label} {name}")
            if error > MOMENT_SHARE:
                misses.append(f"{label}: {name} {value:.5g} against the core's {core:.5g} ({error:.2%})")
    return misses, worst


def peak_misses(rows):
    """Rows (label, measured peak, exact peak) outside 2 % or 0.005 E, and the worst share."""
    misses, worst = [], (0.0, None)
    for label, value, exact in rows:
        allowed = max(PEAK_SHARE * abs(exact), PEAK_FLOOR)
        share = abs(value - exact) / allowed
        if share > worst[0]:
            worst = (share, label)
        if share > 1:
            misses.append(f"{label}: peak {value:.4f} E against the exact {exact:.4f} E (allowed {allowed:.4f} E)")
    return misses, worst


def check_moments(pool):
    points = moment_points()
    results = run(pool, points, moments=True)
    rows = []
    for point in points:
        core_m0, core_m1 = core_moments(point)
        rows.append((point.label(), results[point]["m0"], results[point]["m1"], core_m0, core_m1))
    return rows, results


def check_peaks(pool):
    points = [point for point in peak_points() if point.opposite]
    results = run(pool, points, moments=False)
    rows = []
    for point in points:
        n, infinite = TOPOLOGIES[point.topology]
        rows.append((point.label(), results[point]["peak"], analytic.opposite_peak(n, point.eta, infinite)))
    return rows, results


def reported(pool):
    """Figures reported beside their reference and not gated: the paper's printed values, the
    Pade delay and slope, and the same-direction peak formulas."""
    same_peaks = run(pool, [point for point in peak_points() if not point.opposite], moments=False)
    return same_peaks


def report(moment_rows, moment_results, peak_rows, same_peaks, run_name):
    lines = [
        "# Idealised checks of the analytic core",
        "",
        f"Written by `python -m quietline` (quietline/idealised.py) in the run {run_name}.",
        "",
        "Every measured figure comes from an ideal-source ngspice transient of an N = 40 T-ladder bus with",
        "R = 1 kOhm and C = 1 pF. Moments are the integrals of (1 - v/E) and t (1 - v/E) at the victim's far end.",
        "",
        "## Gated: moments within 1 %",
        "",
        "| case | m0 measured | m0 core | m1 measured | m1 core | worst error |",
        "|---|---|---|---|---|---|",
    ]
    for label, m0, m1, core_m0, core_m1 in moment_rows:
        error = max(abs(m0 - core_m0) / abs(core_m0), abs(m1 - core_m1) / abs(core_m1))
        lines.append(f"| {label} | {m0:.4f} | {core_m0:.4f} | {m1:.4f} | {core_m1:.4f} | {error:.3%} |")
    lines += [
        "",
        "## Gated: exact opposite-drive peak within 2 % or 0.005 E",
        "",
        "| case | measured v/E | exact v/E | error |",
        "|---|---|---|---|",
    ]
    for label, value, exact in peak_rows:
        lines.append(f"| {label} | {value:.4f} | {exact:.4f} | {value - exact:+.4f} |")
    lines += [
        "",
        "## Reported: the paper's printed values at eta = 1",
        "",
        "| figure | topology | paper | formula | N = 40 ladder | paper against ladder |",
        "|---|---|---|---|---|---|",
    ]
    for label, value, exact in peak_rows:
        for topology, printed in PAPER_OPPOSITE_PEAK.items():
            if label.startswith(f"{topology} opposite-end glitch eta 1 "):
                lines.append(f"| opposite-drive peak v/E | {topology} | {printed:.2f} | {exact:.4f} (exact) | "
                             f"{value:.4f} | {printed - value:+.4f} |")
    for point, figure in same_peaks.items():
        if point.eta == 1.0:
            n, infinite = TOPOLOGIES[point.topology]
            simple = analytic.line_dominated_peak(n, 1.0, infinite).value
            lines.append(f"| same-direction peak v/E | {point.topology} | {PAPER_SAME_PEAK[point.topology]:.2f} | "
                         f"{simple:.4f} (equation 15) | {figure['peak']:.4f} | "
                         f"{PAPER_SAME_PEAK[point.topology] - figure['peak']:+.4f} |")
    for mode, printed in PAPER_THREE_LINE_DELAY.items():
        point = Point("three", False, mode, 1.0)
        core = analytic.pade(*core_moments(point))
        ladder = moment_results[point]["t50"]
        lines.append(f"| three-line delay / RC | {mode.replace('_', '-')} | {printed:.2f} | {core.t50:.4f} (Pade) | "
                     f"{ladder:.4f} | {printed - ladder:+.4f} |")
    lines += [
        "",
        "## Reported: Pade delay and slope against the ladder",
        "",
        "| case | t50 Pade | t50 ladder | error | 20-80 Pade | 20-80 ladder | error | flags |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for point, figure in moment_results.items():
        core = analytic.pade(*core_moments(point))
        flags = ", ".join(name for name, on in (("fallback", core.fallback), ("negative d", core.negative_delay)) if on)
        lines.append(f"| {point.label()} | {core.t50:.4f} | {figure['t50']:.4f} | "
                     f"{(core.t50 - figure['t50']) / figure['t50']:+.1%} | {core.slope:.4f} | {figure['slope']:.4f} | "
                     f"{(core.slope - figure['slope']) / figure['slope']:+.1%} | {flags or '-'} |")
    lines += [
        "",
        "## Reported: same-direction peak formulas against the ladder",
        "",
        "| case | equation 14 | equation 15 | N = 40 ladder | equation 14 error |",
        "|---|---|---|---|---|",
    ]
    for point, figure in same_peaks.items():
        n, infinite = TOPOLOGIES[point.topology]
        full = analytic.same_direction_peak(n, point.eta, point.rt, point.ct, infinite).value
        simple = analytic.line_dominated_peak(n, point.eta, infinite).value
        lines.append(f"| {point.label()} | {full:.4f} | {simple:.4f} | {figure['peak']:.4f} | "
                     f"{full - figure['peak']:+.4f} |")
    return "\n".join(lines) + "\n"


def check(pool, which="all", build="build", run_name="of this build"):
    """Run the gated checks, and with which = "all" the reported figures and the report too.
    Raises IdealisedError naming every miss."""
    misses = []
    moment_rows = peak_rows = None
    if which in ("all", "moments"):
        moment_rows, moment_results = check_moments(pool)
        found, _ = moment_misses(moment_rows)
        if found:
            misses.append("moment check failed:\n  " + "\n  ".join(found))
    if which in ("all", "peaks"):
        peak_rows, _ = check_peaks(pool)
        found, _ = peak_misses(peak_rows)
        if found:
            misses.append("exact peak check failed:\n  " + "\n  ".join(found))
    if which == "all" and not misses:
        same_peaks = reported(pool)
        folder = Path(build) / "idealised"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "report.md").write_text(report(moment_rows, moment_results, peak_rows, same_peaks, run_name))
    if misses:
        raise IdealisedError("\n".join(misses))
    return moment_rows, peak_rows
