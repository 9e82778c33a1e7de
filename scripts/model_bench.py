# hansamp model bench

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL_SOURCES = [ROOT / "model" / "hansamp_model.sv", ROOT / "model" / "hansamp_model_tb.sv"]
BOLTZMANN = 1.380649e-23
CELLS = 32
PULSE_AMPLITUDE = 0.3e-3
SLOT = 125e-9
CLOCK_FIRST_RISE = 0.52e-9
RUN_RISE = 1.1e-9
RESET_FALL = 0.85e-9
CLOCK_AFTER_STOP = 5


class BenchError(Exception):
    pass


LOG_PREFIX = "model bench"


def log(message):
    print(f"{LOG_PREFIX}: {message}", flush=True)


# ngspice runs

def write_deck(folder, name, header, netlist, params=None, channel=False, label=None):
    body = (DECKS / f"{name}.sp").read_text().split("\n")
    lines = [body[0], f".include {header}", f".include {netlist}"]
    if channel:
        lines.append(f".include {ROOT / 'circuits' / 'hansamp_channel.sp'}")
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value}")
    label = label or name
    text = "\n".join(lines + body[1:])
    if label != name:
        text = text.replace(f"{name}.txt", f"{label}.txt").replace(f"{name}.inc", f"{label}.inc")
    path = folder / f"{label}.sp"
    path.write_text(text)
    return path


SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                         r"no such command|Unable to open|^Undefined parameter", re.M)


def run_spice(folder, deck, minutes=30):
    start = time.time()
    log(f"ngspice {deck.name} in {folder}")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{deck.name} ran past {minutes} minutes") from error
    text = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(text)
    if result.returncode != 0 or SPICE_ERROR.search(text):
        found = SPICE_ERROR.search(text)
        raise BenchError(f"{deck.name} failed: {found.group(0) if found else 'exit ' + str(result.returncode)}")
    log(f"{deck.name} took {time.time() - start:.0f} s")
    return text


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path.name} is empty or ragged")
    data = np.array(rows, dtype=float)
    return {name: data[:, index] for index, name in enumerate(names)}


