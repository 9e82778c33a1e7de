"""Record error of the whole-channel bench."""

import os
import sys

import numpy as np

from waveforms import MeasureError, column, crossings, read_table, value_at

CELLS = 32
RECORD = 31
SETTLE = 0.25e-9


def sampling_instants(table, vdd):
    """Last switch turn-off and last track start of every cell."""
    time = column(table, "time")
    opened, started = [], []
    for cell in range(CELLS):
        track = column(table, f"track{cell}")
        falls = crossings(time, track, vdd / 2, "fall")
        rises = crossings(time, track, vdd / 2, "rise")
        if falls.size == 0 or rises.size == 0:
            raise MeasureError(f"cell {cell} never tracked and sampled")
        opened.append(falls[-1])
        started.append(rises[-1])
    return np.array(opened), np.array(started)


def record_order(opened, started):
    """Cells of the record, oldest first; the newest tracking cell is left out."""
    newest = int(np.argmax(started))
    cells = [cell for cell in np.argsort(opened, kind="stable") if cell != newest]
    return np.array(cells), newest


def read_slots(table, vdd):
    """Line voltage and selected cell at each read-clock edge that carries a valid sample."""
    time = column(table, "time")
    edges = crossings(time, column(table, "rclk"), vdd / 2, "rise")
    values, cells = [], []
    for edge in edges:
        if value_at(time, column(table, "valid"), edge)[0] < vdd / 2:
            continue
        selected = [cell for cell in range(CELLS)
                    if value_at(time, column(table, f"rsel{cell}"), edge)[0] > vdd / 2]
        if len(selected) != 1:
            raise MeasureError(f"{len(selected)} cells selected at {edge * 1e9:.1f} ns")
        values.append(value_at(time, column(table, "out"), edge)[0])
        cells.append(selected[0])
    return np.array(values), np.array(cells, dtype=int)


def record_error(table, vdd):
    """Largest difference between a read-out sample and its own capacitor, 0.25 ns
    after the switch opened, after one fitted offset and gain, referred to the capacitor."""
    time = column(table, "time")
    opened, started = sampling_instants(table, vdd)
    order, newest = record_order(opened, started)
    read, selected = read_slots(table, vdd)
    if read.size != RECORD:
        raise MeasureError(f"{read.size} valid samples read, {RECORD} expected")
    if not np.array_equal(selected, order):
        raise MeasureError(f"cells read in the order {selected.tolist()}, "
                           f"sampled in the order {order.tolist()}")

    # reference: own capacitor voltage after the switch opened
    reference = np.array([value_at(time, column(table, f"held{cell}"), opened[cell] + SETTLE)[0]
                          for cell in order])

    # record must hold the threshold crossing and the pulse peak
    first, last = opened[order[0]], opened[order[-1]]
    cross = crossings(time, column(table, "tia_out") - column(table, "vth"), 0.0, "rise")
    if cross.size == 0:
        raise MeasureError("the input never crossed the threshold")
    peak = time[np.argmax(column(table, "trk"))]
    if not first <= cross[0] <= last:
        raise MeasureError(f"threshold crossing at {cross[0] * 1e9:.2f} ns lies outside the record "
                           f"({first * 1e9:.2f} to {last * 1e9:.2f} ns)")
    if not first <= peak <= last:
        raise MeasureError(f"pulse peak at {peak * 1e9:.2f} ns lies outside the record "
                           f"({first * 1e9:.2f} to {last * 1e9:.2f} ns)")

    # one offset and one gain
    gain, offset = np.polyfit(reference, read, 1)
    if gain <= 0:
        raise MeasureError(f"fitted gain {gain:.3f} is not positive")
    error = (read - offset) / gain - reference
    return {
        "record_error_mv": 1e3 * np.max(np.abs(error)),
        "record_gain": gain,
        "record_offset_mv": 1e3 * offset,
        "record_span_mv": 1e3 * (reference.max() - reference.min()),
        "crossing_ns": 1e9 * cross[0],
        "peak_ns": 1e9 * peak,
        "last_sample_ns": 1e9 * last,
        "stop_cell": newest,
    }


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "record.txt")
    vdd = float(argv[2]) if len(argv) > 2 else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        print("record_error: supply voltage unknown (SIGNOFF_VDD unset)", file=sys.stderr)
        return 2
    print(f"record_error: reading {path}")
    try:
        figures = record_error(read_table(path), vdd)
    except MeasureError as error:
        print(f"record_error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
