#!/usr/bin/env python3
"""Settle bench: a full-scale step on channel 0, against a deck that starts near full scale and settles."""
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402
import static_bench  # noqa: E402
import wholecircuit  # noqa: E402

FULL_SCALE = 4095
STEP_CYCLE = wholecircuit.RELEASE_CYCLES + 2
AFTER_STEP_CYCLES = 64
SETTLED_CYCLES = 40
PERIOD_CYCLES = 16
READ_DELAY_NS = 100


def read_ns(cycle):
    return cycle * wholecircuit.CYCLE_NS + READ_DELAY_NS


def step_deck(trim, header, netlist, vdd):
    phases = [(0, None, 0), (wholecircuit.RELEASE_CYCLES, 0, 0), (STEP_CYCLE, 0, FULL_SCALE)]
    lines = wholecircuit.scheduled_lines("settle bench, step from code 0 to full scale", phases, trim, header,
                                         netlist)
    lines += wholecircuit.start_lines({channel: 0.0 for channel in range(4)}, vdd)
    read = read_ns(STEP_CYCLE + AFTER_STEP_CYCLES)
    lines += [".control", "save out0", wholecircuit.tran_line(read + READ_DELAY_NS),
              f"meas tran held_64 find v(out0) at={read}n", 'echo "raw held_64 $&held_64"',
              "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def settled_deck(trim, header, netlist, vdd):
    phases = [(0, None, FULL_SCALE), (wholecircuit.RELEASE_CYCLES, 0, FULL_SCALE)]
    lines = wholecircuit.scheduled_lines("settle bench, settled full-scale value", phases, trim, header, netlist)
    holds = {channel: 0.0 for channel in range(4)}
    holds[0] = static_bench.nominal_voltage(FULL_SCALE)
    lines += wholecircuit.start_lines(holds, vdd)
    read = read_ns(SETTLED_CYCLES)
    lines += [".control", "save out0", wholecircuit.tran_line(read + READ_DELAY_NS),
              f"meas tran held_settled find v(out0) at={read}n",
              f"meas tran held_period_before find v(out0) at={read_ns(SETTLED_CYCLES - PERIOD_CYCLES)}n",
              'echo "raw held_settled $&held_settled"', 'echo "raw held_period_before $&held_period_before"',
              "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def figures(step_log, settled_log):
    values = measure.read_raw(step_log)
    settled = measure.read_raw(settled_log)
    if "held_64" in settled or "held_settled" in values:
        raise measure.MeasureError("the step and settled logs are swapped")
    values.update(settled)
    result = measure.settle_figures(values)
    held, before = measure.need(values, "held_settled", "held_period_before")
    result["last_period_drift_uv"] = (held - before) * 1e6
    result["held_64_v"], result["held_settled_v"] = measure.need(values, "held_64", "held_settled")
    return result


def main():
    header, netlist, folder = wholecircuit.signoff_paths("settle_bench")
    try:
        trim = static_bench.committed_trim()
        vdd = wholecircuit.corner_vdd()
        decks = {"step": step_deck(trim, header, netlist, vdd), "settled": settled_deck(trim, header, netlist, vdd)}
        logs = wholecircuit.run_decks(decks, folder, at_once=2)
        result = figures(logs["step"], logs["settled"])
        cpu = sum(measure.cpu_seconds(text) for text in logs.values())
    except (wholecircuit.DeckError, measure.MeasureError, OSError) as error:
        sys.exit(f"settle_bench: {error}")
    wholecircuit.print_figures(result, cpu)


if __name__ == "__main__":
    main()
