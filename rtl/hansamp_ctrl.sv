// hansamp common-stop controller

`timescale 1ns / 1ps

module hansamp_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        arm,
    input  logic [7:0]  delay_steps,
    input  logic        trig,
    input  logic [31:0] q,
    input  logic        rclk,
    output logic        run,
    output logic        ring_reset,
    output logic [31:0] rsel,
    output logic [4:0]  stop_pos,
    output logic [4:0]  read_index,
    output logic        valid,
    output logic        busy
);

    typedef enum logic [2:0] {
        IDLE,
        PREP,
        ARMED,
        DELAY,
        STOPPING,
        READ,
        DONE
    } state_t;

    localparam int unsigned SETTLE_CLOCKS = 5;
    localparam int unsigned FREEZE_CLOCKS = 4;
    localparam int unsigned SLOTS = 32;

    state_t      state;
    logic [7:0]  count;
    logic [5:0]  slot;
    logic        catch_open;
    logic        caught;
    logic        trig_sync;
    logic [31:0] q_meta, q_sync;
    logic [2:0]  rclk_sync;
    logic        rclk_rise;
    logic [4:0]  pair_pos;
    logic        pair_found;

    // trigger catch
    // The catch flop stays cleared until the ring has run a full turn after
    // arming, so that an early or readout-time pulse cannot stop a partly
    // refilled record.
    always_ff @(posedge trig or negedge catch_open) begin
        if (!catch_open)
            caught <= 1'b0;
        else
            caught <= 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trig_sync <= 1'b0;
        else
            trig_sync <= caught;
    end

    // read clock and frozen ring synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rclk_sync <= '0;
            q_meta    <= '0;
            q_sync    <= '0;
        end else begin
            rclk_sync <= {rclk_sync[1:0], rclk};
            q_meta    <= q;
            q_sync    <= q_meta;
        end
    end

    assign rclk_rise = rclk_sync[1] && !rclk_sync[2];

    // stop position: the newer of the two adjacent latches left high
    always_comb begin
        pair_pos   = '0;
        pair_found = 1'b0;
        for (int i = 0; i < SLOTS; i++) begin
            if (!pair_found && q_sync[i] && q_sync[(i + SLOTS - 1) % SLOTS]) begin
                pair_pos   = 5'(i);
                pair_found = 1'b1;
            end
        end
    end

    // state machine
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            count      <= '0;
            slot       <= '0;
            catch_open <= 1'b0;
            run        <= 1'b0;
            ring_reset <= 1'b1;
            rsel       <= '0;
            stop_pos   <= '0;
            read_index <= '0;
            valid      <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    ring_reset <= 1'b1;
                    if (arm) begin
                        ring_reset <= 1'b0;
                        state      <= PREP;
                    end
                end

                PREP: begin
                    run   <= 1'b1;
                    count <= 8'(SETTLE_CLOCKS);
                    state <= ARMED;
                end

                ARMED: begin
                    if (count != 0) begin
                        count <= count - 8'd1;
                        if (count == 8'd1)
                            catch_open <= 1'b1;
                    end else if (trig_sync) begin
                        if (delay_steps == 0) begin
                            run        <= 1'b0;
                            catch_open <= 1'b0;
                            count      <= 8'(FREEZE_CLOCKS);
                            state      <= STOPPING;
                        end else begin
                            count <= delay_steps;
                            state <= DELAY;
                        end
                    end
                end

                DELAY: begin
                    count <= count - 8'd1;
                    if (count == 8'd1) begin
                        run        <= 1'b0;
                        catch_open <= 1'b0;
                        count      <= 8'(FREEZE_CLOCKS);
                        state      <= STOPPING;
                    end
                end

                STOPPING: begin
                    if (count != 0) begin
                        count <= count - 8'd1;
                    end else begin
                        stop_pos <= pair_pos;
                        slot     <= '0;
                        state    <= READ;
                    end
                end

                READ: begin
                    if (rclk_rise) begin
                        if (slot < 6'(SLOTS)) begin
                            rsel       <= 32'b1 << ((stop_pos + 5'd1 + slot[4:0]) % SLOTS);
                            read_index <= slot[4:0];
                            valid      <= slot < 6'(SLOTS - 1);
                            slot       <= slot + 6'd1;
                        end else begin
                            rsel  <= '0;
                            valid <= 1'b0;
                            slot  <= '0;
                            state <= DONE;
                        end
                    end
                end

                // line recovery: run stays low for a full read-clock period
                // after the last cell is deselected, so the line is back at
                // its idle level before any cell samples again
                DONE: begin
                    if (rclk_rise) begin
                        slot <= slot + 6'd1;
                        if (slot == 6'd1)
                            state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign busy = (state != IDLE);

endmodule
