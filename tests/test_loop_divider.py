import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

from behavioural_fraction import divider_states, vcodiv_fraction_model  # noqa: E402


def table(with_window=False):
    """(state, p) -> (next state, div level), or with the dwin level too, from the state file's text."""
    moves, state, level, window = {}, None, None, None
    for line in divider_states().splitlines():
        words = line.split()
        if not words or words[0] == "*":
            continue
        if len(words) == 9:
            state, level, window = int(words[0]), words[1], words[2]
            words = words[3:]
        code = int("".join(words[:4]), 2)
        moves[state, code] = (int(words[5]), level, window) if with_window else (int(words[5]), level)
    return moves


def period(moves, code, cycles=200):
    state, rises, last = 0, [], "0s"
    for cycle in range(cycles):
        state, _ = moves[state, code]
        level = moves[state, code][1]
        if level == "1s" and last == "0s":
            rises.append(cycle)
        last = level
    rises = rises[1:]
    return {b - a for a, b in zip(rises, rises[1:])}


@pytest.mark.parametrize("code, modulus", [(13, 29), (14, 30), (0, 16), (15, 31)])
def test_counter_divides_by_16_plus_p(code, modulus):
    assert period(table(), code) == {modulus}


def test_every_state_answers_every_code():
    moves = table()
    assert len(moves) == 31 * 16


def test_model_refuses_a_falling_curve(tmp_path):
    with pytest.raises(ValueError, match="rise"):
        vcodiv_fraction_model("osc", [1.0, 0.5], [3e9, 2.9e9], str(tmp_path))


@pytest.mark.parametrize("code", [0, 13, 14, 15])
def test_window_is_four_cycles_from_four_after_div_rises(code):
    moves = table(with_window=True)
    state, levels = 0, []
    for cycle in range(120):
        state = moves[state, code][0]
        levels.append(moves[state, code][1:])
    div = [level == "1s" for level, _ in levels]
    assert any(div) and not all(div)
    window = [level == "1s" for _, level in levels]
    rises = [k for k in range(1, len(div)) if div[k] and not div[k - 1]]
    assert rises
    starts = [k for k in range(1, len(window)) if window[k] and not window[k - 1] and k > rises[0]]
    ends = [k for k in range(1, len(window)) if window[k - 1] and not window[k] and k > rises[0]]
    assert len(starts) >= 3 and [start - rise for rise, start in zip(rises, starts)] == [4] * len(starts)
    assert {end - start for start, end in zip(starts, ends)} == {4}
