import pytest

from quietline import modes, production
from quietline.production import WINDOWS, Wire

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
    deck, info = production.production_deck("hd", "buf_8", "two", ETA, 200, MET1_EDGE, 5, build=build)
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
