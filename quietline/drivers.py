import re
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

from . import kit, logic
from .pool import Deck

DECKS = Path(__file__).parent / "decks"

# between-point refinement: a midpoint is kept when bilinear interpolation misses the simulated
# value by more than this share of the arc check's allowance (5 % or 2 ps), rounds counted
ARC_PERCENT = 5.0
ARC_PS = 2.0
REFINE_SHARE = 0.5
REFINE_ROUNDS = 5

# The event window is the ramp plus twelve time constants of a guessed output resistance at the
# largest load of the deck. Loads are split into decks by GROUP_RATIO so that the smallest loads,
# whose edges are a few picoseconds long, get short windows and so fine maximum steps. The settle
# probe of the pool fails a window that is too short.
WINDOW_TAUS = 12.0
OHMS_PER_DRIVE = 12e3
SELF_FARADS_PER_DRIVE = 2e-15
LEAD = 50e-12
STEPS_PER_WINDOW = 1000
GROUP_RATIO = 4.0

POWER_PORTS = ("VPWR", "VPB")
GROUND_PORTS = ("VGND", "VNB")


class DriverError(Exception):
    pass


_UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


def unit_scale(text):
    """Scale of a Liberty unit such as 1ns, 1nW or 1pf."""
    match = re.fullmatch(r"\s*([0-9.]+)\s*([fpnumk]?)[a-zA-Z]*\s*", text)
    if not match:
        raise DriverError(f"unit {text!r} is not understood")
    return float(match.group(1)) * _UNITS[match.group(2)]


@dataclass
class Conditions:
    """Thresholds, derate and units of one kit corner, read from its Liberty header."""

    vdd: float
    temperature: float
    derate: float
    lower: float
    upper: float
    input_threshold: float
    output_threshold: float
    time_unit: float
    cap_unit: float

    @classmethod
    def from_header(cls, header):
        return cls(
            vdd=header.nom_voltage,
            temperature=header.nom_temperature,
            derate=header.slew_derate,
            lower=header.slew_lower,
            upper=header.slew_upper,
            input_threshold=header.input_threshold,
            output_threshold=header.output_threshold,
            time_unit=unit_scale(header.time_unit),
            cap_unit=header.capacitive_load_unit[0] * _UNITS[header.capacitive_load_unit[1][0].lower()],
        )

    def ramp(self, transition):
        """Full-swing time in seconds of the straight ramp whose Liberty transition is given."""
        return transition * self.time_unit * self.derate / (self.upper - self.lower)

    def transition(self, seconds):
        """Liberty transition of a measured lower-to-upper threshold time in seconds."""
        return seconds / self.derate / self.time_unit


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    side: dict


@dataclass
class ArcTables:
    pin: str
    output: str
    sense: str
    slews: list
    loads: list
    cell_rise: np.ndarray
    cell_fall: np.ndarray
    rise_transition: np.ndarray
    fall_transition: np.ndarray
    rise_power: np.ndarray
    fall_power: np.ndarray


@dataclass
class CellResult:
    name: str
    area: float
    pins: list
    functions: dict
    capacitance: dict
    leakage: list
    arcs: list
    rounds: int = 0
    decks: int = 0
    worst_between: dict = field(default_factory=dict)


def drive_strength(cell):
    match = re.search(r"_(\d+)$", cell)
    if not match:
        raise DriverError(f"{cell} has no drive strength suffix")
    return int(match.group(1))


def midpoints(axis):
    return [(a + b) / 2 for a, b in zip(axis, axis[1:])]


def merged(axis, extra):
    return sorted(set(axis) | set(extra))


def cell_arcs(view):
    inputs = view.inputs
    found = []
    for output in view.outputs:
        for pin in inputs:
            for side, sense in logic.arcs(output.function, inputs, pin):
                found.append(Arc(pin, output.name, sense, side))
    if not found:
        raise DriverError(f"{view.name} has no timing arc in its function")
    return found


