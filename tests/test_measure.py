import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

LINEAR_TAPS = [k / 16.0 for k in range(17)]


def raw(**values):
    return "\n".join(f"raw {name} {value}" for name, value in values.items()) + \
        "\nraw ngspice_cpu_s 12.5\n"


def function_log(held, codes, dmx_fall=10.0e-6, latch_open=10.004e-6):
    values = {"channels": len(codes), "window_start": 172e-6, "window_stop": 180e-6,
              "dmx_fall": dmx_fall, "latch_open": latch_open}
    for k in range(1, 17):
        values[f"tap{k}"] = LINEAR_TAPS[k]
    for channel, (code, voltage) in enumerate(zip(codes, held)):
        values[f"code{channel}"] = code
        values[f"held{channel}"] = voltage
    return raw(**values)


# IDEAL TRANSFER

def test_ideal_voltage_known_codes():
    assert measure.ideal_voltage(0, LINEAR_TAPS) == 0.0
    assert measure.ideal_voltage(256, LINEAR_TAPS) == pytest.approx(1 / 16)
    assert measure.ideal_voltage(0x880, LINEAR_TAPS) == pytest.approx(8.5 / 16)
    assert measure.ideal_voltage(4095, LINEAR_TAPS) == pytest.approx(1 - 1 / 4096)


def test_ideal_voltage_uses_lower_tap_of_segment():
    taps = list(LINEAR_TAPS)
    taps[3] += 0.001
    assert measure.ideal_voltage(3 * 256, taps) == pytest.approx(3 / 16 + 0.001)
    assert measure.ideal_voltage(2 * 256 + 128, taps) == pytest.approx(2.5 / 16 + 0.0005)


@pytest.mark.parametrize("code", [-1, 4096])
def test_ideal_voltage_rejects_codes_out_of_range(code):
    with pytest.raises(measure.MeasureError):
        measure.ideal_voltage(code, LINEAR_TAPS)


def test_ideal_voltage_rejects_falling_taps():
    taps = list(LINEAR_TAPS)
    taps[5], taps[6] = taps[6], taps[5]
    with pytest.raises(measure.MeasureError):
        measure.ideal_voltage(5 * 256 + 1, taps)


# FUNCTION

def test_function_error_and_sign():
    codes = [255, 1365, 2730, 4000]
    ideal = [measure.ideal_voltage(code, LINEAR_TAPS) for code in codes]
    held = [ideal[0] + 100e-6, ideal[1] - 300e-6, ideal[2], ideal[3] + 50e-6]
    figures = measure.figures_for("function", function_log(held, codes))
    assert figures["error_uv"] == pytest.approx(300, abs=0.01)
    assert figures["error1_uv"] == pytest.approx(-300, abs=0.01)
    assert figures["error0_uv"] == pytest.approx(100, abs=0.01)
    assert figures["latch_margin_ns"] == pytest.approx(4.0, abs=1e-6)
    assert figures["refresh_period_us"] == pytest.approx(8.0)
    assert figures["cpu_s"] == pytest.approx(12.5)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_function_picks_worst_in_either_order(order):
    codes = [1000, 3000]
    ideal = [measure.ideal_voltage(code, LINEAR_TAPS) for code in codes]
    offsets = {1: 120e-6, 2: -450e-6}
    held = [ideal[0] + offsets[order[0]], ideal[1] + offsets[order[1]]]
    figures = measure.figures_for("function", function_log(held, codes))
    assert figures["error_uv"] == pytest.approx(450, abs=0.01)


def test_function_latch_margin_negative_when_latch_opens_first():
    codes = [100]
    held = [measure.ideal_voltage(100, LINEAR_TAPS)]
    figures = measure.figures_for("function", function_log(held, codes, dmx_fall=5e-6, latch_open=4.997e-6))
    assert figures["latch_margin_ns"] == pytest.approx(-3.0, abs=1e-6)


def test_function_missing_channel_fails():
    text = function_log([0.1], [100]).replace("raw held0 0.1\n", "")
    with pytest.raises(measure.MeasureError):
        measure.figures_for("function", text)


def test_function_garbled_value_fails():
    text = function_log([0.1], [100]).replace("raw held0 0.1", "raw held0 0.1x")
    with pytest.raises(measure.MeasureError):
        measure.figures_for("function", text)


def test_missing_cpu_time_fails():
    text = function_log([0.1], [100]).replace("raw ngspice_cpu_s 12.5", "")
    with pytest.raises(measure.MeasureError):
        measure.figures_for("function", text)


# SETTLE

def test_settle_known_answer():
    figures = measure.figures_for("settle", raw(held_64=0.99980, held_settled=0.99992))
    assert figures["error_uv"] == pytest.approx(120, abs=0.01)


def test_settle_missing_fails():
    with pytest.raises(measure.MeasureError):
        measure.figures_for("settle", raw(held_64=0.5))


# DROOP

def droop_log(high, low):
    return raw(c_hold=4.2e-12, high_start=1.0, high_8us=1.0 + high[0], high_32us=1.0 + high[1],
               low_start=0.0, low_8us=low[0], low_32us=low[1])


