import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import leakage_bench  # noqa: E402

NETLIST = """.subckt dac_trim_bit top plate trim vpp vdd vss
XMground plate gate_ground vss vss sg13_hv_nmos w=0.3u l=0.45u
XMtie plate gate_tie top vss sg13_hv_nmos w=0.3u l=0.45u
XMinv_n trimb trim vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends dac_trim_bit
.subckt dac_core vlo top_in mid vss
XMrst_n vlo rst top vss sg13_lv_nmos w=1u l=0.13u
XMsmp top smp_gate mid vss sg13_hv_nmos w=2u l=0.45u
XMhi_n vhi hi plate vss sg13_lv_nmos w=0.5u l=0.3u
XCunit top plate cap_cmim w=6.4u l=6.4u
.ends dac_core
.subckt hold_channel mid hold vss
XMdemux mid gate hold vss sg13_hv_nmos w=0.7u l=0.45u
XMtl_n mid rst tiemid vss sg13_lv_nmos w=0.3u l=0.13u
XMup gate enb vpp vpp sg13_hv_pmos w=0.6u l=0.45u
.ends hold_channel
"""
C0 = 62.5e-15
BRIDGE = C0 * 16 / 15


# NETLIST COPY

def test_instrument_puts_ammeters_only_on_the_network():
    text, ammeters = leakage_bench.instrument(NETLIST)
    found = {(ammeter["device"], ammeter["node"], ammeter["group"]) for ammeter in ammeters}
    assert ("xmrst_n", "top", "reset") in found
    assert ("xmsmp", "top", "sampling") in found and ("xmsmp", "mid", "sampling") in found
    assert ("xmtie", "plate", "trim") in found and ("xmtie", "top", "trim") in found
    assert ("xmdemux", "mid", "demux") in found and ("xmtl_n", "mid", "demux") in found
    assert not any(device in ("xmhi_n", "xminv_n", "xmup") for device, _, _ in found)
    assert "vam_xmsmp_s mid xmsmp_s_am 0" in text
    assert "XMsmp xmsmp_d_am smp_gate xmsmp_s_am vss sg13_hv_nmos" in text
    assert "XCunit top plate cap_cmim" in text


def test_instrument_fails_without_the_network():
    with pytest.raises(leakage_bench.BenchError):
        leakage_bench.instrument(NETLIST.replace("hold_channel", "other_channel"))


def test_plate_terminals_count_only_for_bits_that_are_off():
    _, ammeters = leakage_bench.instrument(NETLIST)
    names = [name for name, _ in leakage_bench.vector_names(ammeters, trim=0b00101)]
    assert "v.xcore.xtrim0.vam_xmtie_s#branch" in names
    assert "v.xcore.xtrim0.vam_xmtie_d#branch" not in names
    assert "v.xcore.xtrim1.vam_xmtie_d#branch" in names
    assert "v.xcore.xtrim1.vam_xmground_d#branch" in names
    assert "v.xcore.xtrim2.vam_xmground_d#branch" not in names
    assert "v.xhold.xch0.vam_xmdemux_d#branch" in names and "v.xhold.xch3.vam_xmdemux_d#branch" in names


# LEVELS AND CAPACITANCE

def test_level_voltages():
    low, high, level = leakage_bench.level_voltages(15)
    assert high == pytest.approx(1.0)
    assert low == pytest.approx(15 / 16.09)
    assert level == pytest.approx(low + 0.9375 * (high - low))
    assert leakage_bench.level_voltages(0)[0] == 0.0


EQUAL_TRIM = [2.5e-15] * 5


def test_mim_capacitance_known_answer():
    assert leakage_bench.mim_capacitance(C0, BRIDGE, EQUAL_TRIM, 5) == pytest.approx(1012.5e-15)
    assert leakage_bench.mim_capacitance(C0, BRIDGE, EQUAL_TRIM, 0) == pytest.approx(1000e-15)
    assert leakage_bench.mim_capacitance(C0, BRIDGE, EQUAL_TRIM, 16) == pytest.approx(1040e-15)


def test_mim_capacitance_weighs_each_trim_bit_by_its_own_cap():
    # Caps of 1 to 5 fF on bits 0 to 4: code 5 is 1 + 4 * 3 fF, code 16 is 16 * 5 fF, and a
    # list in the other order gives other sums.
    caps = [1e-15, 2e-15, 3e-15, 4e-15, 5e-15]
    assert leakage_bench.mim_capacitance(C0, BRIDGE, caps, 5) == pytest.approx(1013e-15)
    assert leakage_bench.mim_capacitance(C0, BRIDGE, caps, 16) == pytest.approx(1080e-15)
    assert leakage_bench.mim_capacitance(C0, BRIDGE, caps[::-1], 5) == pytest.approx(1017e-15)
    with pytest.raises(leakage_bench.BenchError):
        leakage_bench.mim_capacitance(C0, BRIDGE, caps[:4], 5)


def test_capacitance_figures_known_answer():
    unit = leakage_bench.nominal_mim(leakage_bench.UNIT_SIDE) * 0.9
    mim = leakage_bench.mim_capacitance(unit, BRIDGE, EQUAL_TRIM, 5)
    figures = leakage_bench.capacitance_figures(mim + 20e-15, mim + 20e-15, unit, BRIDGE, EQUAL_TRIM, 5)
    assert figures["non_mim_ff"] == pytest.approx(20, rel=1e-6)
    assert figures["mim_move_pct"] == pytest.approx(-10, rel=1e-6)
    assert figures["gain_drift_pct"] == pytest.approx(-10 * 20e-15 / (mim + 20e-15), rel=1e-6)
    assert figures["mim_ratio"] == pytest.approx(mim / (mim + 20e-15))