def port_nodes(cell, ports, pin, output, side, input_node, output_node, power):
    """Nodes of an instance in port order: supplies, the arc's input and output, and the side
    inputs tied to their sensitising levels."""
    nodes = []
    for port in ports:
        upper = port.upper()
        if upper in POWER_PORTS:
            nodes.append(power)
        elif upper in GROUND_PORTS:
            nodes.append("0")
        elif port == pin:
            nodes.append(input_node)
        elif port == output:
            nodes.append(output_node)
        elif port in side:
            nodes.append("vdd" if side[port] else "0")
        else:
            raise DriverError(f"port {port} of {cell} is neither a supply, the arc's pins nor a side input")
    return nodes


def instance_lines(cell, ports, index, pin, side, load, conditions, output):
    nodes = port_nodes(cell, ports, pin, output, side, f"a_{index}", f"y_{index}", f"vpwr_{index}")
    return (
        f"va_{index} ain a_{index} 0\n"
        f"vp_{index} vdd vpwr_{index} 0\n"
        f"x{index} {' '.join(nodes)} {cell}\n"
        f"c{index} y_{index} 0 {load * conditions.cap_unit:.6e}"
    )


def load_groups(loads):
    """Consecutive loads whose largest is at most GROUP_RATIO times the smallest, a deck each."""
    groups = []
    for load in sorted(loads):
        if groups and load <= GROUP_RATIO * groups[-1][0]:
            groups[-1].append(load)
        else:
            groups.append([load])
    return groups


def window_length(cell, slew, loads, conditions):
    ramp = conditions.ramp(slew)
    resistance = OHMS_PER_DRIVE / drive_strength(cell)
    capacitance = max(loads) * conditions.cap_unit + SELF_FARADS_PER_DRIVE * drive_strength(cell)
    return LEAD + ramp + WINDOW_TAUS * resistance * capacitance


def arc_deck(cell, netlist, arc, slews, loads, conditions, corner, tag, rerun=False):
    """One deck for one arc, side state and group of loads: a slew sweep, one transient a slew,
    one copy of the cell a load. In each transient the input rises in the first window and falls
    in the second; the input states are held for an operating point each, for leakage.
    """
    ports = kit.subcircuit_ports(netlist, cell)
    copies = "\n".join(
        instance_lines(cell, ports, index, arc.pin, arc.side, load, conditions, arc.output)
        for index, load in enumerate(loads)
    )
    vdd = conditions.vdd
    vin = conditions.input_threshold * vdd
    vout = conditions.output_threshold * vdd
    vlow, vhigh = conditions.lower * vdd, conditions.upper * vdd
    rising_out = arc.sense == "positive_unate"
    measures, settle, values, windows = {}, {}, {}, {}
    runs = []
    for level, name in ((0, "low"), (vdd, "high")):
        runs.append(f"alter @vin[pwl] = [ 0 {level:g} 1 {level:g} ]")
        runs.append("op")
        for k in range(len(loads)):
            runs.append(f"let leak_{name}_{k} = i(vp_{k})")
            runs.append(f"print leak_{name}_{k}")
            measures[f"leak_{name}_{k}"] = "current"
        runs.append("destroy all")
    for j, slew in enumerate(slews):
        ramp = conditions.ramp(slew)
        window = window_length(cell, slew, loads, conditions)
        windows[j] = window
        values[f"max_step_{j}"] = f"{window / STEPS_PER_WINDOW:.6e}"
        pwl = [0, 0, LEAD, 0, LEAD + ramp, vdd, window + LEAD, vdd, window + LEAD + ramp, 0]
        runs.append("alter @vin[pwl] = [ " + " ".join(f"{value:.6e}" for value in pwl) + " ]")
        runs.append(f"tran ${{max_step_{j}}} {2 * window:.6e} 0 ${{max_step_{j}}}")
        for w in (0, 1):
            start, end = w * window, (w + 1) * window - LEAD / 2
            input_edge = "rise" if w == 0 else "fall"
            output_up = rising_out == (w == 0)
            output_edge = "rise" if output_up else "fall"
            first, second = (vlow, vhigh) if output_up else (vhigh, vlow)
            for k in range(len(loads)):
                point = f"{w}_{j}_{k}"
                runs += [
                    f"meas tran d{point} trig v(ain) val={vin:.6g} td={start:.6e} {input_edge}=1 "
                    f"targ v(y_{k}) val={vout:.6g} td={start:.6e} {output_edge}=1",
                    f"meas tran t{point} trig v(y_{k}) val={first:.6g} td={start:.6e} {output_edge}=1 "
                    f"targ v(y_{k}) val={second:.6g} td={start:.6e} {output_edge}=1",
                    f"meas tran q{point} integ i(va_{k}) from={start:.6e} to={end:.6e}",
                    f"meas tran e{point} integ i(vp_{k}) from={start:.6e} to={end:.6e}",
                    f"meas tran s{point} find v(y_{k}) at={end:.6e}",
                ]
                measures.update({f"d{point}": "time", f"t{point}": "time",
                                 f"q{point}": "charge", f"e{point}": "charge"})
                settle[f"s{point}"] = vdd if output_up else 0.0
        runs.append("destroy all")
    text = Template((DECKS / "nldm.sp").read_text()).safe_substitute(
        title=f"nldm {cell} {arc.pin}->{arc.output} {tag}",
        temp=f"{conditions.temperature:g}",
        netlist=netlist.strip(),
        vdd=f"{vdd:g}",
        v_start="0",
        copies=copies,
        runs="\n".join(runs),
    )
    deck = Deck(name=f"nldm.{cell}.{arc.pin}.{_side_tag(arc.side)}.{tag}", template=text, values=values,
                measures=measures, corner=corner, settle=settle, vdd=vdd, rerun=rerun)
    return deck, windows


