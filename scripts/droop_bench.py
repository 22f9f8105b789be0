#!/usr/bin/env python3
"""Droop bench: a held channel while the DAC serves another at the far end of the range, two decks."""
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402
import static_bench  # noqa: E402
import wholecircuit  # noqa: E402

FULL_SCALE = 4095
WRITE_CYCLES = 2
HOLD_CYCLE = wholecircuit.RELEASE_CYCLES + WRITE_CYCLES
READ_DELAY_NS = 100
SPANS_NS = {"8us": 8000, "32us": 32000}
C_HOLD = 4.2e-12  # hold and load capacitors

# Case name: held channel and its code, then the channel and code that the DAC serves.
# The high case holds channel 0 near full scale while the DAC serves channel 1 at code 0
# (mid low), and the low case holds channel 1 at code 0 while it serves channel 2 at full scale.
CASES = {"high": ((0, FULL_SCALE), (1, 0)), "low": ((1, 0), (2, FULL_SCALE))}
HOLDS = {0: FULL_SCALE, 1: 0, 2: FULL_SCALE, 3: 0}


def deck(case, trim, header, netlist, vdd):
    (held, held_code), (served, served_code) = CASES[case]
    phases = [(0, None, held_code), (wholecircuit.RELEASE_CYCLES, held, held_code),
              (HOLD_CYCLE, served, served_code)]
    lines = wholecircuit.scheduled_lines(f"droop bench, {case} channel held", phases, trim, header, netlist)
    lines += wholecircuit.start_lines({channel: static_bench.nominal_voltage(code)
                                       for channel, code in HOLDS.items()}, vdd)
    start_ns = HOLD_CYCLE * wholecircuit.CYCLE_NS + READ_DELAY_NS
    stop_ns = start_ns + max(SPANS_NS.values()) + READ_DELAY_NS
    lines += [".control", f"save out{held} xdut.vpp", wholecircuit.tran_line(stop_ns),
              f"meas tran {case}_start find v(out{held}) at={start_ns}n"]
    for span, length in SPANS_NS.items():
        lines.append(f"meas tran {case}_{span} find v(out{held}) at={start_ns + length}n")
    lines.append(f"meas tran vpp_end find v(xdut.vpp) at={stop_ns}n")
    for name in ["start"] + list(SPANS_NS):
        lines.append(f'echo "raw {case}_{name} $&{case}_{name}"')
    lines.append(f'echo "raw vpp_{case} $&vpp_end"')
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def figures(logs):
    values = {}
    for case in CASES:
        if case not in logs:
            raise measure.MeasureError(f"no log of the {case} case")
        values.update(measure.read_raw(logs[case]))
    result = measure.droop_figures(values, C_HOLD)
    for case in CASES:
        result[f"vpp_{case}_v"] = measure.need(values, f"vpp_{case}")[0]
    return result


def main():
    header, netlist, folder = wholecircuit.signoff_paths("droop_bench")
    try:
        trim = static_bench.committed_trim()
        vdd = wholecircuit.corner_vdd()
        decks = {case: deck(case, trim, header, netlist, vdd) for case in CASES}
        logs = wholecircuit.run_decks(decks, folder, at_once=2)
        result = figures(logs)
        cpu = sum(measure.cpu_seconds(text) for text in logs.values())
    except (wholecircuit.DeckError, measure.MeasureError, OSError) as error:
        sys.exit(f"droop_bench: {error}")
    wholecircuit.print_figures(result, cpu)


if __name__ == "__main__":
    main()