def test_capacitance_figures_reject_a_probe_that_is_not_flat():
    with pytest.raises(leakage_bench.BenchError):
        leakage_bench.capacitance_figures(1.0e-12, 0.95e-12, C0, BRIDGE, EQUAL_TRIM, 5)
    with pytest.raises(leakage_bench.BenchError):
        leakage_bench.capacitance_figures(1.0e-12, 1.0e-12, 0.0, BRIDGE, EQUAL_TRIM, 5)


# RESULTS

VECTORS = [("v.xcore.vam_xmrst_n_s#branch", "reset"), ("v.xcore.vam_xmsmp_d#branch", "sampling"),
           ("v.xcore.vam_xmsmp_s#branch", "sampling")]


def log(currents):
    lines = []
    for level, (reset, sampling) in zip(("low", "mid", "high"), currents):
        lines.append(f"level {level}")
        lines.append(f"v.xcore.vam_xmrst_n_s#branch = {reset:e}")
        lines.append(f"v.xcore.vam_xmsmp_d#branch = {sampling:e}")
        lines.append(f"v.xcore.vam_xmsmp_s#branch = {-sampling + 1e-12:e}")
        lines.append("c_top = 1.050000e-12,0.000000e+00")
        lines.append("c_top_high = 1.049000e-12,0.000000e+00")
        lines.append(f"c_unit = {C0:e},0.000000e+00")
        lines.append(f"c_bridge = {BRIDGE:e},0.000000e+00")
        lines += [f"c_trim{bit} = 2.500000e-15,0.000000e+00" for bit in range(5)]
    return "\n".join(lines) + "\n"


def test_parse_sums_groups_and_cancels_channel_current():
    levels = leakage_bench.parse(log([(5e-12, 3e-9), (-2e-12, 1e-9), (7e-12, 0)]), VECTORS)
    assert levels["low"]["groups"]["sampling"] == pytest.approx(1e-12)
    assert levels["mid"]["groups"]["reset"] == pytest.approx(-2e-12)
    figures = leakage_bench.figures(levels, 5)
    assert figures["total_high_pa"] == pytest.approx(8.0)
    assert figures["non_mim_ff_low"] == pytest.approx(1050 - 1012.5, rel=1e-4)


@pytest.mark.parametrize("order", [(30e-12, -45e-12), (-45e-12, 30e-12)])
def test_worst_total_in_either_order(order):
    currents = [(order[0], 0), (order[1], 0), (1e-12, 0)]
    figures = leakage_bench.figures(leakage_bench.parse(log(currents), VECTORS), 5)
    assert figures["leak_pa"] == pytest.approx(44.0)


def test_parse_fails_on_missing_or_garbled_current():
    text = log([(1e-12, 0)] * 3)
    with pytest.raises(leakage_bench.BenchError):
        leakage_bench.parse(text.replace("v.xcore.vam_xmrst_n_s#branch = 1.000000e-12\n", "", 1), VECTORS)
    with pytest.raises(leakage_bench.BenchError):
        leakage_bench.parse(text.replace("= 1.000000e-12", "= nan1", 1), VECTORS)
    with pytest.raises(leakage_bench.BenchError):
        leakage_bench.parse(text.split("level high")[0], VECTORS)
    with pytest.raises(leakage_bench.BenchError):
        leakage_bench.parse(text.replace("c_trim3 = ", "c_other3 = ", 1), VECTORS)


def test_deck_probes_each_trim_bit_at_its_own_side():
    lines = leakage_bench.deck("/h", "/n", 5, VECTORS).splitlines()
    assert "XCprobe_trim0 probe_trim0 0 cap_cmim w=1.655u l=1.655u" in lines
    assert "XCprobe_trim4 probe_trim4 0 cap_cmim w=1.470u l=1.470u" in lines


def test_deck_holds_the_share_state_without_the_solver_shunt():
    lines = leakage_bench.deck("/h", "/n", 5, VECTORS).splitlines()
    assert lines.index(".option rshunt=1e+18") > lines.index(".include /h")
    hold = next(line for line in lines if line.startswith("Xhold "))
    assert " rst rstb dmx dmxb " in hold
    assert "Vlatch0 xhold.xch0.latch 0 {vdd}" in lines and "Vlatch3 xhold.xch3.latch 0 0" in lines


def test_trim_sides_follow_the_dac_core_cell():
    path = os.path.join(os.path.dirname(__file__), "..", "cells", "dac_core.spice")
    with open(path) as handle:
        text = handle.read()
    for bit, side in enumerate(leakage_bench.TRIM_SIDES):
        caps = re.findall(rf"^XCtrim{bit}_\d+ top trimplate{bit} cap_cmim w=(\S+)u l=(\S+)u", text, re.M)
        assert len(caps) == 2 ** bit
        assert all(float(w) == side and float(l) == side for w, l in caps)


def test_noise_bench_probes_the_same_trim_sides():
    path = os.path.join(os.path.dirname(__file__), "..", "benches", "noise.sp")
    with open(path) as handle:
        text = handle.read()
    for bit, side in enumerate(leakage_bench.TRIM_SIDES):
        assert f"XCprobe_trim{bit} probe_trim{bit} 0 cap_cmim w={side:.3f}u l={side:.3f}u" in text