def test_droop_known_answer_and_current():
    figures = measure.figures_for("droop", droop_log((-100e-6, -400e-6), (20e-6, 80e-6)))
    assert figures["droop_8us_uv"] == pytest.approx(100, abs=0.01)
    assert figures["droop_32us_uv"] == pytest.approx(400, abs=0.01)
    assert figures["leak_pa"] == pytest.approx(4.2e-12 * 400e-6 / 32e-6 * 1e12, rel=1e-6)
    assert figures["high_8us_uv"] == pytest.approx(-100, abs=0.01)


@pytest.mark.parametrize("swap", [False, True])
def test_droop_takes_larger_of_both_cases(swap):
    high, low = (-50e-6, -200e-6), (282e-6, 900e-6)
    if swap:
        high, low = (-282e-6, -900e-6), (50e-6, 200e-6)
    figures = measure.figures_for("droop", droop_log(high, low))
    assert figures["droop_8us_uv"] == pytest.approx(282, abs=0.01)
    assert figures["droop_32us_uv"] == pytest.approx(900, abs=0.01)


def test_droop_missing_case_fails():
    text = droop_log((-1e-6, -2e-6), (1e-6, 2e-6)).replace("raw low_32us 2e-06\n", "")
    with pytest.raises(measure.MeasureError):
        measure.figures_for("droop", text)


# NOISE

def test_held_noise_of_pure_capacitors_is_kt_over_hold():
    temperature = 343.15
    hold, top = 4.2e-12, 1.0e-12
    thermal = measure.BOLTZMANN * temperature
    reset_variance = thermal / top
    share_variance = thermal * top / (hold * (hold + top))
    ratio = hold / (hold + top)
    variance = measure.held_noise(reset_variance, share_variance, ratio)
    assert variance == pytest.approx(thermal / hold, rel=1e-9)
    assert math.sqrt(variance) * 1e6 == pytest.approx(33.6, abs=0.1)


def noise_log(**changes):
    thermal = measure.BOLTZMANN * 343.15
    hold, top = 4.2e-12, 1.0e-12
    share = thermal * top / (hold * (hold + top))
    values = dict(reset_v2=thermal / top, share_v2=share, share_v2_check=share * 1.01, c_hold=hold,
                  c_hold_high=hold * 0.999, c_top=top, c_top_high=top * 0.998)
    values.update(changes)
    return raw(**values)


def test_noise_figures_known_answer():
    thermal = measure.BOLTZMANN * 343.15
    figures = measure.figures_for("noise", noise_log())
    assert figures["held_uv"] == pytest.approx(math.sqrt(thermal / 4.2e-12) * 1e6, rel=1e-6)
    assert figures["share_ratio"] == pytest.approx(4.2 / 5.2)
    assert figures["reset_uv"] == pytest.approx(math.sqrt(thermal / 1e-12) * 1e6, rel=1e-6)
    assert figures["dc_path_pct"] == pytest.approx(1.0, rel=1e-3)
    assert figures["probe_flatness_pct"] == pytest.approx(0.2, rel=1e-6)


def test_noise_ratio_uses_hold_over_total():
    thermal = measure.BOLTZMANN * 343.15
    swapped = measure.figures_for("noise", noise_log(c_hold=1.0e-12, c_hold_high=1.0e-12,
                                                     c_top=4.2e-12, c_top_high=4.2e-12))
    assert swapped["share_ratio"] == pytest.approx(1.0 / 5.2)
    assert swapped["held_uv"] != pytest.approx(math.sqrt(thermal / 4.2e-12) * 1e6, rel=0.05)


def test_noise_rejects_bad_ratio_and_zero():
    with pytest.raises(measure.MeasureError):
        measure.held_noise(1e-9, 1e-9, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.figures_for("noise", noise_log(reset_v2=0, share_v2=0, share_v2_check=0))


def test_noise_rejects_probe_that_is_not_flat():
    with pytest.raises(measure.MeasureError):
        measure.figures_for("noise", noise_log(c_top_high=0.95e-12))


@pytest.mark.parametrize("name", ["c_top_high", "share_v2_check", "reset_v2"])
def test_noise_missing_value_fails(name):
    text = "\n".join(line for line in noise_log().splitlines() if not line.startswith(f"raw {name} "))
    with pytest.raises(measure.MeasureError):
        measure.figures_for("noise", text + "\n")


# POWER

def test_power_known_answer():
    figures = measure.figures_for("power", raw(vdd=1.2, idd=5e-6, vref=1.0, iref=5e-6))
    assert figures["analog_uw"] == pytest.approx(11.0)
    assert figures["vdd_uw"] == pytest.approx(6.0)


def test_power_negative_current_fails():
    with pytest.raises(measure.MeasureError):
        measure.figures_for("power", raw(vdd=1.2, idd=-5e-6, vref=1.0, iref=5e-6))


# COMMAND LINE

def test_command_line_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(raw(held_64=0.5, held_settled=0.5001))
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "measure.py")
    result = subprocess.run([sys.executable, script, "settle"], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "error_uv = 100" in result.stdout


def test_command_line_fails_without_log(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "measure.py")
    result = subprocess.run([sys.executable, script, "settle"], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode != 0
