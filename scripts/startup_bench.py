#!/usr/bin/env python3
"""Start-up bench: the pumped gate rail from a supply ramp under its full load, and the share time constant."""
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402
import static_bench  # noqa: E402
import wholecircuit  # noqa: E402

# Channel 0 at the top code, the others across the range, all from 0 V in the round robin,
# so every level shifter switches in its own slot as in operation.
CODES = [0xFFF, 0x800, 0x400, 0x0FF]
STOP_NS = 20200
READ_NS = 20100
SHARE_CYCLE_NS = 17000
SETTLED_SHARE = 1 - 1 / 2.718281828


def probes():
    """Control lines that read vpp at 20 us after the ramp and one share of channel 0 at the top code."""
    return [f"meas tran vpp_end find v(xdut.vpp) at={READ_NS}n",
            f"meas tran vdd_end find v(vdd) at={READ_NS}n",
            f"meas tran vpp_low min v(xdut.vpp) from=2u to={READ_NS}n",
            f"meas tran share_start when v(xdut.dmx)=0.6 rise=1 td={SHARE_CYCLE_NS}n",
            "meas tran share_stop when v(xdut.dmx)=0.6 fall=1 td=$&share_start",
            "meas tran hold_start find v(out0) at=$&share_start",
            "meas tran hold_stop find v(out0) at=$&share_stop",
            f"let hold_target = hold_start + {SETTLED_SHARE:.6f} * (hold_stop - hold_start)",
            "meas tran share_settled when v(out0)=$&hold_target td=$&share_start",
            'echo "raw vpp_end $&vpp_end"', 'echo "raw vdd_end $&vdd_end"', 'echo "raw vpp_low $&vpp_low"',
            'echo "raw share_start $&share_start"', 'echo "raw share_stop $&share_stop"',
            'echo "raw hold_start $&hold_start"', 'echo "raw hold_stop $&hold_stop"',
            'echo "raw share_settled $&share_settled"']


def share_tau(start, stop, settled, hold_start, hold_stop):
    """Time from the start of share to 1 - 1/e of the step that the hold takes in it.

    This reads low by about 15% once the time constant reaches 100 ns, because the
    step is then cut short by the end of share.
    """
    if stop <= start:
        raise measure.MeasureError("share ends before it starts")
    if hold_stop == hold_start:
        raise measure.MeasureError("the hold takes no step in the share")
    if not start < settled < stop:
        raise measure.MeasureError(f"the hold crosses its 63% level at {settled}, outside the share")
    return settled - start


def figures(text):
    values = measure.read_raw(text)
    vpp, supply, low = measure.need(values, "vpp_end", "vdd_end", "vpp_low")
    if supply <= 0:
        raise measure.MeasureError("supply is not up at the reading")
    share = measure.need(values, "share_start", "share_stop", "share_settled", "hold_start", "hold_stop")
    return {"vpp_ratio": vpp / supply, "vpp_v": vpp, "vpp_low_v": low,
            "share_tau_ns": share_tau(*share) * 1e9}


def main():
    header, netlist, folder = wholecircuit.signoff_paths("startup_bench")
    try:
        trim = static_bench.committed_trim()
        deck = wholecircuit.round_robin_deck("start-up bench, pumped rail from a supply ramp", CODES, trim, header,
                                             netlist, STOP_NS, 500, [0.0] * 4, extra_lines=probes(),
                                             extra_saves=["xdut.vpp", "vdd", "xdut.dmx"])
        logs = wholecircuit.run_decks({"startup": deck}, folder, at_once=1)
        result = figures(logs["startup"])
        cpu = measure.cpu_seconds(logs["startup"])
    except (wholecircuit.DeckError, measure.MeasureError, OSError) as error:
        sys.exit(f"startup_bench: {error}")
    wholecircuit.print_figures(result, cpu)


if __name__ == "__main__":
    main()