def _side_tag(side):
    return "".join(f"{name}{level}" for name, level in sorted(side.items())) or "none"


def point_values(slews, loads, windows, values, conditions):
    """Raw figures of one deck by (slew, load) point, in Liberty units but for charge and energy."""
    points = {}
    for local, load in enumerate(loads):
        for j, slew in enumerate(slews):
            entry = {"window": windows[j] - LEAD / 2}
            for w in (0, 1):
                point = f"{w}_{j}_{local}"
                entry[f"delay{w}"] = values[f"d{point}"] / conditions.time_unit
                entry[f"transition{w}"] = conditions.transition(values[f"t{point}"])
                entry[f"charge{w}"] = values[f"q{point}"]
                entry[f"energy{w}"] = values[f"e{point}"] * conditions.vdd
            points[(slew, load)] = entry
    leakage = {state: [values[f"leak_{state}_{local}"] * conditions.vdd for local in range(len(loads))]
               for state in ("low", "high")}
    return points, leakage


def arc_values(points, leakage, arc, slews, loads, conditions):
    """Tables of one arc and side state on a grid, from the simulated points."""

    def grid(name):
        return np.array([[points[(slew, load)][name] for load in loads] for slew in slews])

    vdd = conditions.vdd
    rising_window = 0 if arc.sense == "positive_unate" else 1
    falling_window = 1 - rising_window
    loads_farads = np.array(loads) * conditions.cap_unit
    leak_low, leak_high = float(np.median(leakage["low"])), float(np.median(leakage["high"]))
    leak_mean = (leak_low + leak_high) / 2
    window = grid("window")
    rise_power = grid(f"energy{rising_window}") - loads_farads[None, :] * vdd**2 - leak_mean * window
    fall_power = grid(f"energy{falling_window}") - leak_mean * window
    return {
        "cell_rise": grid(f"delay{rising_window}"),
        "cell_fall": grid(f"delay{falling_window}"),
        "rise_transition": grid(f"transition{rising_window}"),
        "fall_transition": grid(f"transition{falling_window}"),
        "rise_power": rise_power / conditions.cap_unit,
        "fall_power": fall_power / conditions.cap_unit,
        "input_rise_charge": grid("charge0"),
        "input_fall_charge": grid("charge1"),
        "leakage_input_high": leak_high,
        "leakage_input_low": leak_low,
    }


def missing_blocks(points, slews, loads):
    """Rectangles of the grid not simulated yet: new slews at every load, then old slews at new loads.

    The points simulated so far always form a full grid of known slews and known loads.
    """
    known_slews = {slew for slew, _ in points}
    known_loads = {load for _, load in points}
    new_slews = [slew for slew in slews if slew not in known_slews]
    new_loads = [load for load in loads if load not in known_loads]
    old_slews = [slew for slew in slews if slew in known_slews]
    blocks = []
    if new_slews:
        blocks.append((new_slews, list(loads)))
    if new_loads and old_slews:
        blocks.append((old_slews, new_loads))
    return blocks


