import json
from pathlib import Path
from string import Template

import pytest

from quietline import kit, modes, production
from quietline.pool import Deck
from quietline.production import WINDOWS, Wire

CASES = Path(__file__).parent / "cases"

# met1 at minimum width and spacing as the design gives it, until the wire model lands: the edge
# wire has 46 aF/um to ground and 113 aF/um to its neighbour
MET1_EDGE = Wire(ohm_per_um=0.893, ground_f_per_um=46e-18)
ETA = 113 / 46


def test_window_table_follows_the_design():
    assert WINDOWS[0] == (modes.RISE, modes.RISE)
    assert WINDOWS[3] == (modes.RISE, modes.FALL)
    assert WINDOWS[5] == (modes.RISE, None)
    assert WINDOWS[6] == (None, modes.FALL)
    assert production.line_states()[-1] == (0, 0)


@pytest.fixture(scope="module")
def two_line_buf_8(small_build):
    build, pool = small_build
    deck, info = production.production_deck("hd", "buf_8", "two", ETA, 200, MET1_EDGE, build=build)
    values = pool.run([deck])[0]
    return production.window_figures(values, 1.8, 1.0), info


@pytest.mark.parametrize("edge", [modes.RISE, modes.FALL])
def test_out_phase_far_end_is_later_than_quiet(two_line_buf_8, edge):
    figures, _ = two_line_buf_8
    assert figures[f"out_phase_{edge}"]["total"] > figures[f"quiet_{edge}"]["total"]
    assert figures[f"quiet_{edge}"]["total"] > figures[f"in_phase_{edge}"]["total"]


def test_aggressors_are_aligned_at_the_driver_outputs(two_line_buf_8):
    _, info = two_line_buf_8
    delays = info["line_delay"]
    # a rising and a falling output of buf_8 cross 50 % well apart, so the shift is not zero
    assert abs(delays[modes.RISE] - delays[modes.FALL]) > 5e-12
    assert info["window"] >= production.WINDOW_MIN


def test_glitches_are_measured_from_their_rails(two_line_buf_8):
    figures, _ = two_line_buf_8
    assert 0.01 < figures["glitch_low"] < 0.9
    assert 0.01 < figures["glitch_high"] < 0.9


def synthetic_values(far49, far51, first=1.0e-9):
    values = {}
    for w, (victim_edge, _) in enumerate(WINDOWS):
        if victim_edge is None:
            values[f"peakmax_{w}"], values[f"peakmin_{w}"] = 0.1, 1.7
            continue
        values.update({f"in_{w}": 0.0, f"drv_{w}": 0.5e-9, f"far_{w}": 1.0e-9, f"farfirst_{w}": first,
                       f"far49_{w}": far49, f"far51_{w}": far51, f"far20_{w}": 0.9e-9,
                       f"far80_{w}": 1.1e-9, f"rx_{w}": 1.2e-9})
    return values


@pytest.mark.parametrize("spread_ps, wide", [(49, False), (51, True)])
def test_wide_spread_is_flagged_past_five_percent(spread_ps, wide):
    values = synthetic_values(1.0e-9 - spread_ps * 1e-12 / 2, 1.0e-9 + spread_ps * 1e-12 / 2)
    figures = production.window_figures(values, 1.8, 0.75)
    assert figures["quiet_rise"]["wide_spread"] is wide
    assert figures["quiet_rise"]["slew"] == pytest.approx(0.2e-9 / 0.75)
    assert figures["glitch_low"] == pytest.approx(0.1) and figures["glitch_high"] == pytest.approx(0.1)


def test_several_crossings_are_flagged():
    figures = production.window_figures(synthetic_values(1.0e-9, 1.0e-9, first=0.8e-9), 1.8, 1.0)
    assert figures["out_phase_fall"]["crossings"] == "several"


def hand_deck(build, steps, shift):
    """The written-out deck of tests/cases/production_point.sp with the cells, models and ladder filled in."""
    netlists = "\n".join(kit.extracted_path("hd", cell, build).read_text().strip() for cell in ("buf_8", "inv_2"))
    nodes = [("d1", "d2")] + [(f"a{k}", f"b{k}") for k in range(1, steps)] + [("f1", "f2")]
    chain = "\n".join(f"x{k} {first[0]} {first[1]} {second[0]} {second[1]} section"
                       for k, (first, second) in enumerate(zip(nodes, nodes[1:])))
    # the pool fills in $models from the corner
    text = Template((CASES / "production_point.sp").read_text()).safe_substitute(
        netlists=netlists, chain=chain, steps=steps, shift_seconds=f"{shift:.6e}")
    measures = {name: "time" for case in "abc" for name in
                (f"{case}_in", f"{case}_drv", f"{case}_far", f"{case}_rx", f"{case}_low", f"{case}_high")}
    measures["d_peak"] = "volt"
    settle = {"a_settle": 1.8, "b_settle": 0.0, "c_settle": 1.8, "d_settle": 0.0}
    return Deck(name="production_point", template=text, values={}, measures=measures, corner="tt_025C_1v80",
                settle=settle, vdd=1.8)


