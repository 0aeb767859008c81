import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

from behavioural_fraction import divider_states, vcodiv_fraction_model  # noqa: E402


def table():
    """(state, p) -> (next state, output) from the state file's text."""
    moves, state, level = {}, None, None
    for line in divider_states().splitlines():
        words = line.split()
        if not words or words[0] == "*":
            continue
        if len(words) == 8:
            state, level = int(words[0]), words[1]
            words = words[2:]
        code = int("".join(words[:4]), 2)
        moves[state, code] = (int(words[5]), level)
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
