import math
import os
import shutil
import subprocess

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SOURCES = [os.path.join(ROOT, "model", "hansamp_model.sv"), os.path.join(ROOT, "model", "hansamp_model_tb.sv")]
PARAMS = os.path.join(ROOT, "tests", "cases", "model_tt.params")
STIMULUS = os.path.join(ROOT, "tests", "cases", "model_pulse.stim")
CELLS = 32
BOLTZMANN = 1.380649e-23
PULSE_PEAK_A = 0.3e-3


def read_params(path):
    params = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split("#")[0].split()
            if fields:
                name, value = fields
                params[name] = float(value)
    return params


def read_stimulus(path):
    stimulus = {"pwl": [], "set": []}
    with open(path) as handle:
        for line in handle:
            fields = line.split("#")[0].split()
            if not fields:
                continue
            if fields[0] == "clock":
                stimulus["clock"] = tuple(float(field) for field in fields[1:4])
            elif fields[0] == "pwl":
                stimulus["pwl"].append((float(fields[1]), float(fields[2])))
            elif fields[0] == "set":
                stimulus["set"].append((float(fields[1]), fields[2], int(fields[3])))
            elif fields[0] in ("vth", "end"):
                stimulus[fields[0]] = float(fields[1])
            else:
                raise ValueError(f"unknown stimulus line: {line}")
    return stimulus


def read_record(path):
    record = {"sample": [], "stop": [], "read": []}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields[0] == "sample":
                record["sample"].append((float(fields[1]), int(fields[2]), float(fields[3])))
            elif fields[0] == "read":
                record["read"].append((float(fields[1]), int(fields[2]), float(fields[3])))
            elif fields[0] == "stop":
                record["stop"].append((float(fields[1]), int(fields[2], 16)))
            else:
                raise ValueError(f"unparsed record line: {line}")
    return record


def signal_at(stimulus, signal, time_s):
    value = 0
    for set_time, name, set_value in stimulus["set"]:
        if name == signal and set_time <= time_s:
            value = set_value
    return value


def ring_rule(stimulus, params):
    """Stop time and frozen ring from the clock generator's and the ring's rules.

    A phase edge is live when run was high at the same phase's edge one period before;
    the token starts in flip-flop 0 (latches 0 and 1) and each live edge moves it one latch;
    the first gated edge after the ring ran sets hold, and every switch opens hold_delay_s later.
    """
    first_rise, period, stop = stimulus["clock"]
    edges = []
    for number in range(int((stop - first_rise) / period * 2) + 1):
        edge = first_rise + number * period / 2
        if edge <= stop:
            edges.append((edge, number % 2))
    newest = 1
    moved = False
    for edge, phase in edges:
        earlier = edge - period
        if signal_at(stimulus, "ring_reset", edge):
            newest, moved = 1, False
        elif earlier >= first_rise + phase * period / 2 and signal_at(stimulus, "run", earlier):
            newest += 1
            moved = True
        elif moved:
            frozen = (1 << (newest % CELLS)) | (1 << ((newest - 1) % CELLS))
            return edge + params["hold_delay_s"], newest % CELLS, frozen
    raise AssertionError("the stimulus never stops the ring")


def pwl_current(stimulus, time_s):
    times, currents = zip(*stimulus["pwl"])
    return np.interp(time_s, times, currents)


