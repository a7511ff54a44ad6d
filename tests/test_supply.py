import pytest

from fielo import bench, supply
from fielo.measure import MeasureError

CELLS = """* two blocks
.subckt amp vdd vss in out
Xhead mid bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ from vdd
Xfollow vdd in out vss sky130_fd_pr__nfet_01v8 w=1 l=1
Xinput out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Xcap vdd vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xdummy vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends amp
.subckt odd vdd vss a
Xreverse a a vdd vss sky130_fd_pr__nfet_01v8 w=1 l=1
Xback vdd a a vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends odd
.subckt passive a b
Xr a b b sky130_fd_pr__res_high_po w=0.35 l=10
.ends passive
"""

TOP = """.subckt fielo_rx vdd vss in out
Xa vdd vss in mid amp
Xo vdd vss mid odd
Xp mid out passive
.ends fielo_rx
"""


def test_devices_on_the_supply_and_their_signs():
    cells = supply.subcircuits(CELLS)
    assert cells["amp"][0] == ["vdd", "vss", "in", "out"]
    assert cells["amp"][1] == [("xhead", "sky130_fd_pr__pfet_01v8", 1), ("xfollow", "sky130_fd_pr__nfet_01v8", 1)]
    assert cells["odd"][1] == [("xreverse", "sky130_fd_pr__nfet_01v8", -1), ("xback", "sky130_fd_pr__pfet_01v8", -1)]
    assert cells["passive"][1] == []


def test_blocks_name_the_flattened_vectors():
    found = supply.blocks(TOP, CELLS)
    assert list(found) == ["xa", "xo"]
    assert found["xa"][0] == ("@m.xrx.xa.xhead.msky130_fd_pr__pfet_01v8[id]", 1)
    text = supply.measure_lines(found, "10u", "34u")
    assert "meas tran supply_1 avg @m.xrx.xa.xhead.msky130_fd_pr__pfet_01v8[id] from=10u to=34u" in text
    assert "let idd_a_ua = 1e6*(0+supply_1+supply_2)" in text
    assert "let idd_o_ua = 1e6*(0-supply_3-supply_4)" in text
    assert "let idd_unassigned_ua = -1e6*supply_total - (idd_a_ua + idd_o_ua)" in text
    assert supply.save_lines(found).count(".save @m.") == 4


def test_missing_cell_and_wrong_supply_fail():
    with pytest.raises(MeasureError):
        supply.blocks(TOP, CELLS.replace(".subckt odd", ".subckt other"))
    with pytest.raises(MeasureError):
        supply.blocks(TOP.replace("Xo vdd vss mid odd", "Xo vdd2 vss mid odd"), CELLS)
    with pytest.raises(MeasureError):
        supply.blocks(TOP.replace("fielo_rx", "other_top"), CELLS)


def test_placeholders_expand_from_the_run_netlist(tmp_path):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "rx.spice").write_text(TOP)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    text = bench.expand_supply(".save v(a)\n@SUPPLY_SAVE@\n.control\n@SUPPLY from=1u to=2u@\n.endc\n", netlist, tmp_path)
    assert "@SUPPLY" not in text and "from=1u to=2u" in text
    with pytest.raises(bench.BenchError):
        bench.expand_supply("@SUPPLY_SAVE@\n", tmp_path / "none.spice", tmp_path)
