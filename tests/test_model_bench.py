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


def readout_text(coupling=0.012, line=(0.49, 0.97, 0.2)):
    offset, gain, curve = line
    lines = ["line_idle = 4.4e-01"]
    for cell, level in enumerate([0.1, 0.23, 0.36]):
        held = level - 0.01
        later = held + 4e-6 * (100 + 1000 * held)
        lines.append(f"cell {cell} trk_sampled {level} held_first {held} held_second {later} "
                     f"out_first {offset + gain * held + curve * held ** 2} "
                     f"out_second {offset + gain * later + curve * later ** 2}")
    for instant, trk in zip(["39n", "69n", "99n", "130n"], [0.11, 0.25, 0.39, 0.25]):
        lines.append(f"coupling {instant} held {0.1 + coupling * (trk - 0.11)} trk {trk}")
    return "\n".join(lines) + "\n"


def test_readout_fit():
    params = bench.fit_readout(readout_text())
    print("readout fit", params)
    assert params["read_gain"] == pytest.approx(0.97, rel=1e-6)
    assert params["read_offset_v"] == pytest.approx(0.49, abs=1e-6)
    assert params["read_k2_per_v"] == pytest.approx(0.2, rel=1e-4)
    assert params["droop_a_v_per_s"] == pytest.approx(100, rel=1e-4)
    assert params["droop_b_per_s"] == pytest.approx(1000, rel=1e-4)
    assert params["line_idle_v"] == pytest.approx(0.44)
    assert params["hold_coupling"] == pytest.approx(0.012, rel=1e-6)


def test_readout_fit_takes_the_coupling_sign():
    params = bench.fit_readout(readout_text(coupling=-0.02))
    assert params["hold_coupling"] == pytest.approx(-0.02, rel=1e-6)


def test_readout_fit_fails_without_the_coupling_points():
    text = "\n".join(line for line in readout_text().splitlines() if not line.startswith("coupling 130n"))
    with pytest.raises(bench.BenchError, match="four trk levels"):
        bench.fit_readout(text)


def test_readout_fit_fails_on_reads_off_one_curve():
    garbled = []
    for line in readout_text().splitlines():
        if line.startswith("cell 1 "):
            words = line.split()
            words[-1] = f"{float(words[-1]) + 5e-3}"
            line = " ".join(words)
        garbled.append(line)
    with pytest.raises(bench.BenchError, match="off its fit"):
        bench.fit_readout("\n".join(garbled))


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


SAMPLING_PARAMS = {"cell_tau_s": 80e-12, "cell_tau_ref_v": 0.25, "cell_tau_slope_per_v": 4.0,
                   "cell_tau_curve_per_v2": 8.0, "hold_coupling": 0.012}


def sampling_table(ped=(9.5e-3, -12e-3), advance=(29e-12, 10e-12), hz=187.5e6, step=2e-12):
    """A ring's 32 cells sampling a sine on trk, each tracking for 1 ns through the model's pole,
    keeping its tracked value less the pedestal and advance, then following trk by the coupling."""
    t = np.arange(0, 22e-9, step)
    trk = 0.25 + 0.125 * np.sin(2 * math.pi * hz * t)
    table = {"time": t, "v(trk)": trk}
    for cell in range(CELLS):
        opened = 4.45e-9 + 0.5e-9 * cell
        closed = opened - 1e-9
        table[f"v(xa.x{cell}_track)"] = square(t, [closed, opened], rise=10e-12)
        tracked = bench.track_as_model(t, trk, 0.25, closed, opened, SAMPLING_PARAMS)
        level = float(np.interp(opened, t, trk))
        offset = level - SAMPLING_PARAMS["cell_tau_ref_v"]
        rate = (level - tracked) / float(bench.cell_tau(SAMPLING_PARAMS, level))
        kept = tracked - (advance[0] + advance[1] * offset) * rate - (ped[0] + ped[1] * offset)
        held = np.full_like(t, 0.25)
        after = t >= opened
        held[after] = kept + SAMPLING_PARAMS["hold_coupling"] * (trk[after] - level)
        # while tracking, the held node is only read at the closing, where it is the start value
        table[f"v(xa.x{cell}_held)"] = held
    return table


