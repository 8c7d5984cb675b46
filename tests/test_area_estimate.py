"""Short tests of the area estimate of the blocks not drawn yet (doc/area_estimate.py), on
a netlist and a LEF typed in here."""
import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
spec = importlib.util.spec_from_file_location("ae", os.path.join(ROOT, "doc", "area_estimate.py"))
ae = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ae)

LEF = """MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END sky130_fd_sc_hd__inv_1
MACRO sky130_fd_sc_hd__dlrtp_1
  SIZE 6.440 BY 2.720 ;
END sky130_fd_sc_hd__dlrtp_1
"""

NET = """.subckt blk a b vdd vss
* a stacked pair: one footprint (10+2)^2 = 144
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 a b sky130_fd_pr__cap_mim_m3_2 w=10 l=10
* 4 * 2 * (1 + 0.5) = 12
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3 * 0.35 * 10 = 10.5
XR1 a b vss sky130_fd_pr__res_high_po w=0.35 l=10
* 1.38 * 2.72 = 3.7536
Xi a vss vss vdd vdd b sky130_fd_sc_hd__inv_1
.ends
"""


def test_known_block():
    areas = ae.kit_cell_areas(LEF)
    assert areas["inv_1"] == pytest.approx(1.38 * 2.72)
    assert ae.block_area(NET, areas) == pytest.approx(2 * (144 + 12 + 10.5 + 3.7536))


def test_unstacked_m3_2_counts_when_larger():
    net = NET.replace("m3_2 w=10 l=10", "m3_2 w=20 l=20")
    # the larger sum counts: (20+2)^2 = 484 against 144
    assert ae.block_area(net, ae.kit_cell_areas(LEF)) == pytest.approx(2 * (484 + 12 + 10.5 + 3.7536))


def test_bad_inputs_fail():
    areas = ae.kit_cell_areas(LEF)
    with pytest.raises(ae.AreaError):
        ae.block_area("XM1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n", areas)     # no subckt
    with pytest.raises(ae.AreaError):
        ae.block_area(NET.replace("w=2 l=1", "w=2"), areas)                      # no l
    with pytest.raises(ae.AreaError):
        ae.block_area(NET.replace("inv_1", "nand9_1"), areas)                    # unknown cell
    with pytest.raises(ae.AreaError):
        ae.kit_cell_areas("nothing here")