def printed(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise BenchError(f"no value of {name} in the log")
    return float(found[-1])


# static and small-signal fits

def fit_static(table):
    current = table[table_keys(table)[0]]
    tia = table["v(tia_out)"]
    trk = table["v(trk)"]
    inside = current <= 0.35e-3 + 1e-9
    coefficients = np.polyfit(current[inside], tia[inside], 3)
    k3, k2, rt, rest = coefficients
    swing = tia[inside] - rest
    follower = np.polyfit(swing, trk[inside], 2)
    fol_k2, fol_gain, trk_rest = follower

    # A sweep point off the smooth transfer is a simulation fault, not a nonlinearity.
    worst = max(np.max(np.abs(np.polyval(coefficients, current[inside]) - tia[inside])),
                np.max(np.abs(np.polyval(follower, swing) - trk[inside])))
    if worst > 1e-3:
        raise BenchError(f"the static transfer lies {worst * 1e3:.1f} mV off its fit")
    return {
        "tia_rest_v": rest, "tia_rt_ohm": rt, "tia_k2_v_per_a2": k2, "tia_k3_v_per_a3": k3,
        "fol_shift_v": rest - trk_rest, "fol_gain": fol_gain, "fol_k2_per_v": fol_k2,
    }


DC_POINT = re.compile(r"^dc_point (\S+?)u (\S+) (\S+)$", re.M)


def read_dc_points(text, count=17):
    """The static transfer printed one operating point a line, current in uA."""
    points = [(float(current) * 1e-6, float(tia), float(trk)) for current, tia, trk in DC_POINT.findall(text)]
    if len(points) != count:
        raise BenchError(f"{len(points)} operating points of the static transfer, not {count}")
    current, tia, trk = (np.array(column) for column in zip(*points))
    return {"current": current, "v(tia_out)": tia, "v(trk)": trk}


def table_keys(table):
    return list(table.keys())


def two_pole(frequency, f0, q):
    s = 1j * frequency / f0
    return 1.0 / (1.0 + s / q + s * s)


def front_end(frequency, zero, pole, f0, q, f3):
    """The model's linear front end: a low-frequency doublet, two complex poles and a real pole."""
    s = 1j * frequency
    return (1.0 + s / zero) / (1.0 + s / pole) * two_pole(frequency, f0, q) / (1.0 + s / f3)


def fit_front_end(frequency, responses):
    """Doublet, two-pole and third-pole frequencies of the one linear front end that best matches
    responses taken at several levels, each point weighted by its own magnitude so that the
    doublet's few percent count as much as the roll-off."""
    band = frequency <= 3e9
    normalised = [response / response[0].real for response in responses]
    weights = [np.maximum(np.abs(each[band]), 0.05) for each in normalised]

    def residual(params):
        errors = []
        for gain, each, weight in zip(params[5:], normalised, weights):
            error = (each[band] - gain * front_end(frequency[band], *params[:5])) / weight
            errors += [error.real, error.imag]
        return np.concatenate(errors)

    f_3db = frequency[np.argmin(np.abs(np.abs(normalised[0]) - 0.707))]
    start = [60e6, 55e6, f_3db, 0.8, 4 * f_3db] + [1.0] * len(responses)
    low = [1e6, 1e6, 1e7, 0.1, 1e8] + [0.5] * len(responses)
    high = [1e10, 1e10, 1e11, 5.0, 1e11] + [2.0] * len(responses)
    result = optimize.least_squares(residual, start, bounds=(low, high),
                                    x_scale=[1e7, 1e7, 1e8, 1.0, 1e9] + [1.0] * len(responses))
    if not result.success:
        raise BenchError("the front-end fit did not converge")
    return result.x[:5]


def static_trk(params, current):
    """trk for a steady sensor current, through the fitted TIA and follower transfers."""
    swing = current * (params["tia_rt_ohm"] + current * (params["tia_k2_v_per_a2"] + current * params["tia_k3_v_per_a3"]))
    return params["tia_rest_v"] - params["fol_shift_v"] + swing * (params["fol_gain"] + params["fol_k2_per_v"] * swing)


def fit_dynamics(tables):
    frequency = tables[0][table_keys(tables[0])[0]]
    if any(len(table[table_keys(table)[0]]) != len(frequency) for table in tables):
        raise BenchError("the AC runs of the front end have different frequencies")
    zero, pole, f0, q, f3 = fit_front_end(frequency, [table["trk_re"] + 1j * table["trk_im"] for table in tables])
    return {"tia_f0_hz": f0, "tia_q": q, "tia_zero_hz": zero, "tia_pole_hz": pole, "tia_f3_hz": f3}


CELL_POLE = re.compile(r"^cell_pole (\S+?)u (\S+)$", re.M)


def fit_cell_pole(text, static):
    """The tracking cell's time constant against the trk level: ln tau quadratic about mid-range."""
    poles = {round(float(current) * 1e-6, 9): float(tau) for current, tau in CELL_POLE.findall(text)}
    currents = [current for current in static["current"] if current <= 0.35e-3 + 1e-9]
    if any(round(current, 9) not in poles for current in currents):
        raise BenchError(f"cell poles at {len(poles)} currents, not at every point of the static transfer")
    level = np.array([np.interp(current, static["current"], static["v(trk)"]) for current in currents])
    tau = np.array([poles[round(current, 9)] for current in currents])
    if np.any(tau <= 0):
        raise BenchError("a cell pole is not positive")
    reference = float(np.interp(0.175e-3, static["current"], static["v(trk)"]))
    curve, slope, log_tau = np.polyfit(level - reference, np.log(tau), 2)
    fitted = np.exp(log_tau + slope * (level - reference) + curve * (level - reference) ** 2)
    worst = np.max(np.abs(fitted / tau - 1))
    if worst > 0.05:
        raise BenchError(f"the cell pole lies {100 * worst:.1f}% off its fit")
    return {"cell_tau_s": float(np.exp(log_tau)), "cell_tau_ref_v": reference,
            "cell_tau_slope_per_v": float(slope), "cell_tau_curve_per_v2": float(curve)}


# comparator

def crossings(t, v, level, rising):
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def fit_comparator(table, vdd):
    t = table[table_keys(table)[0]]
    tia = table["v(tia_out)"]
    vth = table["v(vth)"]
    trig = table["v(trig)"]
    rises = crossings(t, trig, vdd / 2, True)
    falls = crossings(t, trig, vdd / 2, False)
    slow_rise = rises[(rises > 10e-9) & (rises < 110e-9)]
    slow_fall = falls[(falls > 110e-9) & (falls < 210e-9)]
    step_rise = rises[(rises > 300e-9) & (rises < 330e-9)]
    if len(slow_rise) != 1 or len(slow_fall) != 1 or len(step_rise) != 1:
        raise BenchError(f"the comparator switched {len(rises)} times up and {len(falls)} times down, "
                         "not once in each part of its stimulus")
    level_up = np.interp(slow_rise[0], t, tia)
    level_down = np.interp(slow_fall[0], t, tia)
    threshold = vth[-1]
    window = (t > 300e-9) & (t < 330e-9)
    crossing = crossings(t[window], tia[window] - threshold, 0.0, True)
    if len(crossing) == 0:
        raise BenchError("tia_out never crossed the threshold in the step")
    return {"trig_delay_s": step_rise[0] - crossing[0], "trig_hyst_v": level_up - level_down}


# strobes

def fit_strobes(table, vdd, window=(4.3e-9, 20.3e-9)):
    t = table[table_keys(table)[0]]
    half = vdd / 2
    clock = {"ph1": crossings(t, table["v(ck_p)"], half, True),
             "ph2": crossings(t, table["v(ck_n)"], half, True)}
    phase = {name: crossings(t, table[f"v({name})"], half, True) for name in ("ph1", "ph2")}
    events = sorted([(time_, name) for name in phase for time_ in phase[name]])
    if not events:
        raise BenchError("no phase pulse in the strobes run")

    def clock_edge(event_time, name):
        before = clock[name][clock[name] < event_time]
        if len(before) == 0:
            raise BenchError(f"a {name} pulse has no clock edge before it")
        return before[-1]

    delays = []
    for cell in range(CELLS):
        falls = crossings(t, table[f"v(xa.x{cell}_track)"], half, False)
        falls = falls[(falls >= window[0]) & (falls < window[1])]
        if len(falls) != 1:
            raise BenchError(f"cell {cell} turned off {len(falls)} times in the running window")
        earlier = [event for event in events if event[0] < falls[0]]
        event_time, name = earlier[-1]
        delay = falls[0] - clock_edge(event_time, name)
        if not 0 < delay < 1e-9:
            raise BenchError(f"cell {cell} turned off {delay * 1e12:.0f} ps after its clock edge")
        delays.append(delay)
    delays = np.array(delays)

    # hold replaces the first clock edge after the last phase pulse
    hold = crossings(t, table["v(hold_b)"], half, False)
    hold = hold[hold > window[1]]
    if len(hold) == 0:
        raise BenchError("hold never rose in the strobes run")
    last_time, last_name = [event for event in events if event[0] < hold[0]][-1]
    last_edge = clock_edge(last_time, last_name)
    edges = np.sort(np.concatenate([clock["ph1"], clock["ph2"]]))
    replaced = edges[edges > last_edge + 100e-12][0]
    offs = []
    for cell in range(CELLS):
        falls = crossings(t, table[f"v(xa.x{cell}_track)"], half, False)
        offs += list(falls[(falls > hold[0] - 300e-12) & (falls < hold[0] + 500e-12)])
    if not offs:
        raise BenchError("no cell turned off at hold")
    params = {"strobe_delay_s": float(np.mean(delays)), "hold_delay_s": float(np.max(offs) - replaced)}
    for cell in range(CELLS):
        params[f"skew_s_{cell}"] = float(delays[cell] - np.mean(delays))
    return params


# readout and droop

READ_LINE = re.compile(r"^cell (\d+) trk_sampled (\S+) held_first (\S+) held_second (\S+) out_first (\S+) out_second (\S+)", re.M)
COUPLING = re.compile(r"^coupling (\S+) held (\S+) trk (\S+)$", re.M)


def fit_readout(text, interval=4.0e-6):
    rows = [tuple(float(value) for value in match) for match in READ_LINE.findall(text)]
    if len(rows) != 3 or any(value < 0 for row in rows for value in row[1:]):
        raise BenchError("the array run did not report three cells with every measure")
    held = np.array([row[2] for row in rows])
    later = np.array([row[3] for row in rows])
    out = np.array([row[4] for row in rows])
    out_later = np.array([row[5] for row in rows])

    # The line is fitted against the held node before its read, which carries the switch's
    # pedestal and trk's coupling as the model's cells do. Both reads of each cell enter.
    levels = np.concatenate([held, later])
    lines = np.concatenate([out, out_later])
    curve, gain, offset = np.polyfit(levels, lines, 2)
    worst = np.max(np.abs(np.polyval([curve, gain, offset], levels) - lines))
    if worst > 0.5e-3:
        raise BenchError(f"the line lies {worst * 1e3:.2f} mV off its fit against the held nodes")
    rate = (later - held) / interval
    droop_b, droop_a = np.polyfit(held, rate, 1)

    # trk's coupling into a held node: cell 0's held value against trk at four settled levels
    coupled = [(float(held_v), float(trk_v)) for _, held_v, trk_v in COUPLING.findall(text)]
    if len(coupled) != 4 or any(value < 0 for pair in coupled for value in pair):
        raise BenchError("the array run did not report cell 0 held at four trk levels")
    coupled_held, coupled_trk = (np.array(column) for column in zip(*coupled))
    if np.ptp(coupled_trk) < 0.1:
        raise BenchError(f"trk moved only {np.ptp(coupled_trk) * 1e3:.0f} mV while cell 0 held")
    coupling, coupled_offset = np.polyfit(coupled_trk, coupled_held, 1)
    worst = np.max(np.abs(coupling * coupled_trk + coupled_offset - coupled_held))
    if worst > 0.2e-3:
        raise BenchError(f"cell 0's held value lies {worst * 1e3:.2f} mV off a line in trk")
    return {"read_gain": gain, "read_offset_v": offset, "read_k2_per_v": curve,
            "line_idle_v": printed(text, "line_idle"), "droop_a_v_per_s": droop_a, "droop_b_per_s": droop_b,
            "hold_coupling": coupling}


# switch pedestal and sampling instant

def cell_tau(params, level):
    offset = level - params["cell_tau_ref_v"]
    return params["cell_tau_s"] * np.exp(offset * (params["cell_tau_slope_per_v"] + offset * params["cell_tau_curve_per_v2"]))


def track_as_model(t, trk, start_v, closed, opened, params, step=5e-12):
    """The model's tracking cell, from start_v at its switch's closing to its opening, on a given trk:
    one pole whose time constant is taken at trk at the start of each step, trk linear over the step."""
    instants = np.append(np.arange(closed, opened, step), opened)
    levels = np.interp(instants, t, trk)
    cap = start_v
    for length, before, after in zip(np.diff(instants), levels[:-1], levels[1:]):
        if length <= 0:
            continue
        tau = cell_tau(params, before)
        decay = math.exp(-length / tau)
        cap = after - (after - before) * tau * (1 - decay) / length + (cap - before) * decay
    return cap


# The sampling run holds the sensor current at its middle until the sine starts.
SINE_START = 8e-9


def kick_after(start, drive, tau, length, kick_tau):
    """trk's dip after one step, as the model takes it: the follower's pole driven by a current
    that starts at drive (in volts at trk) and decays with the cells' time constant tau."""
    decay = math.exp(-length / kick_tau)
    if abs(tau - kick_tau) < 1e-3 * kick_tau:
        return start * decay + drive * length / kick_tau * decay
    return start * decay + drive * tau / (tau - kick_tau) * (math.exp(-length / tau) - decay)


def kicked_trk(grid, level, switches, params, gain, kick_tau):
    """trk at the grid's instants for a front end standing at level, as the model draws it down when
    cells close onto it. switches are (instant, cell, closing, held value) in time order."""
    reference, trk, kick, log = level, level, 0.0, 0.0
    offsets = {}
    out = np.empty(grid.size)
    out[0] = trk
    pending = list(switches)
    for index in range(1, grid.size):
        while pending and pending[0][0] <= grid[index - 1]:
            _, cell, closing, held = pending.pop(0)
            if closing:
                offsets[cell] = (held - reference, log)
            else:
                offsets.pop(cell, None)
        length = grid[index] - grid[index - 1]
        tau = float(cell_tau(params, trk))
        drive = -gain * sum(offset * math.exp(start - log) for offset, start in offsets.values()) / tau
        kick = kick_after(kick, drive, tau, length, kick_tau)
        after = level - kick
        decay = math.exp(-length / tau)
        reference = after - (after - trk) * tau * (1 - decay) / length + (reference - trk) * decay
        log += length / tau
        trk = after
        out[index] = trk
    return out


def fit_kick(table, params, vdd, window):
    """The dip of trk as cells close onto it, from the part of the run where the front end stands
    still and every closing cell holds the rest level: the model's dip fitted to the transistors'
    trk, with the follower's gain for the cells' current and its time constant."""
    t = table[table_keys(table)[0]]
    trk = table["v(trk)"]
    switches = []
    for cell in range(CELLS):
        track = table[f"v(xa.x{cell}_track)"]
        held = table[f"v(xa.x{cell}_held)"]
        for instant in crossings(t, track, vdd / 2, True):
            if window[0] < instant < window[1]:
                switches.append((instant, cell, True, float(np.interp(instant, t, held))))
        for instant in crossings(t, track, vdd / 2, False):
            if window[0] < instant < window[1]:
                switches.append((instant, cell, False, 0.0))
    switches.sort()
    closings = [each for each in switches if each[2]]
    if len(closings) < 4:
        raise BenchError(f"{len(closings)} cells closed while trk stood still, too few for its dip")
    start = closings[0][0] - 0.1e-9
    grid = np.arange(start, window[1], 5e-12)
    measured = np.interp(grid, t, trk)
    level = float(np.interp(start, t, trk))
    if np.max(level - measured) < 1e-3:
        raise BenchError("trk did not dip as cells closed onto it")

    # The fit takes trk's level from just before the first closing, so trk must stand still there.
    before = np.interp(np.arange(start - 0.5e-9, start, 5e-12), t, trk)
    if np.ptp(before) > 1e-3:
        raise BenchError(f"trk moved {np.ptp(before) * 1e3:.2f} mV in the 0.5 ns before the first closing")

    # The level is trk's before the first closing, so that the dips alone are fitted: with the
    # level free, a long time constant fills the gaps between dips and lifts the level instead.
    def residual(values):
        gain, kick_tau = values
        return kicked_trk(grid, level, switches, params, gain, kick_tau) - measured

    # start from follower time constants a decade apart, and keep the closest fit
    results = [optimize.least_squares(residual, [5e-12, kick_tau], bounds=([0, 5e-12], [1e-10, 2e-9]),
                                      x_scale=[1e-12, 1e-11]) for kick_tau in (30e-12, 100e-12, 300e-12, 1e-9)]
    results = [each for each in results if each.success]
    if not results:
        raise BenchError("the fit of trk's dip did not converge")
    result = min(results, key=lambda each: each.cost)
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    depth = float(np.max(level - measured))
    if rms > 0.25 * depth:
        raise BenchError(f"trk's dip lies {rms * 1e3:.2f} mV rms off its fit, against a depth of {depth * 1e3:.2f} mV")
    log(f"trk's dip: {len(closings)} closings, {depth * 1e3:.2f} mV deep, fit {rms * 1e3:.2f} mV rms off")
    return {"kick_gain_s": float(result.x[0]), "kick_tau_s": float(result.x[1])}


def fit_sampling(table, params, vdd, window=(4.3e-9, 20.3e-9), settle=0.3e-9):
    """Pedestal and sampling advance of the switch, each linear in the trk level.

    For each cell that opens in the window, the model's pole tracks the transistors' trk from the
    held value at the switch's closing. What the held node keeps 0.3 ns after the opening, less
    trk's coupling since, is that tracked value less the pedestal and less the advance times the
    tracked value's rate of change, as the model takes its sample."""
    t = table[table_keys(table)[0]]
    trk = table["v(trk)"]
    reference = params["cell_tau_ref_v"]
    rows = []
    for cell in range(CELLS):
        track = table[f"v(xa.x{cell}_track)"]
        held = table[f"v(xa.x{cell}_held)"]
        falls = crossings(t, track, vdd / 2, False)
        falls = falls[(falls >= window[0]) & (falls < window[1])]
        if len(falls) != 1:
            raise BenchError(f"cell {cell} turned off {len(falls)} times in the sine's window")
        rises = crossings(t, track, vdd / 2, True)
        rises = rises[rises < falls[0]]
        if len(rises) == 0:
            raise BenchError(f"cell {cell} opened in the sine's window without having closed")
        opened = falls[0]
        tracked = track_as_model(t, trk, float(np.interp(rises[-1], t, held)), rises[-1], opened, params)
        level = float(np.interp(opened, t, trk))
        rate = (level - tracked) / float(cell_tau(params, level))
        kept = float(np.interp(opened + settle, t, held)) \
            - params["hold_coupling"] * (float(np.interp(opened + settle, t, trk)) - level)
        rows.append((level - reference, rate, tracked - kept))
    offset, rate, loss = (np.array(column) for column in zip(*rows))
    if np.ptp(offset) < 0.1 or rate.min() > -0.05e9 or rate.max() < 0.05e9:
        raise BenchError("the sine's samples do not span the range with both slopes")
    basis = np.column_stack([np.ones_like(offset), offset, rate, rate * offset])
    coefficients, *_ = np.linalg.lstsq(basis, loss, rcond=None)
    worst = np.max(np.abs(basis @ coefficients - loss))
    if worst > 1e-3:
        raise BenchError(f"a sample lies {worst * 1e3:.2f} mV off the pedestal and advance fit")
    ped, ped_slope, advance, advance_slope = (float(value) for value in coefficients)
    return {"sample_ref_v": reference, "sample_ped_v": ped, "sample_ped_slope": ped_slope,
            "sample_advance_s": advance, "sample_advance_slope_s_per_v": advance_slope}


# cell capacitance

def drawn_capacitor(netlist):
    text = netlist.read_text()
    body = re.search(r"^\.subckt hansamp_array .*?^\.ends", text, re.S | re.M)
    if not body:
        raise BenchError("no hansamp_array in the netlist")
    found = re.search(r"^\S+\s+\S+\s+x0_held\s+cap_cmim\s+(.*)$", body.group(0), re.M)
    if not found:
        raise BenchError("cell 0's capacitor is not in the array's netlist")
    sizes = dict(re.findall(r"(\w+)=(\S+)", found.group(1)))
    wiring = 0.0
    for line in body.group(0).split("\n"):
        words = line.split()
        if len(words) == 4 and words[0].upper().startswith("C") and "x0_held" in words[1:3]:
            wiring += float(words[3])
    return sizes["w"], sizes["l"], wiring


# the model in Icarus

def build_model(folder):
    binary = folder.resolve() / "hansamp_model.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"the model did not compile: {result.stderr.strip()}")
    return binary


def run_model(binary, folder, params_path, stimulus_lines, name, seed):
    stimulus = folder.resolve() / f"{name}.stim"
    record = folder.resolve() / f"{name}.rec"
    stimulus.write_text("\n".join(stimulus_lines) + "\n")
    command = ["vvp", "-n", str(binary), f"+model_params={Path(params_path).resolve()}", f"+model_seed={seed}",
               f"+stimulus={stimulus}", f"+record={record}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=1800)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"FATAL|ERROR|Error", result.stdout + result.stderr):
        raise BenchError(f"the model run {name} failed; see {name}.log")
    return read_record(record)


def read_record(path):
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    record = {"sample": [], "stop": [], "read": []}
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "sample" and len(words) == 4:
            record["sample"].append((float(words[1]), int(words[2]), float(words[3])))
        elif words[0] == "stop" and len(words) == 3:
            record["stop"].append((float(words[1]), int(words[2], 16)))
        elif words[0] == "read" and len(words) == 4:
            record["read"].append((float(words[1]), int(words[2]), float(words[3])))
        else:
            raise BenchError(f"unparsed line in {path.name}: {line}")
    return record


# stimuli

def pulse_points(start):
    shape = [(0, 0), (1e-9, 0.3e-3), (2e-9, 0.215e-3), (3e-9, 0.154e-3), (5e-9, 0.079e-3),
             (8e-9, 0.029e-3), (12e-9, 0.0077e-3), (20e-9, 0)]
    return [(0.0, 0.0)] + [(start + offset, current) for offset, current in shape]


def sensor_source(points):
    """The sensor current for the transistor decks, leaving in, as the model's stimulus gives it."""
    pairs = [f"{t:.9e} {current:.9e}" for t, current in points]
    lines = ["* sensor current, written by the model bench", "isensor in 0 pwl(" + " ".join(pairs[:6])]
    lines += ["+ " + " ".join(pairs[index:index + 6]) for index in range(6, len(pairs), 6)]
    lines[-1] += ")"
    return "\n".join(lines) + "\n"


def record_stimulus(points, vth, stop, read_order, read_start, end):
    # the bench's clock source: its last pulse falls half a period after its last rise
    last_fall = CLOCK_FIRST_RISE + (int(stop / 1e-9) + CLOCK_AFTER_STOP - 1) * 1e-9 + 0.5e-9
    lines = [f"clock {CLOCK_FIRST_RISE:.6e} 1e-9 {last_fall + 0.1e-9:.6e}",
             f"vth {vth:.6f}",
             "set 0 ring_reset 1", "set 0 run 0", "set 0 rsel -1",
             f"set {RESET_FALL:.6e} ring_reset 0",
             f"set {RUN_RISE:.6e} run 1",
             f"set {stop + 50e-12:.6e} run 0"]
    lines += [f"pwl {t:.6e} {i:.6e}" for t, i in points]
    for slot, cell in enumerate(read_order):
        lines.append(f"set {read_start + slot * SLOT:.6e} rsel {cell}")
    lines.append(f"set {read_start + len(read_order) * SLOT:.6e} rsel -1")
    lines.append(f"end {end:.6e}")
    return lines


def stop_cell(frozen):
    """The newer of the two adjacent high latches of a frozen ring."""
    high = [(frozen >> cell) & 1 for cell in range(CELLS)]
    pairs = [cell for cell in range(CELLS) if high[cell] and high[(cell - 1) % CELLS]]
    if len(pairs) != 1 or sum(high) != 2:
        raise BenchError(f"the frozen ring {frozen:08x} does not hold one adjacent pair")
    return pairs[0]


def recorded_peak(reads, baseline, cells):
    values = {cell: value for _, cell, value in reads}
    missing = [cell for cell in [baseline] + cells if cell not in values]
    if missing:
        raise BenchError(f"cells {missing} were not read")
    return max(values[cell] for cell in cells) - values[baseline]


# one pulse arrival, model against transistors

# The bench's own arrival and three more 125 ps apart, so that the samples fall on four phases
# of the 500 ps grid; the stop stays where it is.
ARRIVALS = tuple(9.3e-9 + step * 125e-12 for step in range(4))
STOP = 18.65e-9
READ_START = 40e-9


def worst_agreement(agreements):
    """The arrival whose recorded peak lies furthest from the transistors'."""
    if len(agreements) != len(ARRIVALS):
        raise BenchError(f"{len(agreements)} pulse arrivals compared, not {len(ARRIVALS)}")
    return max(agreements, key=lambda each: each["error_pct"])


def pulse_agreement(binary, folder, params_path, header, netlist, params, vdd, seed, arrival, vth):
    """Recorded peak of one 0.3 mA pulse over the oldest record cell, in the model and in the
    transistors, both reading the baseline and the three cells around the model's peak at 8 MHz."""
    label = f"{arrival * 1e12:.0f}ps"
    points = pulse_points(arrival)

    # Run for one ring turn and a little more, so that every cell has tracked, and place the pulse
    # mid-record; stop 150 ps after a ck_p edge, so that hold replaces a ph2 edge.
    full = run_model(binary, folder, params_path,
                     record_stimulus(points, vth, STOP, list(range(CELLS)), READ_START, READ_START + 33 * SLOT),
                     f"model_full_{label}", seed)
    newer, baseline, around = choose_reads(full)
    log(f"pulse at {arrival * 1e9:.3f} ns: model stop cell {newer}, baseline cell {baseline}, "
        f"cells around the peak {around}")

    reads = [baseline] + around
    end = READ_START + (len(reads) + 0.5) * SLOT
    model = run_model(binary, folder, params_path, record_stimulus(points, vth, STOP, reads, READ_START, end),
                      f"model_pulse_{label}", seed)
    slots = {f"rs{cell}": 1.0 for cell in range(CELLS)}
    for slot, cell in enumerate(reads):
        slots[f"rs{cell}"] = f"{READ_START + slot * SLOT:.6e}"
    deck_params = {"t_stop": f"{STOP:.6e}", "t_end": f"{end:.6e}",
                   "ncycles": int(STOP / 1e-9) + CLOCK_AFTER_STOP, "vth_level": f"{vth:.6f}",
                   "held_start": f"{static_trk(params, 0.0):.6f}", **slots}
    (folder / f"pulse_{label}.inc").write_text(sensor_source(points))
    run_spice(folder, write_deck(folder, "pulse", header, netlist, deck_params, channel=True,
                                 label=f"pulse_{label}"))
    transistor = read_table(folder / f"pulse_{label}.txt")
    t = transistor[table_keys(transistor)[0]]
    frozen = sum(int(transistor[f"v(q{cell})"][-1] > vdd / 2) << cell for cell in range(CELLS))
    if stop_cell(frozen) != newer:
        raise BenchError(f"the transistors stopped at cell {stop_cell(frozen)}, the model at cell {newer}")
    if t[-1] < end - 1e-9:
        raise BenchError(f"the transistor run ended at {t[-1] * 1e9:.1f} ns, before its last read")
    transistor_reads = [(READ_START + (slot + 1) * SLOT - 5e-9, cell,
                         float(np.interp(READ_START + (slot + 1) * SLOT - 5e-9, t, transistor["v(out)"])))
                        for slot, cell in enumerate(reads)]
    if [cell for _, cell, _ in model["read"]] != reads:
        raise BenchError(f"the model read cells {[cell for _, cell, _ in model['read']]}, not {reads}")

    # each read cell's sample in both, the transistors' held node 0.3 ns after the model's instant
    model_sampled = {cell: (instant, value) for instant, cell, value in model["sample"]}
    print(f"pulse at {arrival * 1e9:.3f} ns")
    for (_, cell, value), (_, _, reference) in zip(model["read"], transistor_reads):
        instant, sampled = model_sampled[cell]
        held = float(np.interp(instant + 0.3e-9, t, transistor[f"v(xch.xa.x{cell}_held)"]))
        print(f"read cell {cell}: model {value:.5f} V, transistors {reference:.5f} V; "
              f"sampled at {instant * 1e9:.3f} ns, model {sampled:.5f} V, transistors {held:.5f} V")
    peak_model = recorded_peak(model["read"], baseline, around)
    peak_transistor = recorded_peak(transistor_reads, baseline, around)
    error = 100 * abs(peak_model - peak_transistor) / peak_transistor
    print(f"recorded peak: model {peak_model * 1e3:.3f} mV, transistors {peak_transistor * 1e3:.3f} mV, "
          f"error {error:.3f}%")
    return {"arrival": arrival, "model_mv": peak_model * 1e3, "transistor_mv": peak_transistor * 1e3,
            "error_pct": error}


# SNDR of a tone over many records

def tone_sndr(reads_by_record, frequency):
    """SNDR of a sine of known frequency fitted to every record's samples at their nominal instants."""
    times, values, offsets = [], [], []
    for index, (instants, samples) in enumerate(reads_by_record):
        times += list(instants)
        values += list(samples)
        offsets += [index] * len(samples)
    times = np.array(times)
    values = np.array(values)
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.sin(omega * times), np.cos(omega * times), np.ones_like(times)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    signal_power = (coefficients[0] ** 2 + coefficients[1] ** 2) / 2
    noise_power = np.mean(residual ** 2)
    if noise_power <= 0:
        raise BenchError("the tone fit left no residual, which no real record gives")
    return 10 * math.log10(signal_power / noise_power)


# parameters

def write_params(path, params, corner):
    lines = [f"# hansamp model parameters, fitted by scripts/model_bench.py at corner {corner}"]
    lines += [f"{name} {value:.9e}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run under signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def choose_reads(record):
    """The oldest record cell as baseline, and the cells either side of the recorded peak."""
    frozen = record["stop"][-1][1]
    newer = stop_cell(frozen)
    order = [(newer + 1 + slot) % CELLS for slot in range(CELLS - 1)]
    values = {cell: value for _, cell, value in record["read"]}
    peak = max(order, key=lambda cell: values[cell])
    position = order.index(peak)
    around = order[max(position - 1, 1):position + 2]
    if order[0] in around or len(around) < 3:
        raise BenchError(f"the peak lies at the edge of the record (position {position})")
    return newer, order[0], around


def fit_model(env):
    """Every parameter of the model at the run's corner, from block runs, written to model.params."""
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], Path(env["SIGNOFF_NETLIST"])
    vdd = float(env["SIGNOFF_VDD"])
    temp_k = float(env["SIGNOFF_TEMP"]) + 273.15

    # cell capacitance from the extracted array
    width, length, wiring = drawn_capacitor(netlist)
    text = run_spice(folder, write_deck(folder, "cap", header, netlist, {"cap_w": width, "cap_l": length}))
    params = {"cell_cap_f": printed(text, "cap_f") + wiring, "temp_k": temp_k}
    log(f"cell capacitor {width} by {length}: {printed(text, 'cap_f') * 1e15:.1f} fF, wiring {wiring * 1e15:.1f} fF")

    # TIA and follower, static and small-signal, and the comparator
    text = run_spice(folder, write_deck(folder, "tia", header, netlist))
    static = read_dc_points(text)
    params.update(fit_static(static))
    params.update(fit_cell_pole(text, static))
    params.update(fit_dynamics([read_table(folder / f"tia_ac{index}.txt") for index in range(3)]))
    transient = read_table(folder / "tia_tran.txt")
    params.update(fit_comparator(transient, vdd))

    # held cells, read twice
    text = run_spice(folder, write_deck(folder, "array", header, netlist))
    params.update(fit_readout(text))

    # strobe instants and hold, then the switch's pedestal and instant on a sine through the front end
    run_spice(folder, write_deck(folder, "strobes", header, netlist))
    params.update(fit_strobes(read_table(folder / "strobes.txt"), vdd))
    run_spice(folder, write_deck(folder, "sampling", header, netlist,
                                 {"i_mid": "175u", "i_amp": "175u", "sine_start": f"{SINE_START:.6e}",
                                  "held_start": f"{static_trk(params, 0.0):.6f}"}))
    sampling = read_table(folder / "sampling.txt")
    params.update(fit_kick(sampling, params, vdd, (1e-9, SINE_START)))
    params.update(fit_sampling(sampling, params, vdd, (SINE_START + 1.3e-9, SINE_START + 17.3e-9)))

    params_path = folder / "model.params"
    write_params(params_path, params, env["SIGNOFF_CORNER"])
    for name, value in params.items():
        print(f"parameter {name} {value:.6g}")
    return params, params_path


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], Path(env["SIGNOFF_NETLIST"])
    vdd = float(env["SIGNOFF_VDD"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    started = time.time()
    params, params_path = fit_model(env)
    rest = params["tia_rest_v"]

    # the same pulse at four arrivals against the sampling grid, in the model and the transistors
    binary = build_model(folder)
    vth = rest + 0.03
    agreements = []
    for arrival in ARRIVALS:
        agreements.append(pulse_agreement(binary, folder, params_path, header, netlist, params, vdd,
                                          seed, arrival, vth))
    worst = worst_agreement(agreements)
    print(f"worst_arrival_ns = {worst['arrival'] * 1e9:.3f}")
    print(f"peak_model_mv = {worst['model_mv']:.3f}")
    print(f"peak_transistor_mv = {worst['transistor_mv']:.3f}")
    print(f"peak_error_pct = {worst['error_pct']:.3f}")

    # SNDR of a 50 MHz tone over records that stop at every cell and phase
    print(f"sndr_db = {sndr_run(binary, folder, params_path, vth, seed):.2f}")
    log(f"done in {time.time() - started:.0f} s")


TONE_HZ = 50e6
TONE_RECORDS = 40


def tone_stimulus(vth, read_orders):
    """Records of a 0.025 to 0.325 mA sine at 50 MHz, each stopped 0.5 ns later than the one
    before and read in the given order of cells, then returned to reset."""
    stimulus = [f"clock {CLOCK_FIRST_RISE:.6e} 1e-9 1", f"vth {vth + 1.0:.6f}",
                "set 0 ring_reset 1", "set 0 run 0", "set 0 rsel -1"]
    period = 4.5e-6
    step = 0.5e-9 / 4
    last_current = None
    for index, order in enumerate(read_orders):
        begin = index * period
        # Each record stops one phase edge later, 150 ps after it, so that 40 records take every
        # cell as stop cell and spread the stop over a whole period of the tone.
        stop = begin + 20.15e-9 + index * 0.5e-9

        # Give the tone in full only from 40 ns before run rises to 5 ns past the stop, beyond hold.
        # Between records the current holds, then steps in 1 ns, so the model's input needs no
        # steps there, and the front end has settled again before the oldest sample.
        first = begin - 40e-9 if index else 0.0
        if last_current is not None:
            stimulus.append(f"pwl {first - 1e-9:.6e} {last_current:.6e}")
        for time_ in np.arange(first, stop + 5e-9, step):
            last_current = 0.175e-3 + 0.15e-3 * math.sin(2 * math.pi * TONE_HZ * time_)
            stimulus.append(f"pwl {time_:.6e} {last_current:.6e}")
        stimulus += [f"set {begin + RESET_FALL:.6e} ring_reset 0", f"set {begin + RUN_RISE:.6e} run 1",
                     f"set {stop:.6e} run 0"]
        read_start = stop + 40e-9
        for slot, cell in enumerate(order):
            stimulus.append(f"set {read_start + slot * SLOT:.6e} rsel {cell}")
        stimulus += [f"set {read_start + len(order) * SLOT:.6e} rsel -1",
                     f"set {read_start + CELLS * SLOT + 100e-9:.6e} ring_reset 1"]
    stimulus.append(f"end {len(read_orders) * period:.6e}")
    return stimulus


def record_order(newer):
    """The controller's read order: oldest record cell first, then the newer stop cell."""
    return [(newer + 1 + slot) % CELLS for slot in range(CELLS)]


def sndr_run(binary, folder, params_path, vth, seed):
    """SNDR of the tone's records, read out oldest first as the controller reads them, so that
    each sample droops for as long as in use."""

    # find each record's stop cell, then read every record in the controller's order
    first = run_model(binary, folder, params_path, tone_stimulus(vth, [[]] * TONE_RECORDS),
                      "model_tone_stops", seed)
    if len(first["stop"]) != TONE_RECORDS:
        raise BenchError(f"the tone run stopped {len(first['stop'])} times, not {TONE_RECORDS}")
    newer = [stop_cell(frozen) for _, frozen in first["stop"]]
    record = run_model(binary, folder, params_path, tone_stimulus(vth, [record_order(cell) for cell in newer]),
                       "model_tone", seed)
    if [stop_cell(frozen) for _, frozen in record["stop"]] != newer:
        raise BenchError("the tone run's stop cells changed with the read order")

    records = []
    for (hold_time, _), cell in zip(record["stop"], newer):
        order = record_order(cell)[:CELLS - 1]
        values = {read_cell: value for read_time, read_cell, value in record["read"]
                  if hold_time < read_time < hold_time + 4.3e-6}
        missing = [each for each in order if each not in values]
        if missing:
            raise BenchError(f"cells {missing} of the record stopped at {hold_time * 1e9:.1f} ns were not read")
        # nominal instants: the older stop cell at hold, each earlier cell 500 ps before
        instants = [hold_time - (CELLS - 2 - slot) * 0.5e-9 for slot in range(CELLS - 1)]
        records.append((instants, [values[each] for each in order]))
    return tone_sndr(records, TONE_HZ)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench: error: {error}", flush=True)
        sys.exit(1)
