"""The agreement bench's transistor deck: the conversion bench's deck at the agreement bench's tolerance."""

import pytest

from alstherm import agreement, decks


def composed(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text(".subckt comparator vdd vss inp inn strobe oa ob\n.ends comparator\n")
    return decks.compose(agreement.BENCH, header, netlist, "agreement test")


def test_the_conversion_deck_is_tightened(tmp_path):
    deck = composed(tmp_path)
    assert deck.count(agreement.CONVERSION_OPTIONS) == 1
    tight = agreement.tightened(deck)
    assert agreement.CONVERSION_OPTIONS not in tight
    assert tight.count("reltol=1e-4") == 1
    assert tight.replace(agreement.AGREEMENT_OPTIONS, agreement.CONVERSION_OPTIONS) == deck + ("" if deck.endswith("\n") else "\n")


def test_a_deck_without_the_line_fails(tmp_path):
    deck = composed(tmp_path)
    with pytest.raises(ValueError, match="0 lines"):
        agreement.tightened(deck.replace(agreement.CONVERSION_OPTIONS, "option method=gear reltol=1e-3"))
    with pytest.raises(ValueError, match="2 lines"):
        agreement.tightened(deck + agreement.CONVERSION_OPTIONS + "\n")
