import numpy as np
import pytest
from liberty.parser import parse_liberty

from quietline import drivers, kit
from quietline.drivers import Arc, ArcTables, CellResult, Conditions
from quietline.liberty import LibertyWriter
from quietline.pool import Deck, Pool

CELL = "sky130_fd_sc_hd__inv_2"
CORNER = "tt_025C_1v80"
SLEWS = [0.05, 0.2]
LOADS = [0.005, 0.02]

# one inverter, one ramp, one load, written by hand apart from the deck templates
HAND = """* hand check of sky130_fd_sc_hd__inv_2
$models
.temp 25
$netlist
vdd vdd 0 1.8
vin a 0 pwl(0 0 100p 0 $end 1.8 2n 1.8 $fall_end 0)
x1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_2
c1 y 0 $load
.options method=gear reltol=$reltol
.control
tran 0.5p 4n 0 ${max_step_0}
meas tran fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran charge integ i(vin) from=0 to=1.9n
meas tran high find v(y) at=1.9n
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    netlist = kit.extract("hd", [CELL], build=build)[0].read_text()
    library = kit.KitLibrary("hd", CORNER)
    conditions = Conditions.from_header(library.header)
    pool = Pool(build=build, workers=2, log=lambda text: None)
    arc = Arc("A", "Y", "negative_unate", {})
    deck, windows = drivers.arc_deck(CELL, netlist, arc, SLEWS, LOADS, conditions, CORNER, "hand")
    points, leakage = drivers.point_values(SLEWS, LOADS, windows, pool.run([deck])[0], conditions)
    tables = drivers.arc_values(points, leakage, arc, SLEWS, LOADS, conditions)
    names = drivers.TIMING_TABLES + ("rise_power", "fall_power")
    result = CellResult(
        name=CELL, area=3.7536, pins=library.cell(CELL).pins, functions={"Y": "(!A)"},
        capacitance=drivers._pin_capacitance([arc], [tables], SLEWS, conditions),
        leakage=drivers._leakage(None, [arc], [tables]),
        arcs=[ArcTables("A", "Y", "negative_unate", SLEWS, LOADS, **{name: tables[name] for name in names})],
    )
    path = LibertyWriter(library.header, "hand_check").write(build / "hand.lib", [result])

    def hand(slew, load):
        end = 100e-12 + slew * 1e-9 / 0.6
        check = Deck(name=f"hand.{slew}.{load}", template=HAND, corner=CORNER, vdd=1.8,
                     values={"netlist": netlist, "end": f"{end:.6e}", "fall_end": f"{2e-9 + end - 100e-12:.6e}",
                             "load": f"{load * 1e-12:.6e}", "max_step_0": "1e-12"},
                     measures={"fall": "time", "rise": "time", "charge": "charge"}, settle={"high": 0.0})
        return pool.run([check])[0]

    group = parse_liberty(path.read_text())
    return group, hand


def table_value(group, name, slew, load):
    cell = group.get_groups("cell", CELL)[0]
    timing = cell.get_groups("pin", "Y")[0].get_groups("timing")[0]
    table = timing.get_groups(name)[0]
    values = np.array(table.get_array("values"))
    return values[SLEWS.index(slew), LOADS.index(load)]


def test_cell_fall_read_back_against_a_hand_deck(written):
    group, hand = written
    measured = hand(0.2, 0.02)
    fall = table_value(group, "cell_fall", 0.2, 0.02)
    rise = table_value(group, "cell_rise", 0.2, 0.02)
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