def allowed(value):
    return np.maximum(ARC_PERCENT / 100 * np.abs(value), ARC_PS * 1e-3)


def interpolation_misses(table, slews, loads, fine_slews, fine_loads):
    """Slew and load intervals whose midpoints bilinear interpolation misses; and the worst share."""
    s_index = {value: i for i, value in enumerate(fine_slews)}
    l_index = {value: i for i, value in enumerate(fine_loads)}
    bad_slews, bad_loads, worst = set(), set(), 0.0

    def value(s, l):
        return table[s_index[s], l_index[l]]

    for i in range(len(slews) - 1):
        s0, s1 = slews[i], slews[i + 1]
        sm = (s0 + s1) / 2
        for j in range(len(loads) - 1):
            l0, l1 = loads[j], loads[j + 1]
            lm = (l0 + l1) / 2
            corners = value(s0, l0), value(s0, l1), value(s1, l0), value(s1, l1)
            tests = [
                ((sm, l0), (corners[0] + corners[2]) / 2, "s"),
                ((sm, l1), (corners[1] + corners[3]) / 2, "s"),
                ((s0, lm), (corners[0] + corners[1]) / 2, "l"),
                ((s1, lm), (corners[2] + corners[3]) / 2, "l"),
                ((sm, lm), sum(corners) / 4, "sl"),
            ]
            for (s, l), estimate, axes in tests:
                truth = value(s, l)
                share = abs(estimate - truth) / allowed(truth)
                worst = max(worst, share)
                if share > REFINE_SHARE:
                    if "s" in axes:
                        bad_slews.add(i)
                    if "l" in axes:
                        bad_loads.add(j)
    return bad_slews, bad_loads, float(worst)


TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def characterise(kit_name, cell, corner, pool, build="build", rerun_first=False, log=print, grid=None):
    """NLDM tables of one cell, refined from the kit's index until bilinear interpolation holds, or
    on a fixed grid of (slews, loads) without refinement."""
    library = kit.KitLibrary(kit_name, corner)
    conditions = Conditions.from_header(library.header)
    view = library.cell(cell)
    netlist_path = kit.extracted_path(kit_name, view.name, build)
    if not netlist_path.is_file():
        raise DriverError(f"{netlist_path} is missing; run the extraction first")
    netlist = netlist_path.read_text()
    arcs = cell_arcs(view)
    if view.index_1 is None or view.index_2 is None:
        raise DriverError(f"{view.name} has no delay table index in the kit Liberty to start from")
    slews, loads = (list(view.index_1), list(view.index_2)) if grid is None else (list(grid[0]), list(grid[1]))
    decks_run = 0
    stores = [{} for _ in arcs]
    leaks = [{"low": [], "high": []} for _ in arcs]
    for round_index in range(REFINE_ROUNDS if grid is None else 1):
        if grid is None:
            fine_slews, fine_loads = merged(slews, midpoints(slews)), merged(loads, midpoints(loads))
        else:
            fine_slews, fine_loads = slews, loads
        decks, layout = [], []
        for n, arc in enumerate(arcs):
            for b, (block_slews, block_loads) in enumerate(missing_blocks(stores[n], fine_slews, fine_loads)):
                for g, group in enumerate(load_groups(block_loads)):
                    first = rerun_first and round_index == 0 and not decks
                    deck, windows = arc_deck(view.name, netlist, arc, block_slews, group, conditions, corner,
                                             f"r{round_index}b{b}g{g}", rerun=first)
                    decks.append(deck)
                    layout.append((n, block_slews, group, windows))
        results = pool.run(decks)
        decks_run += len(decks)
        for (n, block_slews, group, windows), values in zip(layout, results):
            points, leakage = point_values(block_slews, group, windows, values, conditions)
            stores[n].update(points)
            for state in leakage:
                leaks[n][state] += leakage[state]
        per_arc = [arc_values(stores[n], leaks[n], arc, fine_slews, fine_loads, conditions)
                   for n, arc in enumerate(arcs)]
        merged_arcs = _slowest(arcs, per_arc)
        if grid is not None:
            worst = {}
            break
        new_slews, new_loads, worst = set(), set(), {}
        for key, tables in merged_arcs.items():
            for name in TIMING_TABLES:
                bad_s, bad_l, share = interpolation_misses(tables[name], slews, loads, fine_slews, fine_loads)
                worst[f"{key[0]}-{key[1]}/{name}"] = share
                new_slews |= {(slews[i] + slews[i + 1]) / 2 for i in bad_s}
                new_loads |= {(loads[i] + loads[i + 1]) / 2 for i in bad_l}
        log(f"{view.name}: round {round_index}, grid {len(slews)}x{len(loads)}, "
            f"worst between-point share {max(worst.values()):.2f}, adding {len(new_slews)} slews and {len(new_loads)} loads")
        if not new_slews and not new_loads:
            break
        slews, loads = merged(slews, new_slews), merged(loads, new_loads)
    else:
        raise DriverError(f"{view.name}: the grid still misses between points after {REFINE_ROUNDS} rounds")
    keep_s = [fine_slews.index(value) for value in slews]
    keep_l = [fine_loads.index(value) for value in loads]
    tables = []
    for (pin, output), data in merged_arcs.items():
        picked = {name: data[name][np.ix_(keep_s, keep_l)] for name in TIMING_TABLES + ("rise_power", "fall_power")}
        tables.append(ArcTables(pin, output, data["sense"], slews, loads, **picked))
    capacitance = _pin_capacitance(arcs, per_arc, fine_slews, conditions)
    leakage = _leakage(view, arcs, per_arc)
    return CellResult(
        name=view.name,
        area=kit.lef_area(kit_name, view.name),
        pins=view.pins,
        functions={pin.name: pin.function for pin in view.outputs},
        capacitance=capacitance,
        leakage=leakage,
        arcs=tables,
        rounds=round_index + 1,
        decks=decks_run,
        worst_between=worst,
    )


