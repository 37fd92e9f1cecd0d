from dataclasses import dataclass
from pathlib import Path
from string import Template

from . import analytic, kit, logic, modes, wires
from .bus import PAPER_N, Bus, ladder
from .ladder import REFERENCE, LadderError, production_n
from .drivers import Conditions, port_nodes
from .nldm import Library
from .pool import Deck

DECKS = Path(__file__).parent / "decks"

# The eight event windows of one production transient: the victim's line edge and the
# aggressors' line edge, None where the line is held.
WINDOWS = (
    (modes.RISE, modes.aggressor_edge(modes.IN_PHASE, modes.RISE)),
    (modes.FALL, modes.aggressor_edge(modes.IN_PHASE, modes.FALL)),
    (None, modes.RISE),
    (modes.RISE, modes.aggressor_edge(modes.OUT_PHASE, modes.RISE)),
    (modes.FALL, modes.aggressor_edge(modes.OUT_PHASE, modes.FALL)),
    (modes.RISE, modes.aggressor_edge(modes.QUIET, modes.RISE)),
    (None, modes.FALL),
    (modes.FALL, modes.aggressor_edge(modes.QUIET, modes.FALL)),
)
WINDOW_MODES = (modes.IN_PHASE, modes.IN_PHASE, "glitch_low", modes.OUT_PHASE, modes.OUT_PHASE,
                modes.QUIET, "glitch_high", modes.QUIET)

RECEIVER = "inv_2"
RECEIVER_LOAD = 5e-15
REFERENCE_TRANSITION = 0.1
WINDOW_ELMORES = 10
WINDOW_MIN = 2e-9
STEPS_PER_WINDOW = 1000
LEAD = 0.2e-9
# a far end whose 49 % and 51 % crossings lie further apart than the accuracy bound is flagged
SPREAD_PS = 2.0
SPREAD_SHARE = 0.05


class ProductionError(Exception):
    pass


Wire = wires.Wire


def line_states():
    """The level of the victim and aggressor lines after each window, starting low."""
    victim, aggressor, states = 0, 0, []
    for victim_edge, aggressor_edge in WINDOWS:
        if victim_edge is not None:
            if (victim_edge == modes.RISE) == bool(victim):
                raise ProductionError("the window table drives the victim to the level it holds")
            victim = 1 if victim_edge == modes.RISE else 0
        if aggressor_edge is not None:
            if (aggressor_edge == modes.RISE) == bool(aggressor):
                raise ProductionError("the window table drives the aggressors to the level they hold")
            aggressor = 1 if aggressor_edge == modes.RISE else 0
        states.append((victim, aggressor))
    return states


def cell_instance(name, ports, view, nodes, index):
    """An instance line with the arc's input and output on given nodes, side inputs tied to sensitise."""
    output = view.outputs[0]
    pin = view.inputs[0]
    states = logic.arcs(output.function, view.inputs, pin)
    if not states:
        raise ProductionError(f"{view.name}: pin {pin} does not reach {output.name}")
    side, sense = states[0]
    mapped = port_nodes(view.name, ports, pin, output.name, side, nodes[0], nodes[1], "vdd")
    return f"x{index} {' '.join(mapped)} {name}", sense, pin, output.name


def ladder_steps(build, steps=None):
    """The ladder size of a production deck: the study's production N, or N = 40 for the direct
    reference runs. Any other N is refused."""
    try:
        chosen = production_n(build)
    except LadderError as error:
        raise ProductionError(f"{error}; every production deck takes its N from the ladder study") from None
    if steps is None:
        return chosen
    if steps not in (chosen, REFERENCE):
        raise ProductionError(f"a production deck with N = {steps} is refused; the ladder study chose "
                              f"N = {chosen}, and N = {REFERENCE} is the reference")
    return steps


