import json
import math
import re

import numpy as np
import pytest

from quietline import drivers, kit
from quietline.drivers import Arc, Conditions, interpolation_misses, missing_blocks
from quietline.liberty import LibertyWriter

HD = Conditions(vdd=1.8, temperature=25, derate=1.0, lower=0.2, upper=0.8, input_threshold=0.5,
                output_threshold=0.5, time_unit=1e-9, cap_unit=1e-12)
HDLL = Conditions(vdd=1.8, temperature=25, derate=0.75, lower=0.2, upper=0.8, input_threshold=0.5,
                  output_threshold=0.5, time_unit=1e-9, cap_unit=1e-12)


def test_ramp_follows_the_derate():
    # a Liberty transition T is a 20 % to 80 % time of T times the derate
    assert HD.ramp(0.1) == pytest.approx(0.1e-9 / 0.6)
    assert HDLL.ramp(0.1) == pytest.approx(0.125e-9)
    assert HDLL.transition(0.075e-9) == pytest.approx(0.1)
    assert HD.transition(0.075e-9) == pytest.approx(0.075)


def test_conditions_from_the_kit_header():
    conditions = Conditions.from_header(kit.KitLibrary("hdll", "tt_025C_1v80").header)
    assert conditions.derate == 0.75
    assert conditions.cap_unit == 1e-12 and conditions.time_unit == 1e-9


@pytest.mark.parametrize("text, scale", [("1ns", 1e-9), ("1nW", 1e-9), ("1pf", 1e-12), ("1kohm", 1e3)])
def test_unit_scale(text, scale):
    assert drivers.unit_scale(text) == pytest.approx(scale)


def test_garbled_unit_fails():
    with pytest.raises(drivers.DriverError):
        drivers.unit_scale("one nanosecond")


SLEWS = [0.01, 0.05, 0.2, 1.0]
LOADS = [0.001, 0.004, 0.02, 0.1]


def fine_grid():
    return drivers.merged(SLEWS, drivers.midpoints(SLEWS)), drivers.merged(LOADS, drivers.midpoints(LOADS))


def bilinear_table(fine_slews, fine_loads):
    # corners all differ, and bilinear interpolation is exact on it
    s = np.array(fine_slews)[:, None]
    c = np.array(fine_loads)[None, :]
    return 0.02 + 0.3 * s + 4.0 * c + 7.0 * s * c


def test_bilinear_table_needs_no_point():
    fine_slews, fine_loads = fine_grid()
    table = bilinear_table(fine_slews, fine_loads)
    bad_slews, bad_loads, worst = interpolation_misses(table, SLEWS, LOADS, fine_slews, fine_loads)
    assert (bad_slews, bad_loads) == (set(), set())
    assert worst < 1e-9


def bump(value, share, sign):
    """The change that leaves value off by share of the allowance of the changed value (5 % regime)."""
    limit = drivers.ARC_PERCENT / 100
    assert value > drivers.ARC_PS * 1e-3 / limit
    return sign * share * limit * value / (1 - sign * share * limit)


@pytest.mark.parametrize("share, flagged", [(0.49, False), (0.51, True)])
def test_midpoint_of_the_last_slew_interval(share, flagged):
    fine_slews, fine_loads = fine_grid()
    table = bilinear_table(fine_slews, fine_loads)
    i = fine_slews.index((SLEWS[-2] + SLEWS[-1]) / 2)
    k = fine_loads.index(LOADS[-1])
    table[i, k] += bump(table[i, k], share, +1)
    bad_slews, bad_loads, worst = interpolation_misses(table, SLEWS, LOADS, fine_slews, fine_loads)
    assert bad_slews == ({len(SLEWS) - 2} if flagged else set())
    assert bad_loads == set()
    assert worst == pytest.approx(share, rel=0.05)


@pytest.mark.parametrize("share, flagged", [(0.49, False), (0.51, True)])
def test_midpoint_of_the_last_load_interval(share, flagged):
    fine_slews, fine_loads = fine_grid()
    table = bilinear_table(fine_slews, fine_loads)
    i = fine_slews.index(SLEWS[-1])
    k = fine_loads.index((LOADS[-2] + LOADS[-1]) / 2)
    table[i, k] += bump(table[i, k], share, -1)
    bad_slews, bad_loads, _ = interpolation_misses(table, SLEWS, LOADS, fine_slews, fine_loads)
    assert bad_loads == ({len(LOADS) - 2} if flagged else set())
    assert bad_slews == set()