def _slowest(arcs, per_arc):
    merged_arcs = {}
    for arc, data in zip(arcs, per_arc):
        key = (arc.pin, arc.output)
        if key not in merged_arcs:
            merged_arcs[key] = {name: data[name].copy() for name in TIMING_TABLES + ("rise_power", "fall_power")}
            merged_arcs[key]["sense"] = arc.sense
            merged_arcs[key]["worst_delay"] = {}
            continue
        entry = merged_arcs[key]
        if entry["sense"] != arc.sense:
            raise DriverError(f"arc {key} is not unate; non-unate arcs are not characterised yet")
        for delay, slew in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
            slower = data[delay] > entry[delay]
            entry[delay] = np.where(slower, data[delay], entry[delay])
            entry[slew] = np.where(slower, data[slew], entry[slew])
        for power in ("rise_power", "fall_power"):
            entry[power] = np.maximum(entry[power], data[power])
    return merged_arcs


REFERENCE_SLEW = 0.05


def _pin_capacitance(arcs, per_arc, fine_slews, conditions):
    """Charge drawn over the swing at the smallest load and the slew nearest 50 ps, per input pin."""
    j = int(np.argmin([abs(np.log(slew / REFERENCE_SLEW)) for slew in fine_slews]))
    result = {}
    for arc, data in zip(arcs, per_arc):
        rise = abs(data["input_rise_charge"][j, 0]) / conditions.vdd / conditions.cap_unit
        fall = abs(data["input_fall_charge"][j, 0]) / conditions.vdd / conditions.cap_unit
        previous = result.get(arc.pin)
        if previous is None or rise + fall > previous[0] + previous[1]:
            result[arc.pin] = (rise, fall)
    return result


def _leakage(view, arcs, per_arc):
    """Leakage power in watts for each input state that the arc decks hold at rest."""
    states = {}
    for arc, data in zip(arcs, per_arc):
        for level, key in ((1, "leakage_input_high"), (0, "leakage_input_low")):
            state = dict(arc.side)
            state[arc.pin] = level
            states[tuple(sorted(state.items()))] = data[key]
    return sorted(states.items())
