// hansamp controller, packed ports for d_cosim

`timescale 1ns / 1ps

// d_cosim fills the ports in order, node n of a port to bit n of its
// ascending range; a port wider than 32 bits stalls the Icarus shim
module hansamp_ctrl_cosim (
    input  logic [0:12] control,
    input  logic [0:31] ring,
    output logic [0:13] status,
    output logic [0:31] select
);

    logic [7:0]  delay_steps;
    logic [31:0] q;
    logic [31:0] rsel;
    logic [4:0]  stop_pos;
    logic [4:0]  read_index;

    // unpack
    for (genvar i = 0; i < 8; i++) begin : g_delay
        assign delay_steps[i] = control[5 + i];
    end

    for (genvar i = 0; i < 32; i++) begin : g_ring
        assign q[i]      = ring[i];
        assign select[i] = rsel[i];
    end

    hansamp_ctrl ctrl (
        .clk         (control[0]),
        .rst_n       (control[1]),
        .arm         (control[2]),
        .rclk        (control[3]),
        .trig        (control[4]),
        .delay_steps (delay_steps),
        .q           (q),
        .run         (status[0]),
        .ring_reset  (status[1]),
        .valid       (status[2]),
        .busy        (status[3]),
        .stop_pos    (stop_pos),
        .read_index  (read_index),
        .rsel        (rsel)
    );

    // pack
    for (genvar i = 0; i < 5; i++) begin : g_status
        assign status[4 + i] = stop_pos[i];
        assign status[9 + i] = read_index[i];
    end

endmodule
