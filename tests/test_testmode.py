"""The test-mode bench's AC deck: the logic's instance held in reset, nothing else changed."""

import pytest

from cupel import testmode
from cupel.data import DataError

RUNS = [("testmode_ac_0", 0, 1), ("testmode_ac_zero_i", 1, -1)]


def deck(body):
    return testmode.ac_deck(body, "header.spice", "cells.spice", "stdcells.spice", RUNS)


def test_logic_instance_replaced_once():
    text = deck(testmode.BODY.read_text())
    lines = text.splitlines()
    assert sum(line.endswith(" cupel_logic_held") for line in lines if line.startswith("+")) == 1
    # the co-simulated subcircuit is still defined, but nothing instantiates it
    assert ".ends cupel_logic" in lines
    assert not any(line.startswith("+") and line.endswith(" cupel_logic") for line in lines)
    assert ".subckt cupel_logic_held" in text
    # every case sets its reference and state, and writes its own file
    assert text.count("alterparam ref_setting = 1") == 1
    assert text.count("alterparam state = -1") == 1
    assert "wrdata testmode_ac_0.dat gain" in text
    assert ".param ref_setting=0 ac_run=1 state=1" in text


def test_body_without_logic_fails():
    body = testmode.BODY.read_text().replace(" cupel_logic\n", " other_logic\n")
    with pytest.raises(DataError):
        deck(body)


def test_body_without_parameter_line_fails():
    body = testmode.BODY.read_text().replace(".param ref_setting=0 ac_run=0 state=0", "")
    with pytest.raises(DataError):
        deck(body)
