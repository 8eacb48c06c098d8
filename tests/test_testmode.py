"""The test-mode bench's AC deck: the logic's instance held in reset, nothing else changed."""

import pathlib

import pytest

from cupel import ctrlstage, testmode
from cupel.data import DataError

RUNS = [("testmode_ac_0", 0, 1), ("testmode_ac_zero_i", 1, -1)]
STAGE = ctrlstage.Stage(0.48e-9, 0.47e-9, 130e-12, 85e-12)


def deck(body):
    return testmode.ac_deck(body, "header.spice", "cells.spice", "stdcells.spice", RUNS, STAGE)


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
    # the logic's models read the output stage's delays, so the held deck carries them too
    assert ctrlstage.params(STAGE) in text


def test_body_without_logic_fails():
    body = testmode.BODY.read_text().replace(" cupel_logic\n", " other_logic\n")
    with pytest.raises(DataError):
        deck(body)


def test_body_without_parameter_line_fails():
    body = testmode.BODY.read_text().replace(".param ref_setting=0 ac_run=0 state=0 warm_up=0", "")
    with pytest.raises(DataError):
        deck(body)


class FakeRun:
    """Stands in for subprocess.run: each call returns the next (returncode, stdout) and keeps the deck."""

    def __init__(self, outcomes):
        self.outcomes = list(outcomes)
        self.decks = []

    def __call__(self, command, cwd, capture_output, text):
        self.decks.append((cwd / command[-1]).read_text())
        code, out = self.outcomes.pop(0)

        class Result:
            returncode = code
            stdout = out
            stderr = ""
        return Result()


OP_FAIL = (1, "Error: The operating point could not be simulated successfully.\ntran simulation(s) aborted\n")
DECK = ".control\nset num_threads=1\noptran 1 1 1 0 0 0\ntran 1p 1n\n.endc\n"


def test_run_that_converges_is_not_repeated(tmp_path):
    fake = FakeRun([(0, "ok\n")])
    assert testmode.simulate(tmp_path, "run", DECK, runner=fake) == 0
    assert len(fake.decks) == 1


def test_failed_operating_point_is_run_again_with_klu(tmp_path):
    fake = FakeRun([OP_FAIL, (0, "ok\n")])
    assert testmode.simulate(tmp_path, "run", DECK, runner=fake) == 1
    assert "option klu" not in fake.decks[0]
    # KLU comes right after the fallback is switched off, and the fallback stays off
    assert "optran 1 1 1 0 0 0\noption klu\ntran" in fake.decks[1]
    assert (tmp_path / "run_klu.log").is_file()


def test_second_failure_fails(tmp_path):
    fake = FakeRun([OP_FAIL, OP_FAIL])
    with pytest.raises(DataError, match="run_klu"):
        testmode.simulate(tmp_path, "run", DECK, runner=fake)


def test_other_failure_is_not_repeated(tmp_path):
    fake = FakeRun([(1, "Error: timestep too small\ntran simulation(s) aborted\n")])
    with pytest.raises(DataError, match="run"):
        testmode.simulate(tmp_path, "run", DECK, runner=fake)
    assert len(fake.decks) == 1


def test_aborted_analysis_with_zero_exit_fails(tmp_path):
    fake = FakeRun([(0, "ac simulation(s) aborted\n")])
    with pytest.raises(DataError):
        testmode.simulate(tmp_path, "run", DECK, runner=fake)
