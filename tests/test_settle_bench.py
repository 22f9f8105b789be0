import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import settle_bench  # noqa: E402


def logs(held_64, settled, before):
    step = f"raw held_64 {held_64}\n"
    steady = f"raw held_settled {settled}\nraw held_period_before {before}\n"
    return step, steady


def test_settle_known_answer_and_drift():
    result = settle_bench.figures(*logs(0.99980, 0.99992, 0.99990))
    assert result["error_uv"] == pytest.approx(120, abs=0.01)
    assert result["last_period_drift_uv"] == pytest.approx(20, abs=0.01)
    assert result["held_settled_v"] == pytest.approx(0.99992)


@pytest.mark.parametrize("held_64,settled", [(0.99980, 0.99995), (0.99995, 0.99980)])
def test_settle_error_is_the_magnitude_either_way(held_64, settled):
    result = settle_bench.figures(*logs(held_64, settled, settled))
    assert result["error_uv"] == pytest.approx(150, abs=0.01)
    assert result["last_period_drift_uv"] == pytest.approx(0, abs=1e-6)


def test_settle_missing_swapped_or_garbled_input_fails():
    step, steady = logs(0.99980, 0.99992, 0.99990)
    with pytest.raises(measure.MeasureError):
        settle_bench.figures(steady, step)
    with pytest.raises(measure.MeasureError):
        settle_bench.figures(step, steady.replace("raw held_period_before", "raw other"))
    with pytest.raises(measure.MeasureError):
        settle_bench.figures("raw held_64 inf\n", steady)
    with pytest.raises(measure.MeasureError):
        settle_bench.figures("", steady)


def test_step_deck_reads_64_cycles_after_the_step():
    text = settle_bench.step_deck(5, "/h", "/n", 1.2)
    assert "Vcode7 code7_s 0 PWL(0 0 2050n 0 2052n {vdd})" in text
    assert "Vtap_sel0 tap_sel0_s 0 PWL(0 {vdd} 2050n {vdd} 2052n 0)" in text
    assert "Vch_sel0 ch_sel0_s 0 PWL(0 0 1050n 0 1052n {vdd})" in text
    assert "v(out0)=0.000000" in text and "v(xdut.vpp)=2.3160" in text
    assert "meas tran held_64 find v(out0) at=34100n" in text


def test_settled_deck_starts_near_full_scale_and_reads_one_period_apart():
    text = settle_bench.settled_deck(5, "/h", "/n", 1.2)
    assert "Vtap_sel15 tap_sel15_s 0 {vdd*1}" in text and "Vcode0 code0_s 0 {vdd*1}" in text
    for node in ("out0", "xdut.xhold.xch0.xcap.1", "xcload0.1"):
        assert f"v({node})=0.994164" in text
    assert "meas tran held_settled find v(out0) at=20100n" in text
    assert "meas tran held_period_before find v(out0) at=12100n" in text


def test_failed_simulation_exits_non_zero(failing_ngspice):
    with pytest.raises(SystemExit) as stop:
        settle_bench.main()
    assert "ngspice failed" in str(stop.value.code)
