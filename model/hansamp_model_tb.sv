// hansamp model record testbench

`timescale 1ns / 1fs

module hansamp_model_tb;

    localparam int CELLS = 32;
    localparam int MAX_POINTS = 65536;
    localparam int MAX_SETS = 16384;
    localparam real NS_PER_S = 1.0e9;
    localparam real PWL_STEP_S = 5.0e-12;

    // signals to the model
    real i_sensor, vth;
    logic ck_p, ck_n, run, ring_reset;
    logic [31:0] rsel, q;
    logic trig;
    real out, tia_out;

    // stimulus as read
    real clock_first_rise_s, clock_period_s, clock_stop_s, vth_v, end_s;
    bit has_clock, has_vth, has_end;
    real pwl_time_s [MAX_POINTS];
    real pwl_current_a [MAX_POINTS];
    int pwl_points;
    real set_time_s [MAX_SETS];
    string set_signal [MAX_SETS];
    int set_value [MAX_SETS];
    int set_count;
    bit stimulus_loaded;

    // record
    integer record;
    int selected_cell = -1;
    int samples_written, stops_written, reads_written;

    hansamp_model dut (
        .i_sensor(i_sensor), .vth(vth), .ck_p(ck_p), .ck_n(ck_n), .run(run),
        .ring_reset(ring_reset), .rsel(rsel), .q(q), .trig(trig), .out(out), .tia_out(tia_out)
    );

    // wait until an absolute time
    task automatic wait_until(real time_s);
        if (time_s * NS_PER_S > $realtime)
            #(time_s * NS_PER_S - $realtime);
    endtask

    // parse one stimulus line
    task automatic parse_line(string path, int line_number, string line);
        string keyword, signal, extra;
        real first, second, third;
        int value, fields;
        fields = $sscanf(line, "%s", keyword);
        if (fields <= 0)
            return;
        if (keyword == "clock") begin
            fields = $sscanf(line, "%s %g %g %g %s", keyword, first, second, third, extra);
            if (fields != 4 || has_clock || second <= 0.0)
                $fatal(1, "hansamp_model_tb: %s line %0d: bad or repeated clock line", path, line_number);
            clock_first_rise_s = first;
            clock_period_s = second;
            clock_stop_s = third;
            has_clock = 1'b1;
        end else if (keyword == "pwl") begin
            fields = $sscanf(line, "%s %g %g %s", keyword, first, second, extra);
            if (fields != 3 || pwl_points == MAX_POINTS)
                $fatal(1, "hansamp_model_tb: %s line %0d: bad pwl line", path, line_number);
            if (pwl_points > 0 && first <= pwl_time_s[pwl_points - 1])
                $fatal(1, "hansamp_model_tb: %s line %0d: pwl times must rise", path, line_number);
            pwl_time_s[pwl_points] = first;
            pwl_current_a[pwl_points] = second;
            pwl_points++;
        end else if (keyword == "vth") begin
            fields = $sscanf(line, "%s %g %s", keyword, first, extra);
            if (fields != 2 || has_vth)
                $fatal(1, "hansamp_model_tb: %s line %0d: bad or repeated vth line", path, line_number);
            vth_v = first;
            has_vth = 1'b1;
        end else if (keyword == "set") begin
            fields = $sscanf(line, "%s %g %s %d %s", keyword, first, signal, value, extra);
            if (fields != 4 || set_count == MAX_SETS)
                $fatal(1, "hansamp_model_tb: %s line %0d: bad set line", path, line_number);
            if (signal == "rsel" ? (value < -1 || value >= CELLS)
                    : !((signal == "run" || signal == "ring_reset") && (value == 0 || value == 1)))
                $fatal(1, "hansamp_model_tb: %s line %0d: bad signal or value", path, line_number);
            if (set_count > 0 && first < set_time_s[set_count - 1])
                $fatal(1, "hansamp_model_tb: %s line %0d: set lines must be in time order", path, line_number);
            set_time_s[set_count] = first;
            set_signal[set_count] = signal;
            set_value[set_count] = value;
            set_count++;
        end else if (keyword == "end") begin
            fields = $sscanf(line, "%s %g %s", keyword, first, extra);
            if (fields != 2 || has_end)
                $fatal(1, "hansamp_model_tb: %s line %0d: bad or repeated end line", path, line_number);
            end_s = first;
            has_end = 1'b1;
        end else
            $fatal(1, "hansamp_model_tb: %s line %0d not understood: %s", path, line_number, line);
    endtask

    // read the stimulus file
    task automatic read_stimulus(string path);
        string line;
        int fd, line_number;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "hansamp_model_tb: cannot open stimulus %s", path);
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            parse_line(path, line_number, dut.strip_comment(line));
        end
        $fclose(fd);
        if (!has_clock || !has_vth || !has_end || pwl_points == 0)
            $fatal(1, "hansamp_model_tb: %s needs a clock, a vth, an end and at least one pwl line", path);
    endtask

    // write the read of the cell leaving the line
    task automatic end_selection;
        if (selected_cell >= 0) begin
            $fdisplay(record, "read %.9e %0d %.7f", $realtime / NS_PER_S, selected_cell, out);
            reads_written++;
        end
    endtask

    // apply one set line
    task automatic apply_set(string signal, int value);
        if (signal == "run")
            run = value[0];
        else if (signal == "ring_reset")
            ring_reset = value[0];
        else if (value != selected_cell) begin
            end_selection();
            selected_cell = value;
            rsel = value < 0 ? '0 : 32'd1 << value;
        end
    endtask

    // open the files and set the inputs at time 0
    initial begin
        string stimulus_path, record_path;
        if (!$value$plusargs("stimulus=%s", stimulus_path))
            $fatal(1, "hansamp_model_tb: no +stimulus=PATH given");
        if (!$value$plusargs("record=%s", record_path))
            $fatal(1, "hansamp_model_tb: no +record=PATH given");
        read_stimulus(stimulus_path);
        record = $fopen(record_path, "w");
        if (record == 0)
            $fatal(1, "hansamp_model_tb: cannot write record %s", record_path);
        ck_p = 1'b0;
        ck_n = 1'b1;
        run = 1'b0;
        ring_reset = 1'b0;
        rsel = '0;
        vth = vth_v;
        i_sensor = pwl_current_a[0];
        $display("hansamp_model_tb: %0d pwl points, %0d set lines, end at %g s", pwl_points, set_count, end_s);
        stimulus_loaded = 1'b1;
    end

    // drive the complementary clock
    initial begin
        real edge_s;
        wait (stimulus_loaded);
        for (int edge_number = 0; ; edge_number++) begin
            edge_s = clock_first_rise_s + edge_number * clock_period_s / 2.0;
            if (edge_s > clock_stop_s)
                break;
            wait_until(edge_s);
            ck_p = edge_number % 2 == 0;
            ck_n = !ck_p;
        end
    end

    // drive the sensor current, averaged over each step of a ramp
    // The model holds each value until the next change, so each step carries the ramp's mean.
    initial begin
        int pieces;
        real piece_s;
        wait (stimulus_loaded);
        for (int point = 0; point + 1 < pwl_points; point++) begin
            wait_until(pwl_time_s[point]);
            if (pwl_current_a[point + 1] == pwl_current_a[point]) begin
                i_sensor = pwl_current_a[point];
                continue;
            end
            pieces = $rtoi((pwl_time_s[point + 1] - pwl_time_s[point]) / PWL_STEP_S) + 1;
            piece_s = (pwl_time_s[point + 1] - pwl_time_s[point]) / pieces;
            for (int piece = 0; piece < pieces; piece++) begin
                wait_until(pwl_time_s[point] + piece * piece_s);
                i_sensor = pwl_current_a[point]
                    + (pwl_current_a[point + 1] - pwl_current_a[point]) * (piece + 0.5) / pieces;
            end
        end
        wait_until(pwl_time_s[pwl_points - 1]);
        i_sensor = pwl_current_a[pwl_points - 1];
    end

    // apply the set lines in order
    initial begin
        wait (stimulus_loaded);
        for (int index = 0; index < set_count; index++) begin
            wait_until(set_time_s[index]);
            apply_set(set_signal[index], set_value[index]);
        end
    end

    // record each sample as its switch opens
    for (genvar j = 0; j < CELLS; j++) begin : watch
        always @(dut.sample_count[j]) begin
            $fdisplay(record, "sample %.9e %0d %.7f", dut.cap_time_s[j], j, dut.cap_v[j]);
            samples_written++;
        end
    end

    // record the frozen ring at each hold
    always @(posedge dut.hold_gate) begin
        $fdisplay(record, "stop %.9e %08h", $realtime / NS_PER_S, q);
        stops_written++;
    end

    // stop at the end time
    initial begin
        wait (stimulus_loaded);
        wait_until(end_s);
        end_selection();
        $fclose(record);
        $display("hansamp_model_tb: %0d samples, %0d stops, %0d reads written at %g s",
                 samples_written, stops_written, reads_written, $realtime / NS_PER_S);
        $finish;
    end

endmodule