def window_timing(topology, eta, r_drv, resistance, ground, receiver_pin, line_delay, ramp):
    """Lead and length of each event window, in seconds.

    The lead leaves room for the largest aggressor shift, the difference of the rise and fall
    delays. The length is ten out-phase Elmore delays of the victim from the analytic core, and
    at least WINDOW_MIN, past the lead and the ramp.
    """
    m0, _ = analytic.same_direction_moments(PAPER_N[topology], eta, r_drv / resistance, receiver_pin / ground,
                                            1.0, -1.0, infinite=topology == "ring")
    elmore = m0 * resistance * ground
    lead = LEAD + abs(line_delay[modes.RISE] - line_delay[modes.FALL])
    return lead, max(WINDOW_MIN, WINDOW_ELMORES * elmore) + lead + ramp


def production_deck(kit_name, cell, topology, eta, length_um, wire=None, steps=None, build="build",
                    corner="tt_025C_1v80", opposite=False, transition=REFERENCE_TRANSITION, drawn=False):
    """One transient of a bus driven by a kit cell with the eight event windows of the design.

    The wire comes from the wire model in build/wires unless given. N comes from the ladder study;
    a caller may name it only to confirm it, or ask for the reference N = 40. drawn gives the outer
    wires of the three-line bus the edge wire's ground capacitance, as the layout has it, instead of
    the middle wire's; it is a reported case, never a table.
    """
    steps = ladder_steps(build, steps)
    if drawn and topology != "three":
        raise ProductionError("only the three-line bus has a drawn variant")
    if wire is None or drawn:
        model = wires.load(build)
        wire = wire or model.bus_wire(topology, eta)
        edge_ground = model.edge_f_per_um(topology, eta) * length_um if drawn else None
    library = kit.library(kit_name, corner)
    conditions = Conditions.from_header(library.header)
    driver = library.cell(cell)
    receiver = library.cell(RECEIVER)
    tables = Library(Path(build) / "lib" / kit_name / f"{corner}.lib")
    netlists = {}
    for view in (driver, receiver):
        path = kit.extracted_path(kit_name, view.name, build)
        if not path.is_file():
            raise ProductionError(f"{path} is missing; run the extraction first")
        netlists[view.name] = path.read_text()
    bus = Bus(topology, steps, opposite)
    vdd = conditions.vdd
    resistance = wire.ohm_per_um * length_um
    ground = wire.ground_f_per_um * length_um
    coupling = eta * ground
    neighbours = {line: sum(line in pair for pair in bus.pairs) for line in bus.lines}
    receiver_pin = tables.capacitance(receiver.name, receiver.inputs[0]) * conditions.cap_unit
    ramp = conditions.ramp(transition)

    # driver delays of each line edge at the line's total load, from the cell's own tables
    load = (ground + neighbours[bus.observed] * coupling + receiver_pin) / conditions.cap_unit
    ports = kit.subcircuit_ports(netlists[driver.name], driver.name)
    _, sense, pin, output = cell_instance(driver.name, ports, driver, ("in", "out"), "probe")
    line_delay = {}
    for edge, table in ((modes.RISE, "cell_rise"), (modes.FALL, "cell_fall")):
        line_delay[edge] = tables.table(driver.name, output, pin, table)(transition, load) * conditions.time_unit

    # window length from the analytic core's out-phase Elmore delay of the victim
    slope = max(tables.table(driver.name, output, pin, name).load_slope() for name in ("cell_rise", "cell_fall"))
    r_drv = slope * conditions.time_unit / conditions.cap_unit
    lead, length = window_timing(topology, eta, r_drv, resistance, ground, receiver_pin, line_delay, ramp)

    def input_edge(line_edge):
        if sense == "positive_unate":
            return line_edge
        return modes.opposite(line_edge)

    # piecewise-linear inputs of the victim's and the aggressors' drivers
    # both lines start low, so a negative-unate driver's input starts high
    first = vdd if sense == "negative_unate" else 0.0
    points = {"victim": [(0.0, first)], "aggressor": [(0.0, first)]}
    for window, (victim_edge, aggressor_edge) in enumerate(WINDOWS):
        start = window * length + lead
        edges = {"victim": (victim_edge, start), "aggressor": (aggressor_edge, start)}
        if victim_edge is not None and aggressor_edge is not None and aggressor_edge != victim_edge:
            edges["aggressor"] = (aggressor_edge, start + line_delay[victim_edge] - line_delay[aggressor_edge])
        for role, (edge, begin) in edges.items():
            if edge is None:
                continue
            level = vdd if input_edge(edge) == modes.RISE else 0.0
            before = points[role][-1][1]
            points[role] += [(begin, before), (begin + ramp, level)]

    receiver_ports = kit.subcircuit_ports(netlists[receiver.name], receiver.name)
    lines = []
    for line in bus.lines:
        role = "victim" if line in bus.victims else "aggressor"
        pwl = " ".join(f"{time:.6e} {level:g}" for time, level in points[role])
        instance, _, _, _ = cell_instance(driver.name, ports, driver, (f"in{line}", bus.near(line)), f"d{line}")
        receiver_line, _, _, _ = cell_instance(receiver.name, receiver_ports, receiver,
                                               (bus.far(line), f"out{line}"), f"r{line}")
        lines += [f"vin{line} in{line} 0 pwl({pwl})", instance, receiver_line,
                  f"cout{line} out{line} 0 {RECEIVER_LOAD:.6e}"]

    # measures of each window at the observed victim
    observed = bus.observed
    near, far, out = f"v({bus.near(observed)})", f"v({bus.far(observed)})", f"v(out{observed})"
    mid = conditions.output_threshold * vdd
    runs = [f"tran ${{max_step}} {8 * length:.6e} 0 ${{max_step}}"]
    measures, settle = {}, {}
    states = line_states()
    for window, (victim_edge, _) in enumerate(WINDOWS):
        begin, end = window * length, (window + 1) * length - LEAD / 4
        span = f"from={begin:.6e} to={end:.6e}"
        if victim_edge is None:
            runs += [f"meas tran peakmax_{window} max {far} {span}", f"meas tran peakmin_{window} min {far} {span}"]
            measures[f"peakmax_{window}"] = measures[f"peakmin_{window}"] = "volt"
        else:
            thresholds = {"in": (f"v(in{observed})", mid, "cross=1"), "drv": (near, mid, "cross=last"),
                          "far": (far, mid, "cross=last"), "farfirst": (far, mid, "cross=1"),
                          "far49": (far, 0.49 * vdd, "cross=last"), "far51": (far, 0.51 * vdd, "cross=last"),
                          "far20": (far, conditions.lower * vdd, "cross=last"),
                          "far80": (far, conditions.upper * vdd, "cross=last"), "rx": (out, mid, "cross=last")}
            for tag, (probe, level, which) in thresholds.items():
                runs.append(f"meas tran {tag}_{window} when {probe}={level:.6g} {which} {span}")
                measures[f"{tag}_{window}"] = "time"
        victim_level, _ = states[window]
        runs += [f"meas tran sfar_{window} find {far} at={end:.6e}", f"meas tran srx_{window} find {out} at={end:.6e}"]
        settle[f"sfar_{window}"] = victim_level * vdd
        settle[f"srx_{window}"] = (1 - victim_level) * vdd

    grounds = {line: "cline_edge" for line in bus.aggressors} if drawn else {}
    parameters = f".param rline={resistance:.6e} cline={ground:.6e} ccline={coupling:.6e}"
    if drawn:
        parameters += f" cline_edge={edge_ground:.6e}"
    circuit = "\n".join([parameters, ladder(bus, grounds), "vdd vdd 0 {:g}".format(vdd)] + lines)
    inlined = "\n".join(text.strip() for text in netlists.values())
    variant = ".drawn" if drawn else ""
    text = Template((DECKS / "production_bus.sp").read_text()).safe_substitute(
        title=f"production {topology}{variant.replace('.', ' ')} bus of {driver.name}, eta {eta:g}, "
              f"{length_um:g} um, N = {steps}",
        temp=f"{conditions.temperature:g}",
        netlists=inlined,
        circuit=circuit,
        runs="\n".join(runs),
    )
    deck = Deck(name=f"bus.{kit_name}.{cell}.{topology}{variant}.{'opposite' if opposite else 'same'}"
                     f".eta{eta:g}.L{length_um:g}.N{steps}",
                template=text, values={"max_step": f"{length / STEPS_PER_WINDOW:.6e}"}, measures=measures,
                corner=corner, settle=settle, vdd=vdd)
    return deck, {"window": length, "line_delay": line_delay, "sense": sense}


