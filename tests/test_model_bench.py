# model bench fits and figures

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench as bench  # noqa: E402


def square(t, edges, rise=20e-12, start=0.0, high=1.2):
    """A logic waveform that toggles at each listed instant, with linear edges."""
    value = np.full_like(t, start * high)
    level = start
    for edge in edges:
        level = 1 - level
        ramp = np.clip((t - edge) / rise + 0.5, 0, 1)
        value = np.where(t >= edge - rise / 2, (1 - level) * high * (1 - ramp) + level * high * ramp, value)
    return value


def test_crossings_rising_and_falling():
    t = np.linspace(0.01e-6, 1e-6, 9901)
    v = np.sin(2 * math.pi * 2e6 * t)
    print("crossings of a 2 MHz sine")
    assert np.allclose(bench.crossings(t, v, 0.0, True), [0.5e-6], atol=1e-10)
    assert np.allclose(bench.crossings(t, v, 0.0, False), [0.25e-6, 0.75e-6], atol=1e-10)


def test_static_fit_recovers_polynomials():
    current = np.linspace(0, 0.4e-3, 41)
    tia = 0.4 + 900 * current - 7e5 * current ** 2 + 1.3e9 * current ** 3
    trk = 0.11 + 0.83 * (tia - 0.4) + 0.03 * (tia - 0.4) ** 2
    params = bench.fit_static({"i-sweep": current, "v(tia_out)": tia, "v(trk)": trk})
    print("static fit", params)
    assert params["tia_rt_ohm"] == pytest.approx(900, rel=1e-6)
    assert params["tia_k2_v_per_a2"] == pytest.approx(-7e5, rel=1e-4)
    assert params["fol_shift_v"] == pytest.approx(0.29, abs=1e-9)
    assert params["fol_gain"] == pytest.approx(0.83, rel=1e-6)


def test_dc_points_parse_and_count():
    lines = [f"dc_point {25 * k}u {0.4 + 1e-3 * k:.6f} {0.1 + 7e-4 * k:.6f}" for k in range(17)]
    table = bench.read_dc_points("noise\n" + "\n".join(lines) + "\n")
    assert table["current"][4] == pytest.approx(100e-6)
    assert table["v(trk)"][16] == pytest.approx(0.1112)
    with pytest.raises(bench.BenchError):
        bench.read_dc_points("\n".join(lines[:-1]))


@pytest.mark.parametrize("known", [(64e6, 56e6, 420e6, 0.85, 1.4e9), (30e6, 40e6, 250e6, 0.55, 2.5e9)])
def test_front_end_fit(known):
    frequency = np.logspace(6, 10, 161)
    responses = [gain * bench.front_end(frequency, *known) for gain in (740, 790, 760)]
    fitted = bench.fit_front_end(frequency, responses)
    print(f"front-end fit of {known}: {fitted}")
    assert fitted == pytest.approx(known, rel=1e-3)


def test_front_end_fit_takes_the_middle_of_its_levels():
    frequency = np.logspace(6, 10, 161)
    responses = [bench.front_end(frequency, 64e6, 56e6, f0, 0.8, 1.4e9) for f0 in (380e6, 360e6, 340e6)]
    fitted = bench.fit_front_end(frequency, responses)
    print(f"front-end fit over three levels: f0 {fitted[2]:.4g}")
    assert 350e6 < fitted[2] < 370e6


def cell_pole_text(tau_of_level):
    lines = []
    for k in range(17):
        current = 25e-6 * k
        level = 0.1 + 800 * current
        lines.append(f"dc_point {25 * k}u {0.4 + 900 * current:.6f} {level:.6f}")
        lines.append(f"cell_pole {25 * k}u {tau_of_level(level):.6e}")
    return "\n".join(lines) + "\n"


