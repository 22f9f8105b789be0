#!/usr/bin/env python3
"""Function bench: the whole circuit from power-up with its sequencer, four decks of one written channel."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402
import static_bench  # noqa: E402
import wholecircuit  # noqa: E402

# Channel 0 sits at the top of segment 0, where the top-plate leakage counts most. Each deck
# writes one channel, so the four decks run side by side and the longest sets the wall time:
# two bursts in one deck would take twice the cycles (doc/notes/whole_circuit.md).
DECKS = {"ch0": [(0, 0x0FF)], "ch1": [(1, 0x555)], "ch2": [(2, 0xAAA)], "ch3": [(3, 0xFA0)]}

# The write is sampled at 2.0 us; the burst starts at the slot end at 3.5 us and its 64 cycles
# end at 35.5 us, and the pass of 16 cycles after it ends at 43.5 us. The window averages the
# last refresh period of 8 us, all of it after the burst.
STOP_NS = 44000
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


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run-at", default="", help="comma-separated corners; any other corner is refused")
    return parser.parse_args(argv)


# A refused corner exits non-zero, so its row fails and stands in signoff/pending rather than
# passing unmeasured.
def refused(run_at, corner):
    """The reason that this corner is not run, or None."""
    allowed = [name for name in run_at.split(",") if name]
    if not allowed or corner in allowed:
        return None
    return (f"this configuration runs the function decks at {', '.join(allowed)} only, for CI time; "
            f"make function CORNER={corner} runs them at {corner}")


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner is None:
        sys.exit("function_bench: SIGNOFF_CORNER is not set")
    reason = refused(options.run_at, corner)
    if reason:
        sys.exit(f"function_bench: {reason}")
    header, netlist, folder = wholecircuit.signoff_paths("function_bench")
    try:
        trim = static_bench.committed_trim()
        decks = {name: wholecircuit.sequencer_deck(f"function bench, channels {name}", writes, trim, header,
                                                   netlist, STOP_NS, WINDOW_NS)
                 for name, writes in DECKS.items()}
        logs = wholecircuit.run_decks(decks, folder, at_once=len(decks))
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
