import json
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
    return [(lower + upper) / 2 for lower, upper in zip(axis, axis[1:])]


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
        for load_index in range(len(loads)):
            runs.append(f"let leak_{name}_{load_index} = i(vp_{load_index})")
            runs.append(f"print leak_{name}_{load_index}")
            measures[f"leak_{name}_{load_index}"] = "current"
        runs.append("destroy all")
    for slew_index, slew in enumerate(slews):
        ramp = conditions.ramp(slew)
        window = window_length(cell, slew, loads, conditions)
        windows[slew_index] = window
        values[f"max_step_{slew_index}"] = f"{window / STEPS_PER_WINDOW:.6e}"
        pwl = [0, 0, LEAD, 0, LEAD + ramp, vdd, window + LEAD, vdd, window + LEAD + ramp, 0]
        runs.append("alter @vin[pwl] = [ " + " ".join(f"{value:.6e}" for value in pwl) + " ]")
        runs.append(f"tran ${{max_step_{slew_index}}} {2 * window:.6e} 0 ${{max_step_{slew_index}}}")
        # edge 0 is the window in which the input rises, edge 1 the one in which it falls
        for edge in (0, 1):
            start, end = edge * window, (edge + 1) * window - LEAD / 2
            input_edge = "rise" if edge == 0 else "fall"
            output_up = rising_out == (edge == 0)
            output_edge = "rise" if output_up else "fall"
            first, second = (vlow, vhigh) if output_up else (vhigh, vlow)
            for load_index in range(len(loads)):
                point = f"{edge}_{slew_index}_{load_index}"
                runs += [
                    f"meas tran d{point} trig v(ain) val={vin:.6g} td={start:.6e} {input_edge}=1 "
                    f"targ v(y_{load_index}) val={vout:.6g} td={start:.6e} {output_edge}=1",
                    f"meas tran t{point} trig v(y_{load_index}) val={first:.6g} td={start:.6e} {output_edge}=1 "
                    f"targ v(y_{load_index}) val={second:.6g} td={start:.6e} {output_edge}=1",
                    f"meas tran q{point} integ i(va_{load_index}) from={start:.6e} to={end:.6e}",
                    f"meas tran e{point} integ i(vp_{load_index}) from={start:.6e} to={end:.6e}",
                    f"meas tran s{point} find v(y_{load_index}) at={end:.6e}",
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
    for load_index, load in enumerate(loads):
        for slew_index, slew in enumerate(slews):
            entry = {"window": windows[slew_index] - LEAD / 2}
            for edge in (0, 1):
                point = f"{edge}_{slew_index}_{load_index}"
                entry[f"delay{edge}"] = values[f"d{point}"] / conditions.time_unit
                entry[f"transition{edge}"] = conditions.transition(values[f"t{point}"])
                entry[f"charge{edge}"] = values[f"q{point}"]
                entry[f"energy{edge}"] = values[f"e{point}"] * conditions.vdd
            points[(slew, load)] = entry
    leakage = {state: [values[f"leak_{state}_{load_index}"] * conditions.vdd for load_index in range(len(loads))]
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
    slew_row = {value: row for row, value in enumerate(fine_slews)}
    load_column = {value: column for column, value in enumerate(fine_loads)}
    bad_slews, bad_loads, worst = set(), set(), 0.0

    def value(slew, load):
        return table[slew_row[slew], load_column[load]]

    for slew_interval in range(len(slews) - 1):
        slew_low, slew_high = slews[slew_interval], slews[slew_interval + 1]
        slew_middle = (slew_low + slew_high) / 2
        for load_interval in range(len(loads) - 1):
            load_low, load_high = loads[load_interval], loads[load_interval + 1]
            load_middle = (load_low + load_high) / 2
            corners = (value(slew_low, load_low), value(slew_low, load_high),
                       value(slew_high, load_low), value(slew_high, load_high))
            tests = [
                ((slew_middle, load_low), (corners[0] + corners[2]) / 2, "slew"),
                ((slew_middle, load_high), (corners[1] + corners[3]) / 2, "slew"),
                ((slew_low, load_middle), (corners[0] + corners[1]) / 2, "load"),
                ((slew_high, load_middle), (corners[2] + corners[3]) / 2, "load"),
                ((slew_middle, load_middle), sum(corners) / 4, "slew and load"),
            ]
            for (slew, load), estimate, axes in tests:
                truth = value(slew, load)
                share = abs(estimate - truth) / allowed(truth)
                worst = max(worst, share)
                if share > REFINE_SHARE:
                    if "slew" in axes:
                        bad_slews.add(slew_interval)
                    if "load" in axes:
                        bad_loads.add(load_interval)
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
        for arc_index, arc in enumerate(arcs):
            blocks = missing_blocks(stores[arc_index], fine_slews, fine_loads)
            for block_index, (block_slews, block_loads) in enumerate(blocks):
                for group_index, group in enumerate(load_groups(block_loads)):
                    first = rerun_first and round_index == 0 and not decks
                    deck, windows = arc_deck(view.name, netlist, arc, block_slews, group, conditions, corner,
                                             f"r{round_index}b{block_index}g{group_index}", rerun=first)
                    decks.append(deck)
                    layout.append((arc_index, block_slews, group, windows))
        results = pool.run(decks)
        decks_run += len(decks)
        for (arc_index, block_slews, group, windows), values in zip(layout, results):
            points, leakage = point_values(block_slews, group, windows, values, conditions)
            stores[arc_index].update(points)
            for state in leakage:
                leaks[arc_index][state] += leakage[state]
        per_arc = [arc_values(stores[arc_index], leaks[arc_index], arc, fine_slews, fine_loads, conditions)
                   for arc_index, arc in enumerate(arcs)]
        merged_arcs = _slowest(arcs, per_arc)
        if grid is not None:
            worst = {}
            break
        new_slews, new_loads, worst = set(), set(), {}
        for key, tables in merged_arcs.items():
            for name in TIMING_TABLES:
                bad_slews, bad_loads, share = interpolation_misses(tables[name], slews, loads, fine_slews, fine_loads)
                worst[f"{key[0]}-{key[1]}/{name}"] = share
                new_slews |= {(slews[interval] + slews[interval + 1]) / 2 for interval in bad_slews}
                new_loads |= {(loads[interval] + loads[interval + 1]) / 2 for interval in bad_loads}
        log(f"{view.name}: round {round_index}, grid {len(slews)}x{len(loads)}, "
            f"worst between-point share {max(worst.values()):.2f}, adding {len(new_slews)} slews and {len(new_loads)} loads")
        if not new_slews and not new_loads:
            break
        slews, loads = merged(slews, new_slews), merged(loads, new_loads)
    else:
        raise DriverError(f"{view.name}: the grid still misses between points after {REFINE_ROUNDS} rounds")
    slew_rows = [fine_slews.index(value) for value in slews]
    load_columns = [fine_loads.index(value) for value in loads]
    tables = []
    for (pin, output), data in merged_arcs.items():
        picked = {name: data[name][np.ix_(slew_rows, load_columns)]
                  for name in TIMING_TABLES + ("rise_power", "fall_power")}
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
    reference = int(np.argmin([abs(np.log(slew / REFERENCE_SLEW)) for slew in fine_slews]))
    result = {}
    for arc, data in zip(arcs, per_arc):
        rise = abs(data["input_rise_charge"][reference, 0]) / conditions.vdd / conditions.cap_unit
        fall = abs(data["input_fall_charge"][reference, 0]) / conditions.vdd / conditions.cap_unit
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


# A cell file holds one characterised cell: the CellResult with its tables as lists, the SHA-256 of
# the extracted netlist it was made from, and the cell's entry of the corner summary.
CELL_FILE_FORMAT = 1
TABLE_NAMES = TIMING_TABLES + ("rise_power", "fall_power")


def result_data(result):
    """A CellResult as plain JSON data, tables as lists of rows."""
    return {
        "name": result.name,
        "area": float(result.area),
        "pins": [{"name": pin.name, "direction": pin.direction, "function": pin.function} for pin in result.pins],
        "functions": dict(result.functions),
        "capacitance": {pin: [float(rise), float(fall)] for pin, (rise, fall) in result.capacitance.items()},
        "leakage": [{"state": [[name, int(level)] for name, level in state], "watts": float(watts)}
                    for state, watts in result.leakage],
        "arcs": [
            {"pin": arc.pin, "output": arc.output, "sense": arc.sense,
             "slews": [float(value) for value in arc.slews], "loads": [float(value) for value in arc.loads],
             **{name: np.asarray(getattr(arc, name), dtype=float).tolist() for name in TABLE_NAMES}}
            for arc in result.arcs
        ],
        "rounds": int(result.rounds),
        "decks": int(result.decks),
        "worst_between": {key: float(value) for key, value in result.worst_between.items()},
    }


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise DriverError(f"{what} is not a finite number ({value!r})")
    return float(value)


def _text(value, what):
    if not isinstance(value, str):
        raise DriverError(f"{what} is not a string ({value!r})")
    return value


def _table_of(data, name, rows, columns, what):
    try:
        table = np.array(data[name], dtype=float)
    except KeyError:
        raise DriverError(f"{what} has no {name}") from None
    except (TypeError, ValueError):
        raise DriverError(f"{what}: {name} is not a table of numbers") from None
    if table.shape != (rows, columns):
        raise DriverError(f"{what}: {name} is {table.shape}, not {rows} slews by {columns} loads")
    if not np.all(np.isfinite(table)):
        raise DriverError(f"{what}: {name} holds a value that is not finite")
    return table


def result_from_data(data):
    """The CellResult that result_data wrote; a missing or malformed field raises DriverError."""
    try:
        name = _text(data["name"], "name")
        pins = [kit.Pin(_text(pin["name"], "pin name"), _text(pin["direction"], "pin direction"),
                        _text(pin["function"], "pin function")) for pin in data["pins"]]
        functions = {_text(pin, "output"): _text(text, "function") for pin, text in data["functions"].items()}
        capacitance = {}
        for pin, pair in data["capacitance"].items():
            if not isinstance(pair, list) or len(pair) != 2:
                raise DriverError(f"capacitance of {pin} is not a rise and fall pair")
            capacitance[pin] = (_number(pair[0], f"rise capacitance of {pin}"),
                                _number(pair[1], f"fall capacitance of {pin}"))
        leakage = []
        for entry in data["leakage"]:
            state = tuple((_text(pin, "leakage state pin"), int(_number(level, "leakage state level")))
                          for pin, level in entry["state"])
            leakage.append((state, _number(entry["watts"], "leakage")))
        arcs = []
        for arc in data["arcs"]:
            what = f"arc {arc['pin']}->{arc['output']}"
            slews = [_number(value, f"{what} slew") for value in arc["slews"]]
            loads = [_number(value, f"{what} load") for value in arc["loads"]]
            tables = {table: _table_of(arc, table, len(slews), len(loads), what) for table in TABLE_NAMES}
            arcs.append(ArcTables(_text(arc["pin"], "arc pin"), _text(arc["output"], "arc output"),
                                  _text(arc["sense"], "arc sense"), slews, loads, **tables))
        if not arcs:
            raise DriverError("the cell has no arc")
        return CellResult(
            name=name,
            area=_number(data["area"], "area"),
            pins=pins,
            functions=functions,
            capacitance=capacitance,
            leakage=leakage,
            arcs=arcs,
            rounds=int(_number(data["rounds"], "rounds")),
            decks=int(_number(data["decks"], "decks")),
            worst_between={_text(key, "worst-between key"): _number(value, f"worst between share {key}")
                           for key, value in data["worst_between"].items()},
        )
    except KeyError as error:
        raise DriverError(f"field {error} is missing") from None
    except (TypeError, ValueError, AttributeError) as error:
        raise DriverError(f"a field has the wrong form ({error})") from None


def write_cell_file(path, result, netlist_sha256, summary):
    """The cell file of one characterised cell, written whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = {"format": CELL_FILE_FORMAT, "netlist_sha256": netlist_sha256, "summary": summary,
            "result": result_data(result)}
    partial = path.with_suffix(".part")
    partial.write_text(json.dumps(data, indent=1) + "\n")
    partial.replace(path)
    return path


def read_cell_file(path):
    """The CellResult, netlist SHA-256 and summary entry of a cell file; DriverError naming the path
    when the file cannot be read, is not the format written here, or is of another cell."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise DriverError(f"cell file {path} cannot be read: {error}") from None
    try:
        if not isinstance(data, dict):
            raise DriverError("it is not a JSON object")
        if data.get("format") != CELL_FILE_FORMAT:
            raise DriverError(f"its format is {data.get('format')!r}, not {CELL_FILE_FORMAT}")
        digest = data.get("netlist_sha256")
        if not isinstance(digest, str) or not re.fullmatch(r"[0-9a-f]{64}", digest):
            raise DriverError("it has no netlist SHA-256")
        summary = data.get("summary")
        if not isinstance(summary, dict):
            raise DriverError("it has no summary")
        result = result_from_data(data.get("result"))
        if result.name != path.stem:
            raise DriverError(f"it holds {result.name}, not {path.stem}")
    except DriverError as error:
        raise DriverError(f"cell file {path} cannot be read: {error}") from None
    return result, digest, summary
