import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import first_nan  # noqa: E402

LISTING = """
  1246 : .model cmim_core c (tc1=3.6e-6)
  2456 : vsup vdd 0    1.32
  2458 : vclk clk_s 0 pulse(0 1.32 0 2n 2n 248n 500n)
  2459 : rclk clk_s clk 1k
  2572 : shold_start0 hold_start0 out0 release 0 hold_switch
  3000 : n.xdut.xm1.nsg13_lv_nmos xdut.y clk 0 0 xdut.xm1:sg13g2_lv_nmos_psp w=1e-6 l=1.3e-7
  3001 : n.xdut.xr1.nr1 xdut.t1 0 xdut.y xdut.xr1.dt xdut.xr1:res_rppd l=9e-05
"""


def test_listing_numbers_nodes_in_order_of_first_use():
    names = first_nan.parse_listing(LISTING)
    assert names == [None, "vdd", "clk_s", "clk", "hold_start0", "out0", "release", "xdut.y", "xdut.t1",
                     "xdut.xr1.dt"]


def test_listing_without_devices_fails():
    with pytest.raises(SystemExit):
        first_nan.parse_listing("  12 : .model a c (cj=1)\n")


def test_equation_count_takes_the_largest_and_needs_one():
    assert first_nan.equations("Circuit Equations = 556\n...\nCircuit Equations = 3484\n") == 3484
    with pytest.raises(SystemExit):
        first_nan.equations("Total analysis time (seconds) = 1.0\n")