def window_figures(values, vdd, derate):
    """Delay parts, Liberty slews and glitch peaks of the eight windows, in seconds and volts."""
    figures = {}
    for window, (victim_edge, _) in enumerate(WINDOWS):
        mode = WINDOW_MODES[window]
        if victim_edge is None:
            rail = 0.0 if mode == "glitch_low" else vdd
            peak = values[f"peakmax_{window}"] if rail == 0.0 else values[f"peakmin_{window}"]
            figures[mode] = abs(peak - rail)
            continue
        key = f"{mode}_{victim_edge}"
        total = values[f"far_{window}"] - values[f"in_{window}"]
        spread = abs(values[f"far51_{window}"] - values[f"far49_{window}"])
        figures[key] = {
            "driver": values[f"drv_{window}"] - values[f"in_{window}"],
            "wire": values[f"far_{window}"] - values[f"drv_{window}"],
            "receiver": values[f"rx_{window}"] - values[f"far_{window}"],
            "total": total,
            "slew": abs(values[f"far80_{window}"] - values[f"far20_{window}"]) / derate,
            "spread": spread,
            "wide_spread": spread > max(SPREAD_PS * 1e-12, SPREAD_SHARE * abs(total)),
            "crossings": "several" if values[f"farfirst_{window}"] != values[f"far_{window}"] else "one",
        }
    return figures


