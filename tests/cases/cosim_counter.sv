`timescale 1ns / 1ps

module cosim_counter (
    input  logic [1:0] in,
    output logic [4:0] count
);

    logic clock, reset_n;
    assign {clock, reset_n} = in;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            count <= '0;
        else
            count <= count + 5'd1;

endmodule
