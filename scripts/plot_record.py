"""Plot of one whole-channel record: the read-out samples against their capacitors."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import record_error
from waveforms import MeasureError, column, read_table


def main(argv):
    if len(argv) != 4:
        print("usage: plot_record.py RECORD VDD PNG", file=sys.stderr)
        return 2
    path, vdd, png = argv[1], float(argv[2]), argv[3]
    print(f"plot_record: reading {path}")
    try:
        table = read_table(path)
        figures = record_error.record_error(table, vdd)
        opened, started = record_error.sampling_instants(table, vdd)
        order, _ = record_error.record_order(opened, started)
        read, _ = record_error.read_slots(table, vdd)
    except MeasureError as error:
        print(f"plot_record: {error}", file=sys.stderr)
        return 1

    time = column(table, "time")
    window = (time > opened[order[0]] - 5e-9) & (time < opened[order[-1]] + 5e-9)
    referred = (read - figures["record_offset_mv"] / 1e3) / figures["record_gain"]

    # track-mode input and the read-out record, referred to the capacitor
    figure, axis = plt.subplots(figsize=(7, 4))
    axis.plot(1e9 * time[window], column(table, "trk")[window], color="0.6", label="trk (array input)")
    axis.plot(1e9 * opened[order], referred, "o", color="C0", label="read out, referred to the capacitor")
    axis.axvline(figures["crossing_ns"], color="C3", linestyle=":", label="threshold crossing")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage (V)")
    axis.set_title(f"one 0.3 mA pulse, record error {figures['record_error_mv']:.2f} mV")
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    print(f"plot_record: wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
