import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import charge_bench  # noqa: E402
import measure  # noqa: E402

NETLIST = """* cells
.subckt dac_core vlo top lsb mid rst rstb smp vss vdd
XMrlsb_n vlo rst lsb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrst_n vlo rst top vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; note
XMsmp_n top smp mid vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCunit top plate cap_cmim w=6.4u l=6.4u
.ends dac_core
.subckt dac_trim_bit top plate trim vpp vdd vss
XMground plate gate_ground vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtie plate gate_tie top vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends dac_trim_bit
.subckt hold_channel mid gate hold vss
XMdemux mid gate hold vss sg13_hv_nmos w=0.7u l=0.45u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMother gate en vpp vpp sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends hold_channel
"""


def probes_of(text=NETLIST):
    return charge_bench.insert_probes(text)


# PROBES

def test_probes_sit_in_series_with_network_terminals():
    text, probes = probes_of()
    names = sorted(probe.name for probe in probes)
    assert names == ["xmdemux_d", "xmdemux_s", "xmrlsb_n_s", "xmrst_n_s", "xmsmp_n_d", "xmsmp_n_s",
                     "xmtie_s_0", "xmtie_s_1", "xmtie_s_2", "xmtie_s_3", "xmtie_s_4"]
    assert "XMtie plate gate_tie top_xmtie_s vss" in text and "XMground plate gate_ground vss vss" in text
    trim = [probe for probe in probes if probe.device == "xmtie"]
    assert {probe.group for probe in trim} == {"trim"}
    assert trim[3].vector == "i(v.xdut.xcore.xtrim3.vq_xmtie_s)"
    assert "vq_xmrst_n_s top top_xmrst_n_s 0" in text
    assert "XMrst_n vlo rst top_xmrst_n_s vss" in text
    assert "XMdemux mid_xmdemux_d gate hold_xmdemux_s vss" in text
    assert "XMother gate en vpp vpp" in text
    assert "XCunit top plate" in text
    kinds = {probe.name: (probe.kind, probe.group) for probe in probes}
    assert kinds["xmdemux_s"] == ("hold", "demux")
    assert kinds["xmdemux_d"] == ("side", "demux")
    assert kinds["xmsmp_n_d"] == ("side", "sampling")
    assert next(p for p in probes if p.name == "xmrst_n_s").vector == "i(v.xdut.xcore.vq_xmrst_n_s)"


def test_netlist_without_demux_fails():
    with pytest.raises(measure.MeasureError):
        probes_of(NETLIST.replace("XMdemux", "XMswitch"))
    with pytest.raises(measure.MeasureError):
        probes_of(NETLIST.split(".subckt hold_channel")[0])
    with pytest.raises(measure.MeasureError):
        probes_of(NETLIST.replace("dac_trim_bit", "other_bit"))


# WEIGHTS

def test_weights_follow_the_charge_accounting():
    assert charge_bench.window_weight("side", "early") == 1.0
    assert charge_bench.window_weight("side", "share_on") == 1.0
    assert charge_bench.window_weight("side", "open") == 0.0
    assert charge_bench.window_weight("side", "after") == 0.0
    assert charge_bench.window_weight("hold", "open") == charge_bench.HOLD_WEIGHT
    assert charge_bench.window_weight("hold", "tail") == charge_bench.HOLD_WEIGHT
    assert charge_bench.window_weight("hold", "after") == 1.0
    assert charge_bench.window_weight("hold", "early") == 1.0
    assert charge_bench.window_weight("lsb", "early") == pytest.approx(1 / 16)
    assert charge_bench.window_weight("lsb", "open") == 0.0


def raw_charges(probes, charge_fc):
    """Raw lines with the given charge (fC into the network) in every window of each probe."""
    lines = []
    for probe in probes:
        for window in charge_bench.window_bounds():
            value = -charge_fc.get((probe.name, window), 0.0) * 1e-15
            lines.append(f"raw q_{window}_{probe.name} {value}")
    return measure.read_raw("\n".join(lines))


def test_group_charges_known_answer():
    _, probes = probes_of()
    values = raw_charges(probes, {("xmdemux_s", "open"): -0.4, ("xmdemux_d", "open"): 3.0,
                                  ("xmdemux_d", "share_on"): 0.3, ("xmdemux_s", "after"): 0.1,
                                  ("xmsmp_n_d", "early"): 0.2, ("xmsmp_n_s", "early"): -0.05,
                                  ("xmrst_n_s", "after"): 5.0, ("xmrlsb_n_s", "early"): 1.6})
    charges = charge_bench.group_charges(values, probes)
    assert charges["demux_channel"] == pytest.approx(0.3 - 0.5, abs=1e-9)
    assert charges["demux_overlap"] == pytest.approx(0.1, abs=1e-9)
    assert charges["sampling"] == pytest.approx(0.15, abs=1e-9)
    assert charges.get("reset", 0.0) == pytest.approx(0.0, abs=1e-9)
    assert charges["lsb_reset"] == pytest.approx(0.1, abs=1e-9)


