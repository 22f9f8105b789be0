import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import power_bench  # noqa: E402


def log(idd=2.5e-6, iref=5.1e-6, vpp_start=2.310, vpp_stop=2.312):
    return (f"raw vdd 1.2\nraw idd {idd}\nraw vref 1.0\nraw iref {iref}\n"
            f"raw vpp_start {vpp_start}\nraw vpp_stop {vpp_stop}\n")


def test_power_known_answer():
    result = power_bench.figures(log())
    assert result["analog_uw"] == pytest.approx(8.1, abs=1e-6)
    assert result["vdd_uw"] == pytest.approx(3.0, abs=1e-6)
    assert result["vref_uw"] == pytest.approx(5.1, abs=1e-6)
    assert result["vpp_drift_mv"] == pytest.approx(2.0, abs=1e-6)


def test_power_missing_garbled_or_reversed_current_fails():
    with pytest.raises(measure.MeasureError):
        power_bench.figures(log().replace("raw iref", "raw other"))
    with pytest.raises(measure.MeasureError):
        power_bench.figures(log().replace("raw vpp_stop 2.312", "raw vpp_stop x"))
    with pytest.raises(measure.MeasureError):
        power_bench.figures(log(idd=-2.5e-6))


def test_deck_averages_one_refresh_period_without_the_reference_ladder():
    text = power_bench.deck(5, "/h", "/n", 1.2)
    assert "meas tran idd avg i(vsup) from=2050n to=10050n" in text
    assert "meas tran iref avg i(vref) from=2050n to=10050n" in text
    assert "Xreference" not in text
    assert "Vsup vdd 0 {vdd}" in text
    assert "Vch_sel2 ch_sel2_s 0 PWL(0 0 50n 0 52n 0 2050n 0 2052n 0 4050n 0 4052n {vdd}" in text
    assert "v(xcload3.1)=0.928372" in text and "v(xdut.xpump.xcs.1)=2.3160" in text


def test_failed_simulation_exits_non_zero(failing_ngspice):
    with pytest.raises(SystemExit) as stop:
        power_bench.main()
    assert "ngspice failed" in str(stop.value.code)
