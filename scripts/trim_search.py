#!/usr/bin/env python3
"""Span trim search at tt: the trim code that makes the fine span one ladder segment."""
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402
import wholecircuit  # noqa: E402
from static_bench import START_OFFSET_V, committed_trim, nominal_voltage, errors_of  # noqa: E402

SEGMENT = 7
LOW, HIGH = SEGMENT << 8, (SEGMENT << 8) | 0xFF
# The span is read in operation, in the round robin, with fine codes 0 and 255 of segment 7
# on channels 1 and 2 and codes across the crossing on the others, as at a test of the pins.
# Channel 0 moved most in the last period of the static bench, so it takes a code outside the span.
CODES = [0x800, LOW, HIGH, 0x880]
PERIODS = 4  # fewer than the static bench, since both span channels drift alike
TRIM_ENDS = (0, 31)

# The span is not linear in the trim code, so the first round runs the ends and the codes
# next to the committed one, and later rounds step one code at a time until two adjacent codes
# bracket the zero.
ROUNDS = 6


def deck(trim, header, netlist, vdd):
    starts = [nominal_voltage(code) + START_OFFSET_V for code in CODES]
    return wholecircuit.round_robin_deck(f"trim search, trim {trim}, round robin across segment {SEGMENT}", CODES,
                                         trim, header, netlist, PERIODS * 8000, 8000, starts, running_vdd=vdd)


def span_error_uv(text):
    """Error at fine code 255 less error at fine code 0 of the segment, in uV; zero for one segment."""
    errors, _ = errors_of(text)
    if LOW not in errors or HIGH not in errors:
        raise measure.MeasureError(f"the deck holds no codes {LOW:#x} and {HIGH:#x}")
    return errors[HIGH] - errors[LOW]


def segment_span_uv(text):
    """255/256 of the unloaded segment between the taps of SEGMENT and the one above, in uV."""
    taps = measure.tap_list(measure.read_raw(text))
    segment = taps[SEGMENT + 1] - taps[SEGMENT]
    if segment <= 0:
        raise measure.MeasureError(f"tap {SEGMENT + 1} is not above tap {SEGMENT}")
    return segment * 255 / 256 * 1e6


def span_percent(text):
    """Span error as a percentage of the ideal span: positive where the fine span is longer than a segment."""
    return 100.0 * span_error_uv(text) / segment_span_uv(text)


def first_guess(span_low, span_high):
    """Linear interpolation between the two trim ends."""
    if span_low == span_high:
        raise measure.MeasureError("trim has no effect on the span")
    return TRIM_ENDS[0] + (TRIM_ENDS[1] - TRIM_ENDS[0]) * span_low / (span_low - span_high)


def codes_to_run(spans, guess, start):
    """The next codes to simulate, or none once two adjacent codes bracket the zero.

    spans maps each trim code run so far to its span error; start is the committed code.
    A larger code shortens the span.
    """
    if bracketing_pair(spans):
        return []
    if not spans:
        return sorted({*TRIM_ENDS, *(code for code in (start - 1, start, start + 1) if 0 <= code <= 31)})
    positive = [code for code in spans if spans[code] > 0]
    negative = [code for code in spans if spans[code] <= 0]
    if not positive or not negative:
        raise measure.MeasureError(f"the trim range does not reach a zero span: {spans}")
    above, below = max(positive), min(negative)
    if below < above:
        raise measure.MeasureError(f"the span does not fall with the trim code: {spans}")
    return [min((above + 1, below - 1), key=lambda code: abs(code - guess))]


def bracketing_pair(spans):
    """Two adjacent codes whose spans have opposite signs (or the second is zero), or None."""
    for code in sorted(spans):
        if code + 1 in spans and spans[code] > 0 >= spans[code + 1]:
            return code, code + 1
    return None


def choose(spans):
    """The code of the bracketing pair with the smaller span error, and the zero between them."""
    pair = bracketing_pair(spans)
    if pair is None:
        raise measure.MeasureError(f"no two adjacent trim codes bracket a zero span: {spans}")
    low, high = pair
    exact = low + spans[low] / (spans[low] - spans[high])
    code = low if abs(spans[low]) <= abs(spans[high]) else high
    return code, exact


def main():
    header, netlist, folder = wholecircuit.signoff_paths("trim_search")
    spans, percents, guess, cpu = {}, {}, None, 0.0
    try:
        vdd = wholecircuit.corner_vdd()
        start = committed_trim()
        for _ in range(ROUNDS):
            codes = codes_to_run(spans, guess, start)
            if not codes:
                break
            logs = wholecircuit.run_decks({f"trim{trim}": deck(trim, header, netlist, vdd) for trim in codes}, folder,
                                          at_once=len(codes))
            for trim in codes:
                spans[trim] = span_error_uv(logs[f"trim{trim}"])
                percents[trim] = span_percent(logs[f"trim{trim}"])
            cpu += sum(measure.cpu_seconds(text) for text in logs.values())
            guess = first_guess(spans[TRIM_ENDS[0]], spans[TRIM_ENDS[1]])
        code, exact = choose(spans)
    except (wholecircuit.DeckError, measure.MeasureError, OSError) as error:
        sys.exit(f"trim_search: {error}")
    for trim in sorted(spans):
        print(f"span_error_trim{trim}_uv = {spans[trim]:.6g}")
    # The two ends of the range, against the specification's +4% and -4% (rows of benches/design.toml).
    for trim in TRIM_ENDS:
        print(f"span_trim{trim}_pct = {percents[trim]:.4g}")
    print(f"first_guess = {guess:.4g}")
    print(f"exact = {exact:.4g}")
    print(f"code = {code}")
    print(f"cpu_s = {cpu:.6g}")


if __name__ == "__main__":
    main()
