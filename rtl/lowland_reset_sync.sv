`timescale 1ns / 1ps

// the flops hold ones in reset, so a two-state simulator that starts every flop at zero (Verilator
// under d_cosim) still sees the reset's edge
module lowland_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic sync_rst_n
);

    logic [1:0] held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            held <= '1;
        else
            held <= {held[0], 1'b0};
    end

    assign sync_rst_n = !held[1];

endmodule
