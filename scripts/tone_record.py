# hansamp tone record, model against transistors

import math
import sys
import time
from pathlib import Path

import numpy as np

import model_bench as bench

TONE_HZ = 50e6
STOP = 18.65e-9
READ_START = 40e-9
CELLS = bench.CELLS


def tone_points(stop):
    """The tone of the model bench's SNDR, 0.025 to 0.325 mA at 50 MHz, in 25 ps steps to 5 ns past
    the stop, then held."""
    return [(float(t), 0.175e-3 + 0.15e-3 * math.sin(2 * math.pi * TONE_HZ * t))
            for t in np.arange(0.0, stop + 5e-9, 25e-12)]


def record_sndr(values, hold_time):
    """SNDR of one record's 31 reads, oldest first, at their nominal instants."""
    if len(values) != CELLS - 1:
        raise bench.BenchError(f"{len(values)} reads in the record, not {CELLS - 1}")
    instants = [hold_time - (CELLS - 2 - slot) * 0.5e-9 for slot in range(CELLS - 1)]
    return bench.tone_sndr([(instants, values)], TONE_HZ)


def main():
    env = bench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], Path(env["SIGNOFF_NETLIST"])
    vdd = float(env["SIGNOFF_VDD"])
    started = time.time()
    params, params_path = bench.fit_model(env)

    # find the stop cell in the model, then read the record oldest first in both
    binary = bench.build_model(folder)
    points = tone_points(STOP)
    # threshold 50 mV above tia_out at full scale, so that the comparator never fires and vth
    # stays inside the supply
    vth = params["tia_rest_v"] + 0.05 + 0.35e-3 * (params["tia_rt_ohm"] + 0.35e-3 * (
        params["tia_k2_v_per_a2"] + 0.35e-3 * params["tia_k3_v_per_a3"]))
    if vth > vdd - 0.1:
        raise bench.BenchError(f"vth {vth:.3f} V lies within 0.1 V of the supply")
    full = bench.run_model(binary, folder, params_path, bench.record_stimulus(points, vth, STOP, [], READ_START, 60e-9),
                           "tone_stop", 1)
    newer = bench.stop_cell(full["stop"][-1][1])
    order = bench.record_order(newer)[:CELLS - 1]
    end = READ_START + (len(order) + 0.5) * bench.SLOT
    model = bench.run_model(binary, folder, params_path,
                            bench.record_stimulus(points, vth, STOP, order, READ_START, end), "tone_model", 1)
    if [cell for _, cell, _ in model["read"]] != order:
        raise bench.BenchError("the model did not read the record in the controller's order")

    slots = {f"rs{cell}": 1.0 for cell in range(CELLS)}
    for slot, cell in enumerate(order):
        slots[f"rs{cell}"] = f"{READ_START + slot * bench.SLOT:.6e}"
    # Every held node starts where the model starts its cells, at trk for the tone's first current.
    held_start = bench.static_trk(params, points[0][1])
    deck_params = {"t_stop": f"{STOP:.6e}", "t_end": f"{end:.6e}", "ncycles": int(STOP / 1e-9) + bench.CLOCK_AFTER_STOP,
                   "vth_level": f"{vth:.6f}", "held_start": f"{held_start:.6f}", **slots}
    (folder / "tone.inc").write_text(bench.sensor_source(points))
    bench.run_spice(folder, bench.write_deck(folder, "pulse", header, netlist, deck_params, channel=True, label="tone"),
                    minutes=60)
    transistor = bench.read_table(folder / "tone.txt")
    t = transistor[bench.table_keys(transistor)[0]]
    frozen = sum(int(transistor[f"v(q{cell})"][-1] > vdd / 2) << cell for cell in range(CELLS))
    if bench.stop_cell(frozen) != newer:
        raise bench.BenchError(f"the transistors stopped at cell {bench.stop_cell(frozen)}, the model at cell {newer}")
    if t[-1] < end - 1e-9:
        raise bench.BenchError(f"the transistor run ended at {t[-1] * 1e9:.1f} ns, before its last read")
    reads = [float(np.interp(READ_START + (slot + 1) * bench.SLOT - 5e-9, t, transistor["v(out)"]))
             for slot in range(len(order))]

    # each read, then the SNDR of the one record in each
    for (_, cell, value), reference in zip(model["read"], reads):
        print(f"read cell {cell}: model {value:.5f} V, transistors {reference:.5f} V")
    difference = np.array([value for _, _, value in model["read"]]) - np.array(reads)
    hold_time = model["stop"][-1][0]
    print(f"read_difference_rms_mv = {difference.std() * 1e3:.3f}")
    print(f"record_sndr_model_db = {record_sndr([value for _, _, value in model['read']], hold_time):.2f}")
    print(f"record_sndr_transistor_db = {record_sndr(reads, hold_time):.2f}")
    bench.log(f"done in {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except bench.BenchError as error:
        print(f"tone record: error: {error}", flush=True)
        sys.exit(1)
