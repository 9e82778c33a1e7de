// hansamp channel, real-number model

`timescale 1ns / 1fs

module hansamp_model (
    input  real         i_sensor,
    input  real         vth,
    input  logic        ck_p,
    input  logic        ck_n,
    input  logic        run,
    input  logic        ring_reset,
    input  logic [31:0] rsel,
    output logic [31:0] q,
    output logic        trig,
    output real         out,
    output real         tia_out
);

    localparam int CELLS = 32;
    localparam int MAX_PARAM_LINES = 256;
    localparam real NS_PER_S = 1.0e9;
    localparam real PI = 3.141592653589793;
    localparam real BOLTZMANN_J_PER_K = 1.380649e-23;
    localparam real TRACK_STEP_S = 5.0e-12;
    localparam longint IDLE_STEP_FS = 100000;
    localparam real FS_PER_NS = 1.0e6;
    localparam real IDLE_STEP_NS = IDLE_STEP_FS / FS_PER_NS;
    localparam real S_PER_FS = 1.0e-15;
    localparam real SETTLED_V = 1.0e-9;
    localparam real LEVEL_MARGIN_V = 1.0e-6;
    localparam logic [CELLS-1:0] TOKEN_AT_ZERO = 32'h0000_0003;
    localparam logic [CELLS-1:0] MASTERS = 32'h5555_5555;

    // fitted parameters
    real tia_rest_v, tia_rt_ohm, tia_k2_v_per_a2, tia_k3_v_per_a3, tia_f0_hz, tia_q;
    real tia_zero_hz, tia_pole_hz, tia_f3_hz;
    real fol_shift_v, fol_gain, fol_k2_per_v;
    real cell_tau_s, cell_tau_ref_v, cell_tau_slope_per_v, cell_tau_curve_per_v2;
    real cell_cap_f, temp_k, droop_a_v_per_s, droop_b_per_s, hold_coupling, kick_gain_s, kick_tau_s;
    real sample_ref_v, sample_ped_v, sample_ped_slope, sample_advance_s, sample_advance_slope_s_per_v;
    real read_gain, read_offset_v, read_k2_per_v, line_idle_v;
    real strobe_delay_s, hold_delay_s, trig_delay_s, trig_hyst_v;
    real skew_s [CELLS];
    integer seed;
    bit params_loaded;

    // parameter file as read
    string file_name [MAX_PARAM_LINES];
    real file_value [MAX_PARAM_LINES];
    bit file_used [MAX_PARAM_LINES];
    int file_lines;

    // front end: doublet state, two-pole output and its slope, third-pole output, and the sensor
    // current held since the last update
    real doublet_a, filtered_a, slope_a_per_s, pole3_a, held_input_a, state_time_s, trk_v, kick_v;
    longint state_fs;
    real w0_rad_per_s, sigma_per_s, beta_sq_per_s2, beta_per_s, doublet_ratio;
    bit comparator_high, at_rest;

    // coefficients of the last step length: the filter's error and slope terms, and the decay
    // and ramp terms of the doublet, the third pole and the tracking cells
    longint step_fs = -1;
    real step_s, error_to_error, slope_to_error, error_to_slope, slope_to_slope;
    real doublet_decay, pole3_decay, pole3_ramp;

    // cells: capacitor voltage at cap_time_s and trk when it opened, switch state, samples taken
    // A tracking cell's capacitor is kept as its offset from a reference capacitor that follows
    // trk while any cell tracks. The switch's time constant depends on the trk level, which all
    // tracking cells share, so an offset decays by the time integral of 1/tau (track_log) since
    // its switch closed; each step moves the reference alone and a cell is evaluated when its
    // switch opens.
    real cap_v [CELLS];
    real cap_time_s [CELLS];
    real cap_trk_v [CELLS];
    real cap_offset_v [CELLS];
    real cap_log [CELLS];
    real track_log;
    real reference_cap_v;
    bit [CELLS-1:0] switch_on;
    int read_j = -1;
    int tracking_count;
    int unsigned sample_count [CELLS];

    // a single held cell selected, whose line moves with droop alone while the front end rests
    bit line_linear;

    // clock generator and ring
    bit run_n1, run_n2, enable_1, run_p1, run_p2, enable_2;
    bit hold = 1'b1;
    bit hold_gate = 1'b1;
    bit [CELLS-1:0] strobe = TOKEN_AT_ZERO;

    // start with the token in flip-flop 0
    initial begin
        q = TOKEN_AT_ZERO;
        trig = 1'b0;
    end

    // drop a trailing comment
    function automatic string strip_comment(string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#")
                return line.substr(0, i - 1);
        return line;
    endfunction

    // read name and value pairs
    task automatic read_param_file;
        string path, line, name, extra;
        real value;
        int fd, fields, line_number;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "hansamp_model: no +model_params=PATH given");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "hansamp_model: cannot open parameter file %s", path);
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            fields = $sscanf(strip_comment(line), "%s %g %s", name, value, extra);
            if (fields <= 0)
                continue;
            if (fields != 2)
                $fatal(1, "hansamp_model: %s line %0d not understood: %s", path, line_number, line);
            for (int i = 0; i < file_lines; i++)
                if (file_name[i] == name)
                    $fatal(1, "hansamp_model: %s line %0d repeats %s", path, line_number, name);
            if (file_lines == MAX_PARAM_LINES)
                $fatal(1, "hansamp_model: %s has more than %0d parameters", path, MAX_PARAM_LINES);
            file_name[file_lines] = name;
            file_value[file_lines] = value;
            file_lines++;
        end
        $fclose(fd);
    endtask

    // take one named value
    function automatic real param(string name);
        for (int i = 0; i < file_lines; i++)
            if (file_name[i] == name) begin
                file_used[i] = 1'b1;
                return file_value[i];
            end
        $fatal(1, "hansamp_model: parameter %s missing from the parameter file", name);
        return 0.0;
    endfunction

    // refuse names the model does not know
    task automatic reject_unknown_params;
        for (int i = 0; i < file_lines; i++)
            if (!file_used[i])
                $fatal(1, "hansamp_model: unknown parameter %s", file_name[i]);
    endtask

    // convert the filtered current to tia_out
    function real tia_static_v(real current_a);
        return tia_rest_v + current_a * (tia_rt_ohm + current_a * (tia_k2_v_per_a2 + current_a * tia_k3_v_per_a3));
    endfunction

    // shift tia_out onto trk
    function real follower_v(real tia_v);
        real swing_v;
        swing_v = tia_v - tia_rest_v;
        return tia_rest_v - fol_shift_v + swing_v * (fol_gain + fol_k2_per_v * swing_v);
    endfunction

    // place the TIA poles at -sigma +- beta, beta real or imaginary
    task set_filter_poles;
        w0_rad_per_s = 2.0 * PI * tia_f0_hz;
        sigma_per_s = w0_rad_per_s / (2.0 * tia_q);
        beta_sq_per_s2 = sigma_per_s * sigma_per_s - w0_rad_per_s * w0_rad_per_s;
        beta_per_s = $sqrt(beta_sq_per_s2 < 0.0 ? -beta_sq_per_s2 : beta_sq_per_s2);
        doublet_ratio = tia_pole_hz / tia_zero_hz;
    endtask

    // compute the coefficients of a new step length
    // With real poles, the decay and the hyperbolic terms are formed from the two exponentials,
    // so that a long step cannot overflow cosh and sinh.
    task set_step(longint length_fs);
        real decay, cosine, sine_s, slow, fast, tau_s;
        step_fs = length_fs;
        step_s = length_fs * S_PER_FS;
        if (beta_sq_per_s2 > 0.0) begin
            slow = $exp(-(sigma_per_s - beta_per_s) * step_s);
            fast = $exp(-(sigma_per_s + beta_per_s) * step_s);
            decay = 1.0;
            cosine = 0.5 * (slow + fast);
            sine_s = 0.5 * (slow - fast) / beta_per_s;
        end else begin
            decay = $exp(-sigma_per_s * step_s);
            if (beta_sq_per_s2 < 0.0) begin
                cosine = $cos(beta_per_s * step_s);
                sine_s = $sin(beta_per_s * step_s) / beta_per_s;
            end else begin
                cosine = 1.0;
                sine_s = step_s;
            end
        end
        error_to_error = decay * (cosine + sigma_per_s * sine_s);
        slope_to_error = decay * sine_s;
        error_to_slope = -decay * w0_rad_per_s * w0_rad_per_s * sine_s;
        slope_to_slope = decay * (cosine - sigma_per_s * sine_s);

        doublet_decay = $exp(-2.0 * PI * tia_pole_hz * step_s);
        tau_s = 1.0 / (2.0 * PI * tia_f3_hz);
        pole3_decay = $exp(-step_s / tau_s);
        pole3_ramp = tau_s * (1.0 - pole3_decay) / step_s;
    endtask

    // follow trk's dip over one step
    // The follower answers the current of the cells that are away from the tracking reference
    // through its own pole; that current starts at drive_v (in volts at trk) and decays with the
    // cells' time constant tau_s over the step.
    function real kick_after(real start_v, real drive_v, real tau_s, real length_s);
        real decay;
        decay = $exp(-length_s / kick_tau_s);
        if (drive_v == 0.0)
            return start_v * decay;
        if (tau_s > 0.999 * kick_tau_s && tau_s < 1.001 * kick_tau_s)
            return start_v * decay + drive_v * length_s / kick_tau_s * decay;
        return start_v * decay + drive_v * tau_s / (tau_s - kick_tau_s) * ($exp(-length_s / tau_s) - decay);
    endfunction

    // take the magnitude of a real
    function real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // place the switch's time constant at a trk level
    function real cell_tau_at(real level_v);
        real offset_v;
        offset_v = level_v - cell_tau_ref_v;
        return cell_tau_s * $exp(offset_v * (cell_tau_slope_per_v + offset_v * cell_tau_curve_per_v2));
    endfunction

    // droop the held charge
    function real droop_v(real start_v, real held_s);
        real growth;
        if (droop_b_per_s == 0.0)
            return start_v + droop_a_v_per_s * held_s;
        growth = $exp(droop_b_per_s * held_s);
        return start_v * growth + droop_a_v_per_s * (growth - 1.0) / droop_b_per_s;
    endfunction

    // draw the kT/C noise
    function real ktc_noise_v();
        return $sqrt(BOLTZMANN_J_PER_K * temp_k / cell_cap_f) * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // evaluate one capacitor, a tracking one as of the last advance
    // A held capacitor follows trk through the wiring between them by hold_coupling.
    function real cap_at_v(int j, real time_s);
        if (switch_on[j])
            return reference_cap_v + cap_offset_v[j] * $exp(cap_log[j] - track_log);
        return droop_v(cap_v[j], time_s - cap_time_s[j]) + hold_coupling * (trk_v - cap_trk_v[j]);
    endfunction

    // read a held value onto the line
    function real read_v(real held_v);
        return read_offset_v + held_v * (read_gain + read_k2_per_v * held_v);
    endfunction

    // take the sample as the switch opens
    // The switch opens sample_advance_s before the strobe instant, which is taken back along the
    // capacitor's present slope, and its channel charge leaves the pedestal; both move with trk.
    function real sampled_v(real tracked_v);
        real offset_v, rate_v_per_s;
        offset_v = trk_v - sample_ref_v;
        rate_v_per_s = (trk_v - tracked_v) / cell_tau_at(trk_v);
        return tracked_v - (sample_advance_s + sample_advance_slope_s_per_v * offset_v) * rate_v_per_s
            - (sample_ped_v + sample_ped_slope * offset_v);
    endfunction

    // drive the readout line
    // With several cells selected, the follower with the lowest gate takes the line source's
    // current, so the lowest capacitor sets the line.
    function real line_v(real time_s);
        bit selected;
        real lowest_v, cell_v;
        if (read_j >= 0)
            return read_v(cap_at_v(read_j, time_s));
        selected = 1'b0;
        lowest_v = 0.0;
        for (int j = 0; j < CELLS; j++)
            if (rsel[j] === 1'b1) begin
                cell_v = cap_at_v(j, time_s);
                if (!selected || cell_v < lowest_v)
                    lowest_v = cell_v;
                selected = 1'b1;
            end
        return selected ? read_v(lowest_v) : line_idle_v;
    endfunction

    // find the single selected cell
    function int single_selection;
        single_selection = -1;
        if ($countones(rsel) == 1)
            for (int j = 0; j < CELLS; j++)
                if (rsel[j] === 1'b1)
                    single_selection = j;
    endfunction

    // compare tia_out with vth, the crossing placed within the step
    // A resting tia_out only switches the comparator on a new vth, so the crossing is placed at
    // the end of the step, which is the instant vth moved.
    task compare_threshold(real start_v, real step_s);
        real level_v, fraction, delay_s;
        if (comparator_high ? tia_out >= vth - trig_hyst_v : tia_out < vth)
            return;
        level_v = comparator_high ? vth - trig_hyst_v : vth;
        fraction = (tia_out == start_v || at_rest) ? 1.0 : (level_v - start_v) / (tia_out - start_v);
        fraction = fraction < 0.0 ? 0.0 : (fraction > 1.0 ? 1.0 : fraction);
        delay_s = trig_delay_s - (1.0 - fraction) * step_s;
        delay_s = delay_s < 0.0 ? 0.0 : delay_s;
        comparator_high = !comparator_high;
        trig <= #(delay_s * NS_PER_S) comparator_high;
    endtask

    // advance the front end and every tracking cell to now
    // The doublet's output is held over the step, which the 5 ps steps of sampling keep small,
    // and the third pole and the tracking cells take their inputs as linear over the step.
    task advance;
        real now_ns, trk_start_v, tia_start_v, two_pole_start_a, driven_a, error_a, swing_v;
        real cell_tau_now_s, cell_decay, kick_drive_v;
        longint now_fs;
        now_ns = $realtime;
        now_fs = longint'(now_ns * FS_PER_NS);
        if (now_fs > state_fs) begin
            if (now_fs - state_fs != step_fs)
                set_step(now_fs - state_fs);
            trk_start_v = trk_v;
            tia_start_v = tia_out;
            two_pole_start_a = filtered_a;

            // filter the held current through the doublet, the two poles and the third pole
            driven_a = doublet_ratio * held_input_a + (1.0 - doublet_ratio) * doublet_a;
            error_a = filtered_a - driven_a;
            filtered_a = driven_a + error_a * error_to_error + slope_a_per_s * slope_to_error;
            slope_a_per_s = error_a * error_to_slope + slope_a_per_s * slope_to_slope;
            doublet_a = held_input_a + (doublet_a - held_input_a) * doublet_decay;
            pole3_a = filtered_a + (pole3_a - two_pole_start_a) * pole3_decay
                - (filtered_a - two_pole_start_a) * pole3_ramp;

            // map it onto tia_out and trk
            tia_out = tia_rest_v + pole3_a * (tia_rt_ohm + pole3_a * (tia_k2_v_per_a2 + pole3_a * tia_k3_v_per_a3));
            swing_v = tia_out - tia_rest_v;
            trk_v = tia_rest_v - fol_shift_v + swing_v * (fol_gain + fol_k2_per_v * swing_v);

            // draw trk down by the charge that the tracking cells take from it
            // A cell that closed away from the tracking reference charges through its switch, and
            // the follower answers that current through its own pole.
            cell_tau_now_s = cell_tau_at(trk_start_v);
            kick_drive_v = 0.0;
            for (int j = 0; j < CELLS; j++)
                if (switch_on[j])
                    kick_drive_v = kick_drive_v
                        - kick_gain_s * cap_offset_v[j] * $exp(cap_log[j] - track_log) / cell_tau_now_s;
            if (kick_gain_s > 0.0)
                kick_v = kick_after(kick_v, kick_drive_v, cell_tau_now_s, step_s);
            trk_v = trk_v - kick_v;

            // move the tracking reference
            if (tracking_count > 0) begin
                cell_decay = $exp(-step_s / cell_tau_now_s);
                reference_cap_v = trk_v - (trk_v - trk_start_v) * cell_tau_now_s * (1.0 - cell_decay) / step_s
                    + (reference_cap_v - trk_start_v) * cell_decay;
                track_log = track_log + step_s / cell_tau_now_s;
            end

            // place a comparator crossing
            if (comparator_high ? tia_out < vth - trig_hyst_v : tia_out >= vth)
                compare_threshold(tia_start_v, step_s);
            state_fs = now_fs;
            state_time_s = now_ns / NS_PER_S;
        end
        if (i_sensor != held_input_a)
            at_rest = 1'b0;
        held_input_a = i_sensor;
    endtask

    // tell whether the front end rests at its held input
    // It rests when every state lies within SETTLED_V of its final value, counted at tia_out,
    // and tia_out lies at least LEVEL_MARGIN_V inside the side the comparator stands for, so
    // that no crossing can be missed while the grid sleeps.
    function bit front_end_at_rest;
        real deviation_a, reach_a, gain_v_per_a, level_v;
        level_v = comparator_high ? vth - trig_hyst_v : vth;
        if (comparator_high ? tia_out < level_v + LEVEL_MARGIN_V : tia_out > level_v - LEVEL_MARGIN_V)
            return 1'b0;
        deviation_a = magnitude(doublet_a - held_input_a);
        deviation_a = deviation_a + magnitude(filtered_a - held_input_a);
        deviation_a = deviation_a + magnitude(slope_a_per_s) / w0_rad_per_s;
        deviation_a = deviation_a + magnitude(pole3_a - held_input_a);
        reach_a = magnitude(held_input_a) + deviation_a;
        gain_v_per_a = magnitude(tia_rt_ohm) + reach_a * (2.0 * magnitude(tia_k2_v_per_a2)
            + 3.0 * magnitude(tia_k3_v_per_a3) * reach_a);
        return deviation_a * gain_v_per_a + magnitude(kick_v) < SETTLED_V;
    endfunction

    // open or close one cell's switch
    task set_switch(int j, bit closed);
        if (closed == switch_on[j])
            return;
        advance();
        cap_v[j] = cap_at_v(j, state_time_s);
        if (closed) begin
            if (tracking_count == 0)
                reference_cap_v = cap_v[j];
            cap_offset_v[j] = cap_v[j] - reference_cap_v;
            cap_log[j] = track_log;
            tracking_count++;
        end else begin
            cap_v[j] = sampled_v(cap_v[j]) + ktc_noise_v();
            cap_trk_v[j] = trk_v;
            tracking_count--;
        end
        cap_time_s[j] = state_time_s;
        switch_on[j] = closed;
        if (!closed)
            sample_count[j]++;
        if (j == read_j)
            set_line_law();
    endtask

    // set the line's law for the grid updates
    task set_line_law;
        line_linear = read_j >= 0 && !switch_on[read_j] && droop_b_per_s == 0.0;
    endtask

    // settle every node at the present sensor current
    task settle;
        held_input_a = i_sensor;
        doublet_a = i_sensor;
        filtered_a = i_sensor;
        pole3_a = i_sensor;
        slope_a_per_s = 0.0;
        kick_v = 0.0;
        at_rest = 1'b0;
        state_time_s = $realtime / NS_PER_S;
        state_fs = longint'($realtime * FS_PER_NS);
        tia_out = tia_static_v(pole3_a);
        trk_v = follower_v(tia_out);
        for (int j = 0; j < CELLS; j++) begin
            cap_v[j] = trk_v;
            cap_trk_v[j] = trk_v;
            cap_time_s[j] = state_time_s;
        end
        comparator_high = 1'b0;
        read_j = single_selection();
        set_line_law();
        out = line_v(state_time_s);
    endtask

    // load the parameters and settle at the present input
    initial begin
        read_param_file();
        tia_rest_v = param("tia_rest_v");
        tia_rt_ohm = param("tia_rt_ohm");
        tia_k2_v_per_a2 = param("tia_k2_v_per_a2");
        tia_k3_v_per_a3 = param("tia_k3_v_per_a3");
        tia_f0_hz = param("tia_f0_hz");
        tia_q = param("tia_q");
        tia_zero_hz = param("tia_zero_hz");
        tia_pole_hz = param("tia_pole_hz");
        tia_f3_hz = param("tia_f3_hz");
        fol_shift_v = param("fol_shift_v");
        fol_gain = param("fol_gain");
        fol_k2_per_v = param("fol_k2_per_v");
        cell_tau_s = param("cell_tau_s");
        cell_tau_ref_v = param("cell_tau_ref_v");
        cell_tau_slope_per_v = param("cell_tau_slope_per_v");
        cell_tau_curve_per_v2 = param("cell_tau_curve_per_v2");
        cell_cap_f = param("cell_cap_f");
        temp_k = param("temp_k");
        droop_a_v_per_s = param("droop_a_v_per_s");
        droop_b_per_s = param("droop_b_per_s");
        hold_coupling = param("hold_coupling");
        kick_gain_s = param("kick_gain_s");
        kick_tau_s = param("kick_tau_s");
        sample_ref_v = param("sample_ref_v");
        sample_ped_v = param("sample_ped_v");
        sample_ped_slope = param("sample_ped_slope");
        sample_advance_s = param("sample_advance_s");
        sample_advance_slope_s_per_v = param("sample_advance_slope_s_per_v");
        read_gain = param("read_gain");
        read_offset_v = param("read_offset_v");
        read_k2_per_v = param("read_k2_per_v");
        line_idle_v = param("line_idle_v");
        strobe_delay_s = param("strobe_delay_s");
        for (int j = 0; j < CELLS; j++)
            skew_s[j] = param($sformatf("skew_s_%0d", j));
        hold_delay_s = param("hold_delay_s");
        trig_delay_s = param("trig_delay_s");
        trig_hyst_v = param("trig_hyst_v");
        reject_unknown_params();
        if (!$value$plusargs("model_seed=%d", seed))
            $fatal(1, "hansamp_model: no +model_seed=N given");

        // check the values that divide or delay
        if (tia_f0_hz <= 0.0 || tia_q <= 0.0 || cell_tau_s <= 0.0 || cell_cap_f <= 0.0 || temp_k < 0.0
            || tia_zero_hz <= 0.0 || tia_pole_hz <= 0.0 || tia_f3_hz <= 0.0)
            $fatal(1, "hansamp_model: frequencies, tia_q, cell_tau_s and cell_cap_f must be positive, temp_k not negative");
        if (hold_delay_s < 0.0 || trig_delay_s < 0.0 || trig_hyst_v < 0.0 || kick_gain_s < 0.0)
            $fatal(1, "hansamp_model: hold_delay_s, trig_delay_s, trig_hyst_v and kick_gain_s must not be negative");
        if (kick_tau_s <= 0.0)
            $fatal(1, "hansamp_model: kick_tau_s must be positive");
        for (int j = 0; j < CELLS; j++)
            if (strobe_delay_s + skew_s[j] < 0.0)
                $fatal(1, "hansamp_model: strobe_delay_s + skew_s_%0d is negative", j);

        set_filter_poles();
        settle();
        params_loaded = 1'b1;
    end

    // step the front end on a 100 ps grid while it moves or a cell tracks
    // At rest and with no cell selected, the loop sleeps until the sensor current, vth, the
    // selection or a switch changes, and the next advance spans the whole wait in one step. It
    // comes back onto the same grid, so that a moving front end is stepped at the same instants
    // whether or not it rested before. A selected cell keeps the grid because its line droops.
    always begin : idle_steps
        longint now_fs;
        wait (params_loaded);
        if (at_rest && switch_on == '0 && rsel == '0) begin
            @(i_sensor or vth or rsel or switch_on);
            now_fs = longint'($realtime * FS_PER_NS);
            #((IDLE_STEP_FS - now_fs % IDLE_STEP_FS) / FS_PER_NS);
        end else begin
            // move the line alone while the front end rests and one held cell is selected
            #(IDLE_STEP_NS);
            while (at_rest && line_linear && switch_on == '0) begin
                out = line_v($realtime / NS_PER_S);
                #(IDLE_STEP_NS);
            end
        end
        if (!at_rest || switch_on != '0) begin
            advance();
            at_rest = switch_on == '0 && front_end_at_rest();
        end
        if (rsel != '0)
            out = line_v($realtime / NS_PER_S);
    end

    // take a new threshold at once if the front end rests, and wake the grid
    always @(vth)
        if (params_loaded && at_rest) begin
            advance();
            at_rest = 1'b0;
        end

    // step every 5 ps while a cell tracks
    always begin
        wait (switch_on != '0);
        #(TRACK_STEP_S * NS_PER_S);
        advance();
    end

    // hold the sensor current between changes
    always @(i_sensor)
        if (params_loaded && $realtime == 0)
            settle();
        else if (params_loaded)
            advance();

    // update the line on a new selection
    always @(rsel)
        if (params_loaded) begin
            advance();
            read_j = single_selection();
            set_line_law();
            out = line_v(state_time_s);
        end

    // synchronise run into the phase enables
    // As in hansamp_clkgen, en1 passes latches open on ck_n, ck_p and ck_n high, and en2
    // latches open on ck_p, ck_n and ck_p high. ck_n is taken as the complement of ck_p, so
    // that each latch opens on one level of ck_p and simultaneous clock events cannot race.
    // A ck_p rise is therefore live exactly when run was high at the previous ck_p rise, and
    // a ck_n rise when run was high at the previous ck_n rise.
    always @(ck_p or run)
        if (ck_p === 1'b1) begin
            run_n2 = run_n1;
            run_p1 = run;
            enable_2 = run_p2;
        end else begin
            run_n1 = run;
            enable_1 = run_n2;
            run_p2 = run_p1;
        end

    // move the token one latch, or hold the ring instead
    // Masters are the even latches (q[2k], flip-flop k) and load on ph1, slaves the odd ones
    // (q[2k+1]) and load on ph2, each from the latch before it, so every phase edge sets the
    // next latch and clears the older of the two that were high. Cell j hangs on q[j].
    task move_token(logic [CELLS-1:0] loading);
        if (ring_reset)
            q = TOKEN_AT_ZERO;
        else
            q = (q & ~loading) | ({q[CELLS-2:0], q[CELLS-1]} & loading);
    endtask

    // hold at the first gated phase edge
    // hold_b falls at the edge that a stopped enable gates out, and every switch opens
    // hold_delay_s later. The ring keeps the two latches that were high, and the newer one is
    // the stop position. The older one's cell samples at hold, on the grid, and the newer
    // one's after only 0.5 ns of tracking.
    task hold_ring;
        if (!hold) begin
            hold = 1'b1;
            hold_gate <= #(hold_delay_s * NS_PER_S) 1'b1;
        end
    endtask

    // move on ph1 and ph2, or hold
    always @(posedge ck_p)
        if (enable_1)
            move_token(MASTERS);
        else
            hold_ring();

    always @(posedge ck_n)
        if (enable_2)
            move_token(~MASTERS);
        else
            hold_ring();

    // release hold once both enables are high
    always @(enable_1 or enable_2)
        if (enable_1 && enable_2 && hold) begin
            hold = 1'b0;
            hold_gate <= #(hold_delay_s * NS_PER_S) 1'b0;
        end

    // load the token into flip-flop 0 (both latches) and clear the rest
    always @(posedge ring_reset)
        q = TOKEN_AT_ZERO;

    for (genvar j = 0; j < CELLS; j++) begin : cell_drive
        // delay each strobe to its own switch instant
        // The switch closes after the same delay as it opens, which only moves the start of
        // tracking.
        always @(q[j])
            strobe[j] <= #((strobe_delay_s + skew_s[j]) * NS_PER_S) q[j];

        // track while the strobe is high and hold is low
        always @(strobe[j] or hold_gate)
            set_switch(j, strobe[j] && !hold_gate);
    end

endmodule