def test_centre_of_a_cell_flags_both_axes():
    fine_slews, fine_loads = fine_grid()
    table = bilinear_table(fine_slews, fine_loads)
    i = fine_slews.index((SLEWS[0] + SLEWS[1]) / 2)
    k = fine_loads.index((LOADS[-2] + LOADS[-1]) / 2)
    table[i, k] += 0.6 * drivers.allowed(table[i, k])
    bad_slews, bad_loads, _ = interpolation_misses(table, SLEWS, LOADS, fine_slews, fine_loads)
    assert bad_slews == {0} and bad_loads == {len(LOADS) - 2}


def test_small_values_use_the_two_picosecond_floor():
    assert drivers.allowed(0.010) == pytest.approx(0.002)
    assert drivers.allowed(0.041) == pytest.approx(0.00205)
    assert drivers.allowed(-0.030) == pytest.approx(0.002)


def test_missing_blocks_cover_the_grid_once():
    fine_slews, fine_loads = fine_grid()
    points = {(s, l): {} for s in SLEWS for l in LOADS}
    blocks = missing_blocks(points, fine_slews, fine_loads)
    covered = {(s, l) for slews, loads in blocks for s in slews for l in loads}
    assert covered | set(points) == {(s, l) for s in fine_slews for l in fine_loads}
    assert not covered & set(points)
    assert missing_blocks({(s, l): {} for s in fine_slews for l in fine_loads}, fine_slews, fine_loads) == []


def test_load_groups_keep_the_ratio():
    groups = drivers.load_groups([0.0005, 0.001, 0.002, 0.0021, 0.01, 0.3])
    assert groups == [[0.0005, 0.001, 0.002], [0.0021], [0.01], [0.3]]
    assert all(max(group) <= drivers.GROUP_RATIO * min(group) for group in groups)


def arc_tables(delay_rise, delay_fall):
    shape = np.shape(delay_rise)
    return {
        "cell_rise": np.array(delay_rise, float), "cell_fall": np.array(delay_fall, float),
        "rise_transition": np.array(delay_rise, float) * 2, "fall_transition": np.array(delay_fall, float) * 2,
        "rise_power": np.ones(shape), "fall_power": np.ones(shape),
    }


def test_slowest_side_state_in_both_orders():
    arcs = [Arc("A", "Y", "negative_unate", {"B": 0}), Arc("A", "Y", "negative_unate", {"B": 1})]
    first = arc_tables([[1.0, 5.0]], [[3.0, 2.0]])
    second = arc_tables([[2.0, 4.0]], [[1.0, 6.0]])
    for order in ((first, second), (second, first)):
        merged = drivers._slowest(arcs, list(order))[("A", "Y")]
        assert merged["cell_rise"].tolist() == [[2.0, 5.0]]
        assert merged["cell_fall"].tolist() == [[3.0, 6.0]]
        # each transition comes from the state whose delay was taken
        assert merged["rise_transition"].tolist() == [[4.0, 10.0]]
        assert merged["fall_transition"].tolist() == [[6.0, 12.0]]


def test_mixed_senses_are_refused():
    arcs = [Arc("S", "X", "positive_unate", {"A0": 0}), Arc("S", "X", "negative_unate", {"A0": 1})]
    tables = arc_tables([[1.0]], [[1.0]])
    with pytest.raises(drivers.DriverError, match="not unate"):
        drivers._slowest(arcs, [tables, tables])


INV_2_PORTS = ".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ends\n"


class CurvedCell:
    """A stand-in for the pool: answers every measure of an NLDM deck from a smooth model of an
    inverter whose delay bends at small slews, and counts the decks, as model loads."""

    def __init__(self):
        self.decks = []

    def run(self, decks):
        self.decks += decks
        return [self.values(deck) for deck in decks]

    def values(self, deck):
        text = deck.text()
        loads = [float(value) for value in re.findall(r"^c\d+ y_\d+ 0 (\S+)", text, re.M)]
        ramps = []
        for line in re.findall(r"^alter @vin\[pwl\] = \[ (.*) \]", text, re.M):
            numbers = [float(value) for value in line.split()]
            if len(numbers) == 10:
                ramps.append(numbers[4] - numbers[2])
        values = {}
        for name in deck.measures:
            if name.startswith("leak"):
                values[name] = 1e-9
                continue
            kind, w, j, k = name[0], *map(int, name[1:].split("_"))
            ramp, load = ramps[j], loads[k]
            base = 5e-12 + 4e3 * load + 0.2 * ramp + 4e-11 * (1 + w) * math.tanh((ramp - 3e-10) / 1.5e-10)
            values[name] = {"d": base, "t": 2 * base, "q": 4e-15 * 1.8, "e": 1e-14 + load * 1.8}[kind]
        for name, rail in deck.settle.items():
            values[name] = rail
        return values


