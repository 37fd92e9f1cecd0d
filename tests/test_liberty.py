import numpy as np
import pytest
from liberty.parser import parse_liberty

from quietline import kit
from quietline.pool import Deck

from conftest import CORNER, SMALL_GRID

CELL = "sky130_fd_sc_hd__inv_2"
SLEWS, LOADS = SMALL_GRID

# one inverter, one ramp, one load, in a deck written apart from the deck templates
HAND = """* hand check of sky130_fd_sc_hd__inv_2
$models
.temp 25
$netlist
vdd vdd 0 1.8
vin a 0 pwl(0 0 100p 0 $end 1.8 3n 1.8 $fall_end 0)
x1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_2
c1 y 0 $load
.options method=gear reltol=$reltol
.control
tran 0.5p 6n 0 ${max_step_0}
meas tran fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran charge integ i(vin) from=0 to=2.9n
meas tran high find v(y) at=2.9n
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def written(small_build):
    build, pool = small_build
    netlist = kit.extracted_path("hd", CELL, build).read_text()

    def hand(slew, load):
        end = 100e-12 + slew * 1e-9 / 0.6
        check = Deck(name=f"hand.{slew}.{load}", template=HAND, corner=CORNER, vdd=1.8,
                     values={"netlist": netlist, "end": f"{end:.6e}", "fall_end": f"{3e-9 + end - 100e-12:.6e}",
                             "load": f"{load * 1e-12:.6e}", "max_step_0": "1e-12"},
                     measures={"fall": "time", "rise": "time", "charge": "charge"}, settle={"high": 0.0})
        return pool.run([check])[0]

    group = parse_liberty((build / "lib" / "hd" / f"{CORNER}.lib").read_text())
    return group, hand


def table_value(group, name, slew, load):
    cell = group.get_groups("cell", CELL)[0]
    timing = cell.get_groups("pin", "Y")[0].get_groups("timing")[0]
    table = timing.get_groups(name)[0]
    values = np.array(table.get_array("values"))
    return values[SLEWS.index(slew), LOADS.index(load)]


def test_cell_fall_read_back_against_a_hand_deck(written):
    group, hand = written
    measured = hand(0.2, 0.05)
    fall = table_value(group, "cell_fall", 0.2, 0.05)
    rise = table_value(group, "cell_rise", 0.2, 0.05)
    assert fall * 1e-9 == pytest.approx(measured["fall"], rel=0.01)
    assert rise * 1e-9 == pytest.approx(measured["rise"], rel=0.01)
    # rise and fall of this inverter differ enough that a swap could not pass
    assert abs(measured["rise"] - measured["fall"]) > 0.2 * measured["fall"]


def test_pin_capacitance_read_back_against_a_hand_deck(written):
    group, hand = written
    measured = hand(0.05, 0.005)
    pin = group.get_groups("cell", CELL)[0].get_groups("pin", "A")[0]
    charge_over_swing = abs(measured["charge"]) / 1.8 / 1e-12
    assert float(pin["rise_capacitance"]) == pytest.approx(charge_over_swing, rel=0.02)
    assert 0.003 < float(pin["capacitance"]) < 0.006


def test_header_repeats_the_kit(written):
    group, _ = written
    assert float(group["slew_derate_from_library"]) == 1.0
    assert float(group["slew_lower_threshold_pct_rise"]) == 20
    assert str(group["time_unit"]).strip('"') == "1ns"