CELLS = bench.CELLS


def test_sampling_fit_recovers_pedestal_and_advance():
    fitted = bench.fit_sampling(sampling_table(), SAMPLING_PARAMS, 1.2)
    print("sampling fit", fitted)
    assert fitted["sample_ped_v"] == pytest.approx(9.5e-3, abs=2e-5)
    assert fitted["sample_ped_slope"] == pytest.approx(-12e-3, abs=2e-4)
    assert fitted["sample_advance_s"] == pytest.approx(29e-12, abs=0.3e-12)
    assert fitted["sample_advance_slope_s_per_v"] == pytest.approx(10e-12, abs=3e-12)


def test_sampling_fit_takes_the_advance_sign():
    fitted = bench.fit_sampling(sampling_table(ped=(-3e-3, 20e-3), advance=(-15e-12, 0.0)), SAMPLING_PARAMS, 1.2)
    assert fitted["sample_ped_v"] == pytest.approx(-3e-3, abs=2e-5)
    assert fitted["sample_advance_s"] == pytest.approx(-15e-12, abs=0.3e-12)


def test_sampling_fit_fails_on_a_constant_trk():
    table = sampling_table()
    table["v(trk)"] = np.full_like(table["v(trk)"], 0.25)
    with pytest.raises(bench.BenchError, match="span"):
        bench.fit_sampling(table, SAMPLING_PARAMS, 1.2)


def test_sampling_fit_fails_on_a_cell_that_never_opens():
    table = sampling_table()
    table["v(xa.x7_track)"] = np.zeros_like(table["time"])
    with pytest.raises(bench.BenchError, match="cell 7"):
        bench.fit_sampling(table, SAMPLING_PARAMS, 1.2)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_worst_arrival_in_either_order(order):
    agreements = [{"arrival": 9.3e-9 + 125e-12 * index, "error_pct": error}
                  for index, error in enumerate([0.4, 1.7, 0.9, 0.2])]
    worst = bench.worst_agreement([agreements[index] for index in order])
    assert worst["error_pct"] == pytest.approx(1.7)
    assert worst["arrival"] == pytest.approx(9.425e-9)


def test_worst_arrival_fails_without_four():
    with pytest.raises(bench.BenchError):
        bench.worst_agreement([{"arrival": 9.3e-9, "error_pct": 0.5}])


def kick_table(gain=20e-12, kick_tau=250e-12, level=0.25, rest=0.11):
    """trk standing at level while a ring closes cells holding the rest level onto it every 0.5 ns,
    drawn down as the model draws it."""
    t = np.arange(0, 8e-9, 1e-12)
    switches, table = [], {"time": t}
    for cell in range(CELLS):
        closed = 3.9e-9 + 0.5e-9 * (cell - 2) + 0.2e-12
        opened = closed + 1e-9
        table[f"v(xa.x{cell}_track)"] = square(t, [closed, opened], rise=10e-12)
        table[f"v(xa.x{cell}_held)"] = np.full_like(t, rest)
        if 1e-9 < closed < 8e-9:
            switches.append((closed, cell, True, rest))
        if 1e-9 < opened < 8e-9:
            switches.append((opened, cell, False, 0.0))
    switches.sort()
    table["v(trk)"] = bench.kicked_trk(t, level, switches, SAMPLING_PARAMS, gain, kick_tau)
    return table


def test_kick_fit_recovers_gain_and_time_constant():
    fitted = bench.fit_kick(kick_table(), SAMPLING_PARAMS, 1.2, (1e-9, 8e-9))
    print("kick fit", fitted)
    assert fitted["kick_gain_s"] == pytest.approx(20e-12, rel=0.03)
    assert fitted["kick_tau_s"] == pytest.approx(250e-12, rel=0.03)


def test_kick_fit_takes_a_faster_follower_higher_up():
    fitted = bench.fit_kick(kick_table(gain=8e-12, kick_tau=140e-12, level=0.33, rest=0.15), SAMPLING_PARAMS, 1.2,
                            (1e-9, 8e-9))
    print("kick fit", fitted)
    assert fitted["kick_gain_s"] == pytest.approx(8e-12, rel=0.05)
    assert fitted["kick_tau_s"] == pytest.approx(140e-12, rel=0.05)