@pytest.fixture(scope="module")
def curved_inv_2(tmp_path_factory):
    build = tmp_path_factory.mktemp("curved")
    netlist = build / "extracted" / "sky130_fd_sc_hd__inv_2.spice"
    netlist.parent.mkdir()
    netlist.write_text(INV_2_PORTS)
    pool = CurvedCell()
    result = drivers.characterise("hd", "inv_2", "tt_025C_1v80", pool, build=build, log=lambda text: None)
    return result, pool


def test_model_loads_per_cell(curved_inv_2):
    result, pool = curved_inv_2
    # One model load a deck, and every deck holds a whole slew sweep. A model load of the
    # expanded corner section takes under half a second, so 32 of them cost a cell some 15 s.
    assert len(pool.decks) == result.decks
    assert result.decks <= 32
    first_round = [deck for deck in pool.decks if ".r0b" in deck.name]
    fine_loads = drivers.merged(arc_loads := kit.KitLibrary("hd", "tt_025C_1v80").cell("inv_2").index_2,
                                drivers.midpoints(arc_loads))
    assert len(first_round) == len(drivers.load_groups(fine_loads))
    for deck in pool.decks:
        assert deck.text().count("\ntran ") == len(re.findall(r"^alter @vin\[pwl\] = \[( \S+){10} \]", deck.text(), re.M))
    assert result.rounds >= 2
    assert max(result.worst_between.values()) <= drivers.REFINE_SHARE
    arc = result.arcs[0]
    assert arc.sense == "negative_unate"
    assert arc.cell_fall.shape == (len(arc.slews), len(arc.loads))
    assert set(kit.KitLibrary("hd", "tt_025C_1v80").cell("inv_2").index_1) <= set(arc.slews)


def test_window_sized_from_the_largest_load():
    # LEAD + ramp + WINDOW_TAUS times the guessed resistance times (largest load + self capacitance)
    cell, slew = "sky130_fd_sc_hd__buf_8", 0.2
    resistance = drivers.OHMS_PER_DRIVE / 8
    self_farads = drivers.SELF_FARADS_PER_DRIVE * 8

    def by_hand(largest_pf):
        return drivers.LEAD + HD.ramp(slew) + drivers.WINDOW_TAUS * resistance * (largest_pf * 1e-12 + self_farads)

    assert drivers.window_length(cell, slew, [0.005], HD) == pytest.approx(by_hand(0.005), rel=1e-12)
    assert drivers.window_length(cell, slew, [0.02], HD) == pytest.approx(by_hand(0.02), rel=1e-12)
    for loads in ([0.005, 0.02], [0.02, 0.005]):
        assert drivers.window_length(cell, slew, loads, HD) == pytest.approx(by_hand(0.02), rel=1e-12)
    # the two loads give windows far enough apart that taking the smaller could not pass
    assert by_hand(0.02) > 1.3 * by_hand(0.005)


def test_point_window_is_the_span_of_the_energy_integral():
    arc = Arc("A", "Y", "negative_unate", {})
    slews, loads = [0.05, 0.2, 0.9], [0.005, 0.02]
    deck, windows = drivers.arc_deck("sky130_fd_sc_hd__inv_2", INV_2_PORTS, arc, slews, loads, HD,
                                     "tt_025C_1v80", "t")
    spans = {}
    for point, start, end in re.findall(r"^meas tran e(\d+_\d+_\d+) integ i\(vp_\d+\) from=(\S+) to=(\S+)$",
                                        deck.template, re.M):
        spans[point] = float(end) - float(start)
    assert len(spans) == 2 * len(slews) * len(loads)
    values = {name: 1e-12 for name in deck.measures}
    points, _ = drivers.point_values(slews, loads, windows, values, HD)
    for point, span in spans.items():
        _, slew_index, load_index = map(int, point.split("_"))
        # the deck writes its times to seven digits
        assert points[(slews[slew_index], loads[load_index])]["window"] == pytest.approx(span, rel=1e-5)


