"""Parallel fingers merged in an extracted netlist"""
import os

import pytest

from gopshare import fingers

CASE = os.path.join(os.path.dirname(__file__), "cases", "fingers_parallel.spice")


def merged():
    with open(CASE) as handle:
        return fingers.merge(handle.read())


def mos_cards(text):
    return [line.split() for line in text.splitlines() if "sg13_lv_nmos" in line]


def params(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def test_parallel_fingers_become_one_device():
    text, stats = merged()
    cards = mos_cards(text)
    print(f"fingers: {stats}")
    assert stats == {"devices": 3, "fingers": 5, "dummies": 1}
    first = params(cards[0])
    assert cards[0][:5] == ["X0", "a", "g", "b", "vss"]
    assert first["ng"] == "3"
    assert float(first["w"]) == pytest.approx(3e-6)
    assert float(first["ad"]) + float(first["as"]) == pytest.approx(1.5e-12)


def test_other_length_and_other_gate_stay_apart():
    text, _ = merged()
    cards = mos_cards(text)
    assert [card[0] for card in cards] == ["X0", "X3", "X4"]
    assert params(cards[1])["l"] == "0.5u"
    assert cards[2][2] == "b"


def test_capacitors_and_the_rest_are_kept():
    text, _ = merged()
    for card in ("X6 a vss cap_cmim w=7.2u l=7.2u", "C0 a vss 1.5f", "C1 a g 0.2f", ".ends pair"):
        assert card in text.splitlines()


def test_unreadable_device_fails():
    with pytest.raises(ValueError):
        fingers.merge("X0 a g b vss sg13_lv_nmos w=1u\n")
    with pytest.raises(ValueError):
        fingers.merge("X0 a g b vss sg13_lv_nmos w=1q l=0.13u\n")
