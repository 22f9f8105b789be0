import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import droop_bench  # noqa: E402
import measure  # noqa: E402


def logs(high_uv, low_uv, high_start=0.996, low_start=0.0002):
    """Logs of both cases; high_uv and low_uv are the changes after 8 us and 32 us."""
    high = (f"raw high_start {high_start}\nraw high_8us {high_start + high_uv[0] * 1e-6}\n"
            f"raw high_32us {high_start + high_uv[1] * 1e-6}\nraw vpp_high 2.55\n")
    low = (f"raw low_start {low_start}\nraw low_8us {low_start + low_uv[0] * 1e-6}\n"
           f"raw low_32us {low_start + low_uv[1] * 1e-6}\nraw vpp_low 2.54\n")
    return {"high": high, "low": low}


def test_droop_known_answer():
    result = droop_bench.figures(logs((-100, -400), (20, 80)))
    assert result["droop_8us_uv"] == pytest.approx(100, abs=0.01)
    assert result["droop_32us_uv"] == pytest.approx(400, abs=0.01)
    assert result["high_32us_uv"] == pytest.approx(-400, abs=0.01)
    assert result["low_8us_uv"] == pytest.approx(20, abs=0.01)
    assert result["leak_pa"] == pytest.approx(4.2e-12 * 400e-6 / 32e-6 * 1e12, rel=1e-6)
    assert result["vpp_low_v"] == pytest.approx(2.54)


@pytest.mark.parametrize("high,low,expected", [((-60, -90), (150, 300), (150, 300)),
                                               ((-150, -300), (60, 90), (150, 300))])
def test_droop_takes_the_worst_case_in_either_order(high, low, expected):
    result = droop_bench.figures(logs(high, low))
    assert result["droop_8us_uv"] == pytest.approx(expected[0], abs=0.01)
    assert result["droop_32us_uv"] == pytest.approx(expected[1], abs=0.01)


def test_droop_missing_or_garbled_input_fails():
    both = logs((-100, -400), (20, 80))
    with pytest.raises(measure.MeasureError):
        droop_bench.figures({"high": both["high"]})
    with pytest.raises(measure.MeasureError):
        droop_bench.figures({"high": both["high"], "low": both["low"].replace("raw low_32us", "raw other")})
    with pytest.raises(measure.MeasureError):
        droop_bench.figures({"high": both["high"] + "raw high_8us nan\n", "low": both["low"]})
    with pytest.raises(measure.MeasureError):
        droop_bench.figures({"high": both["low"], "low": both["low"]})


def test_deck_writes_the_held_channel_then_serves_the_other():
    text = droop_bench.deck("high", 5, "/h", "/n", 1.32)
    assert "Vch_sel0 ch_sel0_s 0 PWL(0 0 1050n 0 1052n {vdd} 2050n {vdd} 2052n 0)" in text
    assert "Vch_sel1 ch_sel1_s 0 PWL(0 0 2050n 0 2052n {vdd})" in text
    assert "Vtap_sel15 tap_sel15_s 0 PWL(0 {vdd} 2050n {vdd} 2052n 0)" in text
    assert "Vch_sel2 ch_sel2_s 0 {vdd*0}" in text
    for node in ("out0", "xdut.xhold.xch0.xcap.1", "xcload0.1", "xcload2.1"):
        assert f"v({node})=0.994164" in text
    assert "v(xcload1.1)=0.000000" in text and "v(xdut.vpp)=2.5476" in text
    assert "meas tran high_start find v(out0) at=2100n" in text
    assert "meas tran high_8us find v(out0) at=10100n" in text
    assert "meas tran high_32us find v(out0) at=34100n" in text
    assert "Xreference" not in text


def test_low_deck_holds_channel_one_at_code_zero():
    text = droop_bench.deck("low", 5, "/h", "/n", 1.32)
    assert "Vch_sel1 ch_sel1_s 0 PWL(0 0 1050n 0 1052n {vdd} 2050n {vdd} 2052n 0)" in text
    assert "Vch_sel2 ch_sel2_s 0 PWL(0 0 2050n 0 2052n {vdd})" in text
    assert "Vcode0 code0_s 0 PWL(0 0 2050n 0 2052n {vdd})" in text
    assert "meas tran low_32us find v(out1) at=34100n" in text


def test_failed_simulation_exits_non_zero(failing_ngspice):
    with pytest.raises(SystemExit) as stop:
        droop_bench.main()
    assert "ngspice failed" in str(stop.value.code)
