#!/usr/bin/env python3
"""Function bench: the whole circuit from power-up with its sequencer, two decks of two written channels."""
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402
import static_bench  # noqa: E402
import wholecircuit  # noqa: E402

# Channel 0 sits at the top of segment 0, where the top-plate leakage counts most.
DECKS = {"low": [(0, 0x0FF), (1, 0x555)], "high": [(2, 0xAAA), (3, 0xFA0)]}

# Two bursts of 64 cycles, each followed by a pass of 16, end near 84 us; the last
# round-robin period of 16 cycles is averaged.
STOP_NS = 96000
WINDOW_NS = 8000


def deck_figures(text):
    """Errors by output channel, latch margin and CPU seconds a cycle of one deck."""
    values = measure.read_raw(text)
    figures = measure.function_figures(values)
    written = int(measure.need(values, "channels")[0])
    errors = {}
    for index in range(written):
        channel = int(measure.need(values, f"output{index}")[0])
        errors[channel] = figures[f"error{index}_uv"]
    cycles = measure.need(values, "cycles")[0]
    if cycles <= 0:
        raise measure.MeasureError("deck ran no cycles")
    return errors, figures["latch_margin_ns"], measure.cpu_seconds(text) / cycles


def combine(logs):
    errors, margins, per_cycle = {}, [], []
    for text in logs.values():
        deck_errors, margin, cost = deck_figures(text)
        if set(deck_errors) & set(errors):
            raise measure.MeasureError("a channel is written in two decks")
        errors.update(deck_errors)
        margins.append(margin)
        per_cycle.append(cost)
    figures = {f"error{channel}_uv": errors[channel] for channel in sorted(errors)}
    figures["error_uv"] = abs(measure.worst(list(errors.values())))
    figures["latch_margin_ns"] = min(margins)
    figures["cpu_s_per_cycle"] = max(per_cycle)
    return figures


def main():
    header, netlist, folder = wholecircuit.signoff_paths("function_bench")
    try:
        trim = static_bench.committed_trim()
        decks = {name: wholecircuit.sequencer_deck(f"function bench, channels {name}", writes, trim, header,
                                                   netlist, STOP_NS, WINDOW_NS)
                 for name, writes in DECKS.items()}
        logs = wholecircuit.run_decks(decks, folder, at_once=2)
        figures = combine(logs)
        cpu = sum(measure.cpu_seconds(text) for text in logs.values())
    except (wholecircuit.DeckError, measure.MeasureError, OSError) as error:
        sys.exit(f"function_bench: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"trim_code = {trim}")
    print(f"cpu_s = {cpu:.6g}")


if __name__ == "__main__":
    main()