# the drawn three-wire bus against the equal-capacitance three-line bus at one point
DRAWN_POINT = {"cell": "buf_8", "eta": 7.5, "length_um": 1000}


def drawn_comparison(pool, build="build", run_name="of this build", kits=("hdll", "hd")):
    """Far-end delays, slews and glitch peaks of the three-line bus with every line at the middle
    wire's ground capacitance, and of the drawn bus whose outer wires carry the edge value."""
    decks, keys = [], []
    for kit_name in kits:
        for drawn in (False, True):
            deck, _ = production_deck(kit_name, DRAWN_POINT["cell"], "three", DRAWN_POINT["eta"],
                                      DRAWN_POINT["length_um"], build=build, drawn=drawn)
            decks.append(deck)
            keys.append((kit_name, drawn))
    figures = {}
    for key, values in zip(keys, pool.run(decks)):
        conditions = Conditions.from_header(kit.library(key[0], "tt_025C_1v80").header)
        figures[key] = window_figures(values, conditions.vdd, conditions.derate)
    lines = [
        "# The drawn three-wire bus",
        "",
        f"Written by `python -m quietline` (quietline/production.py) in the run {run_name}.",
        "",
        f"Three-line buses of {DRAWN_POINT['cell']} at eta {DRAWN_POINT['eta']:g} and {DRAWN_POINT['length_um']} um, "
        "one production deck each. The equal bus gives every line the middle wire's ground capacitance, as the "
        "analytic core and the tables assume. The drawn bus gives its outer wires the edge wire's, as the layout has "
        "them. Times are far-end delays from the driver's input in ps, and glitch peaks are in mV.",
        "",
        "| kit | figure | equal | drawn | drawn less equal |",
        "|---|---|---|---|---|",
    ]
    for kit_name in kits:
        equal, drawn = figures[(kit_name, False)], figures[(kit_name, True)]
        for key in equal:
            if isinstance(equal[key], dict):
                first, second = equal[key]["total"] * 1e12, drawn[key]["total"] * 1e12
                lines.append(f"| {kit_name} | {key.replace('_', ' ')} delay | {first:.1f} | {second:.1f} | "
                             f"{second - first:+.1f} |")
            else:
                first, second = equal[key] * 1e3, drawn[key] * 1e3
                lines.append(f"| {kit_name} | {key.replace('_', ' ')} peak | {first:.1f} | {second:.1f} | "
                             f"{second - first:+.1f} |")
    folder = Path(build) / "wires"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "drawn_bus.md").write_text("\n".join(lines) + "\n")
    return figures
