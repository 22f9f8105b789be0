#!/usr/bin/env python3
"""Solver qualification: held values at the CI setting against a converged reference run."""
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402
import static_bench  # noqa: E402
import wholecircuit  # noqa: E402

CODES = [0x0FF, 0x7FF, 0x800, 0xFA0]
STOP_NS = 8000
WINDOW_NS = 4000
LIMIT_UV = 20.0
REFERENCE_OPTIONS = "trtol=1 xtrtol=1 reltol=1e-5"


def held_values(text):
    values = measure.read_raw(text)
    channels = int(measure.need(values, "channels")[0])
    return [measure.need(values, f"held{channel}")[0] for channel in range(channels)]


def largest_change_uv(setting, reference):
    if len(setting) != len(reference) or not setting:
        raise measure.MeasureError("the two runs hold different channels")
    return abs(measure.worst([(a - b) * 1e6 for a, b in zip(setting, reference)]))


def main():
    header, netlist, folder = wholecircuit.signoff_paths("solver_check")
    try:
        trim = static_bench.committed_trim()
        vdd = wholecircuit.corner_vdd()
        starts = [static_bench.nominal_voltage(code) - 1e-3 for code in CODES]
        runs = {"setting": dict(max_step_ns=wholecircuit.MAX_STEP_NS),
                "reference": dict(max_step_ns=wholecircuit.MAX_STEP_NS / 2, options=REFERENCE_OPTIONS)}
        decks = {name: wholecircuit.round_robin_deck(f"solver check, {name}", CODES, trim, header, netlist,
                                                     STOP_NS, WINDOW_NS, starts, running_vdd=vdd, **settings)
                 for name, settings in runs.items()}
        logs = wholecircuit.run_decks(decks, folder, at_once=2)
        held = {name: held_values(text) for name, text in logs.items()}
        change = largest_change_uv(held["setting"], held["reference"])
        cpu = {name: measure.cpu_seconds(text) for name, text in logs.items()}
    except (wholecircuit.DeckError, measure.MeasureError, OSError) as error:
        sys.exit(f"solver_check: {error}")
    for channel, code in enumerate(CODES):
        delta = (held["setting"][channel] - held["reference"][channel]) * 1e6
        print(f"change_{code:03x}_uv = {delta:.6g}")
    print(f"held_change_uv = {change:.6g}")
    print(f"setting_cpu_s = {cpu['setting']:.6g}")
    print(f"reference_cpu_s = {cpu['reference']:.6g}")
    if change > LIMIT_UV:
        sys.exit(f"solver_check: held values move {change:.1f} uV against the reference, over {LIMIT_UV} uV")


if __name__ == "__main__":
    main()
