`timescale 1ns / 1ps

// vectors instead of ports, because the verilated model reorders ports. The d_cosim shim
// shifts a 32-bit int, so no vector may be wider than 32 bits.
module ctrl_cosim #(
    parameter int START_BAND   = 8,
    parameter int START_COARSE = 8,
    parameter int START_FINE   = 32,
    parameter int START_STEPS  = 31
) (
    input  logic [6:0]  in,
    output logic [5:0]  fine_out,
    output logic [21:0] control_out
);

    logic ref_clk, fb, near_in, miss, late, run, blank;
    assign {ref_clk, fb, near_in, miss, late, run, blank} = in;

    logic [3:0]  band;
    logic [4:0]  n;
    logic [3:0]  coarse;
    logic [5:0]  fine;
    logic        pump_en, pump_low, preset, inj_en, pd, locked;
    logic [2:0]  state;

    /* verilator lint_off PINCONNECTEMPTY */
    lowland_ctrl #(
        .START_TRACK (1'b1),
        .START_BAND  (4'(START_BAND)),
        .START_COARSE(4'(START_COARSE)),
        .START_FINE  (6'(START_FINE)),
        .START_STEPS (6'(START_STEPS))
    ) ctrl (
        .ref_clk  (ref_clk),
        .fb       (fb),
        .rst_n    (run),
        .near     (near_in),
        .miss     (miss),
        .late     (late),
        .bus_wr   (1'b0),
        .bus_addr (3'd0),
        .bus_wdata(8'd0),
        .bus_rdata(),
        .band     (band),
        .n        (n),
        .coarse   (coarse),
        .fine     (fine),
        .pump_en  (pump_en),
        .pump_low (pump_low),
        .preset   (preset),
        .inj_en   (inj_en),
        .pd       (pd),
        .locked   (locked),
        .ref_lost (),
        .cal_fail (),
        .state    (state)
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // run and blank belong to the testbench: run holds the logic in reset with the pump and
    // injection off until the loop is released, and blank gates the one pulse that is timed
    assign fine_out = fine;
    assign control_out = {band, n, coarse, pump_en && run, pump_low, preset, inj_en && run && !blank, pd, locked, state};

endmodule