def test_kick_fit_fails_without_a_dip():
    table = kick_table()
    table["v(trk)"] = np.full_like(table["time"], 0.25)
    with pytest.raises(bench.BenchError, match="did not dip"):
        bench.fit_kick(table, SAMPLING_PARAMS, 1.2, (1e-9, 8e-9))


def test_kick_fit_fails_with_too_few_closings():
    with pytest.raises(bench.BenchError, match="too few"):
        bench.fit_kick(kick_table(), SAMPLING_PARAMS, 1.2, (1e-9, 4.0e-9))


def test_sensor_source_keeps_every_point():
    points = bench.pulse_points(9.425e-9)
    text = bench.sensor_source(points)
    print(text)
    body = text.split("pwl(", 1)[1].replace("\n+", " ").rstrip().rstrip(")")
    numbers = [float(word) for word in body.split()]
    assert len(numbers) == 2 * len(points)
    assert np.allclose(numbers[0::2], [t for t, _ in points], rtol=0, atol=1e-18)
    assert np.allclose(numbers[1::2], [current for _, current in points], rtol=0, atol=1e-15)
    assert text.count("isensor in 0 pwl(") == 1 and text.rstrip().endswith(")")


def test_sensor_source_of_a_long_tone_keeps_femtoseconds():
    import tone_record
    points = tone_record.tone_points(18.65e-9)
    text = bench.sensor_source(points)
    body = text.split("pwl(", 1)[1].replace("\n+", " ").rstrip().rstrip(")")
    times = [float(word) for word in body.split()[0::2]]
    assert len(times) == len(points) and times[-1] == pytest.approx(points[-1][0], abs=1e-18)
    assert np.all(np.diff(times) > 24.9e-12)


def test_record_sndr_known_noise():
    import tone_record
    hold = 20.15e-9
    instants = np.array([hold - (30 - slot) * 0.5e-9 for slot in range(31)])
    clean = 0.7 + 0.12 * np.sin(2 * math.pi * 50e6 * instants + 0.3)
    noise = 1e-3 * np.where(np.arange(31) % 2 == 0, 1.0, -1.0)
    sndr = tone_record.record_sndr(list(clean + noise), hold)
    expected = 10 * math.log10((0.12 ** 2 / 2) / 1e-6)
    print(f"one record with 1 mV of alternating error: {sndr:.2f} dB against about {expected:.2f} dB")
    assert sndr == pytest.approx(expected, abs=1.0)
    assert tone_record.record_sndr(list(clean), hold) > 80


def test_record_sndr_fails_on_a_short_record():
    import tone_record
    with pytest.raises(bench.BenchError, match="30 reads"):
        tone_record.record_sndr([0.7] * 30, 20e-9)


def test_kick_fit_fails_when_trk_moves_before_the_first_closing():
    table = kick_table()
    t = table["time"]
    table["v(trk)"] = table["v(trk)"] + np.where(t < 3.3e-9, 3e-3 * (3.3e-9 - t) / 1e-9, 0.0)
    with pytest.raises(bench.BenchError, match="before the first closing"):
        bench.fit_kick(table, SAMPLING_PARAMS, 1.2, (1e-9, 8e-9))


def test_static_trk_known_answer():
    params = {"tia_rest_v": 0.5, "tia_rt_ohm": 1000.0, "tia_k2_v_per_a2": 2e5, "tia_k3_v_per_a3": -1e8,
              "fol_shift_v": 0.38, "fol_gain": 0.9, "fol_k2_per_v": 0.05}
    assert bench.static_trk(params, 0.0) == pytest.approx(0.12)
    swing = 0.2e-3 * 1000 + 0.2e-3 ** 2 * 2e5 - 0.2e-3 ** 3 * 1e8
    assert bench.static_trk(params, 0.2e-3) == pytest.approx(0.12 + swing * (0.9 + 0.05 * swing), abs=1e-12)
