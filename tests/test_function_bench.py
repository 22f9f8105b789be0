import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import function_bench  # noqa: E402
import measure  # noqa: E402
import wholecircuit  # noqa: E402

LINEAR_TAPS = [k / 16.0 for k in range(17)]


def deck_log(writes, offsets_uv, cpu=400.0, cycles=200, dmx_fall=95.5e-6, latch_open=95.504e-6):
    lines = [f"raw channels {len(writes)}", "raw window_start 88e-6", "raw window_stop 96e-6",
             f"raw cycles {cycles}", f"raw dmx_fall {dmx_fall}", f"raw latch_open {latch_open}"]
    lines += [f"raw tap{k} {LINEAR_TAPS[k]}" for k in range(1, 17)]
    for index, ((channel, code), offset) in enumerate(zip(writes, offsets_uv)):
        held = measure.ideal_voltage(code, LINEAR_TAPS) + offset * 1e-6
        lines += [f"raw output{index} {channel}", f"raw code{index} {code}", f"raw held{index} {held}"]
    lines.append(f"raw ngspice_cpu_s {cpu}")
    return "\n".join(lines) + "\n"


# FIGURES

def test_combine_known_answer():
    logs = {"low": deck_log([(0, 0x0FF), (1, 0x555)], [-300.0, 40.0], cpu=800.0, cycles=200),
            "high": deck_log([(2, 0xAAA), (3, 0xFA0)], [10.0, 120.0], cpu=600.0, cycles=200,
                             latch_open=95.503e-6)}
    figures = function_bench.combine(logs)
    assert figures["error0_uv"] == pytest.approx(-300.0, abs=0.01)
    assert figures["error3_uv"] == pytest.approx(120.0, abs=0.01)
    assert figures["error_uv"] == pytest.approx(300.0, abs=0.01)
    assert figures["cpu_s_per_cycle"] == pytest.approx(4.0)
    assert figures["latch_margin_ns"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("first,second", [(-450.0, 200.0), (200.0, -450.0)])
def test_combine_picks_worst_in_either_order(first, second):
    logs = {"low": deck_log([(0, 0x0FF)], [first]), "high": deck_log([(2, 0xAAA)], [second])}
    assert function_bench.combine(logs)["error_uv"] == pytest.approx(450.0, abs=0.01)


def test_combine_refuses_a_channel_written_twice():
    logs = {"low": deck_log([(0, 0x0FF)], [0.0]), "high": deck_log([(0, 0xAAA)], [0.0])}
    with pytest.raises(measure.MeasureError):
        function_bench.combine(logs)


def test_missing_output_or_garbled_value_fails():
    text = deck_log([(0, 0x0FF)], [0.0])
    with pytest.raises(measure.MeasureError):
        function_bench.deck_figures(text.replace("raw output0 0\n", ""))
    with pytest.raises(measure.MeasureError):
        function_bench.deck_figures(text.replace("raw cycles 200", "raw cycles 2x0"))
    with pytest.raises(measure.MeasureError):
        function_bench.deck_figures(text.replace("raw ngspice_cpu_s 400.0", ""))


# DECKS

def test_write_pwl_holds_each_write_around_its_edge():
    assert wholecircuit.write_pwl([1, 0]) == "PWL(0 0 1750n 0 1752n {vdd} 2250n {vdd} 2252n 0)"
    assert wholecircuit.write_pwl([0, 1]) == "PWL(0 0 2250n 0 2252n {vdd} 2750n {vdd} 2752n 0)"


def test_sequencer_deck_writes_channels_and_codes():
    deck = wholecircuit.sequencer_deck("t", [(2, 0xAAA), (3, 0xFA0)], 7, "/h", "/n", 96000, 8000)
    source = {line.split()[0]: line for line in deck.splitlines() if line.startswith("V")}
    assert source["Vwr_chan1"].endswith("PWL(0 0 1750n 0 1752n {vdd} 2750n {vdd} 2752n 0)")
    assert source["Vwr_chan0"].endswith("PWL(0 0 2250n 0 2252n {vdd} 2750n {vdd} 2752n 0)")
    # 0xAAA has bit 1 set and 0xFA0 has it clear; bit 0 is clear in both
    assert source["Vwr_code1"].endswith("PWL(0 0 1750n 0 1752n {vdd} 2250n {vdd} 2252n 0)")
    assert source["Vwr_code0"].endswith(" 0")
    assert "{vdd*1}" in source["Vtrim0"] and "{vdd*0}" in source["Vtrim3"]
    assert "meas tran held1 avg v(out3) from=88000n to=96000n" in deck
    assert 'echo "raw output0 2"' in deck and 'echo "raw cycles 192"' in deck
    assert "$ROOT" not in deck


@pytest.mark.parametrize("writes", [[], [(0, 1), (0, 2)], [(4, 1)], [(0, 4096)]])
def test_sequencer_deck_rejects_bad_writes(writes):
    with pytest.raises(wholecircuit.DeckError):
        wholecircuit.sequencer_deck("t", writes, 5, "/h", "/n", 96000, 8000)


# SOLVER CHECK

def test_solver_check_configuration_matches_signoff():
    import tomllib
    root = os.path.join(os.path.dirname(__file__), "..")
    with open(os.path.join(root, "signoff", "toboggan_bias.toml"), "rb") as handle:
        signoff = tomllib.load(handle)
    with open(os.path.join(root, "benches", "design.toml"), "rb") as handle:
        check = tomllib.load(handle)
    assert check["spice"] == signoff["spice"]
    assert check["library"] == signoff["library"]


def test_solver_check_largest_change():
    import solver_check
    assert solver_check.largest_change_uv([0.5, 0.70003], [0.50001, 0.7]) == pytest.approx(30.0, abs=1e-3)
    assert solver_check.largest_change_uv([0.50001, 0.7], [0.5, 0.70003]) == pytest.approx(30.0, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        solver_check.largest_change_uv([0.5], [0.5, 0.6])


# CORNERS

def test_run_at_refuses_only_corners_outside_its_list():
    assert function_bench.refused("tt", "tt") is None
    assert function_bench.refused("", "ss_cold") is None
    assert "tt only" in function_bench.refused("tt", "ss_cold")
    assert function_bench.refused("tt,ff_hot", "ff_hot") is None
    assert "ss_cold" in function_bench.refused("tt,ff_hot", "ss_cold")


def test_refused_corner_exits_non_zero_before_any_run(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit) as stop:
        function_bench.main(["--run-at", "tt"])
    assert "tt only" in str(stop.value.code)


def test_missing_corner_exits_non_zero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(SystemExit) as stop:
        function_bench.main(["--run-at", "tt"])
    assert "SIGNOFF_CORNER" in str(stop.value.code)


def test_decks_write_four_distinct_channels_inside_the_run():
    channels = [channel for writes in function_bench.DECKS.values() for channel, _ in writes]
    assert sorted(channels) == [0, 1, 2, 3]
    # the window lies after the burst, which ends at 35.5 us
    assert function_bench.STOP_NS - function_bench.WINDOW_NS >= 35500