def test_group_charges_missing_window_fails():
    _, probes = probes_of()
    values = raw_charges(probes, {})
    del values["q_open_xmdemux_s"]
    with pytest.raises(measure.MeasureError):
        charge_bench.group_charges(values, probes)


# FIXED POINT

def test_fixed_point_of_a_geometric_approach():
    target, ratio = 0.5, 0.8
    held = [target + 1e-3 * ratio ** k for k in range(3)]
    assert charge_bench.fixed_point(held) == pytest.approx(target, abs=1e-9)
    held = [target - 2e-3 * ratio ** k for k in range(3)]
    assert charge_bench.fixed_point(held) == pytest.approx(target, abs=1e-9)


def test_fixed_point_settled_or_erratic_takes_the_last_value():
    assert charge_bench.fixed_point([0.5, 0.5 + 1e-7, 0.5 + 2e-7]) == 0.5 + 2e-7
    assert charge_bench.fixed_point([0.5, 0.501, 0.4995]) == 0.4995
    with pytest.raises(measure.MeasureError):
        charge_bench.fixed_point([0.5, 0.5])


def level_log(probes, times, held, hold_times=(4.51e-6, 5.01e-6, 5.51e-6)):
    names = charge_bench.EVENTS
    lines = [f"raw {name} {value}" for name, value in zip(names, times)]
    lines += [f"raw held{k} {value - 0.4}" for k, value in enumerate(held)] + ["raw held_base 0.4"]
    lines += [f"raw t_hold{k} {hold_time}" for k, hold_time in enumerate(hold_times)]
    lines += [f"raw tap{k} {k / 16.0}" for k in range(1, 17)]
    lines += [f"raw q_{window}_{probe.name} 0" for probe in probes for window in charge_bench.window_bounds()]
    return "\n".join(lines) + "\n"


def test_level_error_known_answer_and_event_order():
    _, probes = probes_of()
    times = [1e-7 * k for k in range(1, 7)]
    ideal = 0x7FF / 4096.0
    held = [ideal + 300e-6 + 1e-3 * 0.8 ** k for k in range(3)]
    charges, error, step = charge_bench.level_figures(level_log(probes, times, held), probes, 0x7FF)
    assert error == pytest.approx(300.0, abs=0.01)
    assert step == pytest.approx(1e3 * (0.64 - 0.8), abs=0.01)
    swapped = list(times)
    swapped[2], swapped[3] = swapped[3], swapped[2]
    with pytest.raises(measure.MeasureError):
        charge_bench.level_figures(level_log(probes, swapped, held), probes, 0x7FF)


def test_level_with_missing_held_value_fails():
    _, probes = probes_of()
    text = level_log(probes, [1e-7 * k for k in range(1, 7)], [0.5, 0.5, 0.5]).replace("raw held1", "raw x")
    with pytest.raises(measure.MeasureError):
        charge_bench.level_figures(text, probes, 0x7FF)


def test_deck_selects_channel_zero_late_and_starts_near_the_code():
    _, probes = probes_of()
    text = charge_bench.deck("mid", 0x7FF, 5, "/h", "/n", probes, 1.2)
    assert "Vch_sel0 ch_sel0_s 0 PWL(0 0 1050n 0 1052n {vdd})" in text
    assert "Vch_sel1 ch_sel1_s 0 {vdd*0}" in text
    start = 0x7FF / 256 / 16.09
    assert f"v(out0)={start:.6f}" in text and f"v(xdut.xhold.xch0.xcap.1)={start:.6f}" in text
    assert "meas tran q_open_xmdemux_s integ i(v.xdut.xhold.xch0.vq_xmdemux_s)" in text
    assert "q_open_xmdemux_d" not in text
    assert f"Vhold_start hold_start 0 {start:.6f}" in text and "Vrelease release 0 PWL(0 1 1000n 1 1001n 0)" in text


def test_level_with_stale_hold_time_fails():
    _, probes = probes_of()
    text = level_log(probes, [1e-7 * k for k in range(1, 7)], [0.5, 0.5, 0.5], (4.51e-6, 4.51e-6, 5.51e-6))
    with pytest.raises(measure.MeasureError):
        charge_bench.level_figures(text, probes, 0x7FF)


def test_single_sampling_device_and_trim_slice_devices_are_grouped():
    assert charge_bench.group_of("xmsmp") == "sampling"
    assert charge_bench.group_of("xmtie") == "trim"
    assert charge_bench.group_of("xmtie_n") == "tie"