def test_cell_pole_fit():
    text = cell_pole_text(lambda level: 60e-12 * math.exp(4.0 * (level - 0.24) + 6.0 * (level - 0.24) ** 2))
    params = bench.fit_cell_pole(text, bench.read_dc_points(text))
    print("cell pole fit", params)
    assert params["cell_tau_ref_v"] == pytest.approx(0.24, abs=1e-6)
    assert params["cell_tau_s"] == pytest.approx(60e-12, rel=1e-4)
    assert params["cell_tau_slope_per_v"] == pytest.approx(4.0, rel=1e-3)
    assert params["cell_tau_curve_per_v2"] == pytest.approx(6.0, rel=1e-2)


def test_cell_pole_fit_fails_on_a_missing_level():
    text = cell_pole_text(lambda level: 60e-12)
    cut = "\n".join(line for line in text.split("\n") if not line.startswith("cell_pole 100u"))
    with pytest.raises(bench.BenchError):
        bench.fit_cell_pole(cut, bench.read_dc_points(cut))


def test_comparator_fit():
    t = np.linspace(0, 320e-9, 320001)
    vth = np.full_like(t, 0.43)
    tia = 0.40 + np.interp(t, [0, 10e-9, 110e-9, 210e-9, 300e-9, 300.1e-9, 320e-9],
                           [0, 0, 0.06, 0, 0, 0.04, 0.04])
    trig = np.zeros_like(t)
    trig[(tia > 0.432) & (t < 110e-9)] = 1.2
    trig[(t > 110e-9) & (t < 210e-9) & (tia > 0.427)] = 1.2
    trig[t > 300.05e-9 + 0.7e-9] = 1.2
    params = bench.fit_comparator({"time": t, "v(tia_out)": tia, "v(vth)": vth, "v(trig)": trig}, 1.2)
    print("comparator fit", params)
    assert params["trig_hyst_v"] == pytest.approx(0.005, abs=2e-4)
    assert params["trig_delay_s"] == pytest.approx(0.7e-9 + 0.05e-9 - 0.075e-9, abs=5e-12)


def strobes_table(delays, hold_after=430e-12):
    t = np.arange(0, 25e-9, 1e-12)
    half_period = 0.5e-9
    ck_p = square(t, [0.52e-9 + k * half_period for k in range(49)])
    ck_n = square(t, [0.52e-9 + k * half_period for k in range(49)], start=1)
    ck_p_rises = [0.52e-9 + k * 1e-9 for k in range(25)]
    ck_n_rises = [1.02e-9 + k * 1e-9 for k in range(25)]
    phase_edges = sorted([(time_, "ph1") for time_ in ck_p_rises[2:23]] + [(time_, "ph2") for time_ in ck_n_rises[2:22]])
    ph1 = square(t, sum([[time_ + 0.2e-9, time_ + 0.4e-9] for time_, name in phase_edges if name == "ph1"], []))
    ph2 = square(t, sum([[time_ + 0.2e-9, time_ + 0.4e-9] for time_, name in phase_edges if name == "ph2"], []))
    table = {"time": t, "v(ck_p)": ck_p, "v(ck_n)": ck_n, "v(ph1)": ph1, "v(ph2)": ph2}
    last_edge = phase_edges[-1][0]
    hold_time = last_edge + half_period + hold_after
    table["v(hold_b)"] = square(t, [hold_time], start=1)
    for cell in range(bench.CELLS):
        edge = phase_edges[cell + 3][0]
        edges = [edge + delays[cell] - 1e-9, edge + delays[cell]]
        if cell == 31:
            edges += [hold_time - 1e-9, hold_time]
        table[f"v(xa.x{cell}_track)"] = square(t, edges)
    return table, hold_time


def test_strobe_fit_recovers_delay_and_skews():
    skews = np.linspace(-3e-12, 3e-12, bench.CELLS)[::-1]
    table, _ = strobes_table(400e-12 + skews)
    params = bench.fit_strobes(table, 1.2)
    print("strobe fit", params["strobe_delay_s"], params["skew_s_0"], params["skew_s_31"], params["hold_delay_s"])
    assert params["strobe_delay_s"] == pytest.approx(400e-12, abs=0.2e-12)
    assert params["hold_delay_s"] == pytest.approx(430e-12, abs=0.5e-12)
    assert params["skew_s_0"] == pytest.approx(3e-12, abs=0.2e-12)
    assert params["skew_s_31"] == pytest.approx(-3e-12, abs=0.2e-12)


