import math

import pytest

import offset_budget
from model_bench import BenchError

SUBCKT = """.subckt hansamp_trigger inp vth trig ib_cmp vdd vss
* first pair
xa1 n1 lsp t1 vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xsp lsp ib_cmp vss vss sg13_lv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xra1 n1 vss vss rppd w=1u l=14.4u
xhp p3 o7 hs vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhn n3 trig hs vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends hansamp_trigger"""


def test_devices_read_kind_and_size():
    print("reading the devices of a short comparator")
    found = offset_budget.devices(SUBCKT)
    assert [(name, kind, width, length) for _, name, kind, width, length in found] == [
        ("xa1", "pmos", 32.0, 0.3), ("xsp", "nmos", 20.0, 1.0), ("xra1", "rppd", 1.0, 14.4),
        ("xhp", "pmos", 0.5, 0.13), ("xhn", "pmos", 0.5, 0.13)]


def test_unreadable_device_fails():
    print("a device line without w and l must fail")
    with pytest.raises(BenchError):
        offset_budget.devices(SUBCKT.replace("w=20u l=1u ", ""))


def test_threshold_shift_adds_a_gate_source():
    print("a threshold shift puts a source between the gate net and the device")
    index = next(index for index, name, *_ in offset_budget.devices(SUBCKT) if name == "xa1")
    lines = offset_budget.shifted(SUBCKT, index, "threshold", 0.01).split("\n")
    assert lines[index] == "vshift_xa1 lsp_xa1 lsp 0.01"
    assert lines[index + 1].startswith("xa1 n1 lsp_xa1 t1 vdd sg13_lv_pmos w=32u l=0.3u")


def test_length_and_width_shifts_touch_one_device():
    print("a length or width shift changes that device alone, by the step")
    found = offset_budget.devices(SUBCKT)
    index = next(index for index, name, *_ in found if name == "xa1")
    longer = offset_budget.shifted(SUBCKT, index, "length", 0.002)
    assert "xa1 n1 lsp t1 vdd sg13_lv_pmos w=32u l=0.302u" in longer
    assert longer.count("l=0.13u") == 2
    wider = offset_budget.shifted(SUBCKT, index, "width", 0.004)
    assert "w=32.004u l=0.3u" in wider


def test_hysteresis_held_low():
    print("the hysteresis devices take their trig-low gates")
    held = offset_budget.hold_hysteresis_low(SUBCKT)
    assert "xhp p3 vdd hs vdd" in held and "xhn n3 vss hs vdd" in held
    with pytest.raises(BenchError):
        offset_budget.hold_hysteresis_low(SUBCKT.replace("xhn", "xhq"))


def test_trip_read_and_missing():
    print("the trip point is read from ngspice's print, and its absence fails")
    assert offset_budget.read_trip("No. of Data Rows : 3001\ntrip = 4.224567e-01\n") == pytest.approx(0.4224567)
    with pytest.raises(BenchError):
        offset_budget.read_trip("error: trig never rose on the sweep\n")
    with pytest.raises(ValueError):
        offset_budget.read_trip("trip = garbled\n")


def test_combine_in_both_orders():
    print("stages add in quadrature, whatever the order of the parts")
    parts = [("stage1_pair", 3.0), ("stage2", 1.0), ("stage1_pair", 4.0)]
    for order in (parts, parts[::-1]):
        stages, total = offset_budget.combine(order)
        assert stages["stage1_pair"] == pytest.approx(5.0)
        assert stages["stage2"] == pytest.approx(1.0)
        assert total == pytest.approx(math.sqrt(26.0))


def test_stage_names():
    print("device names map to their stages")
    assert offset_budget.stage_of("xb1") == "stage1_pair"
    assert offset_budget.stage_of("xk2a") == "stage2"
    assert offset_budget.stage_of("xmo") == "hysteresis_stage"
    assert offset_budget.stage_of("xpi2") == "output_and_bias"


def test_subcircuit_missing():
    print("a netlist without the comparator fails")
    with pytest.raises(BenchError):
        offset_budget.subcircuit(".subckt hansamp_tia a b\n.ends hansamp_tia\n")


def test_rest_levels_from_the_mismatch_deck():
    print("the rest levels come from trigger_mismatch's table, and a short table fails")
    table = """*   corner    rest (V)  |Zout| peak (Ohm)  f3dB (MHz)  tau (ps)
*   tt        0.4024    322                472         337
*   ss_cold   0.4517    332                452         352
*   ss_hot    0.4297    361                408         390
*   ff_hot    0.3494    316                476         334
"""
    assert offset_budget.rest_levels(table) == {"tt": 0.4024, "ss_cold": 0.4517, "ss_hot": 0.4297, "ff_hot": 0.3494}
    assert offset_budget.rest_levels(offset_budget.MISMATCH_DECK.read_text())["ff_hot"] == pytest.approx(0.3494)
    with pytest.raises(BenchError):
        offset_budget.rest_levels(table.replace("*   ss_hot    0.4297    361                408         390\n", ""))
