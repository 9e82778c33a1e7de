import importlib.util
import os

import pytest

spec = importlib.util.spec_from_file_location("controller_run", os.path.join(os.path.dirname(__file__), "run.py"))
controller_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(controller_run)

PART = [
    "335.0 ns: sweep 0, trig 0.200 ns after a clock edge",
    "FAIL sweep 0: read order: 32 slots wrong, slot 0 selects 00000400, ring says cell 11",
    "stop cells seen 03fffc00",
    "trigger phases seen 00ff",
    "617 checks, 1 failed",
    "failures = 1",
]


def test_count_read():
    assert controller_run.parse_count(PART, "failures") == 1
    assert controller_run.parse_count(["reset_unknowns = 84"], "reset_unknowns") == 84


def test_count_missing_fails():
    with pytest.raises(controller_run.BenchError):
        controller_run.parse_count(PART[:-1], "failures")


def test_count_garbled_fails():
    for line in ["failures = ", "failures = x", "failures = -1", "failures = 2 = 3", "failures = 1.5"]:
        with pytest.raises(controller_run.BenchError):
            controller_run.parse_count(PART[:-1] + [line], "failures")


def test_count_twice_fails():
    with pytest.raises(controller_run.BenchError):
        controller_run.parse_count(PART + ["failures = 0"], "failures")


def test_mask_read():
    assert controller_run.parse_mask(PART, "stop cells seen", 8) == 0x03FFFC00
    assert controller_run.parse_mask(PART, "trigger phases seen", 4) == 0x00FF


def test_mask_missing_or_garbled_fails():
    with pytest.raises(controller_run.BenchError):
        controller_run.parse_mask(PART[:2], "stop cells seen", 8)
    with pytest.raises(controller_run.BenchError):
        controller_run.parse_mask(["stop cells seen 3fffc00"], "stop cells seen", 8)


def test_coverage_of_two_halves():
    assert controller_run.coverage_misses([0x03FFFC00, 0xFC0003FF], [0x00FF, 0xFF00]) == []
    assert controller_run.coverage_misses([0xFC0003FF, 0x03FFFC00], [0xFF00, 0x00FF]) == []


def test_coverage_gap_reported():
    misses = controller_run.coverage_misses([0x03FFFC00, 0xFC0001FF], [0x00FF, 0xFF00])
    assert misses == ["FAIL sweep: every cell a stop cell, seen fffffdff"]
    misses = controller_run.coverage_misses([0x03FFFC00, 0xFC0003FF], [0x00FF, 0x7F00])
    assert misses == ["FAIL sweep: trig in every quarter of a 250 MHz period, seen 7fff"]