def reference_capacitor(params, stimulus, start_s, end_s, step_s=1e-12, with_trk=False):
    """Continuous tracking-cell voltage from RK4 on the doublet, two-pole filter, third pole, TIA, follower and switch."""
    w0 = 2 * math.pi * params["tia_f0_hz"]
    q = params["tia_q"]
    wp = 2 * math.pi * params["tia_pole_hz"]
    ratio = params["tia_pole_hz"] / params["tia_zero_hz"]
    w3 = 2 * math.pi * params["tia_f3_hz"]
    rest = params["tia_rest_v"]

    def trk(filtered):
        tia = rest + params["tia_rt_ohm"] * filtered + params["tia_k2_v_per_a2"] * filtered ** 2 \
            + params["tia_k3_v_per_a3"] * filtered ** 3
        swing = tia - rest
        return rest - params["fol_shift_v"] + params["fol_gain"] * swing + params["fol_k2_per_v"] * swing ** 2

    def cell_tau(level):
        offset = level - params["cell_tau_ref_v"]
        return params["cell_tau_s"] * math.exp(offset * (params["cell_tau_slope_per_v"]
                                                         + offset * params["cell_tau_curve_per_v2"]))

    def slope(state, current):
        doublet, filtered, rate, pole3, cap = state
        into_two_pole = ratio * current + (1 - ratio) * doublet
        return np.array([wp * (current - doublet), rate, w0 * w0 * (into_two_pole - filtered) - w0 / q * rate,
                         w3 * (filtered - pole3), (trk(pole3) - cap) / cell_tau(trk(pole3))])

    times = np.arange(start_s, end_s, step_s)
    currents = pwl_current(stimulus, times)
    middles = pwl_current(stimulus, times + step_s / 2)
    state = np.array([currents[0], currents[0], 0.0, currents[0], trk(currents[0])])
    caps = np.empty(times.size)
    trks = np.empty(times.size)
    for index in range(times.size):
        caps[index] = state[4]
        trks[index] = trk(state[3])
        end_current = currents[index + 1] if index + 1 < times.size else currents[index]
        k1 = slope(state, currents[index])
        k2 = slope(state + step_s / 2 * k1, middles[index])
        k3 = slope(state + step_s / 2 * k2, middles[index])
        k4 = slope(state + step_s * k3, end_current)
        state = state + step_s / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    if with_trk:
        return times, caps, trks
    return times, caps


def run_model(vvp, workdir, record_name, params=PARAMS, seed="1", stimulus=STIMULUS):
    record = os.path.join(workdir, record_name)
    command = ["vvp", "-n", vvp, f"+stimulus={stimulus}", f"+record={record}"]
    if params is not None:
        command.append(f"+model_params={params}")
    if seed is not None:
        command.append(f"+model_seed={seed}")
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    print(f"vvp {record_name}: exit {result.returncode}")
    print(result.stdout + result.stderr)
    return result, record


