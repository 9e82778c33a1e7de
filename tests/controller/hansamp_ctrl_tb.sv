// hansamp controller testbench around the channel model

`timescale 1ns / 1fs

module hansamp_ctrl_tb;

    localparam real CLK_PERIOD = 4.0;
    localparam real RCLK_PERIOD = 125.0;
    // run rises one clock after the arming edge and the catch opens five clocks later
    localparam real ARM_TO_RUN = 4.0;
    localparam real ARM_TO_CATCH = 24.0;
    localparam real PULSE_AMPLITUDE = 0.3e-3;
    localparam real SHORT_PULSE = 2.0;
    localparam real LONG_PULSE = 6.0;
    localparam real THRESHOLD_ABOVE_REST = 0.03;
    localparam real LINE_TOLERANCE = 1.0e-3;
    localparam real CK_TAIL = 20.0;
    localparam real RING_LEAD = 20.0;
    localparam real RUN_HIGH_LIMIT = 1500.0;
    localparam int FAILURE_LIMIT = 50;
    localparam int SWEEP_RECORDS = 32;
    localparam int MAX_SELECTIONS = 40;

    // drive the controller and the channel
    logic        clk = 1'b0;
    logic        rclk = 1'b0;
    logic        ck_p = 1'b0;
    logic        ck_n = 1'b1;
    logic        rst_n;
    logic        arm = 1'b0;
    logic [7:0]  delay_steps = 8'd0;
    real         i_sensor = 0.0;
    real         vth = 0.5;

    // watch their outputs
    logic        run, ring_reset, valid, busy, trig;
    logic [31:0] rsel, q;
    logic [4:0]  stop_pos, read_index;
    real         out, tia_out;

    hansamp_ctrl ctrl (.*);

    hansamp_model channel (
        .i_sensor   (i_sensor),
        .vth        (vth),
        .ck_p       (ck_p),
        .ck_n       (ck_n),
        .run        (run),
        .ring_reset (ring_reset),
        .rsel       (rsel),
        .q          (q),
        .trig       (trig),
        .out        (out),
        .tia_out    (tia_out)
    );

    // run the 250 MHz and 8 MHz clocks
    // Both are offset from whole picoseconds, so that no edge meets an event of the model's
    // time steps and no trigger falls exactly on a clock edge.
    initial begin
        #2.0013;
        forever begin
            clk = 1'b1;
            #(CLK_PERIOD / 2);
            clk = 1'b0;
            #(CLK_PERIOD / 2);
        end
    end

    initial begin
        #30.0007;
        forever begin
            rclk = 1'b1;
            #(RCLK_PERIOD / 2);
            rclk = 1'b0;
            #(RCLK_PERIOD / 2);
        end
    end

    // gate the 1 GHz clock
    // The clock starts a quarter period after run rises, or at ck_start if that is later, and
    // stops CK_TAIL after run falls. With the 1 GHz and 250 MHz clocks from one source a record
    // could stop only on every eighth cell, so the sweep starts the clock at a chosen time
    // before the stop and steps the stop through all 32 cells.
    bit ck_enable = 1'b0;
    real ck_start = 0.0;

    always begin
        wait (ck_enable);
        ck_p = 1'b1;
        ck_n = 1'b0;
        #0.5;
        ck_p = 1'b0;
        ck_n = 1'b1;
        #0.5;
    end

    always @(posedge run) begin
        #0.25;
        if (ck_start > $realtime)
            #(ck_start - $realtime);
        if (run)
            ck_enable = 1'b1;
    end

    always @(negedge run) begin
        #(CK_TAIL);
        if (!run)
            ck_enable = 1'b0;
    end

    // count failures
    int failures = 0;
    int checks = 0;
    string label = "start";

    function automatic bit near(input real a, input real b);
        return a - b < 1.0e-3 && b - a < 1.0e-3;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // sweep coverage
    bit [31:0] stop_cells_seen = '0;
    bit [15:0] phases_seen = '0;
    int last_stop_cell = 0;

    task automatic summarize;
        $display("stop cells seen %08h", stop_cells_seen);
        $display("trigger phases seen %04h", phases_seen);
        $display("%0d checks, %0d failed", checks, failures);
        $display("failures = %0d", failures);
    endtask

    task automatic check(input bit ok, input string what);
        checks++;
        assert (ok) else begin
            failures++;
            $display("FAIL %s: %s", label, what);
            if (failures == FAILURE_LIMIT) begin
                $display("bench stopped at %0d failures", failures);
                summarize();
                $finish;
            end
        end
    endtask

    // log events
    int clk_edges = 0;
    real t_clk_rise = 0.0;
    real t_rclk_rise = -1.0;
    real t_trig = -1.0;
    real t_trig_fall = -1.0;
    real trig_phase = 0.0;
    int trig_edge = 0;
    int trig_count = 0;
    real t_run_rise = -1.0;
    real t_run_fall = -1.0;
    int run_fall_edge = 0;
    real out_at_run_rise = 0.0;
    real t_ring_reset_fall = -1.0;
    real t_busy_fall = -1.0;

    always @(posedge clk) begin
        clk_edges++;
        t_clk_rise = $realtime;
    end

    always @(posedge rclk) t_rclk_rise = $realtime;

    always @(posedge trig) begin
        t_trig = $realtime;
        trig_edge = clk_edges;
        trig_phase = $realtime - t_clk_rise;
        trig_count++;
    end

    always @(negedge trig) t_trig_fall = $realtime;

    always @(posedge run) begin
        t_run_rise = $realtime;
        out_at_run_rise = out;
    end

    always @(negedge run) begin
        t_run_fall = $realtime;
        run_fall_edge = clk_edges;
    end

    // drop arm once it has been taken
    always @(negedge ring_reset) begin
        t_ring_reset_fall = $realtime;
        arm <= 1'b0;
    end

    always @(negedge busy) t_busy_fall = $realtime;

    // log each cell's last sampling instant, the fall of its latch
    real fall_time [32];
    logic [31:0] q_last = '0;

    initial
        for (int j = 0; j < 32; j++)
            fall_time[j] = -1.0;

    always @(q) begin
        for (int j = 0; j < 32; j++)
            if (q_last[j] === 1'b1 && q[j] === 1'b0)
                fall_time[j] = $realtime;
        q_last = q;
    end

    // log read selections half a clock after their edge
    int sel_count = 0;
    logic [31:0] sel_value [MAX_SELECTIONS];
    logic sel_valid [MAX_SELECTIONS];
    logic [4:0] sel_index [MAX_SELECTIONS];
    real sel_time [MAX_SELECTIONS];
    real sel_after_rclk [MAX_SELECTIONS];
    logic [31:0] rsel_last = '0;
    logic [31:0] q_frozen = '0;
    logic [4:0] stop_pos_read = '0;
    real t_deselect = -1.0;
    bit bad_onehot = 1'b0;
    bit read_while_run = 1'b0;
    bit reset_while_run = 1'b0;
    bit idle_while_busy = 1'b0;

    always @(negedge clk) begin
        if (rst_n && rsel !== rsel_last) begin
            if (sel_count < MAX_SELECTIONS) begin
                sel_value[sel_count] = rsel;
                sel_valid[sel_count] = valid;
                sel_index[sel_count] = read_index;
                sel_time[sel_count] = $realtime - CLK_PERIOD / 2;
                sel_after_rclk[sel_count] = $realtime - CLK_PERIOD / 2 - t_rclk_rise;
            end
            if (sel_count == 0) begin
                q_frozen = q;
                stop_pos_read = stop_pos;
            end
            if (rsel == '0)
                t_deselect = $realtime - CLK_PERIOD / 2;
            sel_count++;
        end
        rsel_last = rsel;
        if (rst_n) begin
            if ($countones(rsel) > 1 || $isunknown(rsel))
                bad_onehot = 1'b1;
            if (run && rsel != '0)
                read_while_run = 1'b1;
            if (run && ring_reset)
                reset_while_run = 1'b1;
            if ((run || rsel != '0) && !busy)
                idle_while_busy = 1'b1;
        end
    end

    // reset a record that never stops
    // The model keeps its fine time step while run is high, so the bench resets the
    // controller once run has been high for RUN_HIGH_LIMIT, well past delay_steps 255.
    always @(negedge clk)
        if (run === 1'b1 && rst_n === 1'b1 && $realtime - t_run_rise > RUN_HIGH_LIMIT) begin
            check(1'b0, "run high for more than 1.5 us, controller reset");
            rst_n = 1'b0;
            @(negedge clk);
            rst_n = 1'b1;
        end

    // comparator latency from pulse start to trig, and the line's idle level
    real trig_latency = 1.0;
    real line_idle = 0.0;

    // place one sensor pulse so that trig rises at trig_at
    task automatic pulse(input real trig_at, input real width, input string name);
        real start;
        int count_before;
        start = trig_at - trig_latency;
        check(start >= $realtime, $sformatf("%s pulse placed in time (needs %0.3f ns more)", name, $realtime - start));
        if (start > $realtime)
            #(start - $realtime);
        check(trig === 1'b0, $sformatf("comparator low before the %s pulse", name));
        count_before = trig_count;
        i_sensor = PULSE_AMPLITUDE;
        #(width);
        i_sensor = 0.0;
        for (int step = 0; step < 50 && trig_count == count_before; step++)
            #0.1;
        check(trig_count == count_before + 1, $sformatf("comparator fired once on the %s pulse", name));
        trig_latency = t_trig - start;
    endtask

    // arm at the next clock edge, or take the arming already made at the end of a readout
    task automatic begin_record(input string name, input logic [7:0] steps, input bit rearmed,
                                output real t_arm, output real deselected);
        label = name;
        $display("%0.1f ns: %s", $realtime, name);
        deselected = t_deselect;
        ck_start = 0.0;
        delay_steps = steps;
        if (rearmed) begin
            for (int n = 0; n < 100 && !(t_ring_reset_fall > deselected); n++)
                @(negedge clk);
            check(t_ring_reset_fall > deselected, "re-armed after the readout");
            t_arm = t_ring_reset_fall;
        end else begin
            for (int n = 0; n < 200 && busy !== 1'b0; n++)
                @(negedge clk);
            check(busy === 1'b0, "controller idle before arming");
            @(negedge clk);
            arm = 1'b1;
            t_arm = $realtime + CLK_PERIOD / 2;
        end
        sel_count = 0;
        bad_onehot = 1'b0;
        read_while_run = 1'b0;
        reset_while_run = 1'b0;
        idle_while_busy = 1'b0;
    endtask

    // check the arming edge, run, and the line when run rises
    task automatic check_arming(input real t_arm, input real deselected);
        for (int n = 0; n < 4 && run !== 1'b1; n++)
            @(negedge clk);
        check(near(t_ring_reset_fall, t_arm),
            $sformatf("ring_reset falls at the arming edge (%0.3f ns, edge %0.3f ns)", t_ring_reset_fall, t_arm));
        check(near(t_run_rise, t_arm + ARM_TO_RUN), "run rises one clock after the arming edge");
        check(busy === 1'b1, "busy while armed");
        if (deselected >= 0.0)
            check(t_run_rise - deselected >= RCLK_PERIOD,
                $sformatf("line idle for a read-clock period before run rises (%0.1f ns)", t_run_rise - deselected));
        check(magnitude(out_at_run_rise - line_idle) <= LINE_TOLERANCE,
            $sformatf("line at its idle level when run rises (%0.2f mV off)", 1e3 * (out_at_run_rise - line_idle)));
    endtask

    // check the stop, delay_steps clocks after the caught trigger
    task automatic check_stop(input logic [7:0] steps);
        int stop_edge;
        stop_edge = trig_edge + 2 + steps;
        for (int n = 0; n < steps + 6 && run !== 1'b0; n++)
            @(negedge clk);
        check(run === 1'b0, "run falls after the trigger");
        check(t_run_fall > t_trig, "run high until the trigger");
        check(run_fall_edge == stop_edge,
            $sformatf("run falls %0d clocks after the trigger's clock, expected %0d", run_fall_edge - trig_edge, 2 + steps));
        check(busy === 1'b1, "busy after the stop");
    endtask

    // run one record up to its stop
    // With ring_lead above zero the 1 GHz clock starts ring_lead before the expected stop,
    // otherwise with run, as in the chip.
    task automatic record(input string name, input logic [7:0] steps, input real trig_after_catch,
                          input real ring_lead, input bit rearmed, output real t_arm);
        real deselected, trig_at;
        begin_record(name, steps, rearmed, t_arm, deselected);
        trig_at = t_arm + ARM_TO_CATCH + trig_after_catch;
        if (ring_lead > 0.0)
            ck_start = t_arm + ARM_TO_CATCH + CLK_PERIOD * ($floor(trig_after_catch / CLK_PERIOD) + 2 + steps) - ring_lead;
        check_arming(t_arm, deselected);
        pulse(trig_at, SHORT_PULSE, "stopping");
        check_stop(steps);
    endtask

    // check the read order against the frozen ring
    task automatic check_order;
        int stop_cell, pairs, mismatches, first_slot, incomplete, late, slot, swap;
        int order [32];
        bit [31:0] others;
        string message;

        check(sel_count >= 33, $sformatf("32 selections and a deselection, %0d seen", sel_count));

        // find the adjacent pair, the newer latch being the stop cell
        pairs = 0;
        stop_cell = 0;
        for (int j = 0; j < 32; j++)
            if (q_frozen[j] && q_frozen[(j + 31) % 32]) begin
                pairs++;
                stop_cell = j;
            end
        check($countones(q_frozen) == 2 && pairs == 1, $sformatf("frozen ring %08h holds one adjacent pair", q_frozen));
        check(stop_pos_read == stop_cell, $sformatf("stop_pos %0d, ring's stop cell %0d", stop_pos_read, stop_cell));

        // order the other 30 cells by their last sampling instant
        others = ~(32'b1 << stop_cell) & ~(32'b1 << ((stop_cell + 31) % 32));
        incomplete = 0;
        slot = 0;
        for (int j = 0; j < 32; j++)
            if (others[j]) begin
                order[slot] = j;
                slot++;
                if (fall_time[j] <= t_run_rise)
                    incomplete++;
            end
        for (int i = 1; i < 30; i++)
            for (int j = i; j > 0 && fall_time[order[j]] < fall_time[order[j - 1]]; j--) begin
                swap = order[j];
                order[j] = order[j - 1];
                order[j - 1] = swap;
            end
        order[30] = (stop_cell + 31) % 32;
        order[31] = stop_cell;
        check(incomplete == 0, $sformatf("record complete: %0d record cells last sampled before run rose", incomplete));

        // compare slots 0 to 31, oldest first, 31 valid
        mismatches = 0;
        first_slot = -1;
        for (int s = 0; s < 32 && s < sel_count; s++)
            if (sel_value[s] !== (32'b1 << order[s])) begin
                mismatches++;
                if (first_slot < 0)
                    first_slot = s;
            end
        message = "read order";
        if (first_slot >= 0)
            message = $sformatf("read order: %0d slots wrong, slot %0d selects %08h, ring says cell %0d",
                mismatches, first_slot, sel_value[first_slot], order[first_slot]);
        check(mismatches == 0, message);
        mismatches = 0;
        for (int s = 0; s < 32 && s < sel_count; s++)
            if (sel_valid[s] !== (s < 31) || sel_index[s] !== 5'(s))
                mismatches++;
        check(mismatches == 0, $sformatf("valid in slots 0 to 30 and read_index equal to the slot, %0d slots wrong", mismatches));
        if (sel_count >= 33)
            check(sel_value[32] === '0 && sel_valid[32] === 1'b0, "deselection after slot 31, valid low");

        // check each selection against the read clock
        late = 0;
        for (int s = 0; s < 33 && s < sel_count; s++) begin
            if (sel_after_rclk[s] <= 0.0 || sel_after_rclk[s] > 3 * CLK_PERIOD + 0.01)
                late++;
            if (s > 0 && magnitude(sel_time[s] - sel_time[s - 1] - RCLK_PERIOD) > CLK_PERIOD + 0.01)
                late++;
        end
        check(late == 0, $sformatf("selections follow the read clock, %0d off", late));

        check(!bad_onehot, "rsel one-hot or zero throughout");
        check(!read_while_run, "no cell selected while run is high");
        check(!reset_while_run, "ring_reset low while run is high");
        check(!idle_while_busy, "busy high while running or reading");
        last_stop_cell = stop_cell;
    endtask

    // read out, with optional triggers during readout and recovery and an early arming
    task automatic read_out(input int pulse_slot, input bit recovery_pulse, input bit rearm, input bit to_idle);
        int limit;
        limit = 36 * 32;
        if (pulse_slot >= 0) begin
            for (int n = 0; n < limit && sel_count <= pulse_slot; n++)
                @(negedge clk);
            pulse($realtime + 10.0, SHORT_PULSE, "readout-time");
        end
        if (rearm) begin
            for (int n = 0; n < limit && sel_count < 32; n++)
                @(negedge clk);
            arm = 1'b1;
        end
        for (int n = 0; n < limit && sel_count < 33; n++)
            @(negedge clk);
        check_order();
        if (recovery_pulse) begin
            pulse(t_deselect + 40.0, SHORT_PULSE, "recovery-time");
            check(run === 1'b0 && busy === 1'b1 && rsel === '0, "recovery goes on after a trigger");
        end
        if (to_idle) begin
            for (int n = 0; n < 100 && busy !== 1'b0; n++)
                @(negedge clk);
            check(busy === 1'b0, "controller back to idle after the readout");
            check(t_busy_fall - t_deselect >= RCLK_PERIOD,
                $sformatf("idle no sooner than a read-clock period after the deselection (%0.1f ns)", t_busy_fall - t_deselect));
        end
    endtask

    // check the reset values
    task automatic check_reset_outputs(input string when);
        check(run === 1'b0 && ring_reset === 1'b1 && rsel === '0 && stop_pos === '0 &&
            read_index === '0 && valid === 1'b0 && busy === 1'b0,
            $sformatf("outputs at reset values %s (run %b ring_reset %b rsel %08h stop_pos %0d read_index %0d valid %b busy %b)",
                when, run, ring_reset, rsel, stop_pos, read_index, valid, busy));
    endtask

    // reset in the present state and check every output
    task automatic reset_in(input string state);
        label = {"reset in ", state};
        $display("%0.1f ns: %s", $realtime, label);
        #0.7;
        rst_n = 1'b0;
        #1.0;
        check_reset_outputs("while reset is held");
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check_reset_outputs("after release");
        #(CK_TAIL + 10.0);
        check(q === 32'h0000_0003, $sformatf("ring reset to flip-flop 0, q %08h", q));
        check_reset_outputs("with the ring reset");
        // A reset is taken as a fresh start, so the line gets two read periods before arming.
        t_deselect = -1.0;
        #(2 * RCLK_PERIOD);
    endtask

    // sweep every trigger phase and every stop cell
    // Record k has its trigger k/31 of the way through a 250 MHz period (0.2 to 3.8 ns after
    // the edge), and its 1 GHz clock starts k half periods earlier than record 0's. Records 1
    // and 2 take delay_steps 1 and 255, the others 0. Each record after the first is armed
    // at its predecessor's last selection, and triggers come during each readout and line
    // recovery.
    task automatic sweep(input int first, input int last, input bit rearm_after);
        real t_arm, phase;
        logic [7:0] steps;
        for (int k = first; k <= last; k++) begin
            phase = 0.2 + k * 3.6 / (SWEEP_RECORDS - 1);
            steps = k == 1 ? 8'd1 : (k == 2 ? 8'd255 : 8'd0);
            record($sformatf("sweep %0d, trig %0.3f ns after a clock edge, delay_steps %0d, ring started %0.1f ns before the stop",
                    k, phase, steps, RING_LEAD + 0.5 * k),
                steps, 2 * CLK_PERIOD + phase, RING_LEAD + 0.5 * k, k != first, t_arm);
            phases_seen[$rtoi(trig_phase / 0.25) % 16] = 1'b1;
            read_out(1 + k % 30, 1'b1, k != last || rearm_after, 1'b1);
            stop_cells_seen[last_stop_cell] = 1'b1;
        end
    endtask

    // re-arm at once after a readout, stop on the earliest trigger (C2)
    task automatic rearm_case;
        real t_arm;
        record("re-armed at the end of a readout, earliest trigger", 8'd0, 0.3, 0.0, 1'b1, t_arm);
        read_out(-1, 1'b0, 1'b0, 1'b1);
    endtask

    // fire triggers while arming, while refilling, and across the catch opening (C1)
    task automatic early_trigger_case;
        real t_arm, deselected, long_rise;
        int count_before;
        count_before = trig_count;
        begin_record("triggers soon after arming", 8'd0, 1'b0, t_arm, deselected);
        pulse(t_arm + 2.2, SHORT_PULSE, "arming-time");
        pulse(t_arm + 12.2, SHORT_PULSE, "refill-time");
        pulse(t_arm + 20.2, LONG_PULSE, "catch-opening");
        long_rise = t_trig;
        check_arming(t_arm, deselected);
        #(t_arm + 44.0 - $realtime);
        check(long_rise < t_arm + ARM_TO_CATCH && t_trig_fall > t_arm + ARM_TO_CATCH,
            "comparator high across the opening of the catch");
        check(trig === 1'b0 && trig_count == count_before + 3, "comparator low again after three early pulses");
        check(run === 1'b1, "no stop from triggers before the catch opens");
        pulse(t_arm + 48.2, SHORT_PULSE, "stopping");
        check_stop(8'd0);
        read_out(-1, 1'b0, 1'b0, 1'b1);
    endtask

    // reset in every state
    task automatic reset_cases;
        real t_arm, deselected;

        label = "reset in IDLE";
        reset_in("IDLE");

        begin_record("arming for reset in PREP", 8'd0, 1'b0, t_arm, deselected);
        #(t_arm + 1.0 - $realtime);
        check(ring_reset === 1'b0 && run === 1'b0 && busy === 1'b1, "in PREP");
        reset_in("PREP");

        begin_record("arming for reset in ARMED", 8'd0, 1'b0, t_arm, deselected);
        #(t_arm + ARM_TO_CATCH + 6.0 - $realtime);
        check(run === 1'b1, "in ARMED");
        reset_in("ARMED");

        begin_record("arming for reset in DELAY", 8'd40, 1'b0, t_arm, deselected);
        pulse(t_arm + ARM_TO_CATCH + 0.7, SHORT_PULSE, "delayed");
        repeat (4) @(posedge clk);
        check(run === 1'b1, "in DELAY");
        reset_in("DELAY");

        record("arming for reset in STOPPING", 8'd0, 0.9, 0.0, 1'b0, t_arm);
        #5.0;
        check(run === 1'b0 && rsel === '0 && busy === 1'b1, "in STOPPING");
        reset_in("STOPPING");

        record("arming for reset in READ", 8'd0, 1.1, 0.0, 1'b0, t_arm);
        for (int n = 0; n < 36 * 8 && sel_count < 6; n++)
            @(negedge clk);
        check(rsel !== '0, "in READ");
        reset_in("READ");

        record("record ending with reset in DONE", 8'd0, 2.9, 0.0, 1'b0, t_arm);
        read_out(-1, 1'b0, 1'b0, 1'b0);
        check(busy === 1'b1 && rsel === '0, "in DONE");
        reset_in("DONE");

        record("record after the resets", 8'd0, 3.3, 0.0, 1'b0, t_arm);
        read_out(-1, 1'b0, 1'b0, 1'b1);
    endtask

    initial begin
        real rest;
        string part;

        if (!$value$plusargs("part=%s", part))
            part = "all";
        if (part != "all" && part != "1" && part != "2")
            $fatal(1, "unknown +part=%s; use 1, 2 or all", part);
        if ($test$plusargs("dump")) begin
            $dumpfile("hansamp_ctrl_tb.vcd");
            $dumpvars(0, hansamp_ctrl_tb);
        end

        // reset at power-on
        label = "power-on reset";
        rst_n = 1'b1;
        #1;
        rst_n = 1'b0;
        #40;
        check_reset_outputs("while reset is held");
        @(negedge clk);
        rst_n = 1'b1;
        #200;
        check_reset_outputs("after release");
        check(q === 32'h0000_0003, $sformatf("ring reset to flip-flop 0, q %08h", q));

        // set vth 30 mV above rest, measure the idle line and the comparator
        label = "calibration";
        rest = tia_out;
        vth = rest + THRESHOLD_ABOVE_REST;
        line_idle = out;
        #50;
        pulse($realtime + 10.0, SHORT_PULSE, "calibration");
        #30;
        check(trig === 1'b0, "comparator low again after a short pulse");
        $display("tia_out at rest %0.4f V, vth %0.4f V, line idle %0.4f V, trig %0.3f ns after the pulse starts, high for %0.3f ns",
            rest, vth, line_idle, trig_latency, t_trig_fall - t_trig);
        check(!busy && !run, "a trigger while idle arms nothing");

        // run part 1
        if (part != "2") begin
            sweep(0, SWEEP_RECORDS / 2 - 1, 1'b1);
            rearm_case();
            early_trigger_case();
        end

        // run part 2
        if (part != "1") begin
            sweep(SWEEP_RECORDS / 2, SWEEP_RECORDS - 1, 1'b0);
            reset_cases();
        end

        // check the coverage of a whole run
        label = "sweep";
        if (part == "all") begin
            check(stop_cells_seen == '1, $sformatf("every cell a stop cell, seen %08h", stop_cells_seen));
            check(phases_seen == '1, $sformatf("trig in every quarter of a 250 MHz period, seen %04h", phases_seen));
        end

        summarize();
        $finish;
    end

    // bound the run
    initial begin
        #400000;
        label = "bench";
        check(1'b0, "did not finish within 400 us of simulated time");
        summarize();
        $finish;
    end

endmodule
