// hansamp controller reset test

`timescale 1ns / 1ps

module reset_tb;

    logic        clk = 1'b0;
    logic        rclk = 1'b0;
    logic        rst_n;
    logic        arm;
    logic [7:0]  delay_steps;
    logic        trig;
    logic [31:0] q;

    logic        run, ring_reset, valid, busy;
    logic [31:0] rsel;
    logic [4:0]  stop_pos, read_index;

    int unknowns = 0;
    int edges = 0;
    int selections = 0;
    bit released = 1'b0;

    hansamp_ctrl ctrl (.*);

    // run the clocks
    always #2 clk = ~clk;
    always #62.5 rclk = ~rclk;

    // count unknown output bits at every clk edge after release
    always @(clk) begin
        logic [45:0] outputs;
        int bad;
        if (released) begin
            outputs = {run, ring_reset, rsel, stop_pos, read_index, valid, busy};
            bad = 0;
            for (int i = 0; i < 46; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    bad++;
            if (bad != 0 && unknowns < 20 * 46)
                $display("unknown: %0d output bits at %0.1f ns", bad, $realtime);
            unknowns += bad;
            edges++;
        end
    end

    // count selections
    logic [31:0] rsel_last = '0;
    always @(negedge clk) begin
        if (released && rsel != 0 && rsel != rsel_last)
            selections++;
        rsel_last <= rsel;
    end

    initial begin
        // hold reset with every input unknown
        rst_n = 1'bx;
        arm = 1'bx;
        delay_steps = 'x;
        trig = 1'bx;
        q = 'x;
        #1 rst_n = 1'b0;
        repeat (8) @(posedge clk);

        // release at a falling edge, with known inputs
        @(negedge clk);
        arm = 1'b0;
        delay_steps = 8'd0;
        trig = 1'b0;
        q = 32'h0000_0003;
        rst_n = 1'b1;
        released = 1'b1;
        $display("reset released at %0.1f ns", $realtime);

        // arm and trigger
        repeat (4) @(negedge clk);
        arm = 1'b1;
        @(negedge clk);
        arm = 1'b0;
        repeat (10) @(negedge clk);
        trig = 1'b1;
        #3 trig = 1'b0;

        // freeze the ring at latches 12 and 13
        wait (run === 1'b0);
        q = 32'h0000_3000;
        $display("stopped at %0.1f ns, reading out", $realtime);

        // read out and return to idle
        wait (busy === 1'b0);
        $display("idle again at %0.1f ns after %0d selections", $realtime, selections);
        repeat (20) @(negedge clk);

        $display("checked %0d clk edges after release", edges);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    // bound the run
    initial begin
        #20000;
        $display("error: the controller did not return to idle within 20 us");
        $fatal(1);
    end

endmodule
