`timescale 1ps / 1fs

// the model's pump with UP held, then DN held, and no reference
module model_hold_tb;

    logic        fb, near, miss, late;
    real         vctrl, ring_hz, phase_error_ps, timing_error_ps;
    real         up_ns, down_ns, peak, floor_v, after_switch;
    bit          sampled;

    pll_model analog (
        .ref_clk(1'b0), .band(4'd0), .n(5'd16), .coarse(5'd0), .fine(32'd0), .pump_en(1'b1), .pump_low(1'b0),
        .preset(1'b0), .inj_en(1'b0), .pd(1'b0), .fb, .near, .miss, .late, .vctrl, .ring_hz, .phase_error_ps,
        .timing_error_ps
    );

    initial begin
        force analog.up = 1'b1;
        force analog.dn = 1'b0;
    end

    initial begin
        if (!$value$plusargs("up_ns=%f", up_ns)) $fatal(1, "model_hold_tb: no +up_ns");
        if (!$value$plusargs("down_ns=%f", down_ns)) $fatal(1, "model_hold_tb: no +down_ns");
        #(up_ns * 1000.0);
        force analog.up = 1'b0;
        force analog.dn = 1'b1;
        #200000.0;
        after_switch = vctrl;
        #(down_ns * 1000.0 - 200000.0);
        $display("peak %0.9f", peak);
        $display("floor %0.9f", floor_v);
        $display("after_switch %0.9f", after_switch);
        $display("end %0.9f", vctrl);
        $finish;
    end

    always @(vctrl) begin
        if (!sampled || vctrl > peak) peak = vctrl;
        if (!sampled || vctrl < floor_v) floor_v = vctrl;
        sampled = 1'b1;
    end

endmodule