def test_strobe_fit_fails_without_hold():
    table, _ = strobes_table(np.full(bench.CELLS, 400e-12))
    table["v(hold_b)"] = np.full_like(table["time"], 1.2)
    with pytest.raises(bench.BenchError):
        bench.fit_strobes(table, 1.2)


def test_readout_fit():
    lines = ["line_idle = 4.4e-01"]
    for cell, level in enumerate([0.1, 0.23, 0.36]):
        held = level - 0.01
        lines.append(f"cell {cell} trk_sampled {level} held_first {held} held_second {held + 4e-6 * (100 + 1000 * held)} "
                     f"out_first {0.49 + 0.97 * level} out_second 0.5")
    params = bench.fit_readout("\n".join(lines))
    print("readout fit", params)
    assert params["read_gain"] == pytest.approx(0.97, rel=1e-6)
    assert params["read_offset_v"] == pytest.approx(0.49, abs=1e-6)
    assert params["droop_a_v_per_s"] == pytest.approx(100, rel=1e-4)
    assert params["droop_b_per_s"] == pytest.approx(1000, rel=1e-4)
    assert params["line_idle_v"] == pytest.approx(0.44)


def test_readout_fit_fails_on_a_failed_measure():
    text = "line_idle = 0.44\ncell 0 trk_sampled 0.1 held_first -1 held_second 0.1 out_first 0.5 out_second 0.5\n"
    with pytest.raises(bench.BenchError):
        bench.fit_readout(text)


def test_stop_cell():
    print("stop cells of frozen rings")
    assert bench.stop_cell(0x00030000) == 17
    assert bench.stop_cell(0x80000001) == 0
    with pytest.raises(bench.BenchError):
        bench.stop_cell(0x00070000)
    with pytest.raises(bench.BenchError):
        bench.stop_cell(0x00050000)


def test_record_order_starts_after_the_newer_stop_cell():
    print("read order of a record stopped at cell 17 and at cell 31")
    assert bench.record_order(17)[:3] == [18, 19, 20]
    assert bench.record_order(17)[-2:] == [16, 17]
    assert bench.record_order(31)[0] == 0


@pytest.mark.parametrize("values", [[0.6, 0.7, 0.9, 0.8], [0.6, 0.9, 0.7, 0.8]])
def test_recorded_peak_takes_the_largest_in_either_order(values):
    reads = [(0, cell, value) for cell, value in enumerate(values)]
    assert bench.recorded_peak(reads, 0, [1, 2, 3]) == pytest.approx(0.3)


def test_recorded_peak_fails_on_a_missing_cell():
    with pytest.raises(bench.BenchError):
        bench.recorded_peak([(0, 0, 0.6), (0, 1, 0.7)], 0, [1, 2])


def test_tone_sndr_known_noise():
    generator = np.random.default_rng(7)
    records = []
    for index in range(40):
        instants = 1e-6 * index + np.arange(31) * 0.5e-9
        samples = 0.5 + 0.15 * np.sin(2 * math.pi * 50e6 * instants + 0.3) + generator.normal(0, 1e-3, 31)
        records.append((instants, samples))
    sndr = bench.tone_sndr(records, 50e6)
    expected = 10 * math.log10(0.15 ** 2 / 2 / 1e-6)
    print(f"SNDR {sndr:.2f} dB against {expected:.2f} dB")
    assert sndr == pytest.approx(expected, abs=0.5)


def test_read_table_fails_on_missing_and_ragged(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_table(tmp_path / "absent.txt")
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("time v(out)\n0 1\n1\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(ragged)


def test_record_parser_fails_on_an_unknown_line(tmp_path):
    record = tmp_path / "bad.rec"
    record.write_text("sample 1e-9 3 0.2\nhello there\n")
    with pytest.raises(bench.BenchError):
        bench.read_record(record)
