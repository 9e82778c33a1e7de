import numpy as np
import pytest

import record_error
from waveforms import MeasureError, read_table

VDD = 1.2
HOLD = 36e-9
NEWEST = 5
ORDER = [(NEWEST + 1 + j) % 32 for j in range(31)]
FIRST_EDGE = 100e-9
PERIOD = 125e-9


def trk_at(t, peak=30e-9):
    return 0.12 + 0.25 * np.exp(-0.5 * ((t - peak) / 2e-9) ** 2)


def write_record(path, errors=None, read_order=None, peak=30e-9, valid_slots=31):
    """Synthetic whole-channel record: line = 0.55 V + 0.98 * held + errors."""
    errors = np.zeros(31) if errors is None else np.asarray(errors)
    read_order = ORDER if read_order is None else read_order
    fine = np.arange(0.0, 40e-9, 10e-12)
    coarse = np.arange(40e-9, FIRST_EDGE + 33 * PERIOD, 1e-9)
    time = np.concatenate([fine, coarse])
    trk = trk_at(time, peak)
    table = {"time": time, "trk": trk, "tia_out": trk + 0.38, "vth": np.full(time.size, 0.52)}

    # sampling: oldest record cell opens 15 ns before hold, newest cell tracks 0.5 ns
    fall = {cell: HOLD - 15e-9 + 0.5e-9 * j for j, cell in enumerate(ORDER)}
    rise = {cell: fall[cell] - 1e-9 for cell in ORDER}
    fall[NEWEST], rise[NEWEST] = HOLD, HOLD - 0.5e-9
    held_value = {}
    for cell in range(32):
        tracking = (time >= rise[cell]) & (time < fall[cell])
        table[f"track{cell}"] = np.where(tracking, VDD, 0.0)
        held_value[cell] = trk_at(fall[cell], peak) - 0.002
        table[f"held{cell}"] = np.where(time < fall[cell], trk - 0.002, held_value[cell])

    # readout: cell of slot j selected from edge j plus 10 ns to edge j+1 plus 10 ns
    rclk = np.zeros(time.size)
    for n in range(34):
        start = FIRST_EDGE + n * PERIOD
        rclk[(time >= start) & (time < start + PERIOD / 2)] = VDD
    table["rclk"] = rclk
    out = np.full(time.size, VDD)
    valid = np.zeros(time.size)
    for cell in range(32):
        table[f"rsel{cell}"] = np.zeros(time.size)
    slots = list(read_order) + [NEWEST]
    for j, cell in enumerate(slots):
        window = (time >= FIRST_EDGE + j * PERIOD + 10e-9) & (time < FIRST_EDGE + (j + 1) * PERIOD + 10e-9)
        table[f"rsel{cell}"][window] = VDD
        error = errors[j] if j < 31 else 0.0
        out[window] = 0.55 + 0.98 * held_value[cell] + error
        if j < valid_slots:
            valid[window] = VDD
    table["out"] = out
    table["valid"] = valid

    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([table[name] for name in names]), fmt="%.9e")
    return path


def figures(path):
    return record_error.record_error(read_table(path), VDD)


def test_clean_record_has_no_error(tmp_path):
    result = figures(write_record(tmp_path / "record.txt"))
    print("clean record:", result)
    assert result["record_error_mv"] < 0.05
    assert result["record_gain"] == pytest.approx(0.98, abs=1e-3)
    assert result["record_offset_mv"] == pytest.approx(550, abs=0.5)
    assert result["stop_cell"] == NEWEST
    assert result["last_sample_ns"] == pytest.approx(36.0, abs=0.02)


def test_one_bad_sample_is_found(tmp_path):
    errors = np.zeros(31)
    errors[12] = 0.003
    result = figures(write_record(tmp_path / "record.txt", errors))
    # 3 mV on the line is 3.06 mV on the capacitor, less what the fit absorbs
    assert 2.6 < result["record_error_mv"] < 3.1


@pytest.mark.parametrize("first, second", [(0.002, -0.004), (-0.004, 0.002)])
def test_worst_sample_wins_in_either_order(tmp_path, first, second):
    errors = np.zeros(31)
    errors[8], errors[20] = first, second
    result = figures(write_record(tmp_path / "record.txt", errors))
    assert 3.4 < result["record_error_mv"] < 4.3


def test_swapped_read_order_fails(tmp_path):
    order = list(ORDER)
    order[3], order[4] = order[4], order[3]
    with pytest.raises(MeasureError, match="order"):
        figures(write_record(tmp_path / "record.txt", read_order=order))


def test_peak_outside_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="peak"):
        figures(write_record(tmp_path / "record.txt", peak=38e-9))


def test_short_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="valid samples"):
        figures(write_record(tmp_path / "record.txt", valid_slots=30))


def test_missing_vector_fails(tmp_path):
    path = write_record(tmp_path / "record.txt")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    keep = [i for i, name in enumerate(names) if name != "held7"]
    rows = [" ".join(line.split()[i] for i in keep) for line in lines[1:]]
    path.write_text(" ".join(names[i] for i in keep) + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="held7"):
        figures(path)


def test_garbled_table_fails(tmp_path):
    path = write_record(tmp_path / "record.txt")
    text = path.read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="unparsed"):
        figures(path)


def test_empty_and_absent_files_fail(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError):
        figures(empty)
    with pytest.raises(MeasureError, match="cannot read"):
        figures(tmp_path / "absent.txt")


def test_command_line_exit_codes(tmp_path, capsys):
    path = write_record(tmp_path / "record.txt")
    assert record_error.main(["record_error", str(path), "1.2"]) == 0
    assert "record_error_mv = " in capsys.readouterr().out
    assert record_error.main(["record_error", str(tmp_path / "absent.txt"), "1.2"]) == 1
