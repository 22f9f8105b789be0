import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import startup_bench  # noqa: E402


def share(tau, start=17.25e-6, stop=17.49e-6, hold_start=0.80, final=0.85):
    """Start, stop, 63% crossing and hold values of one exponential share."""
    hold_stop = final + (hold_start - final) * math.exp(-(stop - start) / tau)
    target = hold_start + startup_bench.SETTLED_SHARE * (hold_stop - hold_start)
    settled = start - tau * math.log((target - final) / (hold_start - final))
    return start, stop, settled, hold_start, hold_stop


@pytest.mark.parametrize("hold_start,final", [(0.80, 0.85), (0.85, 0.80)])
def test_share_tau_known_answer_rising_and_falling(hold_start, final):
    assert startup_bench.share_tau(*share(20e-9, hold_start=hold_start, final=final)) == \
        pytest.approx(20e-9, rel=1e-3)


def test_share_tau_reads_low_near_100_ns():
    assert startup_bench.share_tau(*share(100e-9)) == pytest.approx(86e-9, rel=0.03)


def test_share_tau_refuses_crossing_outside_share_and_flat_hold():
    start, stop, settled, hold_start, hold_stop = share(20e-9)
    with pytest.raises(measure.MeasureError):
        startup_bench.share_tau(start, stop, stop + 1e-9, hold_start, hold_stop)
    with pytest.raises(measure.MeasureError):
        startup_bench.share_tau(start, stop, settled, hold_start, hold_start)
    with pytest.raises(measure.MeasureError):
        startup_bench.share_tau(stop, start, settled, hold_start, hold_stop)


def log(vpp, supply):
    start, stop, settled, hold_start, hold_stop = share(30e-9)
    return (f"raw vpp_end {vpp}\nraw vdd_end {supply}\nraw vpp_low 1.9\nraw share_start {start}\n"
            f"raw share_stop {stop}\nraw share_settled {settled}\nraw hold_start {hold_start}\n"
            f"raw hold_stop {hold_stop}\n")


def test_figures_known_answer():
    result = startup_bench.figures(log(2.16, 1.08))
    assert result["vpp_ratio"] == pytest.approx(2.0)
    assert result["share_tau_ns"] == pytest.approx(30.0, rel=1e-3)


def test_figures_missing_or_garbled_fails():
    with pytest.raises(measure.MeasureError):
        startup_bench.figures(log(2.16, 1.08).replace("raw vpp_end 2.16\n", ""))
    with pytest.raises(measure.MeasureError):
        startup_bench.figures(log(2.16, 1.08).replace("raw vdd_end 1.08", "raw vdd_end nan"))
    with pytest.raises(measure.MeasureError):
        startup_bench.figures(log(2.16, 0.0))


def test_share_end_is_searched_after_its_start():
    # The clock edge that opens the sampling cycle also ends the share before it, so the
    # fall of dmx must be searched from the rise, not from the cycle start.
    lines = startup_bench.probes()
    stop = [line for line in lines if line.startswith("meas tran share_stop")][0]
    assert stop.endswith("td=$&share_start")
