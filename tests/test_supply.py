import pytest

from fielo import bench, supply
from fielo.measure import MeasureError

CELLS = """* two blocks
.subckt amp vdd vss in out
Xhead mid bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ from vdd
Xinput out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
+ nf=1
Xcap vdd vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends amp
.subckt passive a b
Xr a b b sky130_fd_pr__res_high_po w=0.35 l=10
.ends passive
"""

TOP = """.subckt fielo_rx vdd vss in out
Xa vdd vss in mid amp
Xp mid out passive
.ends fielo_rx
"""


def test_meter_sits_between_the_port_and_every_device():
    lines = supply.metered(CELLS).splitlines()
    assert lines[1] == ".subckt amp vdd vss in out"
    assert lines[2] == "vsupply_meter vdd supply_meter_node 0"
    assert lines[3].startswith("Xhead mid bias supply_meter_node supply_meter_node sky130_fd_pr__pfet_01v8 w=2")
    assert lines[5] == "+ nf=1"
    assert lines[6] == "Xcap supply_meter_node vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
    assert "vsupply_meter" not in "\n".join(lines[8:])
    assert sum(" vdd " in line or line.endswith(" vdd") for line in lines) == 2


def test_blocks_name_their_meters():
    found = supply.blocks(TOP, CELLS)
    assert found == {"xa": "v.xrx.xa.vsupply_meter#branch"}
    text = supply.measure_lines(found, "10u", "34u")
    assert "meas tran idd_a_ua_avg avg v.xrx.xa.vsupply_meter#branch from=10u to=34u" in text
    assert "let idd_unmetered_ua = -1e6*supply_total - (idd_a_ua)" in text
    assert supply.save_lines(found) == ".save v.xrx.xa.vsupply_meter#branch"


def test_missing_cell_and_wrong_supply_fail():
    with pytest.raises(MeasureError):
        supply.blocks(TOP, CELLS.replace(".subckt amp", ".subckt other"))
    with pytest.raises(MeasureError):
        supply.blocks(TOP.replace("Xa vdd vss in mid amp", "Xa vdd2 vss in mid amp"), CELLS)
    with pytest.raises(MeasureError):
        supply.blocks(TOP.replace("fielo_rx", "other_top"), CELLS)


def test_placeholders_include_the_metered_copy(tmp_path):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "rx.spice").write_text(TOP)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    deck = bench.compose("title\n@SUPPLY_SAVE@\n.control\n@SUPPLY from=1u to=2u@\n.endc\n", "h", netlist, 27, 1.8,
                         root=tmp_path, meter_dir=tmp_path)
    assert f".include {tmp_path / 'cells_metered.spice'}" in deck.splitlines()
    assert "@SUPPLY" not in deck and "from=1u to=2u" in deck
    assert (tmp_path / "cells_metered.spice").read_text().count("vsupply_meter") == 1
    with pytest.raises(bench.BenchError):
        bench.compose("title\n@SUPPLY_SAVE@\n", "h", tmp_path / "none.spice", 27, 1.8, root=tmp_path, meter_dir=tmp_path)