def test_production_figures_against_a_written_out_deck(small_build, two_line_buf_8):
    # the same bus and events as windows 0, 4, 5 and 2 of the production deck, each its own
    # transient with its own measures, so a factor of 2 or a swapped edge or mode shows
    build, pool = small_build
    figures, info = two_line_buf_8
    steps = int((build / "ladder" / "production_n").read_text())
    delays = info["line_delay"]
    values = pool.run([hand_deck(build, steps, delays[modes.FALL] - delays[modes.RISE])])[0]
    for case, key in (("a", "in_phase_rise"), ("b", "out_phase_fall"), ("c", "quiet_rise")):
        hand = {"driver": values[f"{case}_drv"] - values[f"{case}_in"],
                "wire": values[f"{case}_far"] - values[f"{case}_drv"],
                "receiver": values[f"{case}_rx"] - values[f"{case}_far"],
                "slew": abs(values[f"{case}_high"] - values[f"{case}_low"])}
        for part, value in hand.items():
            assert figures[key][part] == pytest.approx(value, rel=0.01, abs=0.5e-12), (key, part)
    assert figures["glitch_low"] == pytest.approx(values["d_peak"], abs=3e-3)


def test_production_deck_takes_the_study_n(small_build):
    build, _ = small_build
    chosen = int((build / "ladder" / "production_n").read_text())
    deck, _ = production.production_deck("hd", "buf_8", "two", ETA, 200, MET1_EDGE, build=build)
    assert f"N = {chosen}" in deck.text().splitlines()[0]
    assert production.ladder_steps(build, chosen) == chosen
    assert production.ladder_steps(build, 40) == 40
    with pytest.raises(production.ProductionError, match="N = 5 is refused"):
        production.production_deck("hd", "buf_8", "two", ETA, 200, MET1_EDGE, 5, build=build)


def test_production_deck_without_a_ladder_study_fails(tmp_path):
    with pytest.raises(production.ProductionError, match="production_n is missing"):
        production.ladder_steps(tmp_path)


def test_window_timing_by_hand():
    # ring at eta 1 is n = 1 with 2 Cc, p = 5; out-phase m0 = C_T (1 + R_T) + (1/2 + R_T) p
    delays = {modes.RISE: 100e-12, modes.FALL: 160e-12}
    lead, length = production.window_timing("ring", 1.0, 200.0, 400.0, 100e-15, 10e-15, delays, 50e-12)
    m0 = 0.1 * 1.5 + 1.0 * 5
    assert lead == pytest.approx(production.LEAD + 60e-12)
    assert length == pytest.approx(production.WINDOW_ELMORES * m0 * 400.0 * 100e-15 + lead + 50e-12)
    # two lines at eta 1: p = 3, and a short bus gets the least window
    _, short = production.window_timing("two", 1.0, 200.0, 400.0, 1e-15, 0.1e-15, delays, 50e-12)
    assert short == pytest.approx(production.WINDOW_MIN + lead + 50e-12)
    _, two = production.window_timing("two", 1.0, 200.0, 1000.0, 100e-15, 10e-15, delays, 50e-12)
    assert two == pytest.approx(production.WINDOW_ELMORES * (0.1 * 1.2 + 0.7 * 3) * 1000.0 * 100e-15 + lead + 50e-12)


@pytest.mark.parametrize("spread_ps, wide", [(1.99, False), (2.01, True)])
def test_wide_spread_floor_of_two_picoseconds(spread_ps, wide):
    # at a 20 ps far-end delay 5 % is 1 ps, so the 2 ps floor rules
    values = synthetic_values(1.0e-9 - spread_ps * 1e-12 / 2, 1.0e-9 + spread_ps * 1e-12 / 2)
    for w, (victim_edge, _) in enumerate(WINDOWS):
        if victim_edge is not None:
            values[f"in_{w}"] = 0.98e-9
    figures = production.window_figures(values, 1.8, 1.0)
    assert figures["quiet_rise"]["total"] == pytest.approx(20e-12)
    assert figures["quiet_rise"]["wide_spread"] is wide


def test_drawn_bus_deck_gives_the_outer_wires_the_edge_value(small_build):
    build, _ = small_build
    from quietline import wires
    model = wires.WireModel([wires.PerMicron(0.14, 0.9, 7e-18, 46e-18, 110e-18),
                             wires.PerMicron(1.6, 0.9, 39e-18, 62e-18, 24e-18)])
    (build / "wires").mkdir(exist_ok=True)
    wires.model_path(build).write_text(json.dumps(model.data()))
    deck, _ = production.production_deck("hd", "buf_8", "three", 110 / 7, 100, build=build, drawn=True)
    text = deck.text()
    # at the densest spacing: 0.7 fF to ground for the middle wire, 4.6 fF for the outer ones
    assert "cline=7.000000e-16" in text and "cline_edge=4.600000e-15" in text
    assert "cg1_1 l1_1 0 {cline_edge/" in text and "cg2_1 l2_1 0 {cline/" in text
    with pytest.raises(production.ProductionError, match="three-line"):
        production.production_deck("hd", "buf_8", "two", 2.0, 100, build=build, drawn=True)