def test_power_of_an_arc_by_hand_with_unequal_leakage():
    slews, loads = [0.05, 0.2], [0.005, 0.02]
    window = {0.05: 400e-12, 0.2: 600e-12}
    energy = {0: 30e-15, 1: 50e-15}  # joules drawn from the supply in the input's rising and falling windows
    points = {}
    for slew in slews:
        for load in loads:
            entry = {"window": window[slew]}
            for edge in (0, 1):
                entry[f"delay{edge}"] = 0.1
                entry[f"transition{edge}"] = 0.2
                entry[f"charge{edge}"] = 1e-15
                entry[f"energy{edge}"] = energy[edge] + load * 1e-12 * 1.8**2 * (edge == 1)
            points[(slew, load)] = entry
    # medians: 2 uW with the input low, 8 uW with it high; their mean is 5 uW
    leakage = {"low": [1e-6, 3e-6, 2e-6], "high": [8e-6]}
    arc = Arc("A", "Y", "negative_unate", {})
    tables = drivers.arc_values(points, leakage, arc, slews, loads, HD)
    assert tables["leakage_input_low"] == pytest.approx(2e-6)
    assert tables["leakage_input_high"] == pytest.approx(8e-6)
    # negative unate: the output rises in the window where the input falls; the load's charge
    # C Vdd^2 comes out of the rise, and the mean leakage times the window out of both
    for row, slew in enumerate(slews):
        leak_energy = 5e-6 * window[slew]
        for column, load in enumerate(loads):
            rise = (50e-15 - leak_energy) / 1e-12
            fall = (30e-15 - leak_energy) / 1e-12
            assert tables["rise_power"][row, column] == pytest.approx(rise, rel=1e-9)
            assert tables["fall_power"][row, column] == pytest.approx(fall, rel=1e-9)
    assert tables["rise_power"][1, 0] == pytest.approx((50e-15 - 3e-15) / 1e-12)
    # a positive-unate arc takes its rise from the first window
    positive = drivers.arc_values(points, leakage, Arc("A", "X", "positive_unate", {}), slews, loads, HD)
    assert positive["fall_power"][0, 1] == pytest.approx(
        (50e-15 + 0.02e-12 * 1.8**2 - 5e-6 * 400e-12) / 1e-12, rel=1e-9)
    assert positive["rise_power"][0, 1] == pytest.approx(
        (30e-15 - 0.02e-12 * 1.8**2 - 5e-6 * 400e-12) / 1e-12, rel=1e-9)


def charges(rise_pf, fall_pf, fine_slews, reference):
    """Input charge tables whose row at the reference slew gives these capacitances on HD; the other
    rows hold far larger charges, so a wrong row could not pass."""
    rise = np.full((len(fine_slews), 2), 1e-12)
    fall = np.full((len(fine_slews), 2), -1e-12)
    rise[reference, 0] = rise_pf * 1.8 * 1e-12
    fall[reference, 0] = -fall_pf * 1.8 * 1e-12
    return {"input_rise_charge": rise, "input_fall_charge": fall}


def test_pin_capacitance_keeps_the_state_with_the_larger_sum_in_both_orders():
    fine_slews = [0.01, 0.03, 0.05, 0.2]
    reference = fine_slews.index(0.05)
    arcs = [Arc("A", "Y", "negative_unate", {"B": 0}), Arc("A", "Y", "negative_unate", {"B": 1})]
    # lopsided: sum 4 fF, rise less fall 2 fF; balanced: sum 5 fF, rise less fall 0
    lopsided = charges(0.003, 0.001, fine_slews, reference)
    balanced = charges(0.0025, 0.0025, fine_slews, reference)
    for order in ((lopsided, balanced), (balanced, lopsided)):
        result = drivers._pin_capacitance(arcs, list(order), fine_slews, HD)
        assert set(result) == {"A"}
        assert result["A"] == pytest.approx((0.0025, 0.0025))


def test_cell_file_gives_back_the_same_library(curved_inv_2, tmp_path):
    result, _ = curved_inv_2
    path = tmp_path / f"{result.name}.json"
    digest = "0" * 64
    drivers.write_cell_file(path, result, digest, {"rounds": result.rounds})
    again, read_digest, summary = drivers.read_cell_file(path)
    assert (read_digest, summary) == (digest, {"rounds": result.rounds})
    assert again.leakage == result.leakage and again.capacitance == result.capacitance
    assert again.worst_between == result.worst_between
    writer = LibertyWriter(kit.KitLibrary("hd", "tt_025C_1v80").header, "round_trip")
    assert writer.text([again]) == writer.text([result])


def damaged(data):
    data["result"]["arcs"][0]["cell_rise"] = data["result"]["arcs"][0]["cell_rise"][:-1]


@pytest.mark.parametrize("change, says", [
    (lambda data: data["result"].pop("capacitance"), "field 'capacitance' is missing"),
    (damaged, "slews by"),
    (lambda data: data.update(netlist_sha256="abc"), "no netlist SHA-256"),
    (lambda data: data["result"].update(name="sky130_fd_sc_hd__buf_8"), "holds sky130_fd_sc_hd__buf_8"),
    (lambda data: data["result"]["leakage"][0].update(watts="NaN"), "not a finite number"),
])
def test_damaged_cell_file_names_its_path(curved_inv_2, tmp_path, change, says):
    result, _ = curved_inv_2
    path = tmp_path / f"{result.name}.json"
    drivers.write_cell_file(path, result, "0" * 64, {})
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(drivers.DriverError, match=re.escape(str(path))) as error:
        drivers.read_cell_file(path)
    assert says in str(error.value)
    path.write_text('{"format": 1, "netlist')
    with pytest.raises(drivers.DriverError, match=re.escape(str(path))):
        drivers.read_cell_file(path)
