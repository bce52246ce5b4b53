"""Tests of the bands bench's split of its deck."""

from pathlib import Path

import pytest

from kolclapp import bands


def test_parts_loop_over_their_bands_only():
    text = bands.DECK.read_text()
    decks = [bands.part_deck(text, Path("/h.spice"), Path("/n.spice"), bands.DECK.parent, codes) for codes in bands.PARTS]
    for deck, codes in zip(decks, bands.PARTS):
        print(deck)
        assert f"foreach code {' '.join(map(str, codes))}\n" in deck
        assert deck.splitlines()[1:3] == [".include /h.spice", ".include /n.spice"]
        assert f".include {(bands.DECK.parent / 'fixture.spice').resolve()}" in deck
        assert deck.count(".tran 5p 40n") == 1
    # every band of the deck's own loop is in exactly one part
    assert sorted(code for part in bands.PARTS for code in part) == [0, 7, 8, 15]


def test_a_deck_without_one_band_loop_is_refused():
    text = bands.DECK.read_text()
    for garbled in (text.replace("foreach code", "foreach band"), text.replace("foreach code 0 7 8 15", "foreach code 0 7 8"),
                    text + "\nforeach code 1\n"):
        with pytest.raises(bands.BandsError):
            bands.part_deck(garbled, Path("/h"), Path("/n"), bands.DECK.parent, (0, 15))