@pytest.fixture(scope="session")
def vvp(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    target = str(tmp_path_factory.mktemp("model") / "hansamp_model_tb.vvp")
    print("compiling the model and its record testbench")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", target, "-s", "hansamp_model_tb"] + SOURCES, check=True)
    return target


@pytest.fixture(scope="session")
def pulse(vvp, tmp_path_factory):
    workdir = str(tmp_path_factory.mktemp("pulse"))
    result, record = run_model(vvp, workdir, "seed1.txt")
    assert result.returncode == 0
    return workdir, read_record(record)


@pytest.fixture(scope="session")
def reference():
    params = read_params(PARAMS)
    stimulus = read_stimulus(STIMULUS)
    print("integrating the reference front end")
    times, caps = reference_capacitor(params, stimulus, 20e-9, 50e-9)
    return params, stimulus, times, caps


def record_cells(record, stop_time):
    """Each cell's last sample up to the stop, oldest first."""
    last = {}
    for time_s, cell, value in record["sample"]:
        if time_s <= stop_time + 1e-15:
            last[cell] = (time_s, value)
    return sorted(last.items(), key=lambda item: item[1][0])


def test_stop_follows_ring_rule(pulse, reference):
    _, record = pulse
    params, stimulus, _, _ = reference
    stop_time, newest, frozen = ring_rule(stimulus, params)
    print(f"expected stop at {stop_time * 1e9:.3f} ns, ring {frozen:08x}, newest latch {newest}")
    assert len(record["stop"]) == 1
    assert record["stop"][0][0] == pytest.approx(stop_time, abs=1e-15)
    assert record["stop"][0][1] == frozen

    # both latches left high sample at hold
    at_hold = sorted(cell for time_s, cell, _ in record["sample"] if abs(time_s - stop_time) < 1e-15)
    assert at_hold == sorted([newest, (newest - 1) % CELLS])

    # the stimulus reads the 31 record cells oldest first, then the newest latch
    order = [cell for _, cell, _ in record["read"]]
    assert order == [(newest + 1 + slot) % CELLS for slot in range(CELLS)]
    sampled = [cell for cell, _ in record_cells(record, stop_time)]
    assert sampled[:-2] == order[:-2]


def test_samples_spaced_500ps(pulse, reference):
    _, record = pulse
    params, stimulus, _, _ = reference
    stop_time, _, _ = ring_rule(stimulus, params)
    running = [(time_s, cell) for time_s, cell, _ in record["sample"] if time_s < stop_time - 1e-15]
    spacing = np.diff([time_s for time_s, _ in running])
    skew_change = np.array([params[f"skew_s_{cell}"] - params[f"skew_s_{previous}"]
                            for (_, previous), (_, cell) in zip(running, running[1:])])
    print(f"{len(running)} running samples, spacing {spacing.min() * 1e12:.2f} to {spacing.max() * 1e12:.2f} ps")
    assert len(running) >= 60
    assert all((cell - previous) % CELLS == 1 for (_, previous), (_, cell) in zip(running, running[1:]))
    assert np.all(np.abs(spacing - 500e-12) < 10e-12)
    assert np.allclose(spacing, 500e-12 + skew_change, rtol=0, atol=2e-15)

    # the first switch opens at a ph1 edge plus the strobe delay and its own skew
    first_time, first_cell = running[0]
    edge = first_time - params["strobe_delay_s"] - params[f"skew_s_{first_cell}"]
    phase_edges = stimulus["clock"][0] + np.arange(200) * stimulus["clock"][1] / 2
    assert np.min(np.abs(phase_edges - edge)) < 2e-15


def test_record_peak(pulse, reference):
    _, record = pulse
    params, stimulus, times, caps = reference
    stop_time, newest, _ = ring_rule(stimulus, params)
    pulse_start = stimulus["pwl"][1][0]
    cells = [(cell, time_s) for cell, (time_s, _) in record_cells(record, stop_time) if cell != newest]
    reads = {cell: value for _, cell, value in record["read"]}
    assert len(cells) == CELLS - 1

    # peak over the baseline cells, read out and from the reference front end
    baseline = [cell for cell, time_s in cells if time_s < pulse_start]
    assert len(baseline) >= 3
    peak_read = max(reads[cell] for cell, _ in cells) - np.mean([reads[cell] for cell in baseline])
    reference_caps = {cell: np.interp(time_s, times, caps) for cell, time_s in cells}
    peak_reference = params["read_gain"] * (max(reference_caps.values())
                                            - np.mean([reference_caps[cell] for cell in baseline]))
    unfiltered = params["tia_rt_ohm"] * PULSE_PEAK_A * params["fol_gain"] * params["read_gain"]
    print(f"record peak {peak_read * 1e3:.2f} mV, reference {peak_reference * 1e3:.2f} mV, "
          f"rt * 0.3 mA * fol_gain * read_gain {unfiltered * 1e3:.2f} mV "
          f"(the front end's filters keep {peak_reference / unfiltered:.3f} of the 1 ns rise)")
    assert peak_read == pytest.approx(peak_reference, rel=0.03)
    assert peak_read == pytest.approx(unfiltered, rel=0.25)


def test_samples_match_reference_without_noise(vvp, reference, tmp_path):
    params, _, times, caps = reference
    quiet = write_params(tmp_path / "quiet.params", drop="temp_k", extra="temp_k 0")
    result, path = run_model(vvp, str(tmp_path), "quiet.txt", params=quiet)
    assert result.returncode == 0
    tracked = [(time_s, value) for time_s, _, value in read_record(path)["sample"]
               if times[0] + 2e-9 < time_s < times[-1]]
    residual = np.array([value - np.interp(time_s, times, caps) for time_s, value in tracked])
    print(f"{residual.size} samples, largest difference from the reference {np.abs(residual).max() * 1e6:.2f} uV")
    assert residual.size >= 40
    # The model holds the doublet's output over each step, about 20 uV off the continuous reference.
    assert np.abs(residual).max() < 50e-6


def test_level_dependent_switch_pole(vvp, tmp_path):
    """A switch pole that grows tenfold over the range, as at ss_cold, against the reference."""
    slow = write_params(tmp_path / "slow.params", drop=["temp_k", "cell_tau_slope_per_v", "cell_tau_curve_per_v2"],
                        extra="temp_k 0\ncell_tau_slope_per_v 8\ncell_tau_curve_per_v2 4")
    params = read_params(slow)
    stimulus = read_stimulus(STIMULUS)
    times, caps = reference_capacitor(params, stimulus, 20e-9, 50e-9)
    flat_times, flat_caps = reference_capacitor(read_params(PARAMS), stimulus, 20e-9, 50e-9)
    result, path = run_model(vvp, str(tmp_path), "slow.txt", params=slow)
    assert result.returncode == 0
    tracked = [(time_s, value) for time_s, _, value in read_record(path)["sample"]
               if times[0] + 2e-9 < time_s < times[-1]]
    residual = np.array([value - np.interp(time_s, times, caps) for time_s, value in tracked])
    lag = np.array([np.interp(time_s, flat_times, flat_caps) - np.interp(time_s, times, caps) for time_s, _ in tracked])
    print(f"{residual.size} samples: largest difference {np.abs(residual).max() * 1e6:.1f} uV, "
          f"against {np.abs(lag).max() * 1e3:.2f} mV between the two poles")
    assert np.abs(lag).max() > 1e-3
    assert np.abs(residual).max() < 0.05 * np.abs(lag).max()


def test_reads_follow_samples(pulse, reference):
    _, record = pulse
    params, stimulus, _, _ = reference
    stop_time, _, _ = ring_rule(stimulus, params)
    samples = dict(record_cells(record, stop_time))
    for time_s, cell, value in record["read"]:
        sample_time, sample_v = samples[cell]
        held = sample_v + params["droop_a_v_per_s"] * (time_s - sample_time)
        assert value == pytest.approx(params["read_offset_v"] + params["read_gain"] * held, abs=3e-7)


def quiet_samples(vvp, tmp_path, name, extra, drop):
    params = write_params(tmp_path / f"{name}.params", drop=["temp_k"] + drop, extra="temp_k 0\n" + extra)
    result, path = run_model(vvp, str(tmp_path), f"{name}.txt", params=params)
    assert result.returncode == 0
    return read_params(params), read_record(path)


def test_pedestal_and_advance_against_the_reference(vvp, tmp_path):
    """Each sample is the tracked value taken back by the advance along its slope, less the pedestal."""
    params, record = quiet_samples(vvp, tmp_path, "switch",
                                   "sample_ped_v 6e-3\nsample_ped_slope -20e-3\nsample_advance_s 25e-12\n"
                                   "sample_advance_slope_s_per_v 40e-12",
                                   ["sample_ped_v", "sample_ped_slope", "sample_advance_s", "sample_advance_slope_s_per_v"])
    stimulus = read_stimulus(STIMULUS)
    times, caps, trks = reference_capacitor(params, stimulus, 20e-9, 50e-9, with_trk=True)
    slope = np.gradient(caps, times)
    expected, got = [], []
    for time_s, _, value in record["sample"]:
        if not times[0] + 2e-9 < time_s < times[-1]:
            continue
        level = np.interp(time_s, times, trks)
        offset = level - params["sample_ref_v"]
        advance = params["sample_advance_s"] + params["sample_advance_slope_s_per_v"] * offset
        pedestal = params["sample_ped_v"] + params["sample_ped_slope"] * offset
        expected.append(np.interp(time_s, times, caps) - advance * np.interp(time_s, times, slope) - pedestal)
        got.append(value)
    residual = np.array(got) - np.array(expected)
    moved = np.array(expected) - np.array([np.interp(time_s, times, caps) for time_s, _, _ in record["sample"]
                                          if times[0] + 2e-9 < time_s < times[-1]])
    print(f"{residual.size} samples: largest difference {np.abs(residual).max() * 1e6:.1f} uV, "
          f"pedestal and advance move them by {np.abs(moved).min() * 1e3:.2f} to {np.abs(moved).max() * 1e3:.2f} mV")
    assert residual.size >= 40
    assert np.abs(moved).max() > 5e-3
    assert np.abs(residual).max() < 50e-6


def test_held_values_follow_trk_by_the_coupling(vvp, tmp_path):
    """Reads after the pulse see each held value moved by the coupling times trk's change since it was taken."""
    quiet, plain = quiet_samples(vvp, tmp_path, "plain", "hold_coupling 0", ["hold_coupling"])
    _, coupled = quiet_samples(vvp, tmp_path, "coupled", "hold_coupling 0.05", ["hold_coupling"])
    stimulus = read_stimulus(STIMULUS)
    times, _, trks = reference_capacitor(quiet, stimulus, 20e-9, 50e-9, with_trk=True)
    stop_time, _, _ = ring_rule(stimulus, quiet)
    samples = dict(record_cells(plain, stop_time))
    rest = quiet["tia_rest_v"] - quiet["fol_shift_v"]
    checked = 0
    for (time_s, cell, value), (_, _, reference) in zip(coupled["read"], plain["read"]):
        sample_time, _ = samples[cell]
        if not times[0] + 2e-9 < sample_time < times[-1]:
            continue
        shift = quiet["read_gain"] * 0.05 * (rest - np.interp(sample_time, times, trks))
        assert value - reference == pytest.approx(shift, abs=2e-6)
        checked += 1
    print(f"{checked} reads moved by the coupling as expected")
    assert checked >= 10


def test_closing_cells_draw_trk_down(vvp, tmp_path):
    """Cells that close holding the baseline draw trk down while the pulse is high, and none moves at rest."""
    _, plain = quiet_samples(vvp, tmp_path, "unkicked", "kick_gain_s 0", ["kick_gain_s"])
    _, kicked = quiet_samples(vvp, tmp_path, "kicked", "kick_gain_s 20e-12\nkick_tau_s 250e-12",
                              ["kick_gain_s", "kick_tau_s"])
    stimulus = read_stimulus(STIMULUS)
    pulse_start = stimulus["pwl"][1][0]
    before = [b[2] - a[2] for a, b in zip(plain["sample"], kicked["sample"]) if a[0] < pulse_start]
    during = [b[2] - a[2] for a, b in zip(plain["sample"], kicked["sample"]) if pulse_start + 1e-9 < a[0] < pulse_start + 4e-9]
    print(f"sample shifts before the pulse up to {max(map(abs, before)) * 1e6:.2f} uV, "
          f"on the pulse {min(during) * 1e3:.2f} to {max(during) * 1e3:.2f} mV")
    assert max(map(abs, before)) < 1e-6
    assert len(during) >= 5
    assert max(during) < 0 and min(during) < -1e-3


def test_read_curve(vvp, tmp_path):
    params, record = quiet_samples(vvp, tmp_path, "curve", "read_k2_per_v 0.3", ["read_k2_per_v"])
    stop_time, _, _ = ring_rule(read_stimulus(STIMULUS), params)
    samples = dict(record_cells(record, stop_time))
    for time_s, cell, value in record["read"]:
        sample_time, sample_v = samples[cell]
        held = sample_v + params["droop_a_v_per_s"] * (time_s - sample_time)
        assert value == pytest.approx(params["read_offset_v"] + params["read_gain"] * held + 0.3 * held ** 2, abs=3e-7)


def test_ktc_noise_and_seeds(vvp, pulse, reference):
    workdir, record = pulse
    params, _, times, caps = reference
    sigma = math.sqrt(BOLTZMANN * params["temp_k"] / params["cell_cap_f"])
    tracked = [(time_s, value) for time_s, _, value in record["sample"] if times[0] + 2e-9 < time_s < times[-1]]
    residual = np.array([value - np.interp(time_s, times, caps) for time_s, value in tracked])
    print(f"{residual.size} samples against the reference: mean {residual.mean() * 1e6:.1f} uV, "
          f"rms {residual.std() * 1e6:.1f} uV, kT/C {sigma * 1e6:.1f} uV")
    assert residual.size >= 40
    assert 0.7 * sigma < residual.std() < 1.4 * sigma
    assert abs(residual.mean()) < 4 * sigma / math.sqrt(residual.size)

    # another seed draws again; the same seed repeats exactly
    other, other_path = run_model(vvp, workdir, "seed2.txt", seed="2")
    again, again_path = run_model(vvp, workdir, "seed1_again.txt", seed="1")
    assert other.returncode == 0 and again.returncode == 0
    other_samples = read_record(other_path)["sample"]
    assert [sample[:2] for sample in other_samples] == [sample[:2] for sample in record["sample"]]
    differing = sum(a[2] != b[2] for a, b in zip(other_samples, record["sample"]))
    assert differing > 0.9 * len(other_samples)
    with open(os.path.join(workdir, "seed1.txt")) as first, open(again_path) as second:
        assert first.read() == second.read()


def write_params(path, drop=None, extra=None):
    dropped = [drop] if isinstance(drop, str) else list(drop or [])
    with open(PARAMS) as handle:
        lines = [line for line in handle if not any(line.startswith(name + " ") for name in dropped)]
    if extra:
        lines.append(extra + "\n")
    with open(path, "w") as handle:
        handle.writelines(lines)
    return str(path)


@pytest.mark.parametrize("case, message", [
    ("missing_name", "cell_tau_s"),
    ("missing_skew", "skew_s_31"),
    ("unknown_name", "tia_gain_v_per_a"),
    ("unparsed_value", "not understood"),
    ("repeated_name", "repeats"),
    ("missing_file", "cannot open"),
    ("no_params", "model_params"),
    ("no_seed", "model_seed"),
])
def test_bad_parameters_stop_the_run(vvp, tmp_path, case, message):
    params = str(tmp_path / "model.params")
    seed = "1"
    if case == "missing_name":
        write_params(params, drop="cell_tau_s")
    elif case == "missing_skew":
        write_params(params, drop="skew_s_31")
    elif case == "unknown_name":
        write_params(params, extra="tia_gain_v_per_a 1000")
    elif case == "unparsed_value":
        write_params(params, drop="tia_q", extra="tia_q 0.7x")
    elif case == "repeated_name":
        write_params(params, extra="tia_q 0.8")
    elif case == "missing_file":
        params = str(tmp_path / "absent.params")
    elif case == "no_params":
        params = None
    else:
        write_params(params)
        seed = None
    result, record = run_model(vvp, str(tmp_path), "record.txt", params=params, seed=seed)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert message in result.stdout + result.stderr


REST_BENCH = """`timescale 1ns / 1fs
module rest_tb;
    real i_sensor = 0.0, vth = {vth_high}, out, tia_out;
    logic ck_p = 1'b0, ck_n = 1'b1, run = 1'b0, ring_reset = 1'b1;
    logic [31:0] rsel = '0, q;
    logic trig;

    hansamp_model channel (.i_sensor(i_sensor), .vth(vth), .ck_p(ck_p), .ck_n(ck_n), .run(run),
                           .ring_reset(ring_reset), .rsel(rsel), .q(q), .trig(trig), .out(out),
                           .tia_out(tia_out));

    always @(trig)
        if ($realtime > 0)
            $display("trig %b %.7f", trig, $realtime);

    initial begin
        #100.05 i_sensor = 0.1e-3;
        #200 i_sensor = 0.0;
        #2000 i_sensor = 0.1e-3;
        #200 i_sensor = 0.0;
        #2000 vth = {vth_low};
        #1000 vth = {vth_high};
        #1000 $display("tia_out %.12f", tia_out);
        $finish;
    end
endmodule
"""


@pytest.mark.parametrize("tia_q", [0.7, 0.4])
def test_rest_keeps_trigger_and_threshold(tmp_path, tia_q):
    """Steps after a short and a long quiet stretch, then vth moved across a resting tia_out."""
    params = read_params(PARAMS)
    rest = params["tia_rest_v"]
    delay_ns = params["trig_delay_s"] * 1e9
    bench = tmp_path / "rest_tb.sv"
    bench.write_text(REST_BENCH.format(vth_high=rest + 0.03, vth_low=rest - 0.01))
    params_path = write_params(tmp_path / "model.params", drop="tia_q", extra=f"tia_q {tia_q}")
    binary = str(tmp_path / "rest_tb.vvp")
    print(f"compiling the rest bench, tia_q {tia_q}")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", binary, "-s", "rest_tb", SOURCES[0], str(bench)], check=True)
    result = subprocess.run(["vvp", "-n", binary, f"+model_params={params_path}", "+model_seed=1"],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    edges = [(line.split()[1], float(line.split()[2])) for line in result.stdout.splitlines()
             if line.startswith("trig ")]
    final = [float(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("tia_out ")]
    assert [level for level, _ in edges] == ["1", "0", "1", "0", "1", "0"]
    times = [time_ns for _, time_ns in edges]

    # the same step after 0.1 us and after 2 us of rest
    print(f"latency {times[0] - 100.05:.4f} ns and {times[2] - 2300.05:.4f} ns, "
          f"high for {times[1] - times[0]:.4f} ns and {times[3] - times[2]:.4f} ns")
    assert times[0] - 100.05 == pytest.approx(times[2] - 2300.05, abs=1e-4)
    assert times[1] - 300.05 == pytest.approx(times[3] - 2500.05, abs=1e-4)

    # vth moved across the resting tia_out, taken within one 100 ps step
    for edge, moved in ((4, 4500.05), (5, 5500.05)):
        assert moved + delay_ns <= times[edge] <= moved + 0.1 + delay_ns
    assert len(final) == 1 and final[0] == pytest.approx(rest, abs=1e-8)
