#!/usr/bin/env python3
"""Power bench: supply and reference power over one refresh period of the round robin."""
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402
import static_bench  # noqa: E402
import wholecircuit  # noqa: E402

# Taps 2, 6, 10 and 14 with fine codes 0x00, 0x0F, 0xFF and 0xF0.
CODES = [0x200, 0x60F, 0xAFF, 0xEF0]
LEAD_CYCLES = 4
PERIOD_NS = wholecircuit.SLOT_CYCLES * wholecircuit.CYCLE_NS * len(CODES)


def deck(trim, header, netlist, vdd):
    # The supply and reference start at their levels. A ramp from 0 V would first discharge
    # the vpp and hold values set by .ic, and the start edge falls in the lead-in anyway.
    lines = wholecircuit.circuit_lines("power bench, round robin of four channels", CODES, trim, header, netlist,
                                       supply_ramp=False, reference_ladder=False)
    lines += wholecircuit.start_lines({channel: static_bench.nominal_voltage(code)
                                       for channel, code in enumerate(CODES)}, vdd)
    start_ns = LEAD_CYCLES * wholecircuit.CYCLE_NS + wholecircuit.LATCH_DELAY_NS
    stop_ns = start_ns + PERIOD_NS
    window = f"from={start_ns}n to={stop_ns}n"
    lines += [".control", "save i(vsup) i(vref) vdd vref xdut.vpp", wholecircuit.tran_line(stop_ns),
              f"meas tran idd avg i(vsup) {window}",
              f"meas tran iref avg i(vref) {window}",
              "let idd_pos = -idd",
              "let iref_pos = -iref",
              f"meas tran supply avg v(vdd) {window}",
              f"meas tran reference avg v(vref) {window}",
              f"meas tran vpp_start find v(xdut.vpp) at={start_ns}n",
              f"meas tran vpp_stop find v(xdut.vpp) at={stop_ns}n",
              'echo "raw vdd $&supply"', 'echo "raw idd $&idd_pos"',
              'echo "raw vref $&reference"', 'echo "raw iref $&iref_pos"',
              'echo "raw vpp_start $&vpp_start"', 'echo "raw vpp_stop $&vpp_stop"',
              "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def figures(text):
    values = measure.read_raw(text)
    result = measure.power_figures(values)
    start, stop = measure.need(values, "vpp_start", "vpp_stop")
    result["vpp_drift_mv"] = (stop - start) * 1e3
    return result


def main():
    header, netlist, folder = wholecircuit.signoff_paths("power_bench")
    try:
        trim = static_bench.committed_trim()
        vdd = wholecircuit.corner_vdd()
        logs = wholecircuit.run_decks({"power": deck(trim, header, netlist, vdd)}, folder, at_once=1)
        result = figures(logs["power"])
        cpu = measure.cpu_seconds(logs["power"])
    except (wholecircuit.DeckError, measure.MeasureError, OSError) as error:
        sys.exit(f"power_bench: {error}")
    wholecircuit.print_figures(result, cpu)


if __name__ == "__main__":
    main()
