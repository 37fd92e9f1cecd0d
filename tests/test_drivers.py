import math
import re

import numpy as np
import pytest

from quietline import drivers, kit
from quietline.drivers import Arc, Conditions, interpolation_misses, missing_blocks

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


def test_model_loads_per_cell(tmp_path):
    netlist = tmp_path / "extracted" / "sky130_fd_sc_hd__inv_2.spice"
    netlist.parent.mkdir()
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ends\n")
    pool = CurvedCell()
    result = drivers.characterise("hd", "inv_2", "tt_025C_1v80", pool, build=tmp_path, log=lambda text: None)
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
