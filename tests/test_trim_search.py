import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import trim_search  # noqa: E402


def run_search(span, start):
    """The search loop of trim_search.main with span(code) in place of the decks."""
    spans, guess = {}, None
    for _ in range(trim_search.ROUNDS):
        codes = trim_search.codes_to_run(spans, guess, start)
        if not codes:
            break
        spans.update({code: span(code) for code in codes})
        guess = trim_search.first_guess(spans[0], spans[31])
    return trim_search.choose(spans), spans


def curved(code):
    """Steps of 123 uV up to code 9 and 153 uV above it: the ends guess 8.66, the zero is at 9.93."""
    if code <= 9:
        return 1250.0 - 123.0 * code
    return 143.0 - 153.0 * (code - 9)


def test_first_guess_is_linear_between_the_ends():
    assert trim_search.first_guess(1250.0, -3072.0) == pytest.approx(8.9658, abs=1e-4)
    assert trim_search.first_guess(-3072.0, 1250.0) == pytest.approx(22.0342, abs=1e-4)


def test_first_round_brackets_next_to_the_committed_code():
    (code, exact), spans = run_search(curved, 10)
    assert sorted(spans) == [0, 9, 10, 11, 31]
    assert code == 10
    assert exact == pytest.approx(9 + 143 / 153)


def test_search_walks_up_from_a_low_committed_code():
    (code, exact), spans = run_search(curved, 5)
    assert sorted(spans) == [0, 4, 5, 6, 7, 8, 9, 10, 31]
    assert code == 10


def test_search_walks_down_from_a_high_committed_code():
    (code, exact), spans = run_search(lambda code: -curved(31 - code), 24)
    assert sorted(spans) == [0, 21, 22, 23, 24, 25, 31]
    assert code == 21
    assert exact == pytest.approx(21 + 10 / 153)


def test_search_stops_after_its_rounds():
    with pytest.raises(measure.MeasureError):
        run_search(curved, 1)


def test_choice_picks_the_smaller_error_in_either_order():
    assert trim_search.choose({9: 142.0, 10: -10.0}) == (10, pytest.approx(9 + 142 / 152))
    assert trim_search.choose({9: 10.0, 10: -142.0}) == (9, pytest.approx(9 + 10 / 152))


def test_span_that_never_crosses_zero_fails():
    with pytest.raises(measure.MeasureError):
        run_search(lambda code: 500.0 - code, 10)


def test_span_that_rises_with_the_code_fails():
    with pytest.raises(measure.MeasureError):
        trim_search.codes_to_run({0: 100.0, 31: -100.0, 15: -5.0, 16: 3.0}, 15.5, 15)


def deck_log(held_low, held_high):
    lines = ["raw channels 4"]
    for channel, (code, held) in enumerate(zip(trim_search.CODES, (0.5, held_low, held_high, 0.53))):
        lines += [f"raw code{channel} {code}", f"raw held{channel} {held:.9f}", f"raw before{channel} {held:.9f}",
                  f"raw last{channel} {held:.9f}"]
    lines += [f"raw tap{k} {k / 16:.9f}" for k in range(1, 17)]
    return "\n".join(lines) + "\n"


def test_span_error_is_fine_code_255_less_fine_code_0():
    tap7, segment = 7 / 16, 1 / 16
    top = tap7 + segment * 255 / 256
    assert trim_search.span_error_uv(deck_log(tap7 + 100e-6, top + 300e-6)) == pytest.approx(200.0, abs=0.01)
    assert trim_search.span_error_uv(deck_log(tap7 + 300e-6, top + 100e-6)) == pytest.approx(-200.0, abs=0.01)


def test_missing_deck_value_fails():
    with pytest.raises(measure.MeasureError):
        trim_search.span_error_uv(deck_log(0.44, 0.5).replace("raw held2", "raw other2"))
    with pytest.raises(measure.MeasureError):
        trim_search.span_error_uv(deck_log(0.44, 0.5).replace("raw code1 1792", "raw code1 1793"))


def test_span_percent_is_of_255_256_of_the_unloaded_segment():
    tap7, segment = 7 / 16, 1 / 16
    ideal = segment * 255 / 256
    top = tap7 + ideal
    # 2% longer and 3% shorter than the segment: a factor of 2 or a swapped sign would show.
    longer = deck_log(tap7, top + 0.02 * ideal)
    shorter = deck_log(tap7 + 0.03 * ideal, top)
    assert trim_search.span_percent(longer) == pytest.approx(2.0, abs=1e-3)
    assert trim_search.span_percent(shorter) == pytest.approx(-3.0, abs=1e-3)


def test_span_percent_with_a_missing_or_inverted_tap_fails():
    with pytest.raises(measure.MeasureError):
        trim_search.span_percent(deck_log(0.44, 0.5).replace("raw tap8 ", "raw other8 "))
    inverted = deck_log(0.44, 0.5).replace(f"raw tap8 {8 / 16:.9f}", f"raw tap8 {7 / 16:.9f}")
    with pytest.raises(measure.MeasureError):
        trim_search.span_percent(inverted)
